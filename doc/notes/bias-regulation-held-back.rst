Bandgap and regulation held back
================================

A bandgap reference in ``bias`` and an amplitude loop on the oscillator's tail were designed to hold the bandwidth trim across a supply and temperature step.
The reference held Vr within 1.2 % over the 27 supply, temperature and process points, and the loop held the tank swing within 1.2 % between the two conditions of ``bw_wake`` at each process (``runs/bias.txt``).

The design is kept on branch ``bias4`` (tip 2df1203) and is not in the product, because a whole CI run with it did not pass.
In that run (commit 5375267 with the run cache, ``runs/bias.txt``) every row of the vco, divider, div2, vwin and pump benches was met at every corner, the model bench gave ``bw_wake`` of 0.791 MHz at slow and 0.955 MHz at fast, and the lock bench met every row at tt and slow.
Three benches stopped:

* Bench spur at slow stalled in its offset search, because its charge measure at a relative tolerance of 1e-4 was too coarse (note "Spur bench offset search stalled at slow"). The bench now runs at 1e-5, and with the regulation it then gave -117.6 dBc at slow.
* Bench lock at fast stopped in the ten-cycle run on transistors with "Timestep too small" at ``xip.xvco.xcsn.1`` 0.99 ns into the run, the same stall that the regulated anchors step past by lowering vreg by 5 mV.
* Bench model at tt stopped in the oscillator's impulse-sensitivity runs on "174 reference and 177 kicked crossings do not pair". The amplitude loop runs free in those runs and has not been looked into yet.

An earlier whole run had stopped the lock and spur benches on the anchors' waveforms, which the regulated anchors left in their search folders (fixed on the branch).
To take the design up again, merge ``bias4``, fix the two stops above, and rerun the lock bench at fast and the model bench at tt before a whole CI run.

The two stops were then fixed on branch ``bias4`` (notes "Ten-cycle run stalled at fast with the amplitude loop at rest" and "Impulse-sensitivity runs started from two levels of vreg" there), and the divider's test frequency was taken from a regulated top anchor.
A whole CI run of all three on branch ``land-bias`` (commit d91d112, tip 10a0558 with its records, kept in main's history by a merge that takes none of its files) met every one of the 32 rows at every corner, with ``bw_wake`` at 0.872, 0.791 and 0.955 MHz.
It did not catch the planted fault ``cp_trim_swap`` (note "Trim fault not caught with the regulated oscillator"), so the branch is not merged yet.
With the regulation the jitter estimate at tt rose from 0.99 to 1.86 ps, within its 2.0 ps, and its cause has not been looked into.

The bandgap and the regulation were then brought into the product from ``land-bias``, together with bench ``trim`` and its row ``pump_trim_step``, which catches the swapped trim bits directly.
