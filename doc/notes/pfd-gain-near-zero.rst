Detector gain too high near zero phase
======================================

After the reset loop was shortened, the pfd check deck at tt gave an up-minus-dn difference of 122 ps for a 100 ps offset, a gain of 1.25.
The internal flip-flop pulses differed by exactly 100 ps.
The error came from the output chains, because the later flip-flop output rose into the Miller charge of the reset detector and its first output inverter switched late.
The floating node a was also lifted by 0.25 V through the gate-drain capacitance of its 4 µm nmos while q rose, which slowed the tail of every q edge.

Each q now reaches the detector through two skewed inverters of its own (r1, r2), and a 0.5 µm keeper holds a low while q is high.
The first two inverters of each output chain were widened to settle within the shortest pulse.
The same deck then gave gains about the static offset of 1.07 to 1.16 at 20 ps and 1.02 to 1.06 at 100 ps over tt, slow and fast.
What remains at 20 ps is a partly settled tail in the later channel's output chain, which the 300 ps cap on the pulse width at slow leaves no room to remove.
At the fast and hot crossing (ff, 1.14 V, 125 °C) the same deck gives 1.21 at 20 ps, which remains open.

The drawn detector is worse.
The check deck on its extracted netlist at tt (R1 at 1.7 µm, the widened reset taps) gave gains of 1.36 at +20 ps and 1.39 at -20 ps, and 1.14 and 1.16 at ±100 ps.
With aligned inputs both pulses are about 7.5 ps longer than the later pulse with a 20 ps offset.
A probe run on the same netlist put 4.4 ps of that in the reset NAND, which falls more slowly when ur2 and dr2 rise together than when one of them is already high, and about 2 ps in the output chains, which switch together in both channels.
The drawn wiring slows the ur2 and dr2 edges, so the two inputs overlap longer than on the schematic.

With R1 at 1.5 µm the deck gives 1.42 at +20 ps.
Removing the coupling between ur2 and dr2 from the extracted netlist changed nothing, while wider NAND stacks (3 µm) made it 1.68 and narrower ones (1.5 µm) 1.25, because they load ur2 and dr2 less.
The narrower stacks also lengthen the pulse, and with R1 cut to 0.8 µm to make up for it the corners gave 153.8 ps (fast) to 289.7 ps (slow), which leaves no room for the slow and cold crossing.
The gain near zero phase therefore remains open.

That attribution did not hold.
Later runs on the extracted netlist at tt timed every internal node with the inputs aligned and 20 ps apart.
The two flip-flop outputs fell within 1.1 ps of each other in both cases, so the NAND's slower fall ends both pulses alike and cancels in up minus dn.
The error builds up in the output chains, which took about 320 ps from q to the output against a 258 ps q pulse, so the earlier channel's fall started from a node 30 to 100 mV short of the rail.
The note "Detector gain near zero phase set by the output chains" gives the fix: output chains sized to settle within the shortest pulse, with R1 and C0 cut to hold the pulse.
