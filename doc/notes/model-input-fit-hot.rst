Oscillator input fit misses at fast-hot
=======================================

At the fast-hot crossing (ff at 1.14 V and 125 °C) the model bench stopped after its oscillator sweep and its wake points at 1.26 V and -40 °C (``make crossings``, commit 8bb16d7 with uncommitted edits to the notes and the table script only, schematic, 940 s of CPU).
The fit of the oscillator's control input at band 5, vctrl 0.5751 V, a series R and C with a shunt C, missed the simulated admittance by 3.3 %, against the 3 % that the bench allows.
No figure of the model bench (bandwidth, phase margin, relock, cold start, bw_wake) exists at that crossing.

The fit then had no element for a conductance to ground, which a hot leakage on the control input would add.
It now has one, because the varactors' gate current gave such a conductance at fast (note "Oscillator input conductance from the varactor gates").
The crossing has not been rerun since, and the 3 % bound is kept.

The crossings target then ran the model bench at fast-hot with the regulated oscillator and the unit bias diode (commit 3fc4abc, ``runs/crossings.txt``), and the fit met its bound there, so the bench gave every figure of that crossing.
