Restart latency in two modes
============================

In the restart deck's runs at tt (schematic, ``runs/restart.txt``) the first divider edge came 1.08 to 1.20 ns or 2.25 to 2.37 ns after the fall of ``rst_div``, 4 input cycles apart, depending on the tank phase at the release.
As the CML outputs that the reset holds together part, ``clk3`` fell about 0.24 ns after the release and rose again 0.34 to 0.59 ns after it, or stayed high until the first full cycle.
The first CMOS cell, released with the CML cells, took that early edge when its low time was long enough and otherwise waited one ``clk3`` period for the next rising edge.
The CMOS cells now take their reset through an RC (14.4 kΩ rppd and 55 fF MIM) and a kit buffer, which releases them 0.72, 0.92 and 1.19 ns after ``rst_div`` at fast, tt and slow, after every early edge and before the first full one.
Kit delay cells were not used, because their delay doubles from fast to slow, which leaves no margin in that gap, while the RC's grows by a factor of 1.67.
In the rerun of the same deck over eight tank phases (schematic, ``runs/restart.txt``, section "CMOS cells released after the CML cells") the latency kept to one mode at tt and fast, and the restart error was 2.55 to 2.83 ns at tt, 2.62 to 3.22 ns at slow and 2.23 to 2.51 ns at fast.
At slow one phase of the eight still came one input cycle early, because there the second CML cell misses the first cell's first edge.
