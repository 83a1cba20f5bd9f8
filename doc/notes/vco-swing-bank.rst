Oscillator swing short at slow with the real loads
==================================================

Earlier hand runs fed ibias from a stand-in diode on a 27.6 kΩ rppd, which gave 26 µA instead of the 20 µA that the ``bias`` cell delivers, so they overstated the tail current by 30 %.
With the ``bias`` and ``div2_cml`` cells in place and a 10 fF stand-in for each side of ``mmd_cml23``, a hand transient at slow (ss, 1.14 V, 125 °C) in band 0 at vctrl 0.35 V gave 0.605 V of differential amplitude on a 240-unit tail.
In band 0 every bank capacitor is switched in, and 8 µm of switch per unit gave the bank a Q of about 10, a differential loss of roughly 700 Ω beside the coil's 160 Ω at 2.85 GHz.
The receivers' input bias resistors load the tank as well.

The bank switches were widened to 16 µm per unit, which raised the same run to 0.687 V, and the tail grew to 280 units (5.6 mA at tt), which gave 0.759 V.
The wider switches add off-state capacitance, so the fixed capacitor across the tank was trimmed to recentre the bands.
The ``vco`` bench at slow, with every cell in place, gave 0.750 V as the smallest amplitude over every band and both ends of vctrl.
