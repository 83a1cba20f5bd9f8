Coupled clock offset after reset
================================

In the chain run at slow (4.04 GHz, P = 1), the first divider periods after reset were short and the second cell's coupled clock swung from -0.05 to +0.45 V instead of around zero.
While ``rst`` was high the first cell's outputs stood still, one high and one low.
The coupling capacitor and its 10 kΩ bias resistor (6 ns) stored that difference, so after release the second cell's clock needed several nanoseconds to centre, and until then its low phase barely opened the latches.

A PMOS switch driven by the inverted ``rst`` now shorts ``outp`` to ``outn`` in reset, so the next cell's coupling holds no difference when the divider starts.
The bias resistors were also cut to 5 kΩ (a 50 MHz corner with 0.6 pF).
In the rerun the second cell's clock was centred from the first cycle after release.
