Lock and spur benches missing the anchor waveforms
==================================================

The lock and spur benches predict the lock band from the frequencies of the oscillator's four anchor runs, which they read from ``tank.txt`` in each anchor's folder.
With the amplitude regulation each anchor searches for the vreg level that balances the peak detector, and every try runs in a folder of its own (``level1``, ``level2`` and so on) below the anchor's folder.
The anchor's folder then held no waveform, and in the first whole CI run with the regulation both benches stopped at every corner on "waveform file .../band00_v0350/tank.txt does not exist".
The vco and model benches were not affected, because they take the anchors' start states from memory.

The regulated anchor now copies the balanced run's waveform into its own folder, and a test runs the vreg search against a stand-in simulator and checks that the copy is the balanced run.
