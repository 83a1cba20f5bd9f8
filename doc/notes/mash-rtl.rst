MASH 1-1-1 modulator RTL
========================

The modulator ``mash111`` in ``rtl/mash111.sv`` sets the divider's modulus code from the frequency word.
It is a MASH 1-1-1 of three 24-bit accumulators, as in "Design and Analysis of a Delta Sigma Modulator for a Fractional N Phase Locked Loop Frequency Synthesizer Operating at 2.4 GHz" (Grundman, 2008), section 3.2.1.
The division ratio is N = K + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, from K - 3 to K + 4, and P = N - 16 leaves a register.
Every flop is clocked by ``clk_div`` and reset asynchronously, because the divider has no clock while the oscillator is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk_div``
     - in
     - 1
     - Divider output, rising edge active
   * - ``rst``
     - in
     - 1
     - Asynchronous reset, active high, clears every flop and P
   * - ``K``
     - in
     - 5
     - Integer part of the ratio (24 to 26 in use)
   * - ``F``
     - in
     - 24
     - Fraction, in units of 2^-24
   * - ``hold``
     - in
     - 1
     - Freezes every flop, P included
   * - ``force_p``
     - in
     - 1
     - Loads ``p_force`` into P on the next edge, also during hold
   * - ``p_force``
     - in
     - 4
     - Code for calibration counts (0 there)
   * - ``P``
     - out
     - 4
     - Registered modulus code N - 16

Pipeline
--------

K and F are registered on the edge that samples them.
Each accumulator adds its lower 12 bits on one edge and its upper 12 bits, with the registered lower carry, on the next.
Each accumulator takes the registered state of the one before it, so the upper halves stay one edge behind the lower halves all the way down the chain.
The carry of the first stage is delayed by two edges and the carry of the second by one, which lines up the three carries for the recombination.
K runs through five registers beside F, so a write that moves K and F together (for example from K = 24, F = 2^24 - 1 to K = 25, F = 0) changes N on one edge.

The latency is five edges: K and F sampled on edge m set P after edge m + 5.
After a reset, P stays 0 for five edges while the pipeline fills.
The recombination is taken modulo 16, so P equals N - 16 for N from 16 to 31, which holds for K from 19 to 27.

Hold and force
--------------

While ``hold`` is asserted, no flop changes, so P keeps its last value and the sequence continues with the next value after release.
``hold`` is a synchronous enable of the divider domain.
The copy that is cleared while the divider is in reset belongs to the logic that drives this port.
``force_p`` acts on P alone, and the accumulators keep running unless ``hold`` is also asserted.
When ``force_p`` is released, P returns to the modulator's sequence on the next edge.

Reference model
---------------

``makfrac.mash`` holds the reference.
``Mash111.ratio`` gives N cycle by cycle from the accumulator equations, and ``Mash111.clock`` adds the five-edge delay, hold, force and reset of the RTL.
``makfrac.mash.LATENCY`` is the latency above.

Verification
------------

``tests/test_mash.py`` compiles the RTL with Icarus Verilog (``iverilog -g2012``) and compares P with the reference bit for bit after every edge, and before every edge to catch a reset that waits for the clock.
Every case starts with a reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Cycles
   * - F = 0, 1, 2, 2^23, 10066330, 0x5A5A5A and 2^24 - 1, one run each, K from 24 to 26
     - 10,000 each
   * - K and F stepped across K boundaries at random intervals
     - 12,155
   * - Hold of 1 to 20 edges at random
     - 10,029
   * - ``force_p`` with random ``p_force``, with and without hold
     - 10,077
   * - Resets of 1 to 3 edges in the middle, with and without hold
     - 10,122
   * - Every input at random
     - 20,000
   * - K step from 24 to 26 at F = 0, which must reach P exactly five edges later
     - 20

The reference itself is checked against a sequence worked by hand (F = 2^23 gives N = 25, 27, 24, 26 repeated), against the mean of N over 2^16 cycles (within 4 / 2^16 of K + F / 2^24, from two starting states) and against the range K - 3 to K + 4, whose both ends are reached at F = 10066330.

Timing
------

A synthesis with Yosys and abc onto sg13g2_stdcell, timed by OpenSTA at the slow library (1.08 V, 125 °C) with ideal clock and no wire load, gave a setup slack of 0.86 ns at 4.0 ns.
The critical path is a 12-bit accumulator half.
This was a single run outside the flow, before placement, and the flow's own figures replace it.
