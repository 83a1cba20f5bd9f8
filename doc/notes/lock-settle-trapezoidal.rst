Settling run: the trapezoidal rule rings at every corner
========================================================

The settling deck takes its integration method as a parameter of ``settling_deck`` (``gear`` or ``trap``), and the lock bench passes ``gear``.
To see whether the trapezoidal rule could take its place, the full 7 µs settling run was repeated with it at tt, slow and fast, three runs side by side (``runs/lock_trapezoidal.txt``).
Each run started from the characterisation that the lock bench recorded at that corner in the CI run of ``runs/ci.txt`` (its ``fit.json``, schematic blocks, same models and cells), so the two rules integrate the same deck and the Gear figures below are that CI run's.

Results
-------

======================================================  ==========  ==========  =================
Figure (schematic, behavioural oscillator)              tt          slow        fast
======================================================  ==========  ==========  =================
freq_error_ppm, Gear                                    2.61        2.76        1.37
freq_error_ppm, trapezoidal                             2.97        1.33        none
model_error_pct, Gear                                   5.05        8.96        5.28
model_error_pct, trapezoidal                            4.48        9.06        none
time points, Gear                                       103,215     101,216     108,136
time points, trapezoidal                                83,071      80,648      61,177 to 5.08 µs
ref and div ringing, last 1 µs, Gear (µV)               6.4         1.2         12.1
ref and div ringing, last 1 µs, trapezoidal (mV)        28.7        19.6        13.3
vctrl ringing, last 1 µs, either rule (µV)              under 0.04  under 0.04  under 0.04
largest phase error change, trapezoidal less Gear (ps)  8.6         8.0         12.5 to 5.08 µs
======================================================  ==========  ==========  =================

Ringing is the largest amplitude of an oscillation that changes sign at every time step over at least four steps (``measure.step_ringing``).
At fast the run stopped at 5.08 µs with ``Timestep too small`` at ``rst_in``, the node between the 50 ohm source of the detector's reset line and its buffer.
The rule took 20 % fewer points at tt and slow, and kept freq_error_ppm and model_error_pct within 1.5 points of Gear's, but it rang on the buffered reference and divider at every corner.
After a falling edge their outputs swing by up to ±70 mV from one step to the next, and about ±11 mV is left until the fine time grid of the next rising edge shortens the step (tt, 6.385 µs). Gear's rule leaves a few microvolts.
At fast vctrl also fell by about 6 mV at 2.16, 2.64, 3.52 and 3.80 µs, each time in a step of about 1 ns that crossed a falling divider edge, which Gear's run does not show.
``plots/lock_trapezoidal.png`` (script ``plots/lock_trapezoidal.py``) shows the phase error and vctrl of the trapezoidal runs less Gear's.

Cause
-----

The trapezoidal rule does not damp the stiff modes of the kit's buffers (note "Settling run: time step collapse after 1.9 us").
Between the edges the step grows to 0.5 to 1 ns, and the modes that an edge excites then alternate from step to step.
At fast one of them collapsed the step on a buffer input.
The earlier 1 µs slice reported no ringing. These runs show none on vctrl or on the oscillator's lag either, only on the buffer outputs.

Fix
---

The settling run keeps Gear's rule of order 2 at every corner.
The 20 % of points the trapezoidal rule saves is not worth a run that rings at every corner and stops at one.
The ten-cycle run keeps the trapezoidal rule at its 6 ps step, where these modes did not arise.
