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
Those decks hold ``vreg`` there with a source: both impulse-sensitivity runs, the bias-point ``.op`` and ``.noise`` runs of the tank and the varactors, and the output divider's transient.
In a bias-point run the tank is forced to one instant of the cycle, and the amplifier's operating point would then lie at a rail, so the level must be held there in any case.
The bench ``makfrac.noise`` takes the level from its own fit's anchors.

What the held level leaves out
------------------------------

* The loop's response to each kick. The detector sees the kick's change of amplitude and moves ``vreg``, which settles over microseconds, far beyond the 12 ns that the runs follow a kick, so the runs could not resolve it with the loop free either.
* The noise of the detector, its reference and the amplifier, which reaches the tail current through ``vreg``. The phase noise estimate has no term for it.
* Any difference between the level interpolated from the four anchors (bands 0 and 15 at 0.35 and 0.8 V) and the balance at the lock point itself.

The divider bench takes its top frequency from one kicked anchor run of its own, and that run still starts ``vreg`` at rest.
In the CI run above it swung 1.234 V at tt and put the test at 3.759 GHz, 1.1 times 3.417 GHz, while the vco bench gave 3.499 GHz with the loop balanced.

Result
------

With the fix the model bench at tt completed (``signoff sim``, commit 0015069, ``runs/bias.txt``).
Both runs held ``vreg`` at 0.3675 V and gave 177 rising crossings, with a swing of 0.972 to 0.981 V and the tank at 3.194 to 3.199 GHz in each.
The tank still speeds up by about 1400 ppm over the run, as the coupling networks settle after the kick from the operating point, and the two runs do so alike.

The jitter estimate is 1.86 ps against 2.0 ps, of which 1.71 ps comes from the oscillator (L(1 MHz) -105.0 dBc/Hz, ISF rms 0.297 rad/pC).
The last CI run without the regulation gave 0.70 ps from the oscillator (-112.1 dBc/Hz, ISF rms 0.135 rad/pC in ``runs/noise.txt``).
The cause of that rise has not been looked into.
