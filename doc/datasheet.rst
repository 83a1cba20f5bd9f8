makfrac datasheet
=================

makfrac is a fractional-N clock synthesizer IP on IHP SG13G2 for a fabric clock.
It takes a 125 MHz reference and gives a 1.56 to 1.64 GHz clock in 3.73 Hz steps, from 1.2 V ±5 % and -40 to 125 °C.
An LC oscillator runs at twice the fabric frequency, a third-order MASH 1-1-1 modulator moves a 16 to 31 multi-modulus divider, and a CML divide-by-2 gives the fabric clock.
The control logic calibrates the loop at a cold start and keeps the band, the trim and the modulator state through standby, so a wake relocks without a band search.

Every figure below names its run (see Runs) and says whether it comes from the model, the schematic or an extracted layout.
The detector and the pump are drawn and simulated from their extracted netlists (capacitance only, parallel transistors merged), and every other block is simulated from its schematic with the kit's junction areas and estimated wire loads.
Random jitter and phase noise are estimates from ``.noise`` at bias points and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis, and the fractional spur is an estimate from a sampled charge computation.

.. list-table:: Key figures
   :header-rows: 1

   * - Parameter
     - Value
     - Run
   * - Reference
     - 125 MHz
     -
   * - Oscillator, fabric clock
     - 3.12 to 3.28 GHz, 1.56 to 1.64 GHz
     -
   * - Frequency step of the fabric clock
     - 125 MHz / 2^25 = 3.73 Hz
     -
   * - Closed-loop bandwidth after trim, worst channel
     - 0.853 to 0.889 MHz over the three corners (model without the
       oscillator's tuning pole)
     - CI
   * - Phase margin after trim, worst channel
     - 52.9° or more (model without the oscillator's tuning pole, 46.7°
       at slow with it in the plan's review, open)
     - CI
   * - Relock from standby to 10 ppm
     - 4.16 µs at tt, 4.90 µs at slow, 3.96 µs at fast (sampled model
       from the transistor wake and the corrected restart, CI run of
       22ba0d2)
     - CI
   * - Cold start with band search and trim to 10 ppm
     - 56.6 µs or less (sampled model, CI run of 22ba0d2)
     - CI
   * - Random jitter of the fabric clock, 10 kHz to 20 MHz, tt
     - 1.80 ps rms, estimate (model)
     - CI
   * - Power of the analog blocks in lock, tt
     - 15.5 mW (extracted detector and pump, other blocks schematic)
     - CI
   * - Drawn area, detector and pump
     - 2,045 µm² and 58,635 µm² (layout, guard rings included)
     - Pump enable gate
   * - Filter cmim plate area
     - 75,022 µm² (schematic sizes)
     -

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - Commit
     - Record
   * - CI
     - The whole CI run, ``make test`` in a fresh clone, started at 14:10 UTC on 22 December 2026 on 8 cores
     - 236ce8d
     - Whole CI run
   * - Spur
     - ``signoff sim signoff/makfrac.toml spur`` at slow, tt and fast, one corner at a time
     - 8d1045f
     - Reference spur bench (spur), section Final runs
   * - Logic
     - ``signoff sim signoff/makfrac.toml logic``, RTL in Icarus around the sampled model
     - 6264298
     - Logic bench
   * - Pump hand run
     - Hand operating point of the ``bias`` and ``cp`` schematics
     - 38627cf
     - Pump and bias figures (schematic), section Power
   * - pfd layout
     - ``signoff run signoff/pfd.toml`` and its crossings
     - a7e9e06
     - Drawn detector: sign-off runs and the reset pulse
   * - cp layout
     - ``signoff run signoff/cp.toml``
     - 75982e2
     - Charge pump layout: sign-off and figures (extracted)
   * - Pump enable gate
     - ``signoff run`` of ``signoff/cp.toml`` and ``signoff/pfd.toml``, ``signoff sim`` of the pump rows and of benches ``charge`` and ``spur``
     - 2e7e7e1, 280f2f6, 56f51cf
     - Pump with one enable gate: sign-off, pump rows and aligned charge
   * - Sampled nominal
     - The sampled model at its nominal values, no corner
     - a39dde2
     - Sampled model at its nominal values

The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs) and fast (ff, 1.26 V, -40 °C, resistors and capacitors bcs).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ``refbuf``
     - sg13g2_buf_2 that drives ``ref``. It is not inside the ``makfrac`` subcircuit, so it is placed beside it, as in the benches
   * - ``pfd``
     - Tri-state phase-frequency detector with a reset delay against the dead zone (drawn)
   * - ``cp``
     - Current-steering charge pump, Icp = Iunit × (12 + trim), off branch held at vcp by a unity-gain buffer, preset of vcp and vz to vpre (drawn)
   * - ``lpf``
     - Third-order passive filter: C1 2.7 pF, R2 14.3 kΩ, C2 110 pF behind the C2 switch, R3 4.0 kΩ, with the oscillator's control input as C3
   * - ``vco``
     - Complementary cross-coupled LC oscillator, MOS varactors, 4-bit cmim bank (16 bands), filtered base tail and a regulated tail that a peak detector and a slow loop set to a fixed tank swing. The coil is a pi model outside the block (1.0 nH, Q of 10 at 27 °C)
   * - ``bias``
     - Low-voltage bandgap with a beta multiplier and start-up. It sets Iunit, the oscillator's tail current, vlo, vhi and the preset level vpre from its reference, and the CML tail current from the supply
   * - ``vwin``
     - Two comparators with hysteresis that flag vctrl below vlo or above vhi
   * - ``mmd``
     - Multi-modulus divider 16 to 31: two CML 2/3 cells, a CML-to-CMOS converter and two CMOS 2/3 cells
   * - ``sync``
     - Two ranks of flip-flops that load the four modulus bits on one divider edge
   * - ``div2_cml``, ``cml2cmos``
     - CML divide-by-2 with I and Q outputs, and the converter that drives the clock spine. The Q converter is a dummy load
   * - ``makfrac_logic``
     - SystemVerilog on sg13g2_stdcell: sequencer, edge counter, band search, bandwidth trim, lock detector, registers and the ``mash111`` modulator

The oscillator runs at (K + F / 2^24) × 125 MHz, with K from 24 to 26 and F a 24-bit fraction.
The modulator's output swings from K - 3 to K + 4, so the divider sees instant ratios of 21 to 30.
The trim counts divider edges at vlo and vhi and sets the pump current so that Icp × Kvco stays at the value that the CAL register's TARGET sets.

Ports
-----

The analog part is the SPICE subcircuit ``makfrac``, and the logic is the module ``makfrac_logic``.
You connect the pins in the first table to your chip.
The pins in the second table connect the logic to the analog part.

.. list-table:: Chip-level pins
   :header-rows: 1

   * - Name
     - Direction
     - Domain
     - Function
   * - ``ref``
     - input
     - reference
     - 125 MHz reference. The benches drive it from 50 Ω with 100 ps edges through sg13g2_buf_2
   * - ``fclk``
     - output
     - fabric
     - Fabric clock, 1.56 to 1.64 GHz. Characterised into an sg13g2_buf_16 behind 50 fF of wire, driving 500 fF
   * - ``vdda``
     - supply
     -
     - 1.2 V for the detector, pump, filter switch, bias, vwin and oscillator
   * - ``vdd``
     - supply
     -
     - 1.2 V for the divider, sync, divide-by-2 and converters
   * - ``vss``
     - supply
     -
     - Ground and substrate
   * - ``clk_ref``
     - input
     - reference
     - Logic clock, the 125 MHz reference
   * - ``rst``
     - input
     - asynchronous
     - Logic reset, active high
   * - ``reg_write``, ``reg_addr[2:0]``, ``reg_wdata[31:0]``
     - input
     - clk_ref
     - Register write, taken on a rising edge of clk_ref
   * - ``reg_rdata[31:0]``
     - output
     - combinational
     - The register that ``reg_addr`` selects

.. list-table:: Connections between the logic and the analog part
   :header-rows: 1

   * - Logic
     - Analog
     - Direction
     - Domain
     - Function
   * - ``clk_div``
     - ``div``
     - to the logic
     - divider
     - Divider output, clocks the modulator
   * - ``P[3:0]``
     - ``d0`` to ``d3``
     - to the analog part
     - clk_div
     - Modulus code P = N - 16, loaded by ``sync``
   * - ``band[3:0]``
     - ``b0`` to ``b3``
     - to the analog part
     - clk_ref
     - Oscillator bank code
   * - ``trim[3:0]``
     - ``trim0`` to ``trim3``
     - to the analog part
     - clk_ref
     - Pump current trim
   * - ``osc_en``, ``osc_fast``
     - ``en_osc``, ``fast_osc``
     - to the analog part
     - clk_ref
     - Oscillator enable, and the bypass of its tail filter's resistor for the first microsecond of a cold start
   * - ``pump_en``
     - ``en_pump``
     - to the analog part
     - clk_ref
     - Pump enable
   * - ``pre_en``, ``sel_lo``, ``sel_hi``
     - ``pre_en``, ``sel_lo``, ``sel_hi``
     - to the analog part
     - clk_ref
     - Preset of vcp and vz to vpre, at vmid when both selects are low
   * - ``c2_on``
     - ``c2_on``
     - to the analog part
     - clk_ref
     - Switch in series with C2. Low holds the lock voltage on C2
   * - ``rst_div``, ``rst_pfd``
     - ``rst_div``, ``rst_pfd``
     - to the analog part
     - clk_ref
     - Divider and detector resets
   * - ``en_out``
     - ``en_out``
     - to the analog part
     - clk_ref
     - Fabric clock gate, low gives a low output without a runt pulse
   * - ``below``, ``above``
     - ``below``, ``above``
     - to the logic
     - asynchronous
     - vwin flags, taken through two clk_ref flops
   * - ``up``, ``dn``, ``ref_late``, ``div_late``
     - detector outputs
     - to the logic
     - asynchronous
     - Lock detector inputs: up and dn, and the reference and divider edges delayed by kit delay cells (1 ns or more at fast)
   * - ``dnb``
     - detector output
     - to the logic
     - asynchronous
     - The detector's inverted dn, which the restart trial samples on the reference edge
   * -
     - ``en_bias``, ``en_win``
     - input
     - static
     - Bias and vwin enables. The logic has no output for them, and every bench ties them high, because ``bias`` must stay on in standby to hold the pump's leakage
   * -
     - ``vctrl``, ``vlo``, ``vhi``
     - output
     - analog
     - Control voltage and window levels, brought out for test only

Every control input of the analog part must be driven by a kit cell, as in the benches.
Note that the ``makfrac`` subcircuit does not bring the detector's up, dn and dnb out yet, and no netlist holds the delay cells for ref_late and div_late.
In the logic bench these five inputs come from the sampled model.

Registers
---------

The registers are in ``regs`` of ``rtl/``, on a 3-bit address.
Fields not listed read as 0, and a write to a read-only register is ignored.
Addresses 6 and 7 read as 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Function
   * - 0
     - CTRL
     - enable
     - [0]
     - 0
     - read, write
     - Rising starts a cold start. Low turns everything off
   * - 0
     - CTRL
     - standby
     - [1]
     - 0
     - read, write
     - High asks for standby, taken only from lock. Low wakes the loop
   * - 1
     - FREQ
     - F
     - [23:0]
     - 10,066,330
     - read, write
     - Fraction of the division ratio, in units of 2^-24
   * - 1
     - FREQ
     - K
     - [28:24]
     - 25
     - read, write
     - Integer part of the division ratio, 24 to 26. K and F are written together, and the reset word gives 3.2 GHz
   * - 2
     - BAND
     - band
     - [3:0]
     - 8
     - read
     - Band kept by the last search or band step
   * - 2
     - BAND
     - counts valid
     - [4]
     - 0
     - read
     - The kept vlo and vhi counts may judge a FREQ write
   * - 3
     - TRIM
     - code
     - [3:0]
     - 7
     - read
     - Kept trim code
   * - 3
     - TRIM
     - restart correction
     - [7:4]
     - 0
     - read
     - Oscillator cycles that the first three ratios after a divider restart give up between them, set by the restart trial
   * - 4
     - CAL
     - TARGET
     - [15:0]
     - 640
     - read, write
     - Trim target. The trim sets code = round(TARGET / Δcount) - 12, where Δcount is the count at vhi less the count at vlo
   * - 4
     - CAL
     - search window
     - [23:16]
     - 8
     - read
     - M_SEARCH / 32 (256 reference cycles)
   * - 4
     - CAL
     - trim window
     - [31:24]
     - 48
     - read
     - M_TRIM / 32 (1,536 reference cycles)
   * - 5
     - STATUS
     - state
     - [3:0]
     - 0
     - read
     - Sequencer state, in the table below
   * - 5
     - STATUS
     - locked
     - [4]
     - 0
     - read
     - Lock detector: 256 clean reference cycles
   * - 5
     - STATUS
     - lost_lock
     - [5]
     - 0
     - read
     - Lock was lost, or a relock timed out. Cleared when the loop is next enabled from off
   * - 5
     - STATUS
     - cal_fail
     - [6]
     - 0
     - read
     - The trim failed. Cleared at the next calibration
   * - 5
     - STATUS
     - trim_clamped
     - [7]
     - 0
     - read
     - The trim code was clamped to 0 or 15
   * - 5
     - STATUS
     - vctrl_low, vctrl_high
     - [8], [9]
     - 0
     - read
     - vwin flags

The fabric clock is (K + F / 2^24) × 62.5 MHz.
For 1.6 GHz, write K = 25 and F = 10,066,330 (0.6 × 2^24).

.. list-table:: Sequencer states (STATUS.state)
   :header-rows: 1

   * - Code
     - State
     - Loop
   * - 0
     - OFF
     - Everything off, divider and detector in reset
   * - 1
     - START
     - Oscillator on at vmid, P forced to 0 for the counts
   * - 2
     - SEARCH
     - Band search at vmid, pump off
   * - 3
     - TRIM
     - Counts at vlo and vhi, pump off
   * - 4
     - ACQUIRE
     - Preset, modulator parked, divider and detector released, pump on, waiting for lock
   * - 5
     - LOCKED
     - Loop closed, fabric clock on
   * - 6
     - STOP
     - Standby entry
   * - 7
     - STANDBY
     - Oscillator and pump off, band, trim and modulator state kept
   * - 8
     - CHECK
     - A refresh in lock decides on a new word, a band step, a retrim or a stop
   * - 9
     - STEP
     - Counts of the neighbouring band with C2 open
   * - 10
     - RETRIM
     - Counts of the kept band with C2 open
   * - 11
     - PARK
     - Oscillator, pump and divider stopped after cal_fail or a lost lock

Operation
---------

Cold start
~~~~~~~~~~

Set CTRL.enable after FREQ and CAL hold the values you want.
The logic starts the bias and the oscillator at vmid and bypasses the tail filter's resistor for the first microsecond.
It then searches the 16 bands by counting divider edges against the reference at ratio 16 (four SAR steps over 256 reference cycles, then the nearer of two neighbouring bands over 512).
It counts the band found at vlo and at vhi over 1,536 cycles each and sets the trim code from the difference.
Last, it presets vctrl at vlo, vmid or vhi, whichever lies nearest the lock point, and holds the modulator on a small phase error.
With the preset on and the pump off it then runs the restart trial, 16 divider restarts in about 1.8 µs, which sets the restart correction (TRIM[7:4]).
It releases the divider on a reference edge, shortens the first ratios by the correction, enables the pump three reference edges later and releases the detector on the falling edge after that.
The fabric clock is gated until the lock detector has seen 256 clean cycles.

If Δcount is not positive, or the target count lies outside the vlo and vhi counts of the final band, the trim fails.
cal_fail is then set and the loop is parked with the pump off.
A FREQ write starts a new cold start from PARK.
An acquisition that takes longer than 20 µs sets lost_lock and parks the loop.

Frequency changes
~~~~~~~~~~~~~~~~~

A FREQ write in lock goes straight to the modulator when the kept counts are valid and the new target count lies between them.
K and F then change together on one divider edge.
Any other write reruns the last microsecond of START, the search and the trim, as a cold start does.
A band step in standby marks the counts invalid, so the next FREQ write reruns search and trim.

Standby and wake
~~~~~~~~~~~~~~~~

Set CTRL.standby in lock.
The logic gates the fabric clock first.
If vwin flags vctrl, it steps the band by one toward the window centre and relocks before it stops.
It then resets the detector and turns the pump off, holds the modulator on a divider edge whose accumulated phase error is under one oscillator cycle, resets the divider and stops the oscillator.
The lock voltage stays on C2, and the band, trim and modulator state are kept.

Clear CTRL.standby to wake.
The oscillator starts, and the divider is released on a reference edge 16 reference cycles later.
The first ratios after the release are shortened by the restart correction, so that the divider's own latency is taken back, the pump is enabled three reference edges later and the detector is released on the falling edge after that.
The modulator resumes with the ratio it held, so the sequence continues where it stopped.

Every 62,500 reference cycles (0.5 ms) in standby a refresh runs with the fabric clock gated.
It relocks, makes any band step that vwin asks for, and stops again, so vctrl never droops far whatever the length of the standby.
Every 16th refresh (every 8 ms) also retakes the trim counts in the kept band with C2 open and updates the code.
A FREQ write during standby starts a refresh at once.
A refresh never sets cal_fail. A band step past 0 or 15, or counts that don't hold the target, keep the old band and code.
A wake that arrives during a refresh aborts it, restores the band and trim it started with, closes C2 and relocks.

Loss of lock
~~~~~~~~~~~~

The lock detector samples up on the delayed reference edge and dn on the delayed divider edge, so an early divider is caught as well as a late one.
Four violations in 64 cycles set lost_lock in LOCKED, gate the fabric clock and wait for lock again.
A relock that takes longer than 20 µs, or 10 µs in a refresh, parks the loop.
After a refresh has parked the loop, the next wake runs a cold start.

Times
~~~~~

The windows are parameters of ``makfrac_logic``, and the values below are their defaults.
The measured times come from the sampled model at each corner (CI) and from the logic bench around the sampled model at its nominal values (Logic).

.. list-table::
   :header-rows: 1

   * - Step
     - Set by the logic
     - Measured
   * - Bias and oscillator start at vmid
     - 375 cycles (3 µs), tail bypass 125 cycles
     -
   * - Band search
     - 4 × 256 + 2 × 512 cycles of counting, with settling
     - 16.4 µs (Sampled nominal)
   * - Trim
     - 2 × (125 cycles of preset + 1,536 cycles of counting)
     - 26.6 µs (Sampled nominal)
   * - Preset and acquisition to 10 ppm
     - 125 cycles of preset
     - 6.9 µs (Sampled nominal)
   * - Restart trial
     - 16 restarts, each parking the modulator afresh
     - 1.78 to 1.84 µs (logic bench, CI run of 22ba0d2)
   * - Cold start, enable to 10 ppm
     -
     - 55.3, 56.6 and 54.0 µs at tt, slow and fast (CI run of 22ba0d2, sampled model)
   * - Cold start, enable to the locked flag
     -
     - 52.3 to 53.6 µs (logic bench, CI run of 22ba0d2)
   * - FREQ write outside the counts, to the locked flag
     -
     - 51.0 and 52.1 µs (logic bench, CI run of 22ba0d2)
   * - Wake, release of the divider
     - 16 cycles (128 ns)
     -
   * - Wake, pump on and detector released
     - 3 cycles after the divider's release, the detector half a cycle later
     -
   * - Wake to 10 ppm, after 0.5 ms of standby on transistors and the worst corrected restart error
     -
     - 4.16 µs at tt, 4.90 µs at slow, 3.96 µs at fast (CI run of 22ba0d2, sampled model)
   * - Wake to the locked flag
     -
     - 1.50 to 3.12 µs over 13 wakes (logic bench, CI run of 22ba0d2)
   * - Refresh period, retrim
     - 62,500 cycles (0.5 ms), every 16th refresh
     -
   * - Refresh, start to standby again
     -
     - 2.4 to 3.1 µs, 32.5 µs with a retrim (Logic)
   * - cal_fail after enable, target above every band
     -
     - 38.7 µs (Logic)
   * - Loss of lock after an 80 MHz drift
     - 4 violations in 64 cycles
     - 0.08 µs (Logic)
   * - Lock time-out
     - 2,500 cycles (20 µs), 1,250 cycles (10 µs) in a refresh
     - parked 10.1 µs into a refresh with no pump current (Logic)

Performance
-----------

Every row of the specification is below, with the figures of the CI run.
The model rows come from the phase-domain model and its sampled form, fed by transistor runs of the blocks at the same corner, with the extracted detector and pump.
A value in brackets is printed by the bench at a corner that the row doesn't judge.
The CI run has the pump's single enable gate (note "Static charge from the pump's enable switches"). The model rows leave out the tuning pole of the oscillator's feeds, which a later change adds (note "Tuning pole in the loop gain").

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run and netlists
   * - Lowest oscillator frequency (GHz)
     - ≤ 3.12
     - 2.928
     - 2.845
     - 3.000
     - CI, bench ``vco``, schematic
   * - Highest oscillator frequency (GHz)
     - ≥ 3.28
     - 3.485
     - 3.410
     - 3.533
     - CI, bench ``vco``, schematic
   * - Overlap of adjacent bands (band steps)
     - ≥ 0.25
     - 0.77
     - 0.63
     - 0.97
     - CI, bench ``vco``, schematic
   * - Bands between vlo and vhi cover 3.12 to 3.28 GHz, margin (MHz)
     - ≥ 2
     - 6.3
     - 5.7
     - 8.5
     - CI, bench ``vco``, schematic
   * - Smallest tank swing, coil loss at the corner's temperature (V)
     - ≥ 0.6
     - 1.01
     - 0.87
     - 1.07
     - CI, bench ``vco``, schematic
   * - Closed-loop bandwidth after trim, worst of three channels (MHz)
     - 0.75 to 1.25
     - 0.873
     - 0.853
     - 0.889
     - CI, bench ``model``, model
   * - Bandwidth within 12 % after trim (MHz), stretch
     - 0.88 to 1.12
     - 0.873
     - 0.853
     - 0.889
     - CI, bench ``model``, model
   * - Phase margin after trim, worst of three channels (°)
     - ≥ 50
     - 54.7
     - 52.9
     - 56.4
     - CI, bench ``model``, model without the tuning pole
       (``tuning_pole`` in ``signoff/pending``)
   * - Relock from standby to 10 ppm (µs)
     - ≤ 6
     - 4.16
     - 4.90
     - 3.96
     - CI run of 22ba0d2, bench ``model``, sampled model from the
       transistor wake and the worst late and early corrected restart
   * - Cold start with band search and trim to 10 ppm (µs)
     - ≤ 60
     - 55.3
     - 56.6
     - 54.0
     - CI run of 22ba0d2, bench ``model``, sampled model
   * - Random jitter of the fabric clock, 10 kHz to 20 MHz (ps rms), estimate
     - ≤ 2.0 at tt
     - 1.80
     -
     -
     - CI, bench ``model``, model
   * - Worst fractional spur (dBc), estimate, stretch
     - ≤ -50
     - -57.2
     - -57.1
     - -57.1
     - CI, bench ``model``, model
   * - Reference spur (dBc)
     - ≤ -42 at slow
     - (-137.7)
     - -135.8
     - (-138.8)
     - Slow from CI, bench ``spur``. Tt and fast from run Pump enable gate, the same pump before the oscillator bias change. Extracted detector and pump, schematic filter, bias and oscillator
   * - Pump up/down mismatch over vcp 0.35 to 0.8 V, untrimmed, worst of 20 fixed-seed samples (%)
     - ≤ 3
     - 0.977
     - 1.106
     - 0.946
     - CI, bench ``pump``, extracted pump, schematic bias
   * - Pump trim, largest error of a step between neighbouring codes, in the end-point step (units)
     - ≤ 0.5
     - 0.012
     - 0.014
     - 0.012
     - CI, bench ``trim``, extracted pump, schematic bias and filter
   * - Mismatch of the drawn pump, worst of 20 samples (%)
     - ≤ 3
     - 1.005
     - (0.965)
     - (1.063)
     - CI at tt, ``signoff/cp.toml``, extracted pump; slow and fast from run Pump enable gate
   * - Shortest up and dn pulse, ref and div aligned (ps)
     - 150 to 300
     - 212.3
     - 291.9
     - 151.7
     - CI, ``signoff/pfd.toml``, extracted detector
   * - Standby leakage onto vctrl (nA)
     - ≤ 1 at fast, 125 °C
     -
     -
     - 0.786
     - CI, bench ``leak``, extracted pump, other blocks schematic
   * - Window comparator trip from its level (mV)
     - ≤ 10
     - 0.22
     - 0.21
     - 0.22
     - CI, bench ``vwin``, schematic
   * - Divider ratios 16 to 31 miscounted at the top frequency + 10 %
     - 0
     - 0
     - 0
     - 0
     - CI, bench ``divider``, schematic
   * - Divide-by-2 cycles lost at the top frequency + 10 %
     - 0
     - 0
     - 0
     - 0
     - CI, bench ``div2``, schematic
   * - Power of the analog blocks in lock (mW)
     - ≤ 50 at tt
     - 15.55
     - (14.25)
     - (18.18)
     - CI, bench ``lock``, ten-cycle run, extracted detector and pump, other blocks schematic
   * - Power of the logic at 125 MHz reference and 156 MHz divider rates (mW)
     - ≤ 50 at tt
     - 17.92
     -
     -
     - Flow run 2 (``runs/flow.txt``), bench ``flow``, routed netlist and its extraction at the typical Liberty corner
   * - Frequency error over the last 1 µs of the settling run (ppm)
     - ≤ 10
     - 3.24
     - 0.14
     - 2.27
     - CI, bench ``lock``, settling run: extracted detector and pump, schematic filter and bias, behavioural oscillator and divider
   * - Oscillator cycles over ten reference cycles, less the modulator's sum
     - 0
     - 0
     - 0
     - 0
     - CI, bench ``lock``, ten-cycle run, extracted detector and pump, other blocks schematic
   * - Net pump charge over ten cycles, over Icp times the phase errors
     - 0.5 to 2
     - 1.23
     - 1.37
     - 1.15
     - CI, bench ``lock``, ten-cycle run, extracted detector and pump, other blocks schematic
   * - Largest gap between model and transistors after a phase step (% of the step)
     - ≤ 20
     - 2.4
     - 5.9
     - 3.3
     - CI, bench ``lock``, sampled model against the settling run
   * - Logic bench failures, outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - CI, bench ``logic``, RTL in Icarus around the sampled model
   * - Routing and DRC violations of the routed logic, setup and hold slack (ns) at slow and fast with a 5 % derate
     - 0, ≥ 0, ≥ 0
     - 0
     - 0.0185, 0.2253
     - 0.1880, 0.0841
     - Flow run 2 (``runs/flow.txt``), bench ``flow``, routed netlist at the slow and fast Liberty corners
   * - Bandwidth with the trim of the opposite supply and temperature (MHz)
     - 0.75 to 1.25
     - 0.873
     - 0.812
     - 0.938
     - CI, bench ``model``, model (``makfrac:spec:bw_wake``)

The lock bench's rows hold at every corner, so the settling run locks at tt, slow and fast, and the ten-cycle run on transistors counts every period right and corrects with the right sign.
A settling run with the earlier pump ended with a static phase error of about -43 ps at tt (9 % of the step), set by the pump's net charge with ref and div aligned.
The pump's single enable gate cut that charge, and the spur bench puts the static offset at -17.4 ps at slow in the CI run. The models do not carry the remaining charge yet, and the lock bench does not print the offset (``lock_correction_gap`` in the list of open items).

The bandwidth with the opposite corner's trim holds at every corner (0.812 to 0.938 MHz), because the bandgap in ``bias`` sets Iunit and the window, and the amplitude loop holds the tank swing and with it Kvco.
Over the three corners the smallest tank swing stays between 0.866 and 1.074 V, and Kvco at lock between 135.8 and 143.9 MHz/V (CI, benches ``vco`` and ``lock``).

Power
-----

The analog total is the supply power of ``vdda`` and ``vdd`` over the ten reference cycles of the lock bench, with every block on transistors (CI, extracted detector and pump, other blocks schematic).
The reference buffer and the spine's sg13g2_buf_16 run from the bench's own supply and are not counted.
The logic's power is taken from its routed netlist at the typical Liberty corner, 17.92 mW at the 125 MHz reference and a 156 MHz divider rate (flow run 2, ``runs/flow.txt``), so the IP draws 33.1 mW at tt in lock against the 50 mW goal.
Four blocks have a figure of their own from their benches, which run each block alone under its own stimulus.
Their sum is therefore only a guide to the share of each block.

.. list-table::
   :header-rows: 1

   * - Blocks
     - tt (mW)
     - slow (mW)
     - fast (mW)
     - Run and conditions
   * - Every analog block in lock
     - 15.55
     - 14.25
     - 18.18
     - CI, bench ``lock``, ten-cycle run at 3.2 GHz
   * - Divider (``mmd``) and ``sync``
     - 5.62
     - 4.38
     - 7.19
     - CI, bench ``divider``, schematic, at the top frequency + 10 % (3.85, 3.76 and 3.90 GHz), so above its share in lock
   * - ``div2_cml`` and both converters
     - 2.41
     - 1.97
     - 3.05
     - CI, bench ``div2``, schematic, at 3.28 GHz
   * - ``bias`` and ``cp``
     - 0.90
     - 0.70
     - 1.20
     - Pump hand run, schematic, trim 7, pump idle, with the beta-multiplier bias from before the bandgap
   * - ``vwin``
     - 0.005
     - 0.005
     - 0.006
     - CI, bench ``vwin``, schematic, supply current times the corner's supply
   * - ``vco``, ``pfd``, ``lpf`` switch
     - no figure
     -
     -
     - About 6.3 mW of the tt total is left for these. It is only a guide, because the ``bias`` and ``cp`` figure predates the bandgap
   * - Logic
     - 17.92
     -
     -
     - Flow run 2 (``runs/flow.txt``), routed netlist at the typical Liberty corner, clk_ref 8 ns and clk_div 6.4 ns, OpenSTA's default activity

Loop filter area
----------------

The filter's capacitors are the kit's cap_cmim.
The area below is the plate area of the sizes in the ``lpf`` schematic.
The capacitance is computed with the kit's cmim density in its typical capacitor corner, 1.5 fF/µm² of area and 0.04 fF/µm of perimeter.
The filter is not drawn, so unit spacing and the ring around the array are not included.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Unit size (µm)
     - Plate area (µm²)
     - Capacitance (pF)
   * - C1
     - 1
     - 42.37 × 42.37
     - 1,795
     - 2.70
   * - C2
     - 15
     - 69.87 × 69.87
     - 73,227
     - 110.0
   * - Total
     -
     -
     - 75,022
     - 112.7

The kit's worst-case corner (wcs) raises the density by 10 % and the best-case corner (bcs) lowers it by 10 %.
The oscillator's control input acts as C3, so the filter adds no cmim for it.

Random jitter
-------------

The random jitter is an estimate.
Each source is taken from ``.noise`` at the bias points of a cycle, and the oscillator's phase noise from its impulse sensitivity function, measured with small charge kicks in a noiseless transient.
The model shapes each source by the loop and integrates the fabric clock's phase noise from 10 kHz to 20 MHz.
The impulse-sensitivity and noise runs hold ``vreg`` at its settled level, so the regulation loop's own noise is not included.
The figures are those of the middle channel at tt (CI, bench ``model``, with the extracted detector and pump and the other blocks on their schematics).

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (fs rms), estimate
   * - Oscillator, L(1 MHz) = -105.5 dBc/Hz at 3.2 GHz
     - 1654
   * - Modulator noise folded by 3 % pump mismatch
     - 660
   * - R2, with the C2 switch
     - 159
   * - Pump
     - 149
   * - Modulator noise, shaped
     - 128
   * - R3
     - 88
   * - Divider
     - 61
   * - Reference buffer and detector
     - 57
   * - Divide-by-2 and converter
     - 51
   * - Total, root sum of squares
     - 1804

The oscillator sets most of the total, and the folded modulator noise comes second.
The folded part is taken at 3 % mismatch, the specification's bound, while the pump benches measure at most 1.13 %.

With the amplitude regulation the estimate rose from 0.99 ps in the CI run of a588b9f to 1.80 ps, almost all of it in the oscillator's share (0.68 to 1.65 ps, with L(1 MHz) from -111.9 to -105.5 dBc/Hz).
The cause has not been found yet and stands in the list of open items as ``jitter_regulation``.

Layout
------

The detector and the pump are drawn by Magic scripts (``layout/pfd.tcl``, ``layout/cp.tcl``) from the kit's devices.
Both pass the kit's KLayout DRC deck with no error and LVS against their schematics in their own configurations (CI, ``signoff/pfd.toml`` and ``signoff/cp.toml``, SIGNOFF PASS).
Density and antenna rules were not run.
Every other block is a schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Area (µm²)
     - Wiring capacitance
     - Run
   * - ``pfd``
     - 74.19 × 27.56
     - 2,044.7
     - 203.0 fF
     - Pump enable gate
   * - ``cp``
     - 170.62 × 343.66
     - 58,635
     - 2,708 fF
     - Pump enable gate

The pump's mirror arrays are common-centroid with dummies at each row end, its steering switches stand beside their replica switches between dummies, and a ring of substrate taps surrounds each block.

.. figure:: layout_pfd.png

   Drawn detector, made from the built GDS by ``layout/plot.py``.

.. figure:: layout_cp.png

   Drawn pump, made from the built GDS by ``layout/plot.py``.

Plots
-----

.. figure:: tuning.png

   Tuning curves of the 16 bands at tt, with vlo and vhi dashed and 3.12 to 3.28 GHz shaded (bench ``vco``, schematic).
   It is drawn from an earlier CI run, before the bandgap and the amplitude regulation, and is not the CI run of the tables.
   Made by ``plots/tuning.py`` from the bench's ``vco_table.csv``.

.. figure:: lock_transient.png

   Settling run at tt from a 0.5 ns phase step, with vctrl above and the phase error below, against the sampled and linear models (bench ``lock``, extracted detector and pump, schematic filter and bias, behavioural oscillator and divider).
   It is drawn from an earlier CI run, before the bandgap and the amplitude regulation, and is not the CI run of the tables.
   Made by ``plots/lock_transient.py`` from the run's ``settle`` folder.

.. figure:: phase_noise.png

   Phase noise of the fabric clock by source at tt, middle channel, estimate (CI, bench ``model``).
   The shaded band is the jitter integration range.
   Made by ``plots/phase_noise.py`` from the run's ``model.json``.

.. figure:: ../plots/cold_start.png

   Cold start of the sampled model at its nominal values, not at a corner (Sampled nominal).
   Made by ``plots/cold_start.py``.

The reference spur has no plot. Its bench prints the ripple, the static offset and the aligned charge at each corner (Spur).

Not built yet
-------------

Each part below stands in the list of open items, under the key given.

.. list-table::
   :header-rows: 1

   * - Part
     - Key
   * - Runs at the crossings of the specification's ranges for the present oscillator, the divider, the filter's C2 switch and the lock bench
     - ``crossings``
