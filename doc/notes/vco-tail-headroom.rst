Oscillator tail in triode at the slow corner
============================================

The first ``vco`` core had both pairs cross-coupled at DC: an nmos pair of 96 µm and a pmos pair of 192 µm, both at 0.13 µm, on a tail of 200 unit devices (4 mA).
A hand transient at slow (ss, 1.14 V, 125 °C) in band 0 at vctrl 0.35 V, with a stand-in bias, showed the tail drain at 0.07 V in the operating point and 2.1 mA from the supply instead of 4 mA.
The oscillation doubled only every 4 to 5 ns and settled at 0.46 V of differential amplitude, below the 0.6 V target.
At this corner a 2 mA nmos needs 0.60 V of gate-source voltage and the pmos 0.60 V, which is more than the 1.14 V supply, so no width that fits the tank capacitance leaves the tail in saturation.

The nmos gates are now AC-coupled from the opposite tank node through 1.35 pF of cmim and biased at 0.70 VDD from an rppd ladder through 10 kΩ.
The pmos pair still sets the tank common mode, and the nmos sources, and so the tail drain, sit at 0.70 VDD less one gate-source voltage.
The same hand run then started within 2 ns, with the tail drain at 0.25 V and 0.58 V of amplitude at 4.1 mA.
The remaining shortfall in amplitude came from the bank switches, as the note on the swing at slow describes.
