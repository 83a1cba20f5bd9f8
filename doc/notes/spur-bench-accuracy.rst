Spur bench: ripple, offset search and tolerance
===============================================

The first run of the ``spur`` bench at slow (``signoff sim signoff/makfrac.toml spur --corner slow``, commit af0f590, extracted detector and pump, schematic filter, bias and oscillator) gave a 125 MHz ripple of 224 to 241 µV on the varactor node in every run of its offset search, and the search stopped without an offset.
These failures, and the one at fast below, came from the bench and not from the loop.

Level read as ripple
--------------------

Each run starts with vcp, vz, vctrl and the varactor node at the lock voltage, 0.561 V at slow.
The first bench took off only the slope between the means of the first and last counted cycles, and then projected the waveform on the 125 MHz tone with the trapezoidal rule.
Over whole cycles a constant projects to nothing, but only on an even time grid.
ngspice's steps ran from a few picoseconds up to the 200 ps maximum (a fortieth of a period), and on that grid the 0.56 V level leaked into the tone as a few hundred microvolts.
The final run at slow (commit 8d1045f) reads 299 µV this way, 0.373 µV with its mean taken off first, and 0.355 µV with the present method.

The tone is now read after the mean over one reference period about each sample is taken off (``makfrac.measure.tone_amplitude``).
That running mean holds the level and the drift and no harmonic of 125 MHz, and it follows a straight line exactly, so a periodic ripple on a drift is read without error, and a drift that curves over four cycles moves it by well under 1 %.
The ripple read this way agrees within 0.6 % with the vctrl ripple times the input network's transfer, at every corner.
The bench fails a run whose two halves of the counted cycles differ by more than 5 %.

Offset search
-------------

The search ended once the net charge a cycle was under Icp times 0.25 ps (0.011 fC at slow), and the last of its five runs gave -0.0108 fC against 0.0107 fC.
Near the static offset the net charge rose by about 80 µA per unit of offset, while from aligned edges to -44 ps at the detector it rose by only 32 µA on average.
That steep stretch came from the default tolerance (below).
At reltol 1e-4 the charge at slow rises by 31 to 33 µA per unit of offset from aligned edges to -55.9 ps, about 0.76 Icp.
The search now ends when the next secant step is within 0.3 ps, whatever that leaves in charge.

Tolerance
---------

At fast (commit 8cc6ebc) the search ran the same offset three times and had to be stopped.
Its runs gave -0.049 fC a cycle at -7.08 ps and -0.193 fC at -5.41 ps (source offsets), so the charge fell as the divider came later, and the secant step from the two runs nearest zero landed on the same offset each time.
The same two decks were rerun by hand with a tighter relative tolerance.

.. list-table::
   :header-rows: 1

   * - reltol
     - Net charge at -7.08 ps (fC)
     - Net charge at -5.41 ps (fC)
     - CPU a run (s)
   * - 1e-3 (default)
     - -0.049
     - -0.193
     - 17 to 23
   * - 1e-4
     - +0.129
     - +0.235
     - 50 to 53
   * - 1e-5
     - +0.187
     - +0.290
     - 82 to 86

The charge rises with the offset again from 1e-4 on, and the step from 1e-4 to 1e-5 moves it by 0.06 fC, about 1 ps of offset.
The ripple at -7.08 ps went from 1.75 µV to 1.98 and 2.09 µV, mostly because the residual charge changed with it.
The spur deck now sets reltol to 1e-4.
At slow this moved the static offset from -48.6 to -55.9 ps and the aligned charge from +1.70 to +1.82 fC, and the spur from -139.6 to -139.3 dBc (commits 8cc6ebc and 8d1045f, ``runs/spur.txt``).
The counted cycles went from eight to six, after three cycles from the start, to pay for part of the cost.

The search also counts its runs now, so a step that repeats an offset ends it, and once the charges have both signs each step starts from the nearest run on each side of zero.
