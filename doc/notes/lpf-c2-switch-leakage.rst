C2 switch leakage
=================

The C2 switch must pass vz from 0.35 to 0.8 V at 1.14 V, where neither an nmos nor a pmos alone conducts near mid-rail at slow, so it has both.
Its on-resistance adds to R2, and its gates and junctions leak onto vz and the C2 plate, which count in the 1 nA that vctrl may lose in standby.
In standby the logic keeps c2_on high, so the switch is on in bench ``leak``.

The switch is an nmos of 4 µm and one pmos of 24 µm (MPC2).
The MPC2 well sits on vz through MPWC (0.3 µm by 2 µm) while the switch is closed, and on vdd through MPWD (0.3 µm by 16 µm) while it is open, so it never floats and no junction is forward biased.

Earlier switches
----------------

The first switch was a transmission gate, an nmos of 40 µm and a pmos of 10 µm with its well at vdd.
The pmos drain junctions, reverse biased from vdd, leaked about 0.1 nA per µm at ff, 1.26 V and 125 °C.
A pmos with its well on vz removes that leakage while the switch is on, but with the switch open and C2 held 0.38 V above vz the C2-side junction is forward biased and drew 60 nA from C2 in a hand run.

The second switch was an nmos of 16 µm and two pmos of 16 µm back to back, each with its well on its outer terminal.
Bench ``leak`` read 1.309 nA at fast and 125 °C, at vctrl 0.35 V.
A hand run of the same deck with ammeters on every switch terminal showed that the junctions were not the cause (under 0.02 nA).
The gate current was:

- the nmos gate, at vdd over a channel at 0.35 V, put 0.66 nA into vz and C2, on top of the 0.73 nA that the pump and oscillator already give there;
- the pmos gates, at 0 V under a channel at 0.8 V, drew 0.74 nA out of vz and C2.

Gate current grows with gate area for a given on-resistance, and two devices in series need four times the gate area of one, so the pmos pair was the costly part.
With one pmos and its well on the selector, the nmos can shrink to 4 µm and a 24 µm pmos carries vz down to about 0.45 V.

Results
-------

======================================================  ==================  ============  ===================
Case                                                    Transmission gate   Back-to-back  One pmos, selector
======================================================  ==================  ============  ===================
Bench leak, fast at 125 °C, C2 on (nA)                  4.42                1.309         0.828
Same, C2 off (nA)                                       1.93                0.92          0.905
On-resistance at slow, worst (Ω)                        737                 779           674
On-resistance at tt, worst (Ω)                          not run             535           458
Current from C2 with the switch open, 0.45 V across     not run             0.81          1.58
(nA, ff, 1.26 V, 125 °C)
======================================================  ==================  ============  ===================

Bench ``leak`` at tt and 125 °C reads 0.318 nA.
The on-resistance peaks near vz 0.45 V, where the nmos has lost most of its drive and the pmos has little yet.

=========  ======  ======  ======  ======  ======  ======
vz (V)     0.35    0.45    0.55    0.65    0.75    0.8
=========  ======  ======  ======  ======  ======  ======
tt (Ω)     376     458     389     272     189     163
slow (Ω)   569     674     533     349     239     206
=========  ======  ======  ======  ======  ======  ======

Note that the open switch now lets about twice as much current out of C2 as the pair did, through the off pmos with its gate at vdd.
Over a 33 µs refresh, 1.58 nA moves the held lock voltage by 0.47 mV, a tenth of the 4.4 mV droop that the relock budget allows.
The well of MPC2 also leaks to the substrate, which the kit's MOS model leaves out, but there is now one well instead of two.

The bench figures come from ``signoff sim signoff/makfrac.toml leak --corner fast`` and ``--corner tt`` (schematic, 3.0 s and 4.4 s of CPU).
The on-resistance comes from ``blocks.filter_values`` in hand runs with the sign-off corner libraries (schematic, 2.5 s of CPU for each corner's ten points).
The C2-off case and the open-switch current are hand runs of the bench deck and of the lpf netlist at ff, 1.26 V and 125 °C.

Well ties
---------

The first well selector, two pmos devices that tied the well to the higher of vz and the C2 plate, left the well floating whenever the two lay within a threshold of each other.
That includes the whole time the switch is closed, when vz and the plate are equal.
A floating well settles a little below the junctions around it, so its own current to the substrate, which the kit's MOS model leaves out, came from vz and C2 through a slightly forward-biased junction.

A well held on vdd at all times was tried first and fails the leakage row.
With the switch closed and its gate at 0 V, the MPC2 junctions then sit 0.46 to 0.91 V in reverse and put 2.5 to 4.9 nA into vz at ff, 1.26 V and 125 °C (hand run of MPC2 alone, vz 0.35 to 0.8 V), against the 1 nA that vctrl may lose in standby.
The well is therefore on vz with the switch closed, where every MPC2 junction has zero bias, and on vdd only while it is open.

The ties' own off current counts.
With MPWD 2 µm long, bench ``leak`` read 0.892 nA against 0.686 nA with the selector, because MPWD's off current flows from vdd through MPWC into vz in standby.
At 8 µm it read 0.760 nA and at 16 µm 0.737 nA, so MPWD is 16 µm long.
The length of MPWC changed the figure by under 0.002 nA.

With the switch open and its well on vdd, the switch passes 1.3 to 2.5 nA into C2 at ff, 1.26 V and 125 °C with 0.45 V between vz and C2 either way (hand run), about as much as the 1.58 nA that the selector let out of C2.
Over a 33 µs refresh that moves the held voltage by at most 0.75 mV.
Each time the switch closes, MPWC pulls the well from vdd to vz, which puts the well's charge into vz.
That step has not been simulated.

=========================================  ============  =============
Bench leak, C2 on (nA)                     fast, 125 °C  tt, 125 °C
=========================================  ============  =============
Selector                                   0.686         0.318
Ties, MPWD 0.3 µm by 16 µm                 0.737         0.314
=========================================  ============  =============

These are ``signoff sim signoff/makfrac.toml leak --corner fast --at temp=125`` and ``--corner tt --at temp=125`` (schematic, about 5 s of CPU each).
