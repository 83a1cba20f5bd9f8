Lock bench too long for CI
==========================

The lock bench took about 71 minutes at tt on a loaded 8-core machine (``signoff sim signoff/makfrac.toml lock --corner tt``, first record in ``runs/lock.txt``), and the whole CI run with it at all three corners failed after 6757 s.
The part of that run's output on record ends with the pending list, printed after the verdict, so it does not show which item failed; a time-out of the lock bench, set at 110 minutes, fits the run's length.
``make test`` now prints the pending list before ``signoff run``, so that the verdict is the last line.
The ten-cycle run dominated the bench. It was simulated twice over about 110 ns, first with the pump off to find the divider edges and then with the reference placed, and each pass cost about 1,800 s of CPU time.

Cause
-----

ngspice lowers trtol to 1 for every device whenever XSPICE devices are present, so the d_cosim modulator held the step near 2.2 ps against the 6 ps limit (``runs/step_time.txt``).
The pump-off pass simulated all ten cycles only to learn where the divider edges fall.

Fix
---

The ten-cycle deck sets ``.option xtrtol=7``, which keeps the default truncation tolerance with the XSPICE devices present.
Two copies of the pump-off deck that the lock bench wrote at tt (commit 9254df5, schematic) were run by hand side by side over 40 ns, one with and one without it. The one with it finished in 398 s at 8,708 time points, when the one without it had reached 25.9 ns. Its divider edges lay up to 21 ps later over 39 ns than those of the earlier pump-off pass without it.
That shift is the trapezoidal rule's frequency error at the longer step, about 600 ppm at a mean step of 4.6 ps, and the oscillator's step still stays within the 6 ps limit of 50 steps a cycle.
Counts, charge and power, the ten-cycle run's figures, do not depend on it.

The pump-off pass is now a 40 ns probe.
It gives the divider's third edge and the oscillator's frequency from 12 ns on, measured as the vco bench measures it, and the remaining edges follow from the modulator's ratios.
Applied to the pump-off passes of the earlier CI run (schematic), with the period fitted from 12 to 36 ns, this prediction missed the measured edges by at most 51 ps at tt and 12 ps at fast over ten cycles.
At slow it misses by whole oscillator cycles, because the divider there loses swallows: by the last cycle the divider edge came 2.6 ns before its predicted time. The run still counts those cycles and measures their phase errors, only no longer about 100 ps.

The figures and run times after the fix are in ``runs/lock.txt``.
The settling run, 2473 to 2566 s of CPU time with the three corners side by side, is now the longest part of the bench, and it runs beside the ten-cycle run.

Settling run shortened
----------------------

The settling run then cost about 13 ms a time point and 123 points a reference cycle over 12 µs, while the linear model's frequency error stays under 1 ppm from about 6 µs on.
It now stops at 7 µs and takes its frequency error over the last microsecond.
In the runs of ``runs/lock.txt`` (schematic, shared machine) it took about 102,000 time points and 975 to 1019 s of CPU time a corner at tt and slow, and the whole bench 21 to 23 minutes of wall time.
It still integrates with Gear's rule (note "Settling run: time step collapse after 1.9 us").
At slow the linear model falls under 1 ppm at 6.73 µs, so there the last microsecond still holds part of the settling.

Parts side by side
------------------

In the CI run of ``runs/ci.txt`` the bench at tt took 35 minutes of wall time.
The oscillator fit took 6 minutes and the divider delay 2.7 minutes after it. The ten-cycle arm (probe 512 s and ten-cycle run 980 s of CPU time, one after the other) then ran beside the settling run (1362 s) and set the end, not the settling run.

The divider delay needs only the channel's frequency, so it now runs beside the oscillator fit, which holds two ngspice processes at a time.
The probe and the ten-cycle run need only the band, the trim code and the lock vctrl, so the ten-cycle arm starts as soon as the fit ends. It runs beside the pump, filter and control-input runs and then beside the settling run.
The bench never runs more than three ngspice processes at once.

The whole bench at tt then took 22 minutes of wall time (``runs/lock_trapezoidal.txt``, commit 7a7220a, schematic) and gave the figures of the CI run to the last digit.
The fit took 4.8 minutes with the divider delay hidden in it, the settling run 14.6 minutes and the ten-cycle arm 17.0 minutes.
Part of the gain is a lighter machine, because each run's CPU time was 33 to 39 % lower than in CI.
With CI's CPU times the new order gives about 31 minutes, and the ten-cycle arm still sets the end.

Probe length
------------

A 28 ns probe takes 30 % fewer points than the 40 ns one and still holds the divider's third edge, which comes at 19.3 to 23.7 ns.
The tank is still speeding up over the probe, however (3.19303 GHz from 12 to 28 ns and 3.19373 GHz from 12 to 40 ns at tt), so the shorter probe placed the reference 8 ps later at tt and slow.
The counts and the power did not change, but the correction ratio went from 1.254 to 1.300 at slow and from 1.039 to 1.054 at tt (``runs/lock_trapezoidal.txt``).
The charge does not follow the sum of the phase errors in proportion: 8 ps less on each of the ten cycles took 83 ps off the sum and only 3.0 fC off the 43.7 fC of charge at slow.
A change made only to save time may move the bench's figures by 2 % at most, so the probe stays at 40 ns.

Extracted pump
--------------

With the drawn detector and pump in the loop, the settling run took 1777 to 2148 s of CPU time a corner in the whole CI run of ``runs/ci.txt`` against 971 to 1416 s on the schematics, at about the same number of points.
Magic's extraction gives the pump 337 separate transistors, among them dummies with all four terminals on one rail, where its schematic has about 125 instances with m up to 12, and each one is evaluated at every step.
The lock bench then set the end of the spec check, and the CI run took 81 minutes.
A netlist with the parallel transistors merged back into m (the kit's multiplier, with each net's junction totals kept) and the shorted dummies dropped cut the settling run's CPU a point by 42 % at slow on the branch ``reduce``; it is not merged yet, because its frequency error at slow moved from 2.32 to 2.93 ppm and no whole CI run has been made with it.

Characterisation shortened
--------------------------

In the CI run of ``runs/ci.txt`` the characterisation took about 8 minutes at tt before the settling run could start, and it sits on the critical path of the whole CI run.
Run alone at tt on the merged netlists (commit db84b2f, extracted pump and detector) it took 3.5 minutes: 53 s of anchor runs, 59 s of band search, 90 s of tuning and 6 s for the pump, filter and control input.
The band search was a binary search of four oscillator runs one after the other, while the tuning ran its twelve points two at a time and left the third process idle once the divider delay had ended.

The search now starts at the band that the anchor runs point to.
Each anchor run already holds the tank's frequency at band 0 and band 15 at both ends of the vctrl range, so the bench interpolates them to the search point and takes 1/f² as linear in the band code.
The first step runs the two bands about that guess side by side, and when they bracket the target the search ends there.
Otherwise it goes on with two bands at a time spread evenly over what is left.
The bank rises with the band code, so the pair is exactly the one that the binary search finds, and a pair whose frequencies fall with the band code stops the bench.
At tt the guess is band 8.70 against a crossing at about 8.55, so bands 8 and 9 end the search in one step.
At slow it is band 10.19, but band 10 runs only 0.06 % above the target at the search point (crossing at about 9.94).
The first step then missed, and the search took seven runs in four steps where the binary search takes four runs one after the other, so it saved no time there and cost about 50 s more CPU.
Walking to the pair just below or above a missed guess would end such a search in two steps; it was not run.
The oscillator runs of the search and the tuning now go through the bench's own pool of three workers, which they share with the divider delay, so they run two at a time while the divider bench runs and three at a time after it.

The tuning points, the fit and every run after it are unchanged, so the settling run and the ten-cycle arm get the same band, trim, lock vctrl, gains, divider delay, pump current and control-input network.
At tt the characterisation's ``fit.json`` equals that of the bench at db84b2f byte for byte, and the whole bench gave db84b2f's figures to the last digit.
At slow and fast the settling, probe and ten-cycle decks of the final runs equal those that the bench of db84b2f writes from the same characterisation (``runs/lock_speed.txt``).

From the bench's start to the settling run, at tt:

==================================  =============  ==================
Run (load average)                  db84b2f        this change
==================================  =============  ==================
Whole bench (0.5 to 2 / 9)          209 s          190 s
``--characterise-only`` (6)         not run        165 s
==================================  =============  ==================

At slow the whole bench took 190 s to the settling run and at fast 240 s, both under a load average of about 7.
The anchor runs (53 to 97 s under that load) are now the largest part, and at fast they alone took 97 s.
The target of 4 minutes alone at tt is met, but db84b2f alone on a light machine already met it, so the gain on CI's loaded machine is the two to three oscillator run times that the search no longer waits for, about a minute there.
The other callers of ``blocks.fit_oscillator`` (the noise characterisation) keep the binary search, one run at a time, and their own pool of two.

Other ideas were weighed and not taken.
Tuning one band only when its lock vctrl sits well inside it would save six runs, but at tt the two candidates lock 0.117 V and 0.144 V from vmid, too close to decide without tuning both, and the fit of the band left out would no longer be checked.
Fewer tuning points change the fitted curve and with it vlock and Kvco.

Ten-cycle arm
-------------

The probe was left at 40 ns.
It gives the ten-cycle run three things: the divider's third edge, the tank frequency from 12 ns on, and the reference buffer's delay.
The tank frequency is the one that matters, because the tank is still speeding up over the probe and the 28 ns probe moved the correction ratio at slow by 3.7 %.
No other length or placement was run at the three corners, so none is proposed here.
With the shorter characterisation the arm starts 20 to 45 s sooner at tt, beside the settling run as before.
