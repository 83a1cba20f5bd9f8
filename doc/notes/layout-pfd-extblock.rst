R1 not recognised in the drawn detector
=======================================

The first LVS run of the drawn ``pfd`` found no rppd in the layout: "the resistor at (53.71,6.27) has no EXTBlock (111/0), so it is no device".
Magic's rppd generator draws the poly, the body marker and the salicide block, but its GDS output leaves out EXTBlock, even when the resistor is flattened into the top cell.
A mask hint (``MASKHINTS_EXTBLOCK``) on the top cell was tried first and wrote a wrongly scaled shape, so it was dropped.

The layout script now writes Magic's GDS to ``build/layout/pfd_magic.gds`` and runs ``layout/extblock.py`` on it.
That step adds EXTBlock over each poly strip that carries a resistor body, grown by 0.18 µm, and writes ``build/layout/pfd.gds``.
If the step fails, no ``pfd.gds`` is left behind, so the build stops.
LVS then matched R1, and DRC stayed clean.
