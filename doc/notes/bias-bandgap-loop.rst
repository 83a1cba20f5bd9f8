Bandgap loop ringing and slow settling
======================================

With a 20 µm by 2 µm input pair and 0.6 pF on the amplifier's output, the bandgap loop oscillated at several corners.
The loop crossed near 40 MHz, above the poles of the R2 taps (106 kΩ into the pair's 0.3 pF of gate) and of na and nb.
A 2 µm by 4 µm tail (about 1 µA) and a 4 µm by 2 µm pair move the crossover to a few MHz.
With 0.6 pF the loop was then stable but took 1.1 to 3.1 µs from en to settle vhi within 0.5 %, past the 1 µs tail bypass of a cold start.
With 0.15 pF (XCG) and 0.15 pF on vhi (XCO) it settles in 0.37 to 0.81 µs at every corner and at both supply and temperature extremes, with vhi overshooting to at most 1.12 V in the first 0.3 µs.
