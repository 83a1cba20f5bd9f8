Divide-by-2 settling into a balanced state
==========================================

With 8 µm hold devices and 800 Ω loads, a hand transient of ``div2_cml`` at slow (ss, 1.14 V, 125 °C), driven with 0.3 V amplitude on each side at 3.28 GHz and at 2.5 GHz, gave no divided output once the converter's first stage was doubled.
Both outputs of each latch stayed within 1 mV of each other at about 0.97 V, with 70 mV of ripple at the input frequency.
A 100 µA, 60 ps current kick into ``ip`` did not start it, so the balanced state was stable and not a symmetric start of the simulation.
The hold pair's gm R was only about 1.3 at this corner, and the extra load of the converter slowed the regeneration until a latch lost less in tracking than it regained in holding.

The hold pair was widened to 16 µm and the loads raised to 1 kΩ (0.5 V swing).
The same hand runs then divided at 1.5, 2.5, 3.28, 4.04 and 5 GHz at slow, and at 4.04 GHz at fast and at both crossings.
