Amplitude reference drifting with the detector
==============================================

The peak detector's followers conduct only near the tank's peaks, so their gate-source voltage exceeds that of the replica (which carries a steady current) by an amount that grows with temperature.
With the reference (pkh to pkl) on rppd alone, the regulated swing at tt, band 8, vctrl 0.575 V was 0.88 V at 1.26 V, -40 °C, 0.93 V at 27 °C and 0.975 V at 1.14 V, 125 °C, from the level of vreg at which the detector balances in hand anchor runs.
Half the reference on rhigh, whose resistance falls 2.3e-3 per K, overcorrected: 1.00, 0.97 and 0.95 V.

The reference is now two thirds rppd (17.4 µm) and one third rhigh (1.44 µm).
The same runs give a balance at 0.961 V (27 °C), 0.970 V (1.26 V, -40 °C) and 0.967 V (1.14 V, 125 °C) at tt, 0.882 and 0.904 V at ss, and 1.031 and 1.011 V at ff.
The swing therefore holds within ±1.2 % between the two conditions that bw_wake compares at each process.
The reference changes with process through rhigh's sheet resistance, which moves the regulated swing between 0.88 and 1.03 V, so Kvco differs between processes as before, and the trim takes that up.
