vctrl window comparators
========================

The ``vwin`` cell holds two comparators with hysteresis that watch the loop's control voltage.
``below`` is asserted while vctrl lies under vlo, and ``above`` while vctrl lies over vhi.
vlo and vhi are taps of the ladder on the bandgap reference in ``bias`` (0.40 and 0.75 V, within ±1.2 % at every corner, supply and temperature).
The logic reads the flags to step the band by one before standby and after a refresh, and to see a loop that has railed.

Each comparator sees only its own level, so each input pair is chosen for that common-mode voltage.
``above`` uses a thin-oxide nmos pair (4 µm / 1 µm), because at 0.71 V a thick-oxide pair would leave the tail no headroom.
``below`` uses a thick-oxide pmos pair (sg13_hv_pmos, 12 µm / 1 µm) in its own well, tied to the tail, so the pair draws no gate current from vctrl.
Both comparators keep the right output for vctrl anywhere from 0 V to VDD, because the far device of the pair then simply turns off.

Each pair has a 1 µA tail and a current-mirror load, with vctrl on the output side of the mirror.
A common-source stage sized like the mirror's diode follows, so its output switches at the balance point of the first stage.
Inverters with long channels take the slow second-stage output, and minimum inverters drive the flags.

The hysteresis is a current added to the first stage's output once the flag is asserted: an eighth of the tail in ``above`` and a sixteenth in ``below``, which gives 7.6 to 15 mV over the corners.
Only the release trip moves, so the asserting trip stays at the level.
Each switch takes its gate from a node with full swing (``above`` itself, and the second inverter after the ``below`` stage), so the extra current starts only after the flag has switched.
The switch sits on the supply side of its current source, which shields the first stage from the switch's channel charge.

A 750 kΩ rhigh resistor from VDD into an nmos diode sets the reference current (1 µA at tt), and mirrors of it bias both comparators.
The whole cell draws about 4 µA at tt.

Ports
-----

=========  =========  ============================================================
Port       Direction  Function
=========  =========  ============================================================
vctrl      input      Loop control voltage, gates only
vlo        input      Lower window level, from the ``bias`` ladder
vhi        input      Upper window level, from the ``bias`` ladder
en         input      High enables the cell; low cuts every current and holds both flags low
below      output     High while vctrl is under vlo
above      output     High while vctrl is over vhi
vdd, vss   inout      1.2 V supply and ground
=========  =========  ============================================================

Use
---

Drive en from a kit cell.
While en is low, the reference branch is open, every internal node is parked in the released state and both flags are low.
When en rises, the flags start released, so no runt appears with vctrl inside the window.
With vctrl outside the window, the flag asserts once the bias has come up, within the time given in the results below.

Each flag drives one kit cell input behind its wire, as in the bench (an sg13g2_inv_1 and 10 fF).

The cell loads vctrl with one thin-oxide nmos gate and one thick-oxide pmos gate and their wires.
Its share of the leakage on vctrl is given below, with en high and low.
It may stay enabled through standby.

Results
-------

Every figure below comes from ngspice on the schematic netlists of ``vwin`` and ``bias``, with junction areas from the kit's pre-layout defaults and cparasitic wire loads.
None comes from a layout.
The bench is ``vwin`` (``signoff sim signoff/makfrac.toml vwin``), and its runs, commits and CPU times are kept in the run record of the vwin bench.
vctrl ramps at 1 mV/µs through 8 kΩ of rppd, vlo and vhi come from ``bias``, and a trip is read where the flag crosses half of vdd.

============================================ ======= ======= ======= ========== ========== =========
Figure                                       tt      slow    fast    slow-cold  fast-hot   Limit
============================================ ======= ======= ======= ========== ========== =========
Asserting trip of above, less vhi (mV)       +0.24   +0.21   +0.14   +0.40      -0.18
Asserting trip of below, less vlo (mV)       -0.02   +0.21   +0.02   -1.05      +0.94
threshold_error_mv, worst (mV)               0.24    0.21    0.14    1.05       0.94       10
Hysteresis of above (mV)                     10.97   14.09   9.05    8.63       14.79
Hysteresis of below (mV)                     8.13    9.82    7.62    8.95       11.11
Supply current, en high (µA)                 4.16    4.02    5.11    1.99       7.11
Supply current, en low (nA)                  6.3     37.9    9.8     0.5        301
Largest current into vctrl, 0.35 to 0.85 V   3.7     2.0     5.2     2.0        23.4
(pA)
============================================ ======= ======= ======= ========== ========== =========

Corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs) and fast (ff, 1.26 V, -40 °C, bcs).
The crossings are slow-cold (ss, 1.14 V, -40 °C, wcs) and fast-hot (ff, 1.14 V, 125 °C, bcs).
The current with en low is the leakage of the cell's off devices, which is largest when hot.

At ff, 1.26 V and 125 °C, where the leakage budget of vctrl (1 nA) is set, the cell draws at most 13.9 pA from vctrl over 0.35 to 0.85 V and at most 10.0 pA inside the window, with en high or low.
Its share of the budget is therefore under 1.5 %, and 2.3 % at fast-hot.

In a fixed-seed mismatch check of ten samples at each corner, the worst asserting trip was 5.72 mV from its level (slow, sample 7, in ``above``).
At tt it was 5.62 mV and at fast 5.61 mV, both in the same sample.
The smallest hysteresis over the samples was 6.7 mV (fast).
One sample at tt did not run, for the reason in the note "Time step collapse at a flag snap in the vwin bench", so the check is not a row of the configuration.

Hand transients at tt with the bench's fixture, one with 40 mV steps of vctrl (1 ns edges at the source) and one with the bench's ramps and a current probe at the vctrl pin, gave these figures:

======================================================== ===========
Figure                                                   Value
======================================================== ===========
Delay to a flag edge, 10 mV past the trip                73 to 119 ns
en rising to below asserted, vctrl 25 mV under vlo       201 ns
Charge into vctrl at a flag snap on the ramp             0.4 to 0.8 fC
Charge into vctrl when en rises or falls                 23.7 fC
Largest flag voltage after en rises, vctrl mid-window    0.16 mV
======================================================== ===========

The charge at en is that of the thick-oxide gate on vctrl as the tail of its pair is released or parked.
On the 5 pF that the oscillator input presents at vctrl, 23.7 fC is 4.7 mV for a moment, and the opposite charge returns when en toggles back.
Read the flags at least 1 µs after en rises.
