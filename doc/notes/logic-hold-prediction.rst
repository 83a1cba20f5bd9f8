Hold decision taken one edge ahead
==================================

Standby entry stops the modulator on the divider edge whose accumulated phase error is under one oscillator cycle.
``div_control`` first made that decision on the same edge from the P just loaded: a subtract of the ratio term, the wrap modulo 16, the fraction's borrow, an add to the phase and a compare, driving the enables of 267 registers of the modulator and the phase tracker.
In the design review's unplaced timing run at slow, that path arrived at 4.56 ns after buffering, against the 4.0 ns divider clock.

The decision is now made one edge ahead and registered.
The phase that the next edge will hold is kept in its own register (``phase_ahead``), and each edge adds to it the step of the code that the modulator's P register loads next.
The modulator's K delay and the tracker's ratio pipeline both carry K through five enabled edges, so the K parts of that step cancel, and the step is the code's offset from K (``offset_next``, -3 to +4) less the fraction's borrow.
The step then lies between -4 and +4.
Whether the phase lands on 0, or on -1 with a fraction, is compared ahead for each of the nine steps on ``phase_ahead`` alone, and the step picks one outcome, so no add lies ahead of the hold.
A forced P is never added, as before.

The registered decision is kept in seven copies, each fed back on itself, so synthesis can't merge them.

==========  ========================================================
Copy        Loads
==========  ========================================================
0           Modulator word, K delay, carry delays and P
1 to 3      Modulator accumulator stages 1 to 3
4           Phase tracker: fraction halves, K and ratio pipeline
5           Nonzero flags
6           Pending term and the prediction
==========  ========================================================

The divider reset clears every copy as it cleared the old hold, and a freeze still stops the modulator at once, through an OR with the synchronised freeze request.
The first try added the full next code less the ratio term and then the phase, in series, and the flow's global routing stage put that path at -0.55 ns at slow (first flow try in ``runs/flow.txt``).

The case ``div_control_hold_and_phase`` of the logic bench now also checks on every edge that ``phase_ahead`` equals the phase that the next edge registers.
With the borrow left out of the step, that check failed on 5695 of 6000 edges.
Run alone (``python3 -m makfrac.logic_bench div_control_hold_and_phase``), the case made 236 holds over 6000 edges at commit bc28e2a, the same count as the old RTL at commit 862056c, with P and the tracked phase matching the reference on every edge.
