Early divider by a phase jump
=============================

The first early-divider case of the logic bench moved the plant's oscillator phase forward by 12 cycles with ``Plant.shift_phase``.
When the jump carried the phase past the divider edge that the plant was waiting for, its crossing search had no sign change, and SciPy's brentq raised "f(a) and f(b) must have different signs", which stopped ``cold_start_middle``.
``shift_phase`` is meant for the arbitrary phase after an oscillator start, not for a running divider.

The early and late divider cases now move the whole bank by 50 MHz and back after 0.2 µs (about 3 ns of phase), so the divider edges move gradually and the plant's crossings stay bracketed.
