CML latches without regeneration
================================

The first ``mmd_cml23`` ran its prescaler latches at 20 units (400 µA) with 8 µm clock devices, 6 µm track pairs, 4 µm hold pairs and 1 kΩ loads.
In a hand transient of one cell at tt, driven at 4 GHz with 0.3 V on each side through 50 Ω, both outputs settled at 0.905 V and the differential output never left ±1 mV.
The latches sat in their balanced state because the hold pair's loop gain was about one.
An AC run of a 12 µm pair at 500 µA with 800 Ω loads gave a differential gain of only 1.8, so the much narrower first pairs could not regenerate.

The prescaler latches now use 25 units (500 µA), 16 µm track and hold pairs and 800 Ω loads, and the end-of-cycle latches 20 units with 8 µm pairs.
With the prescaler at these sizes the same hand run divided by 2 at 4 GHz.
Two cells in a chain, with the output buffer of the note "Second CML cell starved of clock", then divided by 4, 5, 6 and 7 at tt and 4 GHz.
