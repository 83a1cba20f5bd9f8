Modulator in d_cosim
====================

The modulator RTL runs inside ngspice through the d_cosim code model and Icarus Verilog.
The shell module ``mash111_cosim`` in ``tb/mash111_cosim.sv`` gives ``mash111`` one input vector and one output vector, because d_cosim connects ports by position.
``make rtl`` compiles ``rtl/mash111.sv`` and the shell into ``build/rtl/mash111.vvp``.

Ports and plusargs
------------------

d_cosim connects the first node of a bracket to the most significant bit of the vector.

.. list-table::
   :header-rows: 1

   * - Vector
     - Nodes in order
   * - ``control`` (in, 4 bits)
     - ``rst``, ``hold``, ``force_p``, ``clk_div``
   * - ``P`` (out, 4 bits)
     - ``P[3]``, ``P[2]``, ``P[1]``, ``P[0]``

``p_force`` is tied to 0 inside the shell.
K, F and a warm-up count are given as plusargs in ``sim_args``.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Function
   * - ``+k=``
     - 25
     - K
   * - ``+f=``
     - 10066330
     - F (N = 25.6 with the default K)
   * - ``+warmup=``
     - 0
     - Edges clocked after a reset at time zero

The defaults can also be changed at compile time through the parameters ``K_WORD`` and ``F_WORD``.

Instance
--------

The lock bench instantiates it as follows, with the digital nodes taken from and given to kit cells through bridges:

.. code-block:: spice

   Aadc [rst hold force_p clk_div] [d_rst d_hold d_force d_clk] cosim_in
   .model cosim_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
   Amash [d_rst d_hold d_force d_clk] [d_p3 d_p2 d_p1 d_p0] mash
   .model mash d_cosim simulation="ivlng" sim_args=["mash111.vvp" "+k=25" "+f=10066330" "+warmup=20"] delay=10p
   Adac [d_p3 d_p2 d_p1 d_p0] [p3 p2 p1 p0] cosim_out
   .model cosim_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

Copy ``build/rtl/mash111.vvp`` into the folder that ngspice runs in and give it by its bare name.
ngspice lowercases every string in ``sim_args``, the file name included, so a path with a capital letter is not found.
When the file cannot be opened, Icarus prints "Unable to open input file", ngspice still exits with 0 and P stays at 0, so your bench must check the P sequence.

Starting in lock
----------------

After a reset, P is 0 for five edges while the pipeline fills, which would throw a bench that starts in lock far out of it.
With ``+warmup=N`` the shell resets the modulator and clocks it N times at time zero, so P follows the sequence from the first edge of ``clk_div``.
Use at least 5.
``Mash111.warm_up(k, f, N)`` in ``makfrac.mash`` brings the reference to the same state, and ``Mash111.clock`` then predicts P edge by edge.

Your bench must hold ``clk_div`` low at time zero.
With a warm-up, ``rst`` must also be low at time zero, or the modulator is reset again.
Without one, assert ``rst`` at time zero.

Bridges and delays
------------------

Give ``adc_bridge`` one threshold (``in_low`` equal to ``in_high``).
Between two thresholds it passes an unknown state, and Verilog takes both 0 to x and x to 1 as rising edges of ``clk_div``.
Set every delay, because the bridges and d_cosim default to 1 ns.
Change ``rst``, ``hold`` and ``force_p`` away from the rising edge of ``clk_div`` (the demonstration deck changes them on the falling edge).

Demonstration
-------------

``benches/mash_cosim.sp`` runs the shell at tt from a 125 MHz clock with 100 ps edges through 50 Ω and an sg13g2_buf_1, with the controls driven through sg13g2_buf_1 cells and each bit of P brought out into an sg13g2_buf_1 with a 5 fF wire load.
It warms up 20 edges, then holds for three edges, forces P to 0 for two and resets for one, over 41 edges.
``make mash-cosim`` runs it in ``build/rtl`` in about 11 s.
``test_cosim_deck_matches_reference`` in ``tests/test_mash.py`` runs the same deck, reads the controls and P at every edge from the waveforms and compares P with the reference.
