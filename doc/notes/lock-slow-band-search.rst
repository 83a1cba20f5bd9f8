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

For a while the lock bench took points whose windows differed by up to 200 ppm.
That allowance was withdrawn once the vco bench ran every point with ``reltol=1e-4`` (note "Oscillator frequency taken before the coupling networks settled"), which settles the points at slow well inside the window.
The lock fit now holds the vco bench's own 100 ppm limit, and its fit may miss a point by the same amount.
In the whole CI run of commit decb5d7 (``runs/ci.txt``, schematic) the vco bench's largest window difference was 24, 42 and 93 ppm at tt, slow and fast, and the lock bench fitted the oscillator at all three corners.
