Phase-frequency detector
========================

The ``pfd`` cell is a tri-state phase-frequency detector with complementary outputs for the current-steering pump.
Each input has a single-phase dynamic flip-flop with D tied high.
Its node a is pulled low while the inverted clock is high, and its output q = NOR(inverted clock, a) rises on the rising clock edge.
When both q outputs are high, a mirrored NAND pulls bothb low, and bothb reaches slowb through R1 (rppd, 0.5 by 1.5 µm, about 0.9 kΩ in the kit's typical model) and C0 (cmim, 2.5 by 2.5 µm, about 10 fF).
slowb sets both a nodes high, which ends both pulses.
The rppd and cmim carry part of the loop delay, because their value spreads about 1.3:1 over the corners while gate delay spreads about 2:1.
A weak keeper holds a low while q is high, so the node cannot drift up while it floats.

Each q drives two chains.
Two skewed inverters (r1, r2) take it to the reset detector, so the detector's Miller charge never reaches the output path.
The output chain splits into an inverter path for upb and dnb and a pass-gate path for up and dn, with weak cross-coupled pairs after the split and across the outputs, which hold the skew under 4 ps.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
ref        input      Reference clock, CMOS levels, rising edge active
div        input      Divider output, CMOS levels, rising edge active
rst        input      High holds up and dn low (upb and dnb high)
up, upb    output     Up pulse and its complement, to the pump's pmos switches
dn, dnb    output     Down pulse and its complement, to the pump's nmos switches
vdd, vss   inout      1.2 V supply and ground
=========  =========  ==========================================================

Use
---

Drive ref and div from kit cells (the testbench uses sg13g2_buf_2).
With ref and div aligned, up and dn both pulse for the minimum width and cancel in the pump.
You can release rst at any time. A flip-flop whose clock is high at the release waits for its next rising edge.
The node a floats for at most half a clock period, so the cell must not be left with a clock stopped high and rst low.

Layout
------

The drawn cell (``layout/pfd.tcl``) is 67.8 by 21.5 µm (1458 µm²).
The up channel lies above the shared vss rail and the dn channel is its mirror below, so that both flip-flops, reset taps, reset stacks and output chains are drawn alike.
Each channel has an nmos row on the vss rail, a channel of ten metal3 tracks and a pmos row under its vdd rail.
The reset stacks sit beside a column that joins ur2, dr2, bothb and slowb across the two channels and holds R1 (up side) and C0 (dn side).
Every port is labelled on metal in the top cell: ref, div, rst, up, upb, dn and dnb on metal3, vdd and vss on the metal1 rails.

The drawn wiring loads the reset loop far more than the schematic's estimates did, so R1 was shortened from 3.5 to 1.5 µm and the reset taps were widened (note "Reset pulse too long on the extracted detector").
The schematic keeps no wire estimates, because the extracted netlist carries the real wiring.

The pfd bench (``benches/pfd.sp``) loads each output with the pump's own switch gate (4 µm pmos on up and upb, 2 µm nmos on dn and dnb) and 5 fF of wire, and takes the shortest of the five pulses after rst is released.
On the extracted netlist (``signoff run signoff/pfd.toml`` for the corners, ``signoff sim`` with ``--at`` for the crossings) it gave:

=============================== ======== ======== ======== ========== ========== ==========
Figure                          tt       slow     fast     slow-cold  fast-hot   Limit
=============================== ======== ======== ======== ========== ========== ==========
Shortest up pulse (ps)          212.7    275.4    156.7    296.2      164.8      150 to 300
Shortest dn pulse (ps)          212.9    275.5    156.9    296.8      164.6      150 to 300
=============================== ======== ======== ======== ========== ========== ==========

The crossings are defined below, under the results before drawing.

The pfd check deck on the extracted netlist at tt, with R1 still at 1.7 µm, gave skews under 8 ps (up to upb 5.1 ps, dn to dnb 7.9 ps), held outputs under rst, and gains of 1.36 and 1.39 at ±20 ps and 1.14 and 1.16 at ±100 ps.
The gain near zero phase is over the deck's bound of 1.2 (note "Detector gain too high near zero phase").

Results before drawing
----------------------

The figures below come from the pfd check deck (``benches/pfd_check.sp``) on the schematic netlist before the block was drawn, with R1 at 3.5 µm, the narrower reset taps and the schematic's wire estimates.
Each output was loaded by a pump switch gate of about 10 fF and a 5 fF wire load.
Widths and skews are taken at half of vdd on the fifth reference edge.
The gain is the change of up minus dn from its value with aligned inputs, divided by the phase offset.

================================== ========= ========= ========= ========= ========= ==========
Figure                             tt        slow      fast      slow-cold fast-hot  Limit
================================== ========= ========= ========= ========= ========= ==========
Minimum up pulse (ps)              213.4     272.8     160.5     288.1     169.9     150 to 300
Minimum dn pulse (ps)              216.1     276.5     162.2     292.4     171.8     150 to 300
Skew up to upb, worst edge (ps)    0.47      2.91      0.78      3.36      1.95      under 10
Skew dn to dnb, worst edge (ps)    2.65      1.89      1.53      3.64      1.62      under 10
up minus dn, aligned (ps)          -2.67     -3.69     -1.79     -4.24     -1.92
Gain at 20 ps, larger side         1.091     1.159     1.066     1.074     1.212
Gain at 100 ps, larger side        1.029     1.063     1.016     1.024     1.071
up, dn with rst high (of vdd)      2e-07     7e-07     3e-07     8e-08     2e-05     held low
================================== ========= ========= ========= ========= ========= ==========

Corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, rppd and cmim wcs) and fast (ff, 1.26 V, -40 °C, bcs).
The crossings are slow-cold (ss, 1.14 V, -40 °C, wcs) and fast-hot (ff, 1.14 V, 125 °C, bcs).
Slow-cold, not slow, sets the longest pulse, because at 1.14 V the gates are slower cold than hot.
There is no dead zone at any corner or crossing.
The gain near zero phase is high by 7 to 16 % at the corners and by 21 % at fast-hot, because the later channel's output chain has not fully settled within the shortest pulse.
The deck's bound on the gain is 0.8 to 1.2, so fast-hot is a listed miss at 20 ps.
