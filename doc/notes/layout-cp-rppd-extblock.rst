Compensation resistor missing from the extracted pump
=====================================================

The first layout drew RZR (rppd, 0.5 µm by 5 µm) with Magic's own rppd generator.
LVS of the drawn pump (``signoff extract signoff/cp.toml``) found no resistor in the layout against one in the schematic.
Magic writes its rppd without the EXTBlock layer (111/0), and without that layer the kit's extraction sees plain poly.

The resistor is now the kit's KLayout PCell (rppd, w 0.5 µm, l 5 µm, b 0).
``layout/cp.tcl`` writes it to ``build/layout/cp_rzr.gds`` through the klayout module of ``$PYTHON_EXE`` and reads that file into Magic after ``gds readonly true``, so the cell goes back into ``cp.gds`` with its own layers.
Its two ends are reached by via1 on the PCell's metal1 contact pads, and its body is the substrate, tied to vss by the row's ptaps.
The same LVS run then matched the resistor.
