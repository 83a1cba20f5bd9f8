Oscillator fit stops at the ends of the channel range
=====================================================

Run at channels near the ends of the range at tt, the lock bench stopped in its oscillator fit with "degree-3 fit misses a point by 0.13 to 0.16 MHz".
The fit allowed a miss of 0.2 % of the fitted span, about 0.12 MHz over the 60 MHz that a band tunes between 0.35 and 0.8 V.
That is tighter than the frequency measurement repeats.
The vco bench then took each frequency over one 3.5 ns window while the oscillator's coupling networks were still settling, and the two halves of that window differed by 22 to 111 ppm over the 14 points of the fit at tt (K 25, schematic).
The channel was also fixed in the lock script, so no other channel could be run.

Fix
---

The fit's tolerance now comes from the measurement.
The vco bench measures each point over two windows once its coupling networks have settled, and the lock bench takes a point whose windows differ by up to the vco bench's own 100 ppm (see the note "Oscillator fit stops at slow on unsettled points").
The fit may miss a point by the same 100 ppm.
A point that misses by more still stops the bench.

The channel is a parameter.
The lock script reads K and F from ``MAKFRAC_K`` and ``MAKFRAC_F`` (default 25 and 10066330) and rejects a ratio outside 24.96 to 26.24.
Every function of the characterisation takes the target frequency as an argument.

Runs at both ends of the range
------------------------------

The characterisation stage alone (``python3 -m makfrac.lock --characterise-only``, one oscillator point at a time) was run at tt on the schematics, at commit fdf28ea, at a channel near each end of the range.
Both went through.

======================================  ====================  ====================
Figure                                  K 24, F 16273900      K 26, F 3858760
======================================  ====================  ====================
Ratio N and target (GHz)                24.97, 3.121250       26.23, 3.278750
Oscillator points, window difference    16, +12 to +79 ppm    16, -1 to +79 ppm
Band                                    6                     11
Lock vctrl (V)                          0.5974                0.5833
Largest miss of the fit (ppm)           13                    18
Kvco at lock (MHz/V)                    113.0                 127.5
Trim code                               9                     7
Icp at the lock vctrl (µA)              66.29                 60.07
Divider delay (ps)                      1064.7                1065.0
Oscillator input                        5.249 pF, 4.914 kΩ    5.254 pF, 4.914 kΩ
Model phase margin and bandwidth        52.9°, 0.925 MHz      53.2°, 0.905 MHz
Wall and CPU time (s)                   244, 244              240, 240
======================================  ====================  ====================

The same stage at commit bed62a0, with the oscillator as it stood before its settled measurement and a tolerance of 100 ppm, also went through at both channels, with the fit missing by 51 and 39 ppm (0.16 and 0.13 MHz), the misses that had stopped the bench before.
