CI runs cost more CPU when the machine is oversubscribed
========================================================

The benches were cut to about 15,000 s of ngspice CPU for the spec check, measured one bench at a time, yet the whole CI run of commit 6c9c263 still took 73 minutes.
signoff ran nine jobs at a time, and the oscillator, model and lock benches each run two or three ngspice processes of their own, so 15 to 21 processes shared the eight cores for the first 35 minutes.
Every run then cost far more CPU than alone: the settling run at tt took 1986 s against 731 s, and the oscillator bench 1535 s against 797 s.
The spec check's bench CPU came to about 24,600 s, as before the cuts.

The job count was raised to nine so that each of the three faults reruns its bench at every corner at once, and that part worked (20 minutes for the faults, against 22).
A direct test later showed that the process count is not the main cause (``runs/ci_load.txt``).
Eight copies of one oscillator or spur transient cost 12 to 20 % more CPU each than one alone, and 16 or 24 copies at most 10 % more than eight.
The same transient's CPU moved by a factor of two with other work on the machine, so the CI run's time follows its total CPU and the machine's state.
The job count now only makes sure that the three lock runs start in the first minutes, and the run's time waits for the benches' own CPU to fall (``ci_time`` in ``signoff/pending``, ``runs/ci.txt``).
The run cache later cut the whole run to 43 minutes (``runs/run_cache.txt``, ``runs/ci.txt``).
