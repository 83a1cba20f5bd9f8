Settling run: time step collapse after 1.9 us
=============================================

The first 12 us settling run at tt stopped at 1.943 us with a time step too small at ref_in, the node between the reference's 50 ohm source and its buffer.
Between the edges ngspice took steps of 100 to 200 ps, and the trapezoidal rule rang on the stiff buffer outputs: ref and div alternated between 1.196 and 1.204 V from one step to the next until the step collapsed.
Damping the rule with xmu = 0.45 did not help (the run stopped at 0.887 us).

The settling deck now integrates with Gear's rule of order 2, which damps such modes.
Against a 0.1 us run with the trapezoidal rule at a fixed 5 ps step (tt, schematic, behavioural oscillator and divider), the reference edges at the detector came 6.4 ps early throughout and the divider edges within 4 ps, so the phase error carries an offset of about 6 ps and the settling is otherwise unchanged.
A 2.5 us run with Gear's rule went through.
The ten-cycle run keeps the trapezoidal rule at 6 ps steps, where the ringing does not arise and the oscillator must not be damped numerically.

The 7 µs settling run keeps Gear's rule.
On a 1 µs slice the trapezoidal rule took 21 % fewer points, with 7 ps of phase difference and no ringing over 2.5 µs.
Full 7 µs runs with it at tt, slow and fast then rang on the buffered reference and divider at every corner and stopped at 5.08 µs at fast (note "Settling run: the trapezoidal rule rings at every corner").
