Oscillator bench run time
=========================

Bench ``vco`` ran in the first wave of the CI run for 18 to 26 minutes a corner, and the lock bench at fast could not start before a vco or model job ended.
It cost 1432, 1197 and 1811 s of ngspice CPU time at tt, slow and fast (``runs/ci.txt``).
The bench now prints the CPU time of each stage as it ends (``anchors``, ``band ends``, ``window and Kvco points`` and ``cold start``), so you can read where a run spent it from the log.

Where the time goes
-------------------

Every frequency point is a transient of 6.2 ns from the settled start, and an anchor is a kicked run of 12 ns.
A hand run of the tt point at band 8 and 0.575 V (``rusage all``, schematic) took 3316 time points, 482 of them rejected, and 10693 Newton iterations.
Of its 16.9 s, 14.6 s went to the matrix load, that is PSP device evaluation, and about 1.2 s to reading the deck and the operating point.
In the runs of ``runs/vco_speed.txt`` a point took 10 to 20 s on average and an anchor 19 to 30 s, depending on the corner and the machine's load, and the cold start 5 to 8 s.

Before the change below, each corner ran these transients:

=============================  ===============================================  ========  ========  ========
Stage                          Points                                           tt        slow      fast
=============================  ===============================================  ========  ========  ========
anchors                        bands 0 and 15 at 0.35 and 0.8 V                 4         4         4
band ends                      every band at 0.35 and 0.8 V                     32        32        32
window and Kvco points         vlo, vhi and 5 inner Kvco points, window bands   42        49        56
cold start                     bias enable with the tail bypass, 4 µs           1         1         1
=============================  ===============================================  ========  ========  ========

The rows need every band end, because ``vco_band_overlap`` takes the smallest overlap of all 15 adjacent pairs and ``vco_swing`` the smallest swing of every point.
``vco_window_cover`` needs vlo and vhi in every window band.
Only ``kvco_mhz_per_v`` and ``kvco_spread_pct`` read the inner Kvco points.

What was changed
----------------

The inner Kvco points (0.425 to 0.725 V) are now run only in the lowest and the highest window band and in each window band whose ends bracket 3.2 GHz (``kvco_bands``).
Because the frequency rises with vctrl, a band whose ends do not bracket 3.2 GHz can't hold the Kvco figure, so ``kvco_mhz_per_v`` is taken from the same band and segment as before.
The spread is the largest over these bands.
In the runs before the change the segment slopes of every window band had the same shape.
The spread changed by at most 0.22 points from one band to the next, and it rose with the band code at fast:

======  ============  =============  ===============
Corner  Window bands  Spread (%)     Bands tuned now
======  ============  =============  ===============
tt      6 to 11       4.29 to 4.57   6, 8, 9, 11
slow    7 to 13       5.45 to 5.58   7, 10, 13
fast    4 to 11       3.38 to 3.88   4, 7, 8, 11
======  ============  =============  ===============

The window and Kvco points now run in one stage after the band ends.
This saves 10, 20 and 20 transients at tt, slow and fast.

Results
-------

Runs before and after, at each corner alone on the branch, are in ``runs/vco_speed.txt`` (schematic).
Every row figure, Kvco, window_bands and start_us stayed the same to the last printed digit.
Every point that both runs made gave the same frequency, swing and drift.
Only two figures moved, because their worst point is no longer run: the spread at slow by -0.016 points (band 12 was the worst) and drift_max_ppm at fast from 92.6 to 82.1 ppm (band 9 at 0.425 V).

======  ==================  =================  ==============  ===============  =================
Corner  Transients before   Transients after   CPU before (s)  CPU after (s)    Wall after (min)
======  ==================  =================  ==============  ===============  =================
tt      79                  69                 1307            797              7.0
slow    86                  66                 1198            898              7.8
fast    93                  73                 1752            1502             13.0
======  ==================  =================  ==============  ===============  =================

The same transient took up to half as long again at a higher load of the machine, so compare the transient counts as well as the seconds.

What was left
-------------

The bench still costs more than 600 s a corner, and at fast it takes 13 minutes of wall time against the aim of 8.
The four anchors, the 32 band ends and the window points that the rows need are 48 to 52 transients.
At the costs of the runs after the change they come to about 550 s at tt, 720 s at slow and 1090 s at fast before any Kvco point, so no choice of points alone reaches that aim at slow and fast.
A smaller cost a transient would have to come from the deck that the lock, model, divider and div2 benches share with this one.

The cold start was kept at 4 µs.
It costs about 5 s, and its last 3 µs show that the tail gate stays within 0.5 % of its level after the bypass opens (it drifts by -0.12 % at 4 µs at tt).

Taking f at vlo and vhi from a spline through the seven Kvco points would have saved two transients a window band, but it missed the run points by up to 105 kHz (fast, band 9, vlo), and the window bands outside ``kvco_bands`` have no such points.
Running the Kvco grid only in the bracketing bands would have saved another 10 transients a corner, but the spread would then read up to 0.27 points low (fast), because the top window band is the worst at tt and fast.
