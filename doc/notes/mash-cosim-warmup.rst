Warm-up outputs lost in d_cosim
===============================

The first warm-up in the d_cosim shell clocked the modulator 20 times on a 1 ps internal clock, starting 1 ps into the run.
In the demonstration deck, P[3] never left 0, while the lower bits followed the reference, so ``test_cosim_deck_matches_reference`` read 1, 3, 1, 1, 2 where 9, 11, 9, 9, 10 was due.
The event printout showed P[3] without any event and P[0] with only a few of its changes.
Moving the warm-up to start at 100 ps or 500 ps gave the same result.
The cause inside d_cosim was not found.
Output changes that the Verilog made on its own between input events were partly dropped, while changes in answer to an input edge always passed.

The warm-up now takes no simulated time.
It runs at time zero on a clock and reset that are driven by nonblocking assignments, with each edge waited for, so that every flop settles before the next edge.
With this change all four bits of P reached ngspice 10.8 ps into the run, and the test passed.
