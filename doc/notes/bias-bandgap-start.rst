Bandgap held with both pnp devices off
======================================

With R2 split into tap dividers on both nodes, na and nb are equal at any current that the pnp devices do not yet conduct, so the loop has a second rest point.
A start-up that pulled pbg down only until the legs carried half their running current left the core there: a hand operating point at tt gave na = nb = 0.324 V, 0.78 µA a leg and vhi 0.21 V, and a sensor on na instead (an nmos against a weak pull-up) settled at na 0.374 V.
Transients from en stopped at vhi 0.39 to 0.58 V, or oscillated with a period near 0.4 µs at 1.2 V, -40 °C and at ss, 1.14 V, -40 °C.

A long pmos on the beta multiplier's gate (MPGI, 0.3 µm by 12 µm) now feeds about 65 nA into na alone.
Where both pnp devices are off, this makes na higher than nb, so the amplifier raises the current until the core reaches its one rest point.
The current shifts dVbe by about 1 mV, which R2 was resized for.
The kick that pulls pbg down until the legs carry half their current stays for speed.
