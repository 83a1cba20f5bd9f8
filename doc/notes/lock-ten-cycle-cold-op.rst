Ten-cycle run without an operating point at slow-cold
=====================================================

At the slow-cold crossing (ss at 1.14 V and -40 °C) the lock bench stopped before its ten-cycle run began.
ngspice reported "Transient op failed, timestep too small" with trouble at the bandgap's pnp (``xip.xbias.xqa``), so the bench gave no figure there (``make crossings``, commit acc713e, ``runs/crossings.txt``).
The oscillator fit and the settling model of that run had finished, and the same bias converged in every oscillator run at that crossing.

In hand runs of the deck cut to 0.1 ns (``runs/lock.txt``) the deck's own operating point converged without the run's initial conditions, while the transient's operating point failed the same way with vreg as a nodeset, with gmin at 1e-10, and with larger iteration and stepping limits.
With ``.option rshunt=1e12`` it converged.
That option puts 1e12 Ω from every node to ground, 1 pA a volt, three decades under the 1 nA that vctrl may leak in standby.

The product's ten-cycle deck carries the option from commit b8ab7fa. With it the lock bench ran at the slow-cold crossing and met every lock row, 2.10 ppm with a model gap of 2.77 % (``runs/lock.txt``, commit 3b05756).
