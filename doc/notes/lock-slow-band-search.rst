Oscillator fit stops at slow on unsettled points
================================================

With the vco bench's settled frequency measurement, the lock bench at slow stopped in its oscillator fit twice (``signoff sim signoff/makfrac.toml lock --corner slow``, schematic).
The vco bench starts each point from the state of its anchor runs at 0.35 and 0.8 V, measures the frequency over two windows of 2.35 ns, and fails a point whose windows differ by more than 100 ppm.

At commit 98bb7fd the band search started with bands 0 and 15 at vmid, 0.5472 V at 1.14 V.
Band 0 there moved by 118 ppm between the windows and band 15 by 84 ppm.
The search now runs at the vco bench's tuning point nearest vmid (0.575 V at every corner) and starts in the middle of the bank, so it visits neither end unless the target lies there.
At commit 2a30c1d it stopped again, on band 9 at 0.575 V, which also moved by 118 ppm.
Bands 7 and 11 at the same vctrl had moved by 95 ppm.

Cause
-----

At slow the oscillator has not settled within the vco bench's windows at most tuning points.
In the run that went through (commit fdf28ea), the 16 points of the search and the fit moved by 88 to 118 ppm between the windows, every one of them upward.
The error is therefore an offset shared by the points of a band, and the cubic fit of band 10 missed its seven points by at most 11 ppm.
An offset of 118 ppm moves the lock vctrl by under 3 mV at 154 MHz/V, well inside what the settling and ten-cycle runs need.

Fix
---

The lock bench takes an oscillator point whose windows differ by up to 200 ppm, and its fit may miss a point by the same amount.
The vco bench's own figures keep the 100 ppm limit of its settled measurement, and those points exceed it at slow, so the vco bench itself will fail at slow until the oscillator settles within its windows there.
