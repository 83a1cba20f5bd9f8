Divider latency at a restart
============================

Every wake released the divider on a reference edge and enabled the pump on the next, so the first pumped comparison found the divider late by the release flop's clock-to-output delay plus the divider's latency from the release to its first edge.
On the schematic restart deck that was 1.43 to 2.67 ns at tt, 2.58 to 3.18 ns at slow and 0.95 to 1.23 ns at fast over the tank's phase at the release (``runs/restart.txt``), against the 0.5 ns that the wake was planned with.
At slow the sampled model then relocked in 6.81 µs (CI runs of 11b5324 and 6868398), over the 6 µs limit, and it needed 2.0 ns or less to meet it.

The latency also stepped by 4 input cycles with the tank's phase at tt, which the CMOS cells' later release now removes (note "Restart latency in two modes").

The logic now takes the latency back.
The first three ratios after a restart are shortened by the restart correction, and the pump and detector wait for the fifth divider edge, the first after the whole correction.
A restart trial at every calibration sets the correction from the detector's dn on that edge, by four successive approximations over 16 restarts with the pump off (``doc/notes/logic-design.rst``, section Restart).
The corrected deck of ``makfrac/restart.py`` shows that the correction moves the fifth edge by exactly its cycles, to within 5 ps, at every corner and phase (``runs/restart.txt``).
A correction moves every phase alike, and slow keeps one phase a cycle early, so the model bench takes the worst late and the worst early error over any correction that the trial can set.
