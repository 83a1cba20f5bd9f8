Pump current off by the trim default
====================================

The first comparison of ``phase_step`` with the transistor settling run at tt gave a gap of 8.8 % of the step.
The run's Icp of 56.94 µA had been passed as ``iunit`` with the run's trim code 6, Icp / 18, but ``phase_step`` then took its default trim 7 and ran the pump at 19/18 of the run's current.
With the run's code the gap is 5.7 % (model against schematic, ``runs/sampled.txt``).

``phase_step``, ``wake``, ``relock_us`` and ``relock_cases`` now have no default trim, so a caller must give the code that goes with its ``iunit``.
``test_phase_step_needs_the_trim`` fails a call without it.
