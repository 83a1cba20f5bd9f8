Phase-frequency detector
========================

The ``pfd`` cell is a tri-state phase-frequency detector with complementary outputs for the current-steering pump.
Each input has a single-phase dynamic flip-flop with D tied high.
Its node a is pulled low while the inverted clock is high, and its output q = NOR(inverted clock, a) rises on the rising clock edge.
When both q outputs are high, a mirrored NAND pulls bothb low, and bothb reaches slowb through R1 (rppd, 0.5 by 0.5 µm, about 0.4 kΩ in the kit's typical model) and C0 (cmim, 2 by 2 µm, about 6 fF).
slowb sets both a nodes high, which ends both pulses.
The rppd and cmim carry part of the loop delay, because their value spreads about 1.3:1 over the corners while gate delay spreads about 2:1.
A weak keeper holds a low while q is high, so the node cannot drift up while it floats.

Each q drives two chains.
Two skewed inverters (r1, r2) take it to the reset detector, so the detector's Miller charge never reaches the output path.
The output chain splits into an inverter path for upb and dnb and a pass-gate path for up and dn, with weak cross-coupled pairs after the split and across the outputs, which hold the skew under 5 ps.
Every node of the chain must settle well within the shortest pulse, because the chain takes longer than the pulse and a node still settling from the rising edge shortens the fall delay of the later channel (note "Detector gain near zero phase set by the output chains").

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

The drawn cell (``layout/pfd.tcl``) is 74.2 by 27.6 µm (2045 µm², ``runs/pump_charge.txt``), of which a ring of substrate taps 2 µm outside the devices takes 580 µm².
The ring is joined to the vss rail at both ends.
The up channel lies above the shared vss rail and the dn channel is its mirror below, so that both flip-flops, reset taps, reset stacks and output chains are drawn alike.
Each channel has an nmos row on the vss rail, a channel of ten metal3 tracks and a pmos row under its vdd rail.
The reset stacks sit beside a column that joins ur2, dr2, bothb and slowb across the two channels and holds R1 (up side) and C0 (dn side).
Every port is labelled on metal in the top cell: ref, div, rst, up, upb, dn and dnb on metal3, vdd and vss on the metal1 rails.

The drawn wiring loads the reset loop far more than the schematic's estimates did, so R1 was shortened from 3.5 to 1.5 µm and the reset taps were widened (note "Reset pulse too long on the extracted detector").
The faster output chain lengthened the pulse again, so R1 is now the kit's shortest rppd (0.5 µm) and C0 is 2 by 2 µm.
The schematic keeps no wire estimates, because the extracted netlist carries the real wiring.

The pfd bench (``benches/pfd.sp``) loads each output with the pump's own switch gate (4 µm pmos on up and upb, 2 µm nmos on dn and dnb) and 5 fF of wire, and takes the shortest of the five pulses after rst is released.
On the extracted netlist (``signoff run signoff/pfd.toml`` for the corners, ``signoff sim`` with ``--at`` for the crossings) it gave:

=============================== ======== ======== ======== ========== ========== ==========
Figure                          tt       slow     fast     slow-cold  fast-hot   Limit
=============================== ======== ======== ======== ========== ========== ==========
Shortest up pulse (ps)          212.3    291.9    151.7    295.2      179.5      150 to 300
Shortest dn pulse (ps)          213.2    293.1    152.3    296.7      180.0      150 to 300
=============================== ======== ======== ======== ========== ========== ==========

The crossings are defined below, under the results before drawing.
Both ends of the range are close, so a change that moves the reset loop or the output chain must be checked at fast and at the slow and cold crossing.

The pfd check deck (``benches/pfd_check.sp``) includes the schematic netlist.
To run it on the drawn cell, write ``build/extracted/pfd.spice`` with ``signoff extract signoff/pfd.toml pfd`` and run a copy of the deck whose pfd include names that file and whose corner lines name the corner.
On the same extracted netlist it gave:

================================== ========= ========= ========= ========= ========= ==========
Figure                             tt        slow      fast      slow-cold fast-hot  Limit
================================== ========= ========= ========= ========= ========= ==========
Minimum up pulse (ps)              212.4     292.1     152.0     294.8     180.2     150 to 300
Minimum dn pulse (ps)              214.7     295.3     153.5     298.5     181.7     150 to 300
Skew up to upb, worst edge (ps)    1.32      3.86      1.64      0.61      3.67      under 10
Skew dn to dnb, worst edge (ps)    3.25      4.60      1.33      4.20      1.91      under 10
Gain at +20 ps                     1.073     1.085     1.064     1.065     1.110     0.8 to 1.2
Gain at -20 ps                     1.080     1.093     1.068     1.073     1.116     0.8 to 1.2
Gain at +100 ps                    1.036     1.046     1.023     1.036     1.048     0.8 to 1.2
Gain at -100 ps                    1.040     1.052     1.027     1.041     1.054     0.8 to 1.2
up, dn with rst high (of vdd)      6e-07     1e-06     8e-07     4e-07     2e-05     held low
================================== ========= ========= ========= ========= ========= ==========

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
