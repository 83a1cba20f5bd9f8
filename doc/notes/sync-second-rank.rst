Sync too late for the first cells at slow
=========================================

The sync first loaded P on the falling edge of ``div`` only (see the note "Sync loads on the falling edge of div").
The first CML cell acts about 7 input cycles after the edge that makes ``div`` fall, and at slow the divider delay from that edge to ``div`` is about 1.46 ns, so P reached the first cell with about 0.4 ns to spare at 3.77 GHz.
In the divider bench's sequence at slow (3.771 GHz, schematic, cells with the longer loads) every period whose p0 or p1 changed took the old bit, so 5 of 10 sequence periods counted wrong while every fixed ratio counted right.

A second rank now follows each bit's falling-edge flop.
It is a latch that opens while ``div`` is high, so it passes the code on the next rising edge of ``div``.
The cells then read P from about 0.5 ns after the rising edge, and the first cell's swallow comes about 8 input cycles after that, because ``div`` stays high for 8 input cycles and no cell swallows while it is high.
The modulator launches P on the rising edge of ``div`` as before, and a code now sets the period after the one in which it is computed (the lock bench takes this as a sync latency of one period).

==========================================  =========================================
Period of div (rising edge to rising edge)  Ratio it counts
==========================================  =========================================
Opened by rising edge m                     P launched on rising edge m - 1
First period after reset                    The ratio held in the ranks through reset
==========================================  =========================================

In a hand run of the bench's deck at slow and 3.771 GHz (schematic, the first 22 periods of the plan, every p bit changing at least twice) the sync's outputs settled 0.45 to 0.56 ns after the rising edge of ``div``.
The setup left to each cell is:

====  =======================================================  =======
Bit   Taken at                                                 Setup
====  =======================================================  =======
p0    first CML cell, rise of its swallow latch output ``sp``  1.99 ns
p1    second CML cell, rise of ``sp``                          1.88 ns
p2    first CMOS cell, first latch closing with ``s`` high     2.88 ns
p3    second CMOS cell, first latch closing with ``s`` high    3.22 ns
====  =======================================================  =======

The CML figures are taken at the opening of the swallow window, ahead of the latch's decision, so they are lower bounds.

``rst`` reaches no rank, so a restart continues with the ratios that the ranks held when the divider stopped.
The port stays so that the block keeps its interface.
The output inverters have 6 µm pull-ups (2 µm before), because p0 and p1 each drive a 32 µm swallow device in a CML cell.

With the second rank the divider bench (one transient a corner, schematic) counted all 41 periods of its plan right at slow (3.771 GHz), tt (3.833 GHz) and fast (3.891 GHz), the sequence 21, 30, 22, 29 included.
Its first period after reset counted 31, the ratio held in the ranks through reset, at every corner.
The lock bench's ten-cycle run at slow then counted every period right (count_error 0).

The fault ``sync_edge`` opens the second rank while ``div`` is low, so both ranks are open together and the code reaches the cells one period early.
The divider bench at tt then counts 25 of 41 periods wrong, every period whose ratio differs from the one before.
