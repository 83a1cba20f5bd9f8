Iunit replica off by 37 % at slow
=================================

The first ``bias`` drove its V/R followers from two-stage amplifiers whose p input pairs sat in the n-well at vdd and whose nmos loads were 1 µm wide and 2 µm long.
In a hand operating point of ``bias`` at the slow corner, the top of R_unit sat at 0.130 V against the 0.095 V tap, so Iunit came out 37 % high, and the 20 µA replica was 6 % high.
The loads needed 0.58 to 0.67 V of gate-source voltage, which left the input pair about 0.09 V of source-drain voltage, so the first stage had no gain.

The loads were made 4 µm wide and 1 µm long, the second-stage device got the same current density as the load (so the first stage carries no systematic offset), and the input pair moved into its own well on the tail node.
The same operating point then gave Iunit and the 20 µA outputs within 0.9 % of (VDD/k)/R at tt, slow, fast, slow-cold and fast-hot.
