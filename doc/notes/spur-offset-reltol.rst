Spur bench offset search stalled at slow
========================================

The spur bench looks for the divider offset at which the pump puts no net charge into the filter, with secant steps that must end within 0.3 ps.
With the regulated oscillator the slow corner locks at band 11, vctrl 0.448 V, and the offset lies near -78 ps.
At a relative tolerance of 1e-4 the third and fourth runs, 0.30 ps apart, gave +0.0119 and +0.0121 fC a cycle, so the charge did not rise with the divider's lag and the bench stopped.
The charge should have moved by about 0.012 fC, since it rose by 0.039 fC for every picosecond between the first runs.

The same two decks at a relative tolerance of 1e-5 gave +0.089 and +0.077 fC, so the charge at 1e-4 sat about 0.08 fC low and was too coarse for the last step.
The bench now runs at 1e-5, which doubles the points of each run (3731 against 1848).
