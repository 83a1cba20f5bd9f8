Flag chatter from the hysteresis switches
=========================================

Each hysteresis switch first sat between its current source and the high-impedance stage-one output (oa, ob), with 4 µm channels to keep its off current low.
When the flag fell, the switch turned off and dumped its channel charge into that node, which pushed it back toward the asserted side.
vctrl sits exactly at the release trip at that moment, so the flag rose and fell again within about 10 ns.
The default ngspice tolerance stepped over these pulses, and the bench first saw them after reltol was tightened to 1e-4: 43 of 60 mismatch samples and all three nominal corners showed two to six extra edges at a snap.

The switches now sit on the supply side of their current sources (MNAH, MPBH), which shield the stage-one outputs from the switch's charge.
An off switch then holds only the few millivolts left on its drain, so it is minimum size and barely leaks.
With reltol at 1e-4 the nominal corners and twenty mismatch samples at tt showed exactly one edge at each crossing.
