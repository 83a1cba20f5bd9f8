Extracted pump and detector slower than their schematics
========================================================

Once the drawn pump and detector took the place of their schematics in ``signoff/makfrac.toml``, the lock bench's settling run cost about 50 % more CPU time for each time point.
In the CI run at commit 642c90a it took 1777 to 2148 s a corner, against 971 to 1416 s on the schematics at about the same number of time points (99,624 at slow against 101,216).
That made the lock bench the longest path of CI.

Cause
-----

Magic writes every finger of the drawn arrays as a transistor of its own.
The extracted pump has 337 transistors where its schematic has 120 instances with m up to 24, and ngspice evaluates the PSP model once for each of them at every Newton iteration.
Thirty of the 337 are mirror-array dummies whose drain, gate, source and bulk are all one rail, so they carry no current and no charge but are still evaluated.
The extracted detector has 114 devices, of which 112 are transistors, against 86 in its schematic.

Fix
---

``make extracted`` runs ``signoff extract`` on each drawn block and then ``layout/reduce.py``, which writes ``build/extracted/CELL_reduced.spice``.
The configurations name that file as the cell's ``extracted`` netlist, so signoff checks it against the schematic and simulates it in every bench.
The reducer merges transistors of one model whose drain and source connect the same two nets (in either order) and whose gate, bulk and sizes are equal.
The merged instance keeps the first device's name and takes m equal to the number of devices.
Transistors with all four terminals on one net are dropped, and every capacitor, resistor and other device is kept as written.

Junction figures are kept per net.
For each merged group the drain area and perimeter on the first device's drain net are summed over the group, taking a swapped device's source figures, and the same is done for the source net.
Each sum is divided by the new m.
The kit passes m to PSP as its multiplier, so m times the per-device figures gives back the total junction area and perimeter of each net, and the junction capacitance and leakage are those of the separate devices.
Where every device has the same figures, the line is kept as written with m added.
A transistor whose source area is zero gets its junctions from w and ng in the kit's model, so such devices are merged only with devices of the same orientation.

The merged pump has 116 transistor instances and the detector 84, which with the resistor and capacitors equals the schematics' 120 and 86 devices.
The wiring capacitance is unchanged (2746 fF in the pump, 196 fF in the detector), and LVS of the layout itself still runs on Magic's own extraction.

Mismatch
--------

The kit divides the threshold and mobility mismatch of each instance by the square root of m times w times l, so one instance with m = 12 has the spread of the mean of twelve separate devices.
It takes one random draw where the separate devices took twelve, so a mismatch run draws other samples, and its worst case moves as it did when the extracted netlist first replaced the schematic.
The kit's width and length mismatch (4 nm and 2 nm sigma) is not divided by m, so a merged instance keeps the full width draw where separate devices would average it, as the schematic's instances with m do.
For a 3 µm unit that is 0.13 % of its current against 0.04 % for twelve separate devices.
Nominal figures do not move.

Results
-------

Both blocks still sign off with the merged netlists (``signoff run`` of ``signoff/cp.toml`` and ``signoff/pfd.toml``, extracted), and the pump_strap fault is still caught by LVS.
The pump bench's nominal figures at tt equal the unreduced ones (icp_ua 60.051, mismatch_pct 0.0633), and the detector's reset pulse is 156.722 ps at fast as before.

The lock bench at slow (``signoff sim signoff/makfrac.toml lock --corner slow``, extracted pump and detector, schematics elsewhere) gave these figures against the CI run at commit 642c90a:

====================  ===============  =========
Figure                CI, unreduced    Merged
====================  ===============  =========
freq_error_ppm        2.32033          2.93189
count_error           0                0
correction_ratio      1.22743          1.22743
model_error_pct       10.1796          10.3378
power_mw              12.7355          12.7355
Settling run points   99,624           100,845
Settling run CPU      2104 s           918 s
Probe CPU             459 s            245 s
Ten-cycle run CPU     961 s            538 s
====================  ===============  =========

The ten-cycle figures agree to the last digit.
The settling run took 1.2 % more time points, because ngspice's truncation-error control sees one charge for each merged group, and its two figures moved by 0.6 ps and 0.8 ps of edge timing.
That is the size of change that the integration alone makes in this bench (the switch from Gear's rule to the trapezoidal rule moved freq_error_ppm at slow by 1.4 ppm).
The CI run shared the machine with up to seven other benches, so the bench was run again on the unreduced netlists under the same load as the merged run.
It gave the CI figures to the last digit, with 1572 s for the settling run, 278 s for the probe and 625 s for the ten-cycle run.
On equal terms the merged netlists take 42 % off each settling-run point and 12 to 14 % off the probe and ten-cycle run, which hold every block on transistors.
The runs are recorded in ``runs/extracted_reduced.txt``.
