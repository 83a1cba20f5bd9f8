Time step collapse at a flag snap in the vwin bench
===================================================

In some runs of the ``vwin`` bench, ngspice stopped with "Timestep too small" just as a flag snapped over.
With the default tolerance and the trapezoidal rule this happened in two of forty mismatch samples at slow and fast.
With reltol at 1e-4 it happened in two of twenty samples at tt, with Gear integration added in six of sixty samples and in the nominal fast run, and with a shunt of 1 TΩ from every node to ground (``.option rshunt=1e12``) in three of twenty samples at fast.
The node named was a different static node each time (the enable inverter output inside ``bias``, the tie cell output ``on``, ``vhi``, a select node inside ``bias``), so the name points at the convergence test and not at a cause in the circuit.

With a maximum step of 50 ns on top, the nominal fast run and one sample at tt still failed.

The bench now runs its ramps with the trapezoidal rule, reltol at 1e-4, the 1 TΩ shunts and a maximum step of 20 ns.
The three nominal corners, the crossings and 29 of 30 mismatch samples run through with it, but sample 1 at tt still stops at a snap, so the cause is not found and the setting only makes the failure rarer.
A run that stops this way fails the bench, so it can't pass a wrong figure.
The shunt adds under 1 pA on any node, against microamperes in the comparators.
The leakage sweep of the same bench runs without it, so the vctrl leakage figure is not affected.
The 20 ns step costs about 3.5 times the CPU time of a run at 100 ns (about 34 s a run).
