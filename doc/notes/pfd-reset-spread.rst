Detector reset pulse too long and too corner-dependent
======================================================

The first ``pfd`` used static flip-flops of six NAND gates each, with the reset taken from a NAND of both outputs through an rppd and cmim delay and a NOR with ``rst``.
The pfd check deck (``benches/pfd_check.sp``) at tt gave minimum up and dn pulses of 940 ps.
Six gate stages sat in the reset loop, and the NAND drove a 55 fF cmim through 3 kΩ, so every stage saw a slow edge.

The flip-flops became single-phase dynamic stages, so the loop holds three gate stages and the delay network.
A second attempt with a NOR detector and an nmos detecting the RC ramp still gave 184 to 370 ps over tt, slow and fast.
A breakdown of the loop showed gate stages spreading 2.2:1 between slow and fast, while the rppd and cmim part spread only 1.3:1.

The detector became a NAND with a strong nmos stack that drives R1 directly, every stage in the loop is skewed toward the reset direction, and the delay network carries about a quarter of the loop.
The same deck then gave 160 to 277 ps over tt, slow and fast, and 292 ps at the slow and cold crossing.
