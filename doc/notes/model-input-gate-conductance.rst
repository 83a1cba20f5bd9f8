Oscillator input conductance from the varactor gates
=====================================================

The model bench fits the oscillator's control input at each channel's lock point from an AC run from 10 kHz to 100 MHz, and every point must lie within 3 % of the fitted admittance.
The varactor gates sit at vg, about 1.21 V at fast (ff, 1.26 V, -40 °C), while their channels follow vctrl through the two rppd feeds.
At that gate-to-channel voltage the gate current reaches about 1.2 nA, and its slope appears on vctrl as a conductance of 9.8 nS.
At 10 kHz the input's admittance is only 0.30 µS.
A series R and C with a shunt C therefore missed it there by 3.2 %, and the bench stopped at fast, band 6, vctrl 0.571 V.

Cause
-----

The amplitude loop's resting level in the AC run was suspected first (note "Oscillator input fit at the amplifier's resting level"), but it is not the cause.
A hand rerun of the failing deck with vreg held at 0.3342 V, the level that the anchors give there, missed by 3.22 %, as it did at rest (vreg 0.6093 V).
A DC sweep of vctrl from 0.566 to 0.576 V in the same deck gave the conductance as the slope of the current into vctrl.
That current flows through the rppd feeds, and the tie switch carries only 0.16 pA.

Fix
---

The fit has a conductance in parallel with the shunt C.
On the same deck it misses by 0.33 % (9.79 nS) at rest and by 0.38 % (9.82 nS) with vreg held.
The AC run also holds vreg at the anchors' level, as the oscillator runs do.

The linear and sampled loops still carry only the R, C and shunt C.
The model bench therefore checks each channel: added on vctrl, the conductance must change the pump-to-vctrl transimpedance by no more than 0.1 % at the lower of the loop's crossover and bandwidth, or the bench stops.

The lock and spur benches fit the same network, but their AC runs still take vreg's operating point, and neither bench has been rerun with the regulation.
The fit at fast-hot (note "Oscillator input fit misses at fast-hot") has not been rerun either.
