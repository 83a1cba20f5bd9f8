Lock bench stops at fast in the oscillator's anchor run
=======================================================

At fast the lock bench stopped 25 s after its start, before any band was measured (``signoff sim signoff/makfrac.toml lock --corner fast``, commit fdf28ea, schematic).
The oscillator fit measures each point with the vco bench's decks, which start from the states of four anchor runs (bands 0 and 15 at 0.35 and 0.8 V).
The anchor run of band 15 at 0.35 V failed with "Timestep too small; time = 2.74085e-09, timestep = 7.5e-24: trouble with node xvco.xcsp.1".
That node lies between the 55 mΩ series resistor and the capacitor inside the cap_cmim model of ``XCSP``, the coupling capacitor from ``outp`` to the varactor node ``sp``.

A rerun of the same deck by hand stopped at the same time, and with Gear's rule of order 2 in place of the trapezoidal rule it stopped at 1.886 ns at the same node, so the collapse does not come from the trapezoidal rule's ringing.

The anchor deck is the vco bench's own, so the vco bench stops at fast in the same way.
The lock bench has no fix of its own for it: the fit needs the anchor states, and the settling and ten-cycle runs need the fit.
Until the anchor run goes through at fast, the lock rows at fast have no figure from the current oscillator.
