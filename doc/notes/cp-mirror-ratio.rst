Pump current 7 % low at trim 7
==============================

Each binary group of the up source has a series pmos switch at vdd for its trim bit, 1 µm wide per unit.
The reference diode on ``iunit`` had none, so the source switches took about 6 mV off every group's source-gate voltage.
The pump bench at tt (nominal, no mismatch) printed icp_ua = 56.4 where Iunit × 19 is 60.6 µA.

A copy of one unit of the switch (1 µm, gate at vss) now sits in series with the reference diode, so the diode and every group see the same drop.
The same run then printed icp_ua = 60.2, and the ratio to Iunit is 11.9, 18.8 and 26.6 at trim 0, 7 and 15.
