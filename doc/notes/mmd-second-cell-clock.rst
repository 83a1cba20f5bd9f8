Second CML cell starved of clock
================================

In the first two-cell run at tt (4 GHz, 0.3 V on each side), the second ``mmd_cml23`` did not divide and its latch outputs moved by about 40 mV.
Its coupled clock reached only ±0.2 V differential.
The first cell's prescaler latch drove the next cell directly, so 0.2 pF coupling capacitors in series with about 48 µm of clock gates loaded a node that also had to close the first cell's own 4 GHz loop.

Each cell now has its own output buffer (25 units, 1 kΩ loads, 0.5 V swing) between the prescaler and ``outp``/``outn``.
The coupling capacitors grew to 0.6 pF, so that more of the swing reaches the gates, and the clock devices shrank to 12 µm in the prescaler and 8 µm in the end-of-cycle latches.
A first buffer of 15 units with 1.6 kΩ loads was still too slow: in the chain run at slow (4.04 GHz) the second cell's clock stayed at ±0.22 V and the cell stopped.
With the present buffer the same run gives the second cell a clock of about ±0.3 V and it divides.
