Phase margin at slow with the oscillator's input
================================================

With R3 at 8 kΩ the loop had too little phase margin once the oscillator's control input replaced the budgeted 3.1 pF at vctrl.
That input is 5.1 pF behind the varactor feeds (about 4.9 kΩ at tt), and with R3 it puts the third pole near 4 MHz.
AC runs of the vco input at each corner, with the filter's R and C from an operating point of ``lpf`` and the trim holding Icp × R2 × Kvco at its tt value, gave these margins at loop gains of 0.78, 1 and 1.22:

=======  ==================  ==================  ==================
R3       tt (°)              slow (°)            fast (°)
=======  ==================  ==================  ==================
8.0 kΩ   55.1, 53.1, 51.0    53.7, 51.1, 48.7    55.8, 54.7, 53.1
6.0 kΩ   56.5, 54.7, 52.7    55.2, 52.7, 50.4    57.1, 56.1, 54.6
4.0 kΩ   57.9, 56.3, 54.4    56.8, 54.5, 52.2    58.4, 57.6, 56.2
3.5 kΩ   58.3, 56.7, 54.8    57.2, 54.9, 52.7    58.7, 57.9, 56.7
=======  ==================  ==================  ==================

The 8 kΩ row repeats the margins of the first loop's review (53.1°, 51.1° and 54.7°, and 48.6° at slow and 1.22).
R3 is now 4.0 kΩ (rppd 7.6 µm long), which leaves at least 54.5° nominal and 52.2° at the spread at every corner.
A smaller R3 gains little more and filters the reference spur less, so the spur bench must be rerun with it.

These are hand runs of the schematic (vco, coil, bias and lpf) with the sign-off corner libraries, band 8 and vctrl 0.575 V.
The model bench gives the margin after trim for each channel and corner.
