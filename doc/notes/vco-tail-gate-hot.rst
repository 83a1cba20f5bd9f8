Tail gate droops after the bypass at fast-hot
=============================================

At the fast-hot crossing (ff at 1.14 V and 125 °C) the vco bench measured every band and Kvco point and then stopped in its cold-start run (``make crossings``, commit 8bb16d7 with uncommitted edits to the notes and the table script only, schematic, 1337 s of CPU).
The run ends 4 µs after the start, and the tail gate ``xvco.tg`` was still 1.97 mV below its final level ``ibias`` (0.385 V) there, against the bench's tolerance of 0.5 % (1.93 mV).

The tail gate does settle, and then leaves its level.
In the run's waveform it stood 0.01 mV below ``ibias`` at 1.0 µs, when the bypass across RTF opens, and fell away from it after that:

=======  ======================
Time     ``tg`` less ``ibias``
=======  ======================
1.0 µs   -0.01 mV
1.5 µs   -0.73 mV
2.0 µs   -1.06 mV
3.0 µs   -1.59 mV
4.0 µs   -1.96 mV
=======  ======================

The fall slows with the filter's time constant, so a current leaves the tail gate node through the 257 kΩ RTF once the bypass is open, about 7.6 nA at 4 µs.
At the tt, slow and fast corners the gate stays within the tolerance, and the bench reads the start in 0.41 to 0.74 µs (``runs/vco.txt``), so the current appears where the process is fast and the die is hot.
Its path on the tail gate node (the gates of the 220 tail devices, the bypass device MBYP or the capacitor CTF) has not been identified yet.

No fix has been made, and the tolerance is kept.
The vco bench prints no figure at fast-hot until the gate holds its level, so the band edges, overlap, window cover and swing rows have none there.
