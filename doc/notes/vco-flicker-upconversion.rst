Oscillator 1/f noise above the jitter budget
============================================

The first noise estimate of the oscillator, on the cell with the unfiltered 280-unit tail of the first loop, gave L(1 MHz) of -97.7 dBc/Hz at tt against the -110 dBc/Hz that the jitter budget allows.
White noise through the ISF gave -113.2 dBc/Hz and the varactor feeds -116.6 dBc/Hz of it, so the miss was 1/f noise turned into phase noise (-97.9 dBc/Hz).
These are estimates from the schematic (band 8, vctrl 0.5576 V, ``runs/noise.txt``), read with a fitted 1/f line.

Cause
-----

The tail mirrored the bias cell's ``ib_vco`` device 280 times with nothing but 5 fF on its gate.
A per-device ``.noise`` summary at one bias point put the 1/f noise of the bias cell's mirror device first, then the beta multiplier's devices, then the tail device itself.
That current reaches whichever side of the tank conducts, and the mean of the ISF turns it into phase noise.
The mean is larger than the prompt response alone suggests: a kick also moves the AC-coupled varactor and pair gate nodes, which give the frequency back over about 28 ns, and that slow tail took the ISF's mean from 0.026 to 0.060 rad/pC.

Fix
---

The cell now filters the tail gate through 500 µm of rppd and a 50 µm cmim square and draws its current through 220 tail devices of 4 µm by 1 µm.
On that cell the same reading gives L(1 MHz) of -111.0 dBc/Hz at tt (band 9, vctrl 0.4783 V).
The module now reads the tank's low-frequency currents at each offset instead of as a fitted 1/f line, which follows the filter, and gives -113.6 dBc/Hz, with white noise through the ISF at -117.2 dBc/Hz, the varactor feeds at -116.4 dBc/Hz and the low-frequency part at -127.3 dBc/Hz (``runs/noise.txt``).
Below the filter's corner, near 160 kHz, the bias cell's noise still reaches the tank, and L(100 kHz) is -76.4 dBc/Hz, where the loop's gain suppresses it.
