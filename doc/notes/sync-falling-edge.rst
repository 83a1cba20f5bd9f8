Sync loads on the falling edge of div
=====================================

The divider output ``div`` is the output of the last CMOS 2/3 cell, buffered by an sg13g2_buf_4.
Its high time is always 8 input cycles, because no cell swallows while it is high.
Every cell swallows in the low time, from about 7 input cycles after ``div`` falls (the first CML cell) to about 15 cycles after (the last CMOS cell, at ratio 31).
The modulator launches P on the rising edge of ``div``.
The ``sync`` flops therefore load on the falling edge, which gives P half a divider period to settle and leaves about 7 input cycles before the first cell acts on the new bits.
A code loaded on a falling edge sets the length of the period that starts at that edge, falling edge to falling edge, and of the rising-to-rising period that contains it.

This edge is a deliberate choice.
If the flops load on the rising edge, they race the modulator's own launch on the same edge.
In a hand run of the divider bench's sequence case at tt (4.037 GHz, schematic) with a copy of ``sync`` clocked on the rising edge, every one of the 10 periods took the ratio loaded one edge earlier (counts 30, 22, 29, 21 against loaded ratios 22, 29, 21, 30), so the bench counted 10 wrong periods.
The same case with the falling edge counted all 10 periods right.

These windows come from a cycle model of the four cells in Python, run by hand.
With latch delays of up to 60 ps in the CML cells, 400 ps in the converter and 300 ps in the CMOS cells at 4 GHz, the model still divided by every ratio from 16 to 31.

At slow this window proved too short for the first CML cell, so a second rank now passes the code on to the cells at the next rising edge of ``div`` (see the note "Sync too late for the first cells at slow").
The falling edge still loads the first rank, for the reason above.
