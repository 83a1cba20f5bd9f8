Oscillator start state unsettled at slow-cold
=============================================

At the slow-cold crossing (ss at 1.14 V and -40 °C) the settled start of the vco bench moves by more than the 100 ppm that the bench allows between its two windows.
Before the amplitude regulation, band 15 at vctrl 0.8 V read 112 ppm at a swing of 1.135 V, and the ``div2`` and ``divider`` benches, which start from the same state, stopped there too (``make crossings``, commit 93ff175).
With the regulation the swing there is 0.89 V, and the vco bench at commit 0b54ca2 stopped at band 10, vctrl 0.8 V, with +101 ppm (``runs/osc_bias.txt``).
Every point at 0.8 V drifted by +85 to +98 ppm before it, every point at 0.35 V by +41 to +57 ppm.

Cause
-----

The design review read the drift as the varactor gate replica relaxing, because that replica sits 5.6 mV below VDD at slow-cold and so cannot follow the threshold there (note "Varactor gate replica at the supply at slow-cold").
Hand runs of the bench's own start state do not bear that out.
Each took the bench's anchors at the ``vreg`` levels that the bench had found (no search), started one point from them exactly as the bench does, and ran it for 15.6 ns (schematic, about 30 s of CPU a point, 110 s with its anchors).
The drift is the change between the bench's first two windows.
A node held by an ideal source keeps its operating point for the whole run.

=========================================================  ==================  ==================
Change to the point's netlist                              Band 10, 0.8 V      Band 15, 0.8 V
=========================================================  ==================  ==================
None, the bench's case                                     +102 ppm            +71 ppm
``vreg`` held at the start level                           +101 ppm
``vbn`` held                                               +137 ppm
Bank plates on the p side on one square of rppd            +123 ppm
``vctrl`` held at 0.8 V                                    +59 ppm, then flat
Band 15 anchor run for 150 ns instead of 12 ns                                 +32 ppm
All four anchors run for 40 ns instead of 12 ns            +73 ppm
=========================================================  ==================  ==================

With ``vctrl`` held the frequency steps once and then stays within 5 ppm for 10 ns, while every other run keeps rising by 20 to 50 ppm a window.
The slow part of the drift is therefore the control input, which the bench feeds through the filter's last pole (R3, 7.8 kΩ, and 1.35 pF) and the oscillator through its two 10 kΩ feeds and the varactor channel nodes.
An anchor that has run for 150 ns leaves half the drift of one that has run for 12 ns, so much of it is charge that the 12 ns anchor has not yet moved off the coupling capacitors.
In a kicked run of 250 ns the coupled nodes took about 130 ns to settle at slow-cold (515 s of CPU).

Two changes to the gate bias network were tried earlier, on the netlist from before the bias diode became a tail unit, with anchors of their own and ``vreg`` held by a source at 0.40 V (swing 1.0 V), band 15 at 0.8 V:

=============================================================  ====================
Gate bias network                                              Drift
=============================================================  ====================
As drawn (replica on 10 kΩ, RGP and RGN 10 kΩ, CVG 0.6 pF)     +59 ppm
Replica replaced by an ideal source at its operating point     +73 ppm
RGP and RGN 2.5 kΩ, CVG 2.4 pF                                 +102 ppm
=============================================================  ====================

A stiffer or faster gate bias makes the drift worse, because both sides of each varactor rise with the start and relax through similar networks (10 kΩ into a soft node), and the gate side then no longer follows the channel side.

Status
------

No change was made to the gate bias network, since both changes made this drift larger.
The bench still stops at slow-cold, and the case stands in ``signoff/pending`` as ``vco_slow_cold_start``.
The check of 100 ppm is kept, because it is what keeps a frequency from an unsettled start out of the benches' figures.
Anchors that run longer before the start state is taken remove much of the drift: with all four run for 40 ns, band 10 at 0.8 V moved by +73 ppm.
Each further 10 ns of an anchor run costs about 20 s of CPU at slow-cold, and the bench's search runs each anchor four to seven times, so the change has not been made in the bench.
