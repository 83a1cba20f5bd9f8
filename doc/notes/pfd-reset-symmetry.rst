Detector gain near zero phase set by the output chains
=====================================================

The pfd check deck on the extracted detector gave a gain of 1.42 at +20 ps and 1.45 at -20 ps at tt, against its bound of 0.8 to 1.2.
The note "Detector gain too high near zero phase" put most of the error in the reset NAND, which falls about 5 ps sooner when one input is already high.
That change does not reach the gain, because one reset ends both pulses.
It shortens both pulses by the same amount and cancels in up minus dn.

Cause
-----

A probe run on the extracted netlist at tt timed every node of both channels for inputs aligned and 20 ps apart.
The flip-flop outputs uq and dq fell within 1.1 ps of each other in both cases, so the reset loop was not the cause.
The error came from the output chains.
The chain takes about 320 ps from q to the output, longer than the 258 ps q pulse, so the falling edge enters a chain whose nodes have not yet settled from the rising one.
ui and uy, which drive the 9 µm output stages through the pass gate and the weak latch, still sat 30 to 100 mV off the rail when the falling edge reached them.
The stage from ui to ux and uy was 2.2 ps slower in the early channel and 1.4 ps faster in the later one, and the stage into ui added 2.0 and 0.8 ps more.
A chain whose fall delay grows with the time since its rise turns each 20 ps of offset into about 28 ps of up minus dn.
The slow rise of uq through its 2 µm series pmos and the 0.6 µm nmos of the first chain stage delayed every later node, which left even less time to settle.

Fix
---

Every chain stage after q was widened so that each node settles well within the shortest pulse:

============================  ===========  ===========
Devices (up, dn)              Before (µm)  After (µm)
============================  ===========  ===========
M11, M12 (M49, M50) NOR pmos  2            3
M19, M20 (M57, M58)           1.2, 0.6     1.5, 1
M21, M22 (M59, M60)           3, 1.5       4, 2
M23, M24 (M61, M62)           4, 2         6, 3
M25, M26 (M63, M64)           2.5, 1       5, 1.75
M29, M30 (M67, M68) pass      1, 2         2, 4
R1 (rppd, 0.5 µm wide)        1.5 long     0.5 long
C0 (cmim)                     2.5 by 2.5   2 by 2
============================  ===========  ===========

M26 sets the balance between the upb and up paths, and 1.75 µm keeps the skew under 5 ps.
The faster rising edge made the output pulse about 20 ps longer, so R1 went to the kit's shortest rppd and C0 was reduced to bring the pulse back.
This leaves the reset delay almost entirely to gate and wiring delay.
The pulse still falls within 150 to 300 ps at every corner and at both crossings, but with little to spare at either end: 151.7 ps at fast and 295.2 ps at the slow and cold crossing on the pfd bench, and 152.0 and 298.5 ps with the check deck's heavier loads.

On the extracted netlist the check deck then gave gains of 1.06 to 1.12 at ±20 ps and 1.02 to 1.05 at ±100 ps over tt, slow, fast and both crossings.
The runs are listed in ``runs/layout_pfd.txt``.
