Bandgap amplifier out of range at the mirror gates
==================================================

The first bandgap amplifier drove the gates of the pmos legs (pbg) from a five-transistor stage with its p input pair at the R2 taps (about Vbe/2).
Its output cannot rise above the pair's common source less a saturation voltage, about 0.70 V at tt, while pbg must sit at VDD less a pmos gate-source voltage.
In a hand operating point at tt, 1.2 V, the output rested at 0.689 V with the pair's output device in triode, and the taps stayed 19 mV apart, so na and nb differed by 38 mV.

The amplifier now drives an nmos (MNGC) into a pmos diode (MPGD) that the legs mirror, so pbg no longer needs the amplifier's range.
The first version of that stage had 4 µm by 2 µm loads and a single 1 µm by 4 µm MNGC, whose gate sat at 0.445 V against 0.21 V on the load diode.
The 0.23 V difference in drain voltage made a systematic offset of 11 mV between the taps, and vhi settled at 0.62 V.
MNGC is now four load units (2 µm by 4 µm) at the leg current, so its gate sits at the diode's level, and the taps agree within 0.3 mV at tt.
