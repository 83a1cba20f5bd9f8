Model bench run time
====================

Bench ``model`` is one of the longest benches of the CI run, and the fault ``cp_trim_swap`` runs it again at every corner, so its run lies twice on the critical path.
The bench prints the ngspice CPU time of each stage as a figure (``fit_cpu_s``, ``delay_cpu_s``, ``filter_cpu_s``, ``reset_cpu_s``, ``wake_cpu_s``, ``pump_cpu_s`` and, at tt, ``noise_cpu_s``).
No row reads them.

Where the time goes
-------------------

With the extracted detector and pump, the tt run spent its CPU time as follows (``signoff sim signoff/makfrac.toml model --corner tt``, schematic, commit db84b2f, load average about 7.5, run record Model bench run time, section Lanes).

======  =========================================================================  ========
Stage   Runs                                                                       CPU (s)
======  =========================================================================  ========
noise   ISF (kicked and reference runs), tank and varactor ``.noise``, edges        470
fit     4 anchors, 6 band-search runs at vmid, 7 tuning points in the middle        416
        band and 4 in each outer band
wake    4 anchors and 6 points at each of the two opposite supplies and             381
        temperatures
delay   one divider transient                                                       108
reset   one detector transient                                                      20
pump    one run of the operating points at the trim codes used                      16
filter  3 filter runs and 3 AC runs of the oscillator's control input               5
======  =========================================================================  ========

The two ISF transients alone took 315 s, and an oscillator point from a settled start 12 to 20 s.
At slow and fast there is one opposite condition and no noise stage, and the runs took 845 s and 892 s.

How the stages run
------------------

Every ngspice run of the bench is a job in one of two forked worker processes, so you will see at most two ngspice processes at once.
Each worker counts the CPU of its own children, so the stage figures stay exact while stages overlap.
A job may hold both lanes and run two ngspice processes itself, which only the fit's four anchors do, because nothing else can start before them.
A free worker takes the most urgent waiting job in this order, and waits when that job needs both lanes:

=======  ==========================================================
Order    Stages
=======  ==========================================================
1        fit (anchors, band searches, tuning points)
2        noise (ISF runs, in-band edge runs, tank noise)
3        divider delay, wake anchors and points
4        detector reset, filter, pump
=======  ==========================================================

The fit and the noise form the longest chain, because the ISF needs the middle channel's band and lock voltage.
The runs that need no tuning (the fit's anchors, the divider delay, the detector reset and each opposite condition's anchors) are queued at the start.
Each wake condition then waits in a thread of its own and starts a channel's two points as soon as that channel is tuned.
The noise runs start once the middle channel is tuned, and the tank noise follows the two ISF runs.
The filter runs after the fit, and the pump after the wake, because the pump is run only at the trim codes that a channel or a wake asks for.
The relock and cold start of the three channels (the sampled model, about 100 s of Python after the last ngspice run) are six more jobs in the two workers.
The bench's line ``ngspice CPU time`` is the sum of the stage figures, and the workers' own Python time is given beside it.

The runs themselves are unchanged: the same anchors, start states, points and decks as before, so every figure is unchanged to the printed digit at all three corners.
Only the order of the runs and the log lines change.
Oscillator points are reported in the order they were asked for, and a wake point names its supply and temperature.

Earlier changes
---------------

The band search steps one band at a time from a first guess read off the bands already measured at vmid, to the pair that brackets the target, and then picks the nearer of the two, as the logic does.
The middle channel is searched first, so the outer searches usually cost only the two bands that the choice compares.
The outer channels are tuned at 0.35, 0.425, vmid, 0.725 and 0.8 V, so the search's run at vmid is one of the five, and the middle channel at the vco bench's seven points (see below).
The pump is run only at the trim codes that a channel or a wake asks for.

What it saves
-------------

The runs below were made one bench at a time with the machine's load average at 4 to 8 (schematic, commits db84b2f and 91e28ce, run record Model bench run time, section Lanes).

======  ===========  ===========  ===========  ===========
Corner  Wall before  CPU before   Wall after   CPU after
======  ===========  ===========  ===========  ===========
tt      15:56        1418 s       12:13        1355 s
slow    10:25        845 s        6:46         668 s
fast    10:54        892 s        9:09         895 s
======  ===========  ===========  ===========  ===========

The CPU time of the same runs varies with the machine's load by up to 50 %, so compare the wall time against the CPU time of the same run.
After the change the wall time is close to half the CPU time, plus 40 to 53 s of the bench's own Python at the end.
The aims of 800 s of CPU at tt and 450 s at slow and fast are not met, and neither are the wall-time aims of 8 minutes at tt and 6 at slow and fast, because the runs are the same.

What was weighed and left
-------------------------

Each of these cuts would save CPU time, but each changes what is measured, so none was made.

* Outer-channel tuning points.
  The cubic fit needs five points, so a channel tuned at four points would need a quadratic.
  On the middle channel's seven points of the tt run, a quadratic through four of them moved f at vlo and vhi by 65 to 103 kHz, Kvco by up to 0.2 % and vlock by about 1 mV.
  One trim count is 1.3 MHz wide, so such a shift can move a channel's trim code by one step, which changes its pump current by about 5 %.
  It would save two runs, about 30 s.
* Fewer wake anchors.
  The start state interpolates between two bands at both ends of the tuning range, and the anchor grid must be two bands by two levels.
  Start states from fewer anchors would have to borrow this condition's band shape, and a wake point's trim code moves with a few hundred kHz at either end of the window.
  No start state of that kind has been tried.
* Divider delay.
  ``blocks.divider_delay`` takes no period count, so it runs the divider bench's own stimulus.
* ISF and tank noise.
  The ISF already uses 20 kicks, the least that the tool notes allow, and the jitter estimate moved by 6.5 % when the middle channel's lock voltage moved by 20 µV in an earlier version.
  The tank's ``.noise`` runs at 12 bias points and the in-band edge runs are left as they are.

Jitter estimate and vlock
-------------------------

The middle channel keeps the vco bench's seven tuning points, because its fit feeds the jitter estimate.
A five-point fit moved its vlock by 20 µV, the fitted gain by 0.02 % and every other figure by under 0.2 %, but the ISF's tail time constant moved from 28.3 to 17.8 ns and the jitter estimate from 0.992 to 1.057 ps (tt, schematic, run record Model bench run time).
The tail's fit over its grid of time constants is that sensitive to the bias point, which matches the spread of about 1 dB that the noise run record gives over kick sets.
