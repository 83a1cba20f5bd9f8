Settling data written with too few digits of time
=================================================

ngspice's ``wrdata`` writes nine significant digits by default, so near 5 µs two time points less than 10 fs apart print as the same time.
The settling run takes steps that short around the behavioural divider's edges, and the waveform reader refused the file with "time does not increase", which stopped the lock bench at slow in a whole CI run of a branch whose settling run tuned from the varactor node.

Both lock decks now ``set numdgt=12`` before ``wrdata``, which writes 13 significant digits and keeps such steps apart.
The reader still refuses a time that does not increase.
The lock figures of the CI run of 236ce8d, the first with the setting, equal those of the run before it (``runs/ci.txt``).

The setting sits in the two lock decks only.
The other transient benches (divider, div2, vco) write with the default digits and have not met the fault, although their steps can be as short; setting it once where every deck's control block is prepared (``makfrac/waveform.py``) would cover them all, at the cost of new run-cache keys and a whole CI run, which has not been made.
