Switches wider than the model's range
=====================================

The preset switches were first drawn as single fingers.
Widening their pmos from 12 to 30 µm made the preset slower, and a hand DC check of the switch alone at slow gave 614 Ohm for 30 µm against 543 Ohm for 12 µm at 0.7 V.
The kit's lv models are fitted for widths up to 10 µm per finger, so a single 12 or 30 µm finger lies outside their range and its result can't be trusted.

Every device in ``cp`` and ``bias`` wider than 8 µm is now split into fingers of at most 8 µm (``ng``).
The same check then gave 223 Ohm for 30 µm at 0.7 V, and the preset from vlo to vhi at slow came within 1 mV in 0.77 µs.
