CML cells never swallow at slow
===============================

At the slow corner (ss, 1.14 V, 125 °C, res and cap wcs) the divider bench at 4.037 GHz counted every ratio as if p0 and p1 were both 0, so ratio 31 counted 28 and 23 figures were wrong.
Both ``mmd_cml23`` cells still divided by 2.

A hand run of ratio 17 at slow and 4.037 GHz showed why.
The prescaler latches swung only about 0.24 V of their 0.4 V design swing.
The second cell's ``modout`` then fell only to about 0.9 V, level with the first cell's ``q2p`` high level (about 0.93 V).
With no margin the first cell's end-of-cycle latch stayed balanced, its swallow latch output ``sp`` never rose above ``q2n``, and the swallow never reached the prescaler.
In a run of ratio 18 the second cell's ``sp`` rose only to 1.06 V against a ``q2n`` high level of 1.04 V, so that cell was lost too.

The load resistors were raised by a quarter in every latch, from 800 Ω to 1 kΩ in the prescaler latches and from 1 kΩ to 1.25 kΩ in the end-of-cycle latches.
The tail currents are unchanged, so the divider power stays the same.
The larger swing gives the tier logic its margin back, and the latches are still fast enough at 4.037 GHz.
Raising the clock bias from 0.67 VDD to 0.75 VDD, to give the tails more headroom, did not help (ratio 19 still counted 16), so tail headroom alone does not explain the small swing.

In hand runs at slow and 4.037 GHz with the new loads, ratio 19 counted 19 in every period and ratio 31 counted 31.
The second cell's latches then swung about 0.3 V and its ``modout`` fell to 0.8 V.
The divider bench at slow (3.7705 GHz, schematic) then counted every ratio from 16 to 31 right.

Its sequence case still miscounts 5 of 10 periods at slow, for another reason.
Each period whose p0 or p1 differs from the period before takes the old bit, because at slow the sync's new P reaches the CML cells at about the time they use it.
This race is not fixed by the load change.

The larger loads are not in ``xschem/mmd_cml23.sch`` yet.
The cell still has the 800 Ω and 1 kΩ loads, because the lock bench has not been run with the new cell at any corner, and the sequence race would have to be closed in the same change.
The change is the length of eight rppd loads: 6.0 µm to 7.5 µm in RA1, RB1, RA2 and RB2, and 7.5 µm to 9.4 µm in RA3, RB3, RA4 and RB4.

The same fault reaches the loop at slow.
In the lock bench's ten-cycle run at slow (whole CI run of 20 December, pump-off pass, oscillator near 3.2 GHz), the ratios 26 and 27 counted 24 and 25 and the others counted right, so count_error was 8 before the pump was turned on.
Only p1 is lost there, which points at the second cell, as in the hand runs at 3.6 GHz.
