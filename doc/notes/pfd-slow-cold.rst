Reset pulse over 300 ps at slow and cold
========================================

The pfd check deck at the crossing of slow process, 1.14 V and -40 °C (rppd and cmim wcs) gave a minimum dn pulse of 300.65 ps with R1 at 3.8 µm (2.1 kΩ), while the slow corner at 125 °C gave 283.9 ps.
At 1.14 V the gates are slower cold than hot, so this crossing and not the slow corner sets the upper end of the pulse width.

R1 was shortened to 3.5 µm (1.9 kΩ), which moves every corner down by 4 to 9 ps.
The crossing and the three corners were then run again with the same deck, and the results are in the note "Phase-frequency detector".
