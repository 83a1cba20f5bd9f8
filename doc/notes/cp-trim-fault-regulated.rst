Trim fault not caught with the regulated oscillator
===================================================

The planted fault ``cp_trim_swap`` exchanges the pins of the pump's trim bits 1 and 3, and the bandwidth row must catch it.
Without the amplitude regulation the trims at the three corners set bit 1 often enough that the swapped pump current pushed a channel's bandwidth outside 0.75 to 1.25 MHz.

With the bandgap and the regulation (whole CI run of commit d91d112 on branch land-bias, ``runs/bias.txt``) the trims are 5, 4 and 3 at tt, 5, 4 and 2 at slow and 6, 4 and 3 at fast.
The swap turns 3, 2 and 6 into 9, 8 and 12, so the pump current rises by up to 50 %, and the worst channel's bandwidth became 1.143 MHz at tt, 0.833 MHz at slow and 1.227 MHz at fast.
Every figure stayed inside the limits, so the fault was not caught, and the phase margin of the top channel at slow fell to 49.25°, below its 50°, in a row that the fault does not name.

The cause is that the trimmed bandwidth sits low in its window (0.83 to 0.90 MHz), which leaves room for a 50 % current error before the upper limit.
The design review's single trim target, which puts the trimmed bandwidth at 1.0 MHz at tt, moves that room but does not remove it.
Naming the phase margin row for the fault as well would catch this case by 0.75°, which is too little to rely on.
A check that the trim code sets the pump current it should, for example a pump-current row in the model bench against the code's nominal Iunit × (12 + trim), would catch any swapped bit directly.

The fix taken is bench ``trim``, which runs the pump at every trim code at vlo, vmid and vhi and measures each step between neighbouring codes in the end-point unit, (I15 - I0) / 15.
Its row ``pump_trim_step`` allows 0.5 unit, the usual bound for a monotonic trim.
At tt the pump's worst step error is 0.012 unit, and with bits 1 and 3 exchanged it is 12.0 units, at the step from code 7 to code 8 (``signoff sim`` runs of bench ``trim``, extracted pump, ``runs/bias.txt``).
The fault now names that row.
The bandwidth row still guards the trim's arithmetic, and the design review's single trim target is a separate change.
