Oscillator swing short with the hot coil
========================================

The coil model had no temperature coefficient, so the tank loss was the same at every corner.
``spice/coil.spice`` now gives the coil's series resistance the top metal's coefficient of 3.5e-3 per K about 27 °C, so Q falls from 10 at 27 °C to about 7.4 at 125 °C and rises to about 13 at -40 °C.
With that coil, the slow corner (ss, 1.14 V, 125 °C) had 0.598 V of differential swing in the worst band, against the 0.6 V that the ``vco_swing`` row asks, where the same bench had given 0.750 V with the constant coil.

The tail now carries more current at slow.
Its 220 devices of w=4u l=1u, which the tail filter note describes, carry 1.13 times the current of the former 280 devices of w=2u l=0.5u at slow, and 1.25 times at tt, because the longer device passes more current at the same gate voltage.

====================  ===========  =======================================
Figure                slow         Run
====================  ===========  =======================================
swing_min_v           0.666 V      ``vco`` bench, slow, schematic
band 0 at 0.35 V      0.689 V      hand run, slow, 40 ns kicked transient
====================  ===========  =======================================

The smallest swing at slow is in band 0 at vctrl 0.35 V, where every bank capacitor is switched in.
The higher current costs power at tt (see the oscillator note), and the swing still follows the coil's Q over temperature, because the amplitude is not regulated.
