Loop filter
===========

The ``lpf`` cell is the passive third-order loop filter between the pump and the oscillator.
C1 sits on vcp, R2 and C2 form the zero from vcp through vz, and R3 runs from vcp to vctrl, where the oscillator's control input closes the third pole.
Every resistor is rppd and every capacitor cap_cmim, with the rppd bodies tied to vss.
R2 is 0.5 µm wide, the width of R_unit in ``bias``, so that Iunit × R2 tracks supply and sheet resistance.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
vcp        inout      Pump output node, C1 and the top of R2 and R3
vz         inout      R2 and C2 node, tied to vcp by the pump during a preset
vctrl      output     Control voltage, to the oscillator
vss        inout      Ground and substrate
=========  =========  ==========================================================

Values
------

======  ===============================================  ============
Part    Device                                           Value at tt
======  ===============================================  ============
C1      cmim 42.37 µm square                             2.7 pF
R2      rppd w=0.5u l=27.885u                            14.3 kΩ
C2      cmim 69.87 µm square, m=15                       110 pF
R3      rppd w=0.5u l=15.48u                             8.0 kΩ
C3      none, the oscillator input provides it           0 pF
======  ===============================================  ============

The resistor lengths were set from a DC run of the kit's rppd at tt, and the cmim sizes from its area and perimeter capacitance.
The cmim area is 75,022 µm² in all, and each C2 unit stays under the kit's 5,625 µm² limit for one MIM device.

C3 is left out because the oscillator's control input already loads vctrl through its own 10 kΩ varactor feeds.
When the oscillator's input changes, set C3 to 3.1 pF less the capacitance that the oscillator presents on vctrl at 1 MHz.

Results
-------

These are AC runs of the schematic netlist at tt, with the loop values of the architecture (Kvco 125 MHz/V, N 25.6, Icp 60 µA).

==========================================  ===============  ==========  ===============
Load on vctrl                               Crossover (MHz)  PM (°)      Closed-loop (MHz)
==========================================  ===============  ==========  ===============
Ideal 3.1 pF (filter alone)                 0.603            58.9        1.02
vco schematic with 1.35 pF feeds (3.11 pF)  0.603            59.0        0.98
vco schematic with 2.4 pF feeds (5.13 pF)   0.562            53.0        0.91
==========================================  ===============  ==========  ===============

The last row is the oscillator schematic as it stands now, whose input exceeds the 3.1 pF that the loop budgets allow at vctrl.
The filter has not been run at the slow and fast corners.
