Loop filter
===========

The ``lpf`` cell is the passive third-order loop filter between the pump and the oscillator.
C1 sits on vcp, R2 and C2 form the zero from vcp through vz, and R3 runs from vcp to vctrl, where the oscillator's control input closes the third pole.
Every resistor is rppd and every capacitor cap_cmim, with the rppd bodies tied to vss.
A switch in series with C2 (between vz and the C2 plate) lets the logic keep the lock voltage on C2 while the pump presets vcp and vz for the trim counts and band trials of a standby refresh.
R2 is 0.5 µm wide, the width of R_unit in ``bias``, so that Iunit × R2 tracks supply and sheet resistance.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
vcp        inout      Pump output node, C1 and the top of R2 and R3
vz         inout      R2 and C2 node, tied to vcp by the pump during a preset
vctrl      output     Control voltage, to the oscillator
c2_on      input      High connects C2 to vz and low holds its voltage (from a kit cell)
vdd        inout      Supply of the C2 switch and its gate inverter (vdda)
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
R3      rppd w=0.5u l=7.6u                               4.0 kΩ
S2      nmos 4 µm, one pmos 24 µm with a well selector   163 to 458 Ω
C3      none, the oscillator input provides it           0 pF
======  ===============================================  ============

The resistor lengths were set from a DC run of the kit's rppd at tt, and the cmim sizes from its area and perimeter capacitance.
The cmim area is 75,022 µm² in all, and each C2 unit stays under the kit's 5,625 µm² limit for one MIM device.

C3 is left out because the oscillator's control input already loads vctrl through its own 10 kΩ varactor feeds.
R3 is sized against that input, 5.1 pF behind about 4.9 kΩ at tt (note "Phase margin at slow with the oscillator's input").

The C2 switch (S2) adds its on-resistance to R2, which the trim does not track.
It depends on vz, and the model bench measures it at each channel's lock voltage.

=======================  =========  =========  =========
vz (V)                   0.4        0.6        0.75
=======================  =========  =========  =========
S2 at tt (Ω)             431        328        189
S2 at slow (Ω)           648        433        239
=======================  =========  =========  =========

These come from ``blocks.filter_values`` at each corner (hand runs with the sign-off corner libraries, schematic).
The switch's gates leak, and the leakage counts on vctrl in standby (note "C2 switch leakage").

Results
-------

These are AC runs of the schematic netlist at tt with R3 at 8 kΩ, before the switch, with the loop values of the architecture (Kvco 125 MHz/V, N 25.6, Icp 60 µA).
The model bench gives the figures of the present filter after trim at every corner.

==========================================  ===============  ==========  ===============
Load on vctrl                               Crossover (MHz)  PM (°)      Closed-loop (MHz)
==========================================  ===============  ==========  ===============
Ideal 3.1 pF (filter alone)                 0.603            58.9        1.02
vco schematic with 1.35 pF feeds (3.11 pF)  0.603            59.0        0.98
vco schematic with 2.4 pF feeds (5.13 pF)   0.562            53.0        0.91
==========================================  ===============  ==========  ===============

The last row is the oscillator schematic whose input exceeds the 3.1 pF that the loop budgets allow at vctrl.
