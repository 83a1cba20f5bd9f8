Output skew above 10 ps
=======================

Each output pair is split from one node into an inverter path (upb, dnb) and a pass-gate path (up, dn), with a weak cross-coupled pair between the two paths.
The pfd check deck at slow gave 11.8 ps between dn rising and dnb falling, and 17 ps between dn falling and dnb rising with 3 µm drivers.
The pass gate passed the falling edge faster than the inverter path produced the rising one, and the pump's nmos switch gates load the dn pair unevenly over the edge.

The inverter path's pmos was widened to 2.5 µm, the output drivers to 3 µm and 6 µm, and a second weak cross-coupled pair (0.5 µm and 1 µm) was placed across the outputs themselves.
The same deck then gave skews under 3 ps at tt, slow and fast, and under 4 ps at the crossings.
