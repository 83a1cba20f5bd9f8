Antenna diode with no room
==========================

A flow run of the logic with the restart trial stopped in detailed routing (``runs/flow.txt``, run 6).
The antenna check after routing found one violation, and the repair's diode could not be placed, because the fill cells had been placed ahead of detailed routing and held every free site.
The fill cells are now placed after routing by the flow's own fill step, so the repair can still place its diodes.
