Impulse-sensitivity runs started from two levels of vreg
========================================================

The oscillator's impulse sensitivity comes from two transients of the vco bench's deck at the middle channel's lock point, one with 20 charge kicks into ``outp`` and one without.
Both are kicked from the operating point at 100 ps, and the phase of each kick is read from the rising crossings of the two runs, which must pair one to one.

Failure
-------

In the whole CI run of commit 5375267 the model bench at tt stopped on "174 reference and 177 kicked crossings do not pair".
The kept waveforms show two different oscillators:

=========  ================  =====================  ==================  ===================
Run        vreg at start     Swing, 4 to 59 ns      Frequency           Rising crossings
=========  ================  =====================  ==================  ===================
kicked     0.3675 V (.ic)    0.979 to 0.985 V       3.193 to 3.198 GHz  177
reference  0.570 V (rest)    1.204 V                3.145 to 3.150 GHz  174
=========  ================  =====================  ==================  ===================

The decks took ``vreg`` from ``vco_bench.settled_regulation``, which looks up the anchors that the running process holds in memory, and leaves ``vreg`` at its operating point when it finds none.
The model bench runs every job in one of its forked lane processes.
The lane that wrote the kicked deck had run the corner's anchors and the lane that wrote the reference deck had not, so the reference run started at rest, where the still tank leaves the amplifier at its highest output.
The loop's integrator barely moves within 59 ns, so that tank stayed at the supply limit, 1.5 % slower, and fell three cycles behind.

Fix
---

The model bench now takes the level from the anchors' start states in its main process (``vco_bench.regulation_level``, as for the input fit) and hands it to every oscillator deck of the noise estimate.
The bench ``makfrac.noise`` takes the level from its own fit's anchors.

The transients, both impulse-sensitivity runs and the output divider's run, start ``vreg`` there with an ``.ic`` and let the loop run free, as the anchors do.
In the hand runs below ``vreg`` moved from 0.3670 V at 4 ns to 0.3684 V (reference) and 0.3687 V (kicked) at 59 ns.

The bias-point ``.op`` and ``.noise`` runs of the tank and the varactors hold ``vreg`` there with a source, because the tank is forced to one instant of the cycle and the amplifier's operating point would then lie at a rail.
Without the source, the tank deck of the rerun below put ``vreg`` at 0.014 to 0.024 V at four of its 12 bias points, at 0.29 V at two and at 0.56 V at six (hand run of its operating points).
The held level leaves out the noise of the detector, its reference and the amplifier, which reaches the tail current through ``vreg``, so the phase noise estimate has no term for it.
It also leaves out any difference between the level interpolated from the four anchors (bands 0 and 15 at 0.35 and 0.8 V) and the balance at the lock point itself.

Held against free in the impulse-sensitivity runs
-------------------------------------------------

A first version of the fix held ``vreg`` with a source in the impulse-sensitivity runs as well.
The same pair of decks run by hand with the loop free from the same level gave a smaller sensitivity, so the runs now leave the loop free.
Both pairs gave 177 rising crossings at tt, band 8, 0.5795 V, with ``vreg`` from 0.3675 V:

=============  ==================  ==================  ========================  ===========
vreg           ISF rms (rad/pC)    ISF dc (rad/pC)     dc of prompt steps alone  Fit residual
=============  ==================  ==================  ========================  ===========
held           0.2974              0.0816              0.0527                    0.018 mrad
free           0.2459              0.0728              0.0480                    0.007 mrad
=============  ==================  ==================  ========================  ===========

Result
------

With the loop free in the transients the model bench at tt completed with every row met except the stretch band, as before the design (commit 114fc27, ``runs/bias.txt``).
Its jitter estimate is 1.66 ps against 2.0 ps, 1.50 ps of it from the oscillator (L(1 MHz) -106.2 dBc/Hz).
The held version's run had given 1.86 ps, 1.71 ps from the oscillator (-105.0 dBc/Hz, commit 0015069).
The last CI run without the regulation gave 0.70 ps from the oscillator (-112.1 dBc/Hz, ISF rms 0.135 rad/pC in ``runs/noise.txt``).
The cause of that rise has not been looked into.

The divider bench
-----------------

The divider bench takes its top frequency from one kicked anchor run of its own, and that run still starts ``vreg`` at rest.
In the CI run above it swung 1.234 V at tt and put the test at 3.759 GHz, 1.1 times 3.417 GHz, while the vco bench gave 3.499 GHz with the loop balanced.
