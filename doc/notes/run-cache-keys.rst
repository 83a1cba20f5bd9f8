Run cache keys
==============

The vco, model, lock and spur benches each characterise the oscillator at their corner, and the planted faults rerun whole benches whose decks a patch leaves mostly unchanged.
``makfrac/runcache.py`` keeps every ngspice run that passed, under a digest of the deck, the project files and subcircuits it reads, the kit files it includes and the ngspice version, and ``run_ngspice`` copies a kept run instead of simulating it again.

In the first measurement (bench spur beside vco, model and lock at slow, with an empty cache) no run was found in the cache.
Each bench writes its own merged netlist, and the netlists differ in their title comment ("The cells of bench vco") and in the cells that the bench does not use.
Unused cells were already left out of the key, but comment lines were not.
The key now drops comment and blank lines. Run again beside the same benches, the spur bench printed the same ref_spur_dbc (-139.28 dBc) with 62 s of oscillator CPU against 190 s, because most of its oscillator runs were copied from the vco bench (``runs/run_cache.txt``).

A read of the key against the benches found a second gap before it caused a wrong result.
The divider and lock benches copy their d_cosim images (``divider_plan.vvp``, ``mash111.vvp``) into the run folder and name them without a path, while the key digested only words with a slash.
A change to the RTL would then have kept the old run.
The key now digests every word of a line that names a file beside the deck or in the run folder, except the run's own outputs, and a test changes such an image and expects a new key.

A third gap was in what a run leaves behind.
The first cache kept every file that changed in the run folder during the run, but the model bench runs the kicked and the unkicked ISF decks side by side in one folder, as the lock bench does with its runs.
A kept run then held the other run's output as it stood at that moment, and copying it back could overwrite the other run's own file.
A run now keeps only the changed files that its deck names.
