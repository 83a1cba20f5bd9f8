Base tail current with a unit bias diode
========================================

The diode on ``ib_vco`` in the bias cell was 2u by 0.5u, while every tail device of the oscillator is 4u by 1u.
Both have a W/L of 4, but the two lengths leave the mirror ratio to short-channel effects, so it spread over the corners.
The diode, the detector's two sinks (MDS, MDRS) and the amplifier's bias sink (MNBV) are now one tail unit each, 4u by 1u, so they copy the bias current with the same geometry as the tail.

Changing the diode alone cut the base tail from 1.08 mA to 0.75 mA at tt.
The new diode needs less gate voltage for its 20 µA (0.409 V against 0.456 V), and the tail node sits near 0.11 V in oscillation, where the base tail is close to triode and follows its gate voltage more than its mirror ratio.
The base tail therefore grows from 50 to 72 units, which gives 1.05 mA at tt again.

=============================  ==========  ==========  ==========
Hand run, tt, band 8, 0.575 V  Base tail   MDS         MNBV
=============================  ==========  ==========  ==========
2u by 0.5u diode, 50 units     1.081 mA    18.6 µA     17.5 µA
4u by 1u diode, 50 units       0.753 mA    19.1 µA     18.1 µA
4u by 1u diode, 72 units       1.055 mA    19.1 µA     18.1 µA
=============================  ==========  ==========  ==========

Each figure is the mean over 8 to 12 ns of a kicked run of the vco bench's deck with ``vreg`` held at 0.45 V (schematic, about 40 s of CPU each).
The regulated tail carries the rest of the current, 6.1 to 6.3 mA in these runs, so the regulation absorbs what the base tail loses at a corner.
Note that 72 units also add 44 % to the base tail's gate area, and with it to the gate leakage that pulls the tail gate below ``ibias`` at fast-hot.

The detector's reference sink MDS carries 19.1 µA instead of 18.6 µA in the same runs, so the reference drop and the swing that the regulation holds rise a little.
In the vco bench at tt the smallest swing rose from 0.971 V to 1.005 V and Kvco fell from 141.9 to 134.9 MHz/V, against the hand figures of the bench's table before this change (``runs/bias.txt`` and ``runs/osc_bias.txt``).
