Antenna diode with no room
==========================

A flow run of the logic with the restart trial stopped in detailed routing (``runs/flow.txt``, run 6).
The antenna check after routing found one violation, and the repair's diode could not be placed, because the fill cells had been placed ahead of detailed routing and held every free site.
The fill cells are now placed after routing by the flow's own fill step, so the repair can still place its diodes.

With the fill after routing, the repair put a diode on a net that already drove the library's limit of 8 loads, and the final report counted a fanout of 9 (``runs/flow.txt``, run 7).
The placement repair now buffers every net to 7 loads (``flow/resize.tcl``), which leaves room for one diode a net, while the reports still check the library's 8.
A margin of two loads deepened the reset tree past its recovery time at slow (run 8).
