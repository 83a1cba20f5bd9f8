Tail noise filter and its start-up
==================================

The first tail mirrored the bias cell's diode directly, 280 devices of w=2u l=0.5u with 5 fF on their gates, so the bias cell's noise and the short tail devices' flicker noise reached the tank unfiltered.
The tail gate now sits behind a low-pass of a 257 kΩ rppd (RTF, 0.5 µm by 500 µm) and a 3.8 pF cmim (CTF), which with the tail gates makes about 12 pF, a corner near 50 kHz.
An AC hand run at tt, with ``ibias`` driven from a source at the cell's operating point, puts the -3 dB corner at the tail gate at 49 kHz.
The tail devices are 1 µm long.

Mirror ratio
------------

The tail devices keep the bias unit's W/L (w=4u l=1u), but the longer device does not carry the same current at the same gate voltage.
In hand operating-point runs at tt (band 8, vctrl 0.575 V) 280 of them carried 7.25 mA against 4.88 mA for the 0.5 µm tail, 1.49 times as much, and 1.35 times as much at slow (5.28 against 3.92 mA).
The tail is therefore 220 devices, 6.10 mA at tt and 4.42 mA at slow in the same runs (with the ladder's top resistor 0.1 µm shorter than drawn now), which also restores the swing with the hot coil (see the note on the hot coil).

Standby and start-up
--------------------

en no longer touches the tail gate. It stops the pairs through the ladder, so the filter stays charged through standby while the bias cell runs.
At a cold start the bias cell starts from nothing, and the filter alone would take tens of microseconds to charge.
An nmos (MBYP, w=4u) across RTF is closed by ``fast`` for the first microsecond of a cold start, and the bias cell's 20 µA then charges the tail gates directly.

With CTF at 7.4 pF the slow corner's tail gate reached 0.5 % of its final level 0.95 µs after enable, too close to the end of the bypass, so CTF was halved.
The ``vco`` bench now measures the start from a transient of the bias and the oscillator with ``fast`` driven as the logic drives it (``start_us``, see the oscillator note).
