Settling run: divider edges stepped over
========================================

In the first settling runs the behavioural divider edge reached the detector up to 450 ps away from the time that the oscillator lag gave.
ngspice took steps of 0.1 to 1 ns across the 100 ps ramp of the B-source, and its truncation-error control did not reject them, because the ramp is a function of time and not of a charge it integrates.
A smaller maximum step everywhere would have cost hours a corner.

The bench now places a time grid of breakpoints every 100 ps around each divider edge, from 250 ps before the predicted edge to 500 ps after it, so that the detector's reset is resolved too.
The edges are predicted from the linear model's response to the 0.5 ns start error, with the fitted gain and the measured pump current.
Every measured divider edge must lie at least 50 ps inside its window, or the bench fails.
Grid points closer than 10 ps to a corner of the reference pulse are dropped, because two breakpoints a few femtoseconds apart stopped ngspice with a time step too small.

In a 0.3 us hand run at tt (schematic, behavioural oscillator and divider), the divider edges agreed within 8 ps with a run at a fixed 5 ps step, where the run without the grid was off by up to 81 ps.
