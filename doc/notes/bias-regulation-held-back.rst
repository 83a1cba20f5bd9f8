Bandgap and regulation held back
================================

A bandgap reference in ``bias`` and an amplitude loop on the oscillator's tail were designed to hold the bandwidth trim across a supply and temperature step.
The reference held Vr within 1.2 % over the 27 supply, temperature and process points, and the loop held the tank swing within 1.2 % between the two conditions of ``bw_wake`` at each process (``runs/bias.txt``).

The design is kept on branch ``bias4`` and is not in the product, because no whole CI run with it has passed yet.
In the last one (commit 5375267 with the run cache, ``runs/bias.txt``) every row of the vco, divider, div2, vwin and pump benches was met at every corner, the model bench gave ``bw_wake`` of 0.791 MHz at slow and 0.955 MHz at fast, and the lock bench met every row at tt and slow.
Three benches stopped, and each stop now has a fix on the branch:

* Bench spur at slow stalled in its offset search, because its charge measure at a relative tolerance of 1e-4 was too coarse (note "Spur bench offset search stalled at slow"). The bench now runs at 1e-5, and with the regulation it then gave -117.6 dBc at slow.
* Bench lock at fast stopped in the ten-cycle run on "Timestep too small" at ``xip.xvco.xcsn.1``, 0.99 ns into the run. The run started ``vreg`` at rest, and the tank overshot to the supply. It now starts ``vreg`` at the anchors' level (note "Ten-cycle run stalled at fast with the amplitude loop at rest").
* Bench model at tt stopped on "174 reference and 177 kicked crossings do not pair". The reference impulse-sensitivity run had started ``vreg`` at rest because its lane process held no anchors. Every oscillator deck of the noise estimate now takes the anchors' level from the bench's main process, the transients as the start of a free loop and the bias-point runs as a held level (note "Impulse-sensitivity runs started from two levels of vreg").

Reruns on the branch
--------------------

The two benches that stopped, and the lock bench at tt, were rerun alone with ``signoff sim`` (``runs/bias.txt``):

=======  ======  ===========================================================================================
Bench    Corner  Result (commit)
=======  ======  ===========================================================================================
model    tt      Every row met (114fc27): bandwidth 0.872 MHz, margin 54.9°, relock 4.48 µs, cold start 53.7 µs, jitter 1.66 ps, fractional spur -57.2 dBc, ``bw_wake`` 0.872 MHz. The stretch band (0.88 to 1.12 MHz) is missed, as it was without the design
lock     fast    Every row met (0015069): frequency error 0.28 ppm, count error 0, correction ratio 1.154, model gap 12.7 %, power 17.9 mW
lock     tt      Every row met (1a21720): frequency error 1.64 ppm, count error 0, correction ratio 1.204, model gap 13.8 %, power 15.2 mW
=======  ======  ===========================================================================================

``bw_wake`` is therefore met at every corner on the branch: 0.872 MHz at tt from the rerun, and 0.791 MHz at slow and 0.955 MHz at fast from the CI run.
The power at tt fell from 19.15 mW in the CI run to 15.2 mW, because its ten-cycle run had carried the tail's resting current.

Open before a merge
-------------------

* No whole CI run of ``bias4`` has been made since the fixes, so the spur bench at every corner, the lock bench at slow, and the model bench at slow and fast have not run with them.
* The jitter estimate at tt rose from 1.00 ps to 1.66 ps (limit 2.0 ps), because the oscillator's share rose from 0.70 ps to 1.50 ps (L(1 MHz) -112.1 to -106.2 dBc/Hz). Its cause has not been looked into, and the bias-point runs leave the amplitude loop's own noise out of the estimate.
* The divider bench still measures its top frequency with ``vreg`` at rest, 2.3 % below the regulated oscillator's at tt, so its test frequency is low by as much.

To take the design up, run ``make test`` on ``bias4`` and merge it into main once that run passes.
