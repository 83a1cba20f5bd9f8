C2 switch leakage
=================

The C2 switch must pass vz from 0.35 to 0.8 V at 1.14 V, where neither an nmos nor a pmos alone conducts near mid-rail at slow, so it has both.
Its on-resistance adds to R2 and its junctions and gates leak onto vz and the C2 plate, which count in the 1 nA that vctrl may lose in standby.

The first switch was a transmission gate, an nmos of 40 µm and a pmos of 10 µm with its well at vdd.
The pmos drain junctions, reverse biased from vdd, leaked about 0.1 nA per µm at ff, 1.26 V and 125 °C, and bench ``leak`` gave 4.42 nA on vctrl at fast and 125 °C with C2 connected, against 0.73 nA with no switch.
A pmos with its well on vz removes that leakage while the switch is on, but with the switch open and C2 held 0.38 V above vz the C2-side junction is forward biased and drew 60 nA from C2 in a hand run.

The switch is now an nmos of 16 µm and two pmos of 16 µm in series, back to back, each with its well on its outer terminal (vz and the C2 plate).
No well sits at vdd, and with the switch open no junction is forward biased whichever side is higher, because the middle node is only a source of both.

======================================  ==================  ================
Case                                    Transmission gate   Back-to-back
======================================  ==================  ================
Bench leak, fast at 125 °C, C2 on (nA)  4.42                1.30
Same, C2 off (nA)                       1.93                0.92
On-resistance at slow, worst (Ω)        737                 779
======================================  ==================  ================

With C2 connected the switch still takes vctrl's standby leakage over the specification's 1 nA at ff, 1.26 V and 125 °C, mostly through the gate and junction leakage of the thin-oxide devices.
With C2 open in standby the bench meets it, and the lock voltage then rests on C2 alone, so that choice belongs to the standby sequence.
The wells of the two pmos devices leak to the substrate, which the kit's MOS model leaves out. The kit's dantenna diode over a 48 µm² well estimates about 0.5 nA each at ff, 1.26 V and 125 °C.

The bench figures come from ``signoff sim signoff/makfrac.toml leak --corner fast`` (schematic) and the on-resistance from ``blocks.filter_values`` in hand runs at each corner with the sign-off libraries.
