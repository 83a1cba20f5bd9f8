Oscillator frequency taken before the coupling networks settled
================================================================

The first ``vco`` bench kicked the tank from its operating point and took the frequency from 3 to 6.5 ns.
The varactor, gate and bank nodes are AC-coupled to the tank and held by 10 to 40 kΩ, and the tank's common mode rises by about 80 mV once it oscillates.
That step reaches every coupled node and decays over 30 to 80 ns, the longest path being the control input through the bench's R3.
A 40 ns hand transient at tt (band 8, vctrl 0.575 V) read 3.17442 GHz at 3 to 6 ns and 3.17866 GHz at 30 to 40 ns, 1340 ppm apart, and was still rising.

Settled start
-------------

Each point now starts from the state of a settled oscillation, so no run has to wait for those networks.
Four anchor runs a corner (bands 0 and 15 at vctrl 0.35 and 0.8 V) are kicked and run for 8 ns.
From each, the bench takes the tank's common mode, every coupled node's deviation from its mean at one instant of the last cycles, the coil current at that instant, and the operating point of every node that a resistor holds.
No DC current flows in those resistors once the oscillation has settled, so the operating point is the settled mean, whether or not the anchor itself has settled.
A point's ``.ic`` is interpolated over the band code and vctrl between the four anchors, and each bank plate is taken from the anchors whose bit has the same state.
The latches of the divide-by-2 take the state of the nearest anchor.
The frequency is then measured in two windows of 2.35 ns after a lead of 1.5 ns, and a point whose windows differ by more than 100 ppm fails.

Faults of the first settled starts
----------------------------------

The first version started at a peak of the tank from a single anchor and left the tail node free.
In the operating point under the ``.ic``, the tail node sat far from its oscillating mean, and its step at release reached the tail gate through the gate-drain capacitance of the 220 tail devices.
The tail gate rose by 10 mV, which its 50 kHz filter holds for microseconds, and the frequency drifted by 325 ppm over 30 ns (band 8, tt).
The tail node is now set from its anchor mean and the tail gate from its operating point.

A start at a peak put the whole differential voltage across the coil in the operating point, so the coil carried 0.52 A at the first step (an L and R check deck gave the same), and the first period read 1800 ppm low.
Band 2 at 0.35 V then stopped with "timestep too small" at the 55 mΩ internal node of a coupling cmim.
The run now starts just after a rising zero crossing, at the instant where the tank has risen to the coil current times the coil's resistance, so the operating point carries exactly the coil current of the settled oscillation.

Taking the node values at the nearest sample instead of that instant left half a step of phase (up to 3 ps), which moves a coupled node by about 26 mV.
Set against a tank offset by the coil's voltage, the coupling capacitors held a differential charge that decayed over tens of nanoseconds (220 ppm over 25 ns in band 15 at 0.8 V).
Every value is now interpolated to that instant.

At slow the divide-by-2 stayed balanced in its operating point and began to divide only about 2.5 ns into the run, which stepped the frequency by about 120 ppm inside the windows.
Its latch outputs are now set from the nearest anchor.
The slow corner's band 0 also grew for 6 ns after the kick, into the part of the 8 ns anchor that the state was taken from, so the anchors now run 12 ns and fail when the tank grows into their last 3 ns.

At fast the varactor channels swing about 0.15 V below ground.
With ngspice's default reltol (1e-3) two runs of the same point (band 5, 0.425 V) read 550 ppm apart against ``reltol=1e-4``, the frequency scattered by up to 200 ppm from period to period, one point's windows differed by 110 ppm, and some runs stopped with "timestep too small".
Every run of the bench now uses ``reltol=1e-4``, which costs about 50 % more CPU time a run.

Result
------

Hand runs of 30 ns at tt from the settled start (schematic, decks from ``makfrac.vco_bench.deck_text`` before the divider latch was set and with the default reltol) gave these frequency changes from the first window (1.8 to 4.15 ns) to 20 to 29.5 ns:

=========  =======  ==================  ====================
Band       vctrl    Between windows     First window to end
=========  =======  ==================  ====================
15         0.8 V    +2 ppm              -65 ppm
0          0.35 V   +4 ppm              -10 ppm
8          0.575 V  -5 ppm              -50 ppm
3          0.425 V  0 ppm               -35 ppm
=========  =======  ==================  ====================

The first period after the start reads 100 to 160 ppm low, so the 1.5 ns lead before the first window leaves it out.

The settled start is still not the settled state where a nonlinearity shifts a coupled node's mean from its operating point.
At slow the frequency drifted by 50 to 150 ppm over 30 ns after the start, and at fast by about -300 ppm (hand runs, bands 0, 8 and 9), and the bench's two windows differ by up to 41 ppm at slow and 82 ppm at fast (``drift_max_ppm``, ``runs/vco.txt``).
Each frequency therefore carries an error of up to a few hundred ppm, against about 1300 ppm before.
