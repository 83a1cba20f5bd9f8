CML cells never swallow at slow
===============================

At the slow corner (ss, 1.14 V, 125 °C, res and cap wcs) the divider bench at 4.037 GHz counted every ratio as if p0 and p1 were both 0, so ratio 31 counted 28 and 23 figures were wrong.
Both ``mmd_cml23`` cells still divided by 2.

A hand run of ratio 17 at slow and 4.037 GHz showed why.
The prescaler latches hung their loads from vdl, a supply step about 0.1 V below vdd, while the end-of-cycle latches hung theirs from vdd.
The modulus logic compared levels across that step: ``modin`` against ``q2p`` in the end-of-cycle latch, and ``sp`` against ``q2n`` in the first prescaler latch.
The prescaler latches swung only about 0.24 V of their 0.4 V design swing, and the second cell's ``modout`` fell only to about 0.9 V, level with the first cell's ``q2p`` high level (about 0.93 V).
With no margin the first cell's end-of-cycle latch stayed balanced, its ``sp`` never rose above ``q2n``, and the swallow never reached the prescaler.
Raising the clock bias from 0.67 VDD to 0.75 VDD did not help (ratio 19 still counted 16).

Every latch load now hangs from vdd, and the supply step is gone.
Where the modulus logic makes a device win against another one whose gate sits at the same high level, the winning device is three times as wide:

=====================  =================================  ===================
Latch                  Winning device                     Device it ties with
=====================  =================================  ===================
First prescaler latch  MS1 24 µm (``sp``) with MP1 32 µm  MD1 8 µm (``q2n``)
End-of-cycle latch     MM3 24 µm (``modin``)              MD3 8 µm (``q2p``)
=====================  =================================  ===================

A tie therefore steers about three quarters of the tail to the winning side (somewhat less in the first latch, where MP1 sits in series), a split set by the widths rather than by a supply step, and the latch's hold phase regenerates it.
The load resistors are also a quarter longer than before (1 kΩ in the prescaler latches, 1.25 kΩ in the end-of-cycle latches), with the tail currents unchanged.

Both changes are needed.
With one supply and the wider devices but the old 800 Ω and 1 kΩ loads, the divider bench at slow and 3.771 GHz (schematic) counted 21 of 41 periods wrong, each of them a period that needs p1, so the second cell never swallowed.
With the longer loads as well, the same bench counted all 41 periods right.
An earlier attempt kept the supply step and lengthened the loads only; it counted every fixed ratio right at slow but was not adopted, because it left a level compared across two supplies.
