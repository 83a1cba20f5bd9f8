Settling run: vctrl not loaded by the oscillator
================================================

The settling run loaded vctrl with one 0.3 pF cmim, the varactor load that the filter's first design assumed.
The oscillator's control input is much larger: its varactor channels reach vctrl through two 10 kΩ rppd feeds and hang on 2.4 pF coupling capacitors to the tank.
The run's third pole therefore sat near 66 MHz instead of about 4 MHz, and the loop it settled was not the designed loop.
The linear model (``makfrac.loop``, Icp 60 µA, Kvco 125 MHz/V, N 25.6, R3 8 kΩ) gives a phase margin of 70.9° with the 0.3 pF alone and 53.1° with the oscillator's input.

Fix
---

The lock script now fits the oscillator's input at each corner (``makfrac.blocks.vco_input``).
An AC run of the ``vco`` schematic with its bias, coil and both receiving cells, in the band and at the vctrl that the oscillator fit chose, gives the admittance on vctrl from 10 kHz to 100 MHz.
A capacitance behind a series resistance, plus a shunt capacitance on vctrl, is fitted to it and must match every point within 3 %.

The settling run draws that network with one rppd and one square cap_cmim.
Their sizes come from two probe resistors and two probe capacitors simulated at the same corner and bias, so the drawn network has the fitted values at that corner.
The linear model that places the time grid and gives model_error_pct carries the same network, with the filter's values measured at the corner.

At tt (schematic, lock bench at commit 98bb7fd, band 9, vctrl 0.478 V) the fit is 5.282 pF behind 4.915 kΩ with a shunt of 3.3 fF.
It is drawn as an rppd of 0.5 µm by 9.40 µm and a cmim of 59.29 µm square.
With Icp 60 µA, Kvco 125 MHz/V and N 25.6 the model gives 53.1° and 0.907 MHz, in line with the AC run of ``lpf`` with ``vco`` in the note "C3 set by the oscillator's control input" (53.0°, 0.91 MHz).
With the run's own Icp (63.25 µA) and Kvco (121.4 MHz/V) it gives 52.8° and 0.924 MHz.
