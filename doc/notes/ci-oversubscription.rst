CI runs cost more CPU when the machine is oversubscribed
========================================================

The benches were cut to about 15,000 s of ngspice CPU for the spec check, measured one bench at a time, yet the whole CI run of commit 6c9c263 still took 73 minutes.
signoff ran nine jobs at a time, and the oscillator, model and lock benches each run two or three ngspice processes of their own, so 15 to 21 processes shared the eight cores for the first 35 minutes.
Every run then cost far more CPU than alone: the settling run at tt took 1986 s against 731 s, and the oscillator bench 1535 s against 797 s.
The spec check's bench CPU came to about 24,600 s, as before the cuts.

The job count was raised to nine so that each of the three faults reruns its bench at every corner at once, and that part worked (20 minutes for the faults, against 22).
The fix is to hold the machine near eight processes in the spec check: fewer side-by-side runs inside the benches that are not on the lock bench's path, or fewer signoff jobs, with the lock bench's settling run started first.
It is not made yet (``ci_time`` in ``signoff/pending``, ``runs/ci.txt``).
