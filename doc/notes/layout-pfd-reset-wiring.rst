Reset pulse too long on the extracted detector
==============================================

The first drawn ``pfd`` passed DRC and LVS, but the pfd bench on its extracted netlist gave shortest pulses of 318 ps (fast), 435 ps (tt) and 580 ps (slow) against the specification's 150 to 300 ps.
The schematic with its wire estimates gave 214 ps at tt.
The reset loop's nets carried 10 to 33 fF of wiring where the schematic assumed 0.5 to 3 fF.
Most of it was coupling between neighbouring tracks: ur2 and dr2 ran side by side across both tiers to links at the left end (12.4 fF), and bothb ran next to both of them on its way to R1 at the right end.

The layout was changed in three steps, each checked at tt and then at the three corners with the pfd bench on the extracted netlist:

- The tier links of ur2, dr2, bothb and slowb moved into a column beside the reset stacks, which also holds R1 (up tier) and C0 (dn tier).
- The supply tracks of the pass gates are tapped from the rails beside them instead of running the whole width, and the tracks were packed from 19 to 10, with no two loop nets side by side except ur2 and dr2, which switch together.
- With these, R1 alone could not bring slow under 300 ps. At R1 = 1.5 µm the corners gave 190, 263 and 354 ps, and the fall per µm of R1 left slow above 300 ps even at no resistance. A probe run at tt showed that the reset taps had doubled their delay (uq to ur1 from 39 to 81 ps, ur1 to ur2 from 29 to 51 ps), because their loads were now mostly wire.

The reset taps were widened (M16 and M54 from 1 to 2 µm, M17 and M55 from 2 to 3 µm).
With R1 at 1.7 µm the corners gave 162.0, 219.3 and 283.5 ps, but the slow and cold crossing (ss, 1.14 V, -40 °C) gave 304.3 ps.
R1 was then set to 1.5 µm, and the pfd bench on the extracted netlist gave 156.7 ps (fast), 212.7 ps (tt) and 275.4 ps (slow), with 296.2 ps at the slow and cold crossing and 164.6 ps at the fast and hot one (ff, 1.14 V, 125 °C).
The runs are listed in ``runs/layout_pfd.txt``.
