Tank swing set by the supply rather than the tail
=================================================

The amplitude regulation was first planned as a tail current that follows the coil's loss over temperature, with no loop.
Hand runs of the oscillator with an ideal current into the bias diode (tt, band 8, vctrl 0.575 V) showed that the tank is near its voltage limit at the present current.

==========================  =============  ==========  ===============
Supply, temperature          ibias (µA)     swing (V)   Kvco (MHz/V)
==========================  =============  ==========  ===============
1.26 V, -40 °C               21             1.17        105.6
1.26 V, -40 °C               10             1.06        120.9
1.26 V, -40 °C               6              0.90        148.1
1.2 V, 27 °C                 20             1.07        122.0
1.14 V, 125 °C               19             0.89        154.5
1.14 V, 125 °C               30             0.94        141.6
==========================  =============  ==========  ===============

Kvco is the secant from vctrl 0.40 to 0.75 V, and it follows the swing.
Cutting the current by half at -40 °C moves the swing by 10 %, and 60 % more current at 125 °C moves it by 6 %, so a current that tracks the coil's Q cannot hold the swing.
The swing also follows VDD (1.02 V at 1.14 V and 1.11 V at 1.26 V, 27 °C, 20 µA), so Kvco falls about 10 % from 1.14 to 1.26 V.
In the first loop this cancelled the window's own supply dependence, which is why a trim taken at the other supply held before the bandgap.
A window from the bandgap therefore needs the swing held as well, so the tail is now regulated by a peak detector and a loop, to a swing below the voltage limit of every corner.
