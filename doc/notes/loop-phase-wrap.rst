Phase margin folded by the angle function
=========================================

The first phase margin function in ``makfrac.loop`` took the open-loop phase at crossover straight from ``np.angle``.
A loop whose phase falls below -180° at crossover then reads as a large positive margin, because the angle is folded into (-180°, 180°].
It showed when the model was evaluated with C1 and C2 exchanged (110 pF at vcp, 2.7 pF in the zero), which has no margin: the function returned 357.9° instead of -2.1°.

The phase is now unwrapped along a logarithmic grid from 1 kHz, where the two integrators hold it at -180°, up to the crossover.
The test ``test_unstable_loop_has_negative_margin`` keeps the exchanged case and requires a negative margin.
