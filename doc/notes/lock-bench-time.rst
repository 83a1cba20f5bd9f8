Lock bench too long for CI
==========================

The lock bench takes about 71 minutes at tt on a loaded 8-core machine (``signoff sim signoff/makfrac.toml lock --corner tt``, recorded in ``runs/lock.txt``).
The ten-cycle run dominates it. It is simulated twice, first with the pump off to find the divider edges and then with the reference placed, and each pass of about 110 ns costs about 1,800 s of CPU time.
ngspice lowers trtol to 1 whenever XSPICE devices are present, so the d_cosim modulator holds the step near 2.2 ps against a 6 ps limit (``runs/step_time.txt``).

With every corner in one ``signoff run``, the three lock runs share the machine with the vco and divider benches, and the whole run takes far longer than the 30 minutes that CI aims at.

Two changes are planned and not made yet. The option ``xtrtol`` keeps the analog truncation tolerance for XSPICE devices, which should cut the points of both passes. The first pass can be avoided by stopping the pump-off run after the divider edges are known and resuming it with the reference placed, which needs the ngspice runner to accept an interrupted run.
