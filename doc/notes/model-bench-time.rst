Model bench run time
====================

Bench ``model`` was one of the longest benches of the CI run, and the fault ``cp_trim_swap`` runs it again at every corner, so its tt run lay twice on the critical path.
The bench now prints the ngspice CPU time of each stage as a figure (``fit_cpu_s``, ``delay_cpu_s``, ``filter_cpu_s``, ``reset_cpu_s``, ``wake_cpu_s``, ``pump_cpu_s`` and, at tt, ``noise_cpu_s``).
No row reads them.

Where the time went
-------------------

Before the changes below, the tt run (``signoff sim signoff/makfrac.toml model --corner tt``, schematic, ``runs/model_speed.txt``) spent its CPU time as follows.

======  ==============================================================================  ==========
Stage   Runs                                                                            CPU (s)
======  ==============================================================================  ==========
fit     4 anchors, 8 band-search points at vmid, 7 tuning points in each of 3 bands      688
wake    4 anchors and 6 points at each of the two opposite supplies and temperatures    456
noise   ISF (kicked and reference transients), tank and varactor ``.noise``, edges      487
delay   one divider transient                                                           132
pump    one run of 96 operating points (16 codes at 3 lock voltages, up and down)       66
reset   one detector transient                                                          25
filter  3 filter runs and 3 AC runs of the oscillator's control input                   7
======  ==============================================================================  ==========

An oscillator run from a settled start costs 15 to 20 s, almost all of it in device evaluation, and an anchor run about 30 s.
The oscillator's settled measurement is therefore the bench's currency, and the changes below remove runs, not points of a run.

What was changed
----------------

The band search no longer runs the logic's binary steps.
Because the bank rises with the band code, those steps end on the highest band at or below the target, so the bench steps one band at a time from a first guess to the pair that brackets the target and then picks the nearer of the two, as the logic does.
The guess is read off the bands already measured at vmid, so the middle channel is searched first and the searches at the ends of the range usually cost the two bands that the choice compares.
The bank that the sampled model reads then has fewer measured bands at vmid, which moved the cold start by 0.2 % at tt.

The bottom and top channels are tuned at 0.35, 0.425, vmid, 0.725 and 0.8 V, so the search's run at vmid in the chosen band is one of the five.
On the seven points of the tt run, a cubic through five of them moved Kvco by under 0.03 % and f at vlo and vhi by under 5 kHz, against 1.3 MHz for one trim count.
The middle channel keeps the vco bench's seven points, as ``blocks.fit_oscillator`` does, because its fit feeds the jitter estimate (see below).

The pump is run only at the trim codes that a channel or a wake asks for, at most 9 points instead of 48.

The stages that do not depend on each other run side by side in two forked processes after the fit, each with one ngspice run at a time: the divider delay, filter and detector in one, the opposite conditions' oscillator in the other.
At tt the two opposite conditions are split between them.
Each process counts the CPU of its own children, so the stage figures stay exact when they overlap.
The bench's total (``ngspice CPU time``) also includes a few seconds of those processes' own Python time.

At tt the bench now makes 45 oscillator runs instead of 53 and 9 pump points instead of 48.
Every figure stayed within 0.2 % of the run before the changes at tt, and of the CI run at slow and fast, and jitter_ps and bw_wake_mhz at tt are unchanged (schematic, ``runs/model_speed.txt``).
At equal load that is about 11 % less CPU time at tt.
The wall time falls further, because the stages after the fit overlap: 24 minutes before and 14 after at tt, though under different loads, and about 10 minutes at slow and fast.
The CPU time is still over the aims of 900 s at tt and 500 s at slow and fast.

What was left
-------------

The wake still needs its 4 anchors at each opposite condition, because a start state interpolates between two bands at both ends of the tuning range.
A start borrowed from this corner's anchors would begin away from the other condition's operating point, and each trim count is 1.3 MHz wide, so a few ppm of shift can move bw_wake by a trim step.

The noise stage is unchanged. The ISF already uses 20 kicks, the lower end of the range that the tool notes give, and the tank's ``.noise`` points are a small part of the stage.
The divider delay comes from the divider bench's own stimulus.

CPU time depends on the machine's load.
The same oscillator runs cost 15 to 20 % more CPU time at a load of 7 to 8 on the 8 cores than with the machine half idle, so compare the run counts in ``runs/model_speed.txt`` as well as the seconds.

Jitter estimate and vlock
-------------------------

A first version tuned the middle channel at five points as well.
Its vlock moved by 20 µV, the fitted gain by 0.02 %, and every other figure by under 0.2 %, but the ISF's tail time constant moved from 28.3 to 17.8 ns and the jitter estimate from 0.992 to 1.057 ps (tt, schematic, ``runs/model_speed.txt``).
The tail's fit over its grid of time constants is that sensitive to the bias point, which matches the spread of about 1 dB that ``runs/noise.txt`` gives over kick sets.
The middle channel therefore keeps the seven points and its lock voltage, and the estimate's spread stays as the noise notes describe it.
