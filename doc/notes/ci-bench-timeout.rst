Model bench stopped by its time-out in a loaded CI run
======================================================

A whole CI run of commit 4a1d9bc started at 16:22 on 21 December, while another worker ran the oscillator and model benches of a bandgap trial beside it (up to 35 ngspice processes on the eight cores for its first 45 minutes).
signoff stopped the model bench at tt after the 40 minutes that its entry allowed, so bandwidth, phase_margin, relock_time, cold_start_time, jitter and bw_wake had no figure, and the spec check ended in error after 76 minutes.
The oscillator bench at fast ended two minutes short of its own 60.

The time-outs had been set near each bench's wall time in a quiet run, so they stopped healthy runs on a busy machine.
Each bench's time-out now leaves about twice its quiet wall time (model 90, vco 90, div2 60, spur 60, logic 60 and vwin 40 minutes), which still stops a hung run well inside CI's own limit.
The run was stopped after the spec check, and its figures are kept in ``runs/ci.txt``.
