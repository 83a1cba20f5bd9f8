Divide-by-2 without headroom in the tail
========================================

The first ``div2_cml`` used 4 µm clock, track and hold devices with the clock gates biased at 0.6 VDD.
In a hand transient at tt with 0.3 V tank amplitude on each side at 4.04 GHz, the outputs followed the input at 4.04 GHz with 77 mV swing and never divided.
The operating point showed why: at 0.6 VDD the tail drain sat at 0.06 V, so the unit-device tail was deep in triode, and a 4 µm sg13_lv_nmos needs about 0.65 V of gate-source voltage for 120 µA, which left the latches too little current and gain to regenerate.

The clock, track and hold devices were widened to 12, 12 and 8 µm so that they carry the latch current near threshold, the clock bias was raised to 0.67 VDD, and the tail grew to 25 units (0.5 mA).
The tail drain then stays above 0.17 V over the whole cycle, and the same hand run divided at 4.04 GHz at tt, slow and fast, with 0.19 V (slow) to 0.36 V (fast) of output swing.
