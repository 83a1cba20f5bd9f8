Spur bench: drift read as ripple
================================

The first run of the ``spur`` bench at slow (``signoff sim signoff/makfrac.toml spur --corner slow``, commit af0f590, extracted detector and pump, schematic filter, bias and oscillator) gave a 125 MHz ripple of 224 to 241 µV on the varactor node in every run of its offset search, and its offset search stopped without an offset.
Both failures came from the bench, not from the loop.

Drift
-----

Each run starts with vcp, vz, vctrl and the varactor node at the lock voltage.
With a net charge in a cycle, vcp rises ahead of vz, and the nodes behind R2, R3 and the oscillator's 5.5 kΩ input settle over 30 to 40 ns, about four reference cycles.
The first bench took a straight line fitted to the counted cycles off before it read the 125 MHz component.
A least-squares line over whole cycles also takes part of the tone with it, and the curved drift that is left has a large component at every harmonic of the window, so the drift of about 110 µV a cycle was read as ripple.

The tone is now read after the mean over one reference period about each sample is taken off (``makfrac.measure.tone_amplitude``).
That running mean holds no harmonic of 125 MHz and follows a straight line exactly, so a periodic ripple on a drift is read without error, and a drift that curves over four cycles moves it by well under 1 %.
Read this way, the same waveforms give 0.343 µV at the last offset of the search. The run at commit 8cc6ebc gives 0.344 µV there, and the two halves of its counted cycles, four each, agree within 0.4 %.
The bench fails a run whose halves differ by more than 5 %.

Offset search
-------------

The search ended once the net charge a cycle was under Icp times 0.25 ps (0.011 fC at slow), and the last of its five runs gave -0.0108 fC against 0.0107 fC.
Near the static offset the net charge rises by about 80 µA per unit of offset, almost twice Icp (42.8 µA), while from aligned edges to -44 ps at the detector it rises by only 32 µA on average.
The tolerance in charge was therefore tighter than the 0.25 ps it was meant to give.

The search now ends when the next secant step is within 0.2 ps.
A step of 0.2 ps leaves about 0.016 fC a cycle, which moves the ripple by about 5 % (0.4 dB).
