Preset too slow into the filter
===============================

The first preset path used a buffer with a 2x output mirror and preset switches of 4 µm (nmos) and 8 µm (pmos).
A hand transient at tt, presetting the filter (C1 2.7 pF, R2 14.3 kOhm with C2 110 pF, R3 8 kOhm with C3 3.1 pF) from vlo to vhi, took 2.7 µs to come within 1 mV of its final value.
The buffer output ran 0.1 V ahead of vcp, because the switch resistance and the low buffer transconductance at the top of the range set a time constant of about 0.4 µs with C2.

The output mirrors now have a ratio of 4, the buffer tail is 24 units, and the preset switches are 10 µm (nmos) and 30 µm (pmos), both in fingers of at most 8 µm.
The same transient now comes within 1 mV in 0.48 µs at tt, 0.77 µs at slow and 0.28 µs at fast.
