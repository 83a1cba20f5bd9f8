Model bench stopped by its time-out in a loaded CI run
======================================================

A whole CI run of commit 4a1d9bc started at 16:22 on 21 December, while another worker ran the oscillator and model benches of a bandgap trial beside it (up to 35 ngspice processes on the eight cores for its first 45 minutes).
signoff stopped the model bench at tt after the 40 minutes that its entry allowed, so bandwidth, phase_margin, relock_time, cold_start_time, jitter and bw_wake had no figure, and the spec check ended in error after 76 minutes.
The oscillator bench at fast ended two minutes short of its own 60.

The time-outs had been set near each bench's wall time in a quiet run, so they stopped healthy runs on a busy machine.
Each bench's time-out was then set to leave about twice its quiet wall time (model 90, vco 90, div2 60, spur 60, logic 60 and vwin 40 minutes); the vco and model benches have since had 150 minutes (below).
The run was stopped after the spec check, and its figures are kept in ``runs/ci.txt``.

Oscillator wake chain
---------------------

The oscillator's standby and wake chain (balance, a 250 ns entry, 0.5 ms of standby and a 400 ns wake at the bench's 6 ps step and reltol 1e-4, ``makfrac/wake.py``) runs inside the vco bench, and the model bench waits for the same runs through the run cache.
In the CI run of commit 11b5324 the chain at tt ran 68 minutes, 55 of them the wake run (166,121 time points, 2.4 ps a point).
In a CI run of commit 6868398 in a fresh clone from 15:47 UTC on 23 December, with a ``make lock`` of another clone beside it for its first 33 minutes, the entry alone took 18 minutes at tt and 24 at fast, and the wake runs at tt and fast had not ended when signoff stopped the vco and model benches there after their 90 minutes; slow, whose wake ran 60 minutes, gave every figure.
The spec check then ended in error after 5428 s (``runs/ci.txt``).

The vco and model benches now have 150 minutes.
That no longer stops a hung run inside CI's own 60-minute limit, which these runs already exceed (``ci_time`` in ``signoff/pending``).
Copies of the wake run at a larger largest step were stopped by hand unfinished, those at a looser reltol stopped short of the wake's end, and a .save of the written vectors left a held run's CPU unchanged (``runs/wake.txt``), so the chain's cost is not cut yet.
