Charge pump layout
==================

The ``cp`` cell is drawn by ``layout/cp.tcl``, which Magic runs from the project's root (``make layout``) and which writes ``build/layout/cp.gds``.
Every transistor comes from Magic's IHP device generator and every capacitor from its cap_cmim generator.
The compensation resistor RZR is the kit's KLayout rppd PCell, read into Magic read-only (see "Compensation resistor missing from the extracted pump").
The drawn cell holds the schematic's devices, the dummies of its mirror arrays and of its steering switches, and a guard ring.
The schematic no longer carries wire loads, because the extracted netlist has the real wiring.

Floorplan
---------

.. image:: ../layout_cp.png
   :alt: The drawn charge pump, mirror arrays at the top and bottom, capacitors at the lower right

The picture is made from the built GDS with ``$PYTHON_EXE layout/plot.py build/layout/cp.gds doc/layout_cp.png``.

The transistors stand in 17 rows, nmos below and pmos above, with the three MIM capacitors in a column on the right, largest at the bottom.
A ring of substrate taps, 1 µm wide and 2 µm outside everything else, encloses the cell and is strapped in metal1 to the first vss tap of every nmos row.
Each row aligns the bottom edges of its devices, so the gate contacts of a row lie on one line below it.

=====  ==============================================================================
Rows   Contents, bottom to top
=====  ==============================================================================
1-6    nmos mirror array on vn: down and replica groups, 3 µm by 6 µm units
7      nmos switches, trim and enable inverters, RZR
8-9    nmos of the replica amplifier and the off-branch buffer
10     pmos switches and inverters, with the wells on sw and vbuf apart
11-12  pmos of the replica amplifier and the off-branch buffer
13-17  pmos mirror array on iunit: reference, up and replica groups, amplifier tails
=====  ==============================================================================

Taps stand in every row at most 24 µm apart and at both ends of every well.
In the mirror arrays they fall at the same places in every row and symmetric about the array's centre.
The pmos switch row has three wells: vdd, sw (the enable switch MPE) and vbuf (MPINC, MPOUT, MPZ), 3.3 µm apart, each with its own taps.
In each switch row the steering pair (MPUP and MPUO, or MNDN and MNDO) stands beside its replica switch (MPRW or MNRW), and a dummy of the switch's size with every terminal on the row's supply stands at each end of the three.
The enable gate (MPE in the pmos row, MNE in the nmos row) follows the group in its row.

Matching
--------

The pump's mismatch is set by the up group against the replica group in the pmos array and by the down group against the replica group in the nmos array.
Each array is a grid of unit devices filled in common centroid.
Each pair of slots that mirror each other through the grid's centre takes two units of one group.
The groups take pairs in turn from the centre outwards, so the up and replica groups, and the down and replica groups, interleave in the middle of their arrays and share one centroid.
The single units (MPU0 and MPR0, MP0 and MPABN, MND0 and MNR0) sit on the two sides of the centre.
Every row of an array ends in a dummy on each side, with gate, drain and source on the row's supply.
The slots left over once every group is placed hold dummies too (six in the nmos array, two in the pmos array).
The reference diode MP0 is a unit of the pmos array, next to the groups that mirror it.

The arrays as drawn, top row first (DUMP and DUMN are dummies)::

   DUMN DUMN MNDF MND3 MNDF MNR3 MNRF MNRF MNRF DUMN
   MNDF MNDF MND2 MNDF MND1 MNR2 MNR1 MNR3 MNR2 MNR3
   MND3 MND3 MND2 MND3 MNDF MNR0 MNRF MNR3 MNRF MNRF
   MNRF MNRF MNR3 MNRF MND0 MNDF MND3 MND2 MND3 MND3
   MNR3 MNR2 MNR3 MNR1 MNR2 MND1 MNDF MND2 MNDF MNDF
   DUMN MNRF MNRF MNRF MNR3 MNDF MND3 MNDF DUMN DUMN

   DUMP  MPBT  MPUF  MPR3  MPUF  MPRF  MPR2  MPU3  MPBBN MPAT  MPRF  MPU2  MPUF  MPBT  MPU3  MPBT  MPBT  MPBT
   MPBT  MPBT  MPUF  MPBBN MPBT  MPUF  MPU1  MPR3  MPRF  MPUF  MPU3  MPR2  MPBT  MPBBN MPR3  MPBT  MPRF  MPBT
   MPBT  MPRF  MPRF  MPU3  MPR3  MPR1  MPU2  MP0   MPU0  MPR0  MPABN MPU2  MPR1  MPR3  MPU3  MPRF  MPRF  MPBT
   MPBT  MPRF  MPBT  MPR3  MPBBN MPBT  MPR2  MPU3  MPUF  MPRF  MPR3  MPU1  MPUF  MPBT  MPBBN MPUF  MPBT  MPBT
   MPBT  MPBT  MPBT  MPU3  MPBT  MPUF  MPU2  MPRF  MPAT  MPBBN MPU3  MPR2  MPRF  MPUF  MPR3  MPUF  MPBT  DUMP

Each row also carries its end dummies (not shown) and its taps.
Note that ngspice draws each unit's mismatch from the kit's statistics, whatever its place, so the figures below test the drawn devices and their wiring, not the gradients that the common centroid cancels.

Wiring
------

Each drain and source column rises in metal2 to a metal3 track over its row, and each gate falls in metal2 to a track under its row.
A channel between two rows holds the drain and source tracks of the row below, then the gate tracks of the row above, one track a net.
A net with more than one track has a vertical metal4 trunk, placed near the middle of its terminals.
The capacitor plates reach their trunks by metal5 tabs, the top plate through TopMetal1 and TopVia1.

Ports
-----

Each of the schematic's 16 ports is labelled in the top cell on its metal4 trunk, or on metal3 where the port has a single track (up, upb, dn, dnb).
The labels lie inside the cell, so a level above reaches them from metal5.

Results
-------

The figures come from ``signoff run signoff/cp.toml`` and ``signoff sim signoff/cp.toml pump`` at each corner on the extracted netlist (capacitance only), with bias as a schematic fixture, for the pump with one enable gate.
The bench sweeps vcp from 0.35 to 0.8 V at the nominal trim code 7 in every sample, so the mismatch is untrimmed.
``runs/pump_charge.txt`` holds the commands, the commits and the CPU times, and ``runs/layout_cp.txt`` those of the earlier drawing with an enable switch for each steering switch.

=====================================================  ========  ========  ========  ==========
Figure                                                 tt        slow      fast      Limit
=====================================================  ========  ========  ========  ==========
Up/down mismatch, worst of 20 samples (%)              1.005     0.965     1.063     at most 3
Up/down mismatch, nominal (%)                          0.196     0.308     0.148
Pump current at trim 7, vcp 0.6 V, nominal (µA)        60.28     53.34     68.49
=====================================================  ========  ========  ========  ==========

DRC finds no violation in the kit's KLayout deck (density and antenna rules not run), and LVS matches 116 devices and 16 ports.
The cell is 170.6 µm by 343.7 µm (58,635 µm²) with its guard ring, and its extracted wiring adds 2.71 pF in all.
The nominal figures match those of the schematic in the same record to the digits shown.
The signed-off row runs its 20 samples at tt only, because the locked row names no corners, so the slow and fast figures come from the ``signoff sim`` runs.
