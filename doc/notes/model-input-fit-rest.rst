Oscillator input fit at the amplifier's resting level
=====================================================

The model bench fits a series R, C and shunt C to an AC run of the oscillator's control input at the lock point of each channel.
That run takes the operating point of the still tank, where the regulation amplifier rests at its highest output, so the regulated tail carries its largest current (vreg 0.61 V at fast) instead of the level that the loop settles to (0.32 to 0.40 V at fast).
With the regulated oscillator the fit at fast, band 6, vctrl 0.571 V missed the admittance by 3.2 % against its 3 % bound, and the bench stopped before its loop figures.
The same fit at ff, 1.14 V, 125 °C missed by 3.3 % before the regulation (``model_input_fit_hot``).

The AC run must hold vreg at the level that the vco anchors found, for example by a DC source on a copy of the node that the fit alone uses, or by taking the operating point at the end of a settled transient.
This is not done yet.
