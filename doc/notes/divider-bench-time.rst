Divider and div2 bench run time
===============================

The divider bench runs the whole plan of the sync (every ratio from 16 to 31 held for two periods and entered by a change of P, then 21, 30, 22 and 29 twice) as one transient at 1.1 times the corner's top frequency.
The fault ``sync_edge`` runs it again at all three corners, two at a time, so its time a corner adds to the CI run twice.
The div2 bench runs two count transients at the same frequency and one fabric transient at 3.28 GHz.
Both benches take their test frequency from an oscillator run at the top band and vctrl 0.8 V.

Where the time went
-------------------

The table gives the runs of each bench before the changes below, with their CPU time at fast (``runs/divider_speed.txt``, schematic, one run at a time).

==========================================  ===============================================  ============
Bench                                        Runs                                             CPU (s)
==========================================  ===============================================  ============
divider                                      4 oscillator anchors                              103
divider                                      settled oscillator point, top band, 0.8 V         14
divider                                      plan transient, 50 points a tank cycle            508
div2                                         4 oscillator anchors                              122
div2                                         settled oscillator point, top band, 0.8 V         21
div2                                         ``count_300mv`` and ``count_600mv``               85
div2                                         ``fabric``                                        53
==========================================  ===============================================  ============

Only the settled point at the top band and vctrl 0.8 V gives the test frequency.
Its start state comes from the four anchors of the vco bench, but at that corner of the band and vctrl plane the interpolation gives the top anchor a weight of 1 and the other three a weight of 0.
The plan transient costs 10 to 16 ms a time point, depending on the machine's load, and its time points sit at the maximum step nearly everywhere, so its CPU time follows the number of points a tank cycle.

What was changed
----------------

Both benches now run only the anchor at the top band and vctrl 0.8 V and hand it to ``vco_bench.run_point`` in the place of all four (``divider_bench.top_frequency``).
The settled run and its frequency are the same to the last printed digit, because the other three anchors never entered its start state.

The plan transient runs at 33 points a tank cycle (``PLAN_STEPS_PER_CYCLE``).
The bench counts edges and reads the sync's timing from it, and against the run at 50 points every compared edge moved by under 2 ps.
The fixed-ratio run of ``div_delay``, which the model and lock benches call through ``blocks.divider_delay``, keeps 50 points a cycle, because it was not compared.

div2 runs its transients at 25 points a tank cycle, and the fabric run starts beside the oscillator runs, because it does not need the test frequency.

Results
-------

Figures are from the schematics, from ``signoff sim signoff/makfrac.toml BENCH --corner CORNER`` before and after the changes (``runs/divider_speed.txt``).

==========================  ============  ============  ============  ============  ============  ============
Figure                      tt before     tt after      slow before   slow after    fast before   fast after
==========================  ============  ============  ============  ============  ============  ============
ratio_errors                0             0             0             0             0             0
fmax_test_ghz               3.80343       3.80343       3.77469       3.77469       3.81766       3.81766
div_delay_ps                1095.26       1095.91       1475.95       1476.34       833.352       834.269
power_mw                    5.61266       5.61927       4.37184       4.37989       7.18112       7.18286
plan time points            53,145        35,107        53,114        35,080        53,130        35,103
ngspice CPU (s)             941.3         616.6         839.3         463.4         622.4         365.8
==========================  ============  ============  ============  ============  ============  ============

Every period counted the same in both runs at every corner.
Against the run at 50 points, the rising and falling edges of ``div`` moved by at most 1.28 ps, the edges of the sync's outputs p0 to p3 by at most 1.31 ps, ``div_delay_ps`` by 0.92 ps at most and ``power_mw`` by 0.18 % at most.
The bits d0 to d3 moved by up to 8.4 ps, within the one time step of jitter that the plan counter's adc_bridge adds, but every bit still changed at least 1.75 ns before the falling edge of ``div`` that loads it.
At fast, where both runs met a similar load, the plan transient fell from 508 to 330 s, in proportion to its time points.
The CPU times of the whole runs at tt and slow also carry the load of the shared machine, and the CI run on record gave 784, 757 and 830 s at 50 points.

In the div2 bench, ``count_error``, ``gate_runts`` and ``gated_rises`` stayed 0 at every corner.
The edges of the converter output and the spine moved by at most 1.46 ps, ``power_mw`` by at most 0.16 % and ``duty_pct`` and ``spine_duty_pct`` by at most 0.015 points.
Its ngspice CPU time fell from 217, 226 and 281 s to 76, 111 and 156 s at tt, slow and fast.

With the fault ``sync_edge`` applied, the divider bench counted 25, 17 and 25 of 41 periods wrong at tt, slow and fast, as in the CI run, in 579, 610 and 659 s of CPU and 10 to 11 minutes of wall time each.

Tried and not kept
------------------

At 25 points a cycle the plan transient at tt took 26,639 time points and 548 s, and every period counted the same, but the edges of p0 to p3 came up to 2.59 ps late and ``div_delay_ps`` moved by 1.76 ps.
The edges moved together by about 2 ps, so the error is a delay, not noise, and it is over the 2 ps that the comparison allows.

Cost that is left
-----------------

The divider bench still takes 366 to 659 s of ngspice CPU a corner in these runs, and only one of them stayed under the 400 s that lets the fault's three corners run in two waves within 7 minutes each.
At fast the bench took 366 s without the fault and 659 s with it, for the same number of time points, under different loads of the shared machine.
The CI run on record gave 757 to 830 s at 50 points. With the same saving as here (about 40 %) it would give about 450 to 550 s, which is an estimate, not a run.
What is left is the plan transient itself, whose length the plan sets.
