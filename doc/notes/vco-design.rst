LC oscillator
=============

The ``vco`` cell is a complementary cross-coupled LC oscillator for 2.95 to 3.48 GHz at the typical corner.
The coil is not part of the cell. You connect ``spice/coil.spice`` (1.0 nH, Q of 10 at 3.2 GHz) across ``outp`` and ``outn``, which are the tank nodes.
The pmos pair (192 µm) is cross-coupled at DC and sets the tank common mode.
The nmos pair (96 µm) takes its gates from the opposite tank nodes through 1.35 pF of cmim, biased at 0.70 VDD, so that the tail device stays in saturation at 1.14 V.
The tail is 280 of the bias cell's unit devices (w=2u l=0.5u), mirrored from ``ibias``, and carries 5.6 mA at tt.

Ports
-----

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
outp, outn    inout      Tank nodes, to the coil and the AC-coupled receivers
vctrl         input      Control voltage, 0.35 to 0.8 V. The frequency rises with it
b0 to b3      input      Band code, b0 the least significant. CMOS levels
en            input      High runs the oscillator. Low turns the tail and ladder off
ibias         input      Gate of the bias cell's unit device (``ib_vco``), 20 µA at tt
vdd, vss      inout      1.2 V supply and ground
============  =========  ==========================================================

Tuning
------

The band code selects one of 16 bands, and the frequency rises with the code.
Each bit switches a differential pair of cmim capacitors (108 fF per unit and side, binary weighted) across the tank, and a bit that is high takes its capacitors out.
The switches are 16 µm per unit, and the plates of a switched-out pair are pulled to VDD through rppd to reverse-bias the switch junctions.

Fine tuning uses two sg13_lv_nmos varactors (rfmode=1, 3 × 15 µm × 0.35 µm each).
Each varactor has its gate coupled to one tank node and its source and drain coupled to the other, both through 2.4 pF of cmim, so that the whole differential swing sweeps it across its C-V step.
vctrl reaches the source and drain side through 10 kΩ, and a higher vctrl lowers the capacitance.
The gates are biased through 10 kΩ from a threshold replica: a diode-connected w=2u l=0.35u device whose source is on a ladder tap at 0.62 VDD, fed from VDD through 10 kΩ.
The replica follows the varactor threshold over temperature and process, so that the C-V step stays centred on vmid (0.48 VDD).

The vctrl pin carries no DC current.
It feeds two 10 kΩ resistors into the varactor source and drain nodes, each of which has about 2.5 pF to the tank.
Below a few MHz the cell therefore loads vctrl with about 5 pF behind 5 kΩ (corner near 6 MHz), and the loop filter's third pole must count it.

Enable
------

en passes ``ibias`` to the tail gates through an nmos switch, and when en is low a second switch grounds them and the ladder is opened at its foot.
At wake-up the bias cell's 20 µA must charge the 280 tail gates, and the varactor bias nodes then settle through 10 kΩ.
In a hand run at tt with the bias cell already on, the oscillation grew from about 45 ns after en.
The frequency was 570 ppm high at 132 ns, 170 ppm high at 157 ns and within 10 ppm from about 180 ns.
This is longer than the 16 reference cycles (128 ns) that the wake sequence waits in the architecture (section Logic), so the loop starts with a frequency error of about 600 ppm that decays with a time constant of about 25 ns.
With en low the cell does not oscillate, even after a start-up kick.

The threshold replica holds the frequency at a fixed band and vctrl to within 0.82 MHz (6.0 mV of vctrl) from -40 to 125 °C, in hand runs of bands 6, 8 and 10 at tt.

Results
-------

The figures below come from the ``vco`` bench of the sign-off configuration (schematic, with the ``bias``, ``mmd_cml23`` and ``div2_cml`` cells on the tank).
The bench runs every band at vctrl 0.35 and 0.8 V, then seven points from 0.35 to 0.8 V and the corner's vlo and vhi in each band that reaches 3.12 to 3.28 GHz.

=====================  ======  ======  ======  =====================
Figure                 tt      slow    fast    Target
=====================  ======  ======  ======  =====================
fmin_ghz               2.947   2.857   3.023   at most 3.12
fmax_ghz               3.485   3.428   3.537   at least 3.28
overlap_min            0.707   0.723   0.777   at least 0.25
window_margin_mhz      5.76    5.70    7.22    at least 2
kvco_mhz_per_v         131.9   147.6   124.4   about 125 at tt
kvco_spread_pct        6.0     12.6    3.1     within 8 at tt
swing_min_v            0.937   0.750   1.070   at least 0.6
=====================  ======  ======  ======  =====================

overlap_min is the smallest (f(k, 0.8 V) - f(k+1, 0.35 V)) / (f(k+1, 0.35 V) - f(k, 0.35 V)) over adjacent bands.
window_margin_mhz is the smallest depth by which the bands, each taken between the corner's vlo (VDD/3) and vhi (0.625 VDD), cover 3.12 to 3.28 GHz.
kvco_mhz_per_v is the slope at 3.2 GHz in the band whose 3.2 GHz point lies nearest vmid, and kvco_spread_pct is the largest deviation of the 75 mV segment slopes from their mean, in the worst band.
swing_min_v is the smallest differential amplitude, half the peak-to-peak of outp - outn.

Measurement
-----------

Each point is a transient of 6.5 ns with trap integration and a 6 ps step (about 50 steps a cycle), started by a 300 µA, 60 ps current kick into outp.
The frequency comes from the rising zero crossings of outp - outn from 3 ns onwards.
The varactor bias nodes are still settling then, through 10 kΩ into 2.4 pF.
In a 30 ns hand run at tt (band 8, vctrl 0.575 V), the frequency over 20 to 30 ns was 3 MHz (0.09 %) above the bench's window and still rising slowly, so every frequency reads low by at least that much.
Kvco and the overlaps are differences and move far less.

Limitations
-----------

At slow the tank swing is 0.75 to 0.92 V, against about 1.0 V at tt, and the averaged C-V curve is narrower.
Kvco then peaks near vmid, with segment slopes of 125 to 156 MHz/V in band 7, a spread of 12.6 % against the 8 % target that holds at tt.
The tail current of 5.6 mA is above the 5 mW line of the power budget, because 0.6 V of swing at slow with both receivers on the tank needs it.

The four 10 kΩ varactor bias resistors modulate the varactors directly, each with half of Kvco.
A hand estimate from their thermal noise alone, at 27 °C and 130 MHz/V, gives about -118 dBc/Hz at 1 MHz offset.
It is an estimate, not a simulation, and the replica and ladder add to it through the gate bias.
