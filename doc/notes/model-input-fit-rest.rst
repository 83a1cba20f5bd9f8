Oscillator input fit at the amplifier's resting level
=====================================================

The model bench fits the oscillator's control input at the lock point of each channel from an AC run.
That run took the operating point of the still tank, where the regulation amplifier rests at its highest output (vreg 0.61 V at fast).
The regulated tail then carries more current than at the level that the loop settles to in oscillation (vreg 0.32 to 0.40 V at fast).
With the regulated oscillator the fit at fast, band 6, vctrl 0.571 V missed the admittance by 3.2 % against its 3 % bound, and the bench stopped before its loop figures.
Before the regulation the same fit at ff, 1.14 V, 125 °C had missed by 3.3 % (note "Oscillator input fit misses at fast-hot").

The resting level was suspected first, but it does not cause the miss.
With vreg held at the anchors' level the fit still missed by 3.2 %.
The miss comes from the varactors' gate conductance, which the fit now includes (note "Oscillator input conductance from the varactor gates").

The model bench's AC run holds vreg at the level that the anchors give at each lock point all the same, so that the tail carries the current of the oscillating tank.
