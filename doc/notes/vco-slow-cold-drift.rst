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

Coupled nodes far from their operating point
--------------------------------------------

A kicked run of 150 ns at band 10 and vctrl 0.8 V, with vreg at its balanced level, shows why (hand run, schematic, commit ac233fc's oscillator and bias, ``runs/osc_bias.txt``).
The start pushes the varactor gate nodes, the gate replica and the control input's nodes above their operating points, and they relax with a time constant of about 60 ns.
At slow-cold the replica is off, so only the 10 kΩ resistors pull these nodes back, and they start about 2.5 times further out than at tt.

================  ==========================  ==========================
Node              Slow-cold, mean less op     tt, mean less op
                  at 12, 48 and 150 ns (mV)   at 12, 48 and 150 ns (mV)
================  ==========================  ==========================
``xvco.gp``       +84, +63, +21               +32, +20, +3
``xvco.vg``       +67, +50, +19               +27, +16, +4
``xvco.sp``       +87, +56, +7                +44, +22, -5
``vctrl``         +57, +47, +14               +35, +24, +6
================  ==========================  ==========================

The tank frequency at slow-cold comes within 10 ppm of its value at 150 ns only after about 100 ns.
A short anchor takes these nodes at their operating points, which is right once they have relaxed, but the varactor voltage that the start then implies differs from the settled one, so every point started from it runs high.
Points started from the bench's 12 ns anchors ran 641 to 1596 ppm above the frequency of a 150 ns kicked run at the same band and vctrl, even where they passed the drift check:

=====================  ==============  ===============  ==================
Band, vctrl            150 ns run      12 ns anchors    150 ns anchors,
                       (GHz)           (ppm, drift)     own means (ppm,
                                                        drift)
=====================  ==============  ===============  ==================
0, 0.35 V              2.880276        +641, +41        -127, +10
5, 0.575 V             3.050202        +1296, +61       +350, +9
10, 0.8 V              3.255071        +1596, +98       +375, +12
15, 0.8 V              3.462615        +1327, +71       -83, -2
=====================  ==============  ===============  ==================

The last column starts each point from anchors run for 150 ns, whose coupled nodes and control input nodes take their own means over the last cycles instead of their operating points.
Anchors of 150 ns that kept the operating points gave +634 to +1544 ppm, so the length alone does not help.
At tt the same comparison at band 10 and 0.8 V gave +573 ppm from 12 ns anchors and +420 ppm from 150 ns anchors with their own means, against a 150 ns run that still wanders by about 100 ppm, so the bench's frequencies carry an offset of about +500 ppm at tt as well (``vco_start_offset`` in ``signoff/pending``).

Fix
---

The bench keeps its 12 ns anchors.
A point whose two windows differ by more than 100 ppm is run again from anchors of 150 ns that take their own means (``LONG_ANCHOR_STOP`` in ``makfrac/vco_bench.py``), and from then on every point of that corner is, so that the vco bench's table, the lock bench's fit and the spur bench's gain each come from one set of start states.
A point that still drifts by more than 100 ppm from the long anchors fails.
In the whole CI run of commit fa29b5d no point at tt, slow or fast needed the long anchors (``runs/ci.txt``).
Between anchors the long start states are interpolated like the short ones, so the points at slow-cold carry an uncertainty of about 400 ppm (the table above).

Status
------

The gate bias network was not changed, since both changes tried made this drift larger.
