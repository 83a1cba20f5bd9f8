Restart error placement read as a frequency error
=================================================

A wake in the sampled model places the divider's first edge at the given restart error by moving the oscillator's phase, which is arbitrary after the oscillator starts.
The first version moved only the running phase, so the phases recorded at the earlier reference edges kept their old values.
The settling judgement saw the jump as a frequency error in every window across it, and an undisturbed wake (no droop, no restart error, no start error) read 0.656 µs to 10 ppm instead of the oscillator start plus one window, 0.568 µs with the 64-period window used then (model, nominal values).

``shift_phase`` now moves the recorded phases with the running one, so the shift leaves no frequency step.
``test_undisturbed_wake_takes_the_start_and_one_window`` keeps the undisturbed wake and requires exactly the start plus one window.
