CI run of the restart correction over two hours
===============================================

The whole CI run of commit 22ba0d2 took 8519 s in a fresh clone on the eight cores, and the project's own CI stopped the run of the commit after it at its 7200 s.
The spec check took 6353 s and the faults 1860 s.

Causes, from that run's folders (``runs/ci.txt``):

- The vco, model, divider, spur, div2, trim and vwin benches counted 28,200 s of ngspice CPU, so with the lock and flow benches the eight cores alone hold the spec check over an hour.
  The lock bench's settling, probe and ten-cycle figures, 19,200 s in all, were ngspice's analysis time, which runs with the clock on a busy machine (``runs/ci_load.txt``), so the lock bench's CPU is not known for that run.
- The model bench ran the oscillator's standby chain in one of its two lanes for 90 minutes, so its other runs went one at a time and ended 16 minutes after the chain.
- The wake run of that chain took 166,192 time points at tt, at ngspice's truncation tolerance of 7, though it gives levels and slopes and no frequency.
- The four anchors of each corner ran two at a time, and the vco, model and lock benches all waited for them through the run cache (16 minutes at tt).
- With eleven jobs each of the four faults got two, so the divider's fault ran its third corner after the other two; and the run cache missed every run of a fault's copy, because signoff's start-up file names the copy's folder on its search path.

Fixes:

- The wake run uses a truncation tolerance of 30, which took 36 to 39 % fewer points and moved its levels by 2 to 17 uV (``runs/wake.txt``).
- The standby chain gets a worker of its own in the model bench, outside its lanes.
- The vco bench runs the four anchors at once.
- makfrac runs twelve jobs, so each fault gets three.
- The run cache leaves the start-up file's search path out of a key when every file that the deck includes was found by its own path.
- The lock and spur benches print ngspice's analysis time as such, and the lock bench prints its ngspice CPU from the operating system.

A whole CI run of the commit with these fixes, started at 05:58 UTC on 24 December with a ``make lock`` of another clone beside it from 06:00, was stopped by hand after an hour: with 27 processes on the eight cores the chain's entry run at fast took 34 minutes (06:21 to 06:55) and its wake had only started, so every run on the chain got about a third of a core.
Every ngspice run now goes at a lower priority (nice 10) except those of the oscillator's standby chain and the lock bench's settling, probe and ten-cycle runs, so that the longest chains take whole cores and the short runs fill the rest.

The whole CI run of commit 0c0e2e8, with all of these, ended in SIGNOFF PASS with every row met, and its test command took 7380 s: the spec check 6173 s and the faults 833 s (``runs/ci.txt``).
The chains ran at full speed (the wakes ended by 07:54, 52 minutes into the run, against 100 minutes before), and the faults' copies took every unchanged oscillator run from the cache and ran their three corners at once.
The benches' ngspice CPU still adds up to about 42,000 s, so the eight cores alone hold the spec check near 87 minutes, and the model bench at tt, whose runs went at the lower priority, ran alone for the spec check's last 13.
None of the fixes cuts that CPU by more than the wake run's share, so the run stays over CI's 60-minute limit and the project CI's 7200 s (``ci_time`` in ``signoff/pending``).

The project's CI then stopped its run of the records after 0c0e2e8 at its 7200 s.
In the run of 0c0e2e8 the model bench at tt had two lanes, and from 07:36 to 08:33 both held one long job each, the restart's six runs one after another and the four anchors of the wake at 1.14 V and 125 C one after another, while the fit's tuning points, the head of the bench's longest chain, waited; pytest (250 s) and the drawn blocks' configurations ran before the spec check; and the anchors' search took 2 to 7 runs each, its second level 0.18 V below the first or at rest.

Further fixes:

- ``make test`` starts the whole loop's sign-off at once, with its output kept in ``build/test/makfrac.log``, and runs pytest and the drawn blocks' configurations beside it; the loop's output follows them, so its verdict stays the last line.
- The model bench has four lanes, and a job of the wake, the restart or a later stage leaves one of them free for the fit and the noise. The restart's phases and corrected runs and each anchor of the wake's conditions are jobs of their own.
- The anchor search's second level is a step from the first at a nominal 1 V of detector error per V of vreg.

The whole CI run of commit 2f78feb with these ended in SIGNOFF PASS with every row met, and its test command took 6730 s: the spec check 6043 s, beside it pytest in 510 s, and the faults 669 s (``runs/ci.txt``).
That is under the project CI's 7200 s by 470 s, and still over CI's 60-minute limit (``ci_time`` in ``signoff/pending``).
The model bench at tt still ended last, 101 minutes in: its fit and noise ran first and ended at 15:28 and 15:37, and the wake's anchors then started in the remaining lanes.
With more processes on the machine (load average 25 to 31) each run also took more CPU than in the run of 0c0e2e8.
The searches took fewer runs at tt and fast and more where the balance lies at rest, and ended at other levels within their tolerance, which moved the bandwidth at fast from 0.928 to 0.883 MHz (another trim code) and the jitter estimate from 1.73 to 1.84 ps.
