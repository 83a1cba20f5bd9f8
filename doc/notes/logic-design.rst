Control logic
=============

The control logic ``makfrac_logic`` in ``rtl/`` runs the loop from the reference clock and keeps the modulator in the divider's clock domain.
It starts the oscillator, searches the band, trims the pump current, acquires lock, watches the lock, and runs the standby, refresh and wake sequences.
Every output to an analog block leaves a flop, so no decoding glitch reaches a control input.
Every flop resets asynchronously from ``rst``, because the divider has no clock while the oscillator is off.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``sequencer``
     - ref
     - States below, the shared count engine, the kept band, trim and counts
   * - ``edge_counter``
     - div, read in ref
     - Gray-coded count of divider edges over a window of reference cycles
   * - ``band_search``
     - ref
     - Four SAR steps at vmid over ``M_SEARCH``, then the nearer of two neighbours over ``M_PICK``
   * - ``bw_trim``
     - ref
     - Counts at vlo and vhi over ``M_TRIM``, the trim code and the nearest preset
   * - ``lock_detect``
     - ref, with the delayed edges
     - Lock after 256 clean cycles, loss on 4 violations in 64
   * - ``regs``
     - ref
     - Register block
   * - ``div_control``
     - div
     - Crossing of the frequency word, hold, freeze and force into the divider domain, and the phase tracker
   * - ``mash111``
     - div
     - The modulator, unchanged

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_ref``
     - input
     - 125 MHz reference
   * - ``clk_div``
     - input
     - Divider output, rising edge active
   * - ``rst``
     - input
     - Asynchronous reset, active high
   * - ``reg_write``, ``reg_addr[2:0]``, ``reg_wdata[31:0]``
     - input
     - Register write, taken on a rising reference edge
   * - ``reg_rdata[31:0]``
     - output
     - Register addressed by ``reg_addr``, combinational
   * - ``up``, ``dn``
     - input
     - Detector outputs
   * - ``dnb``
     - input
     - The detector's inverted dn, sampled by the restart trial on its own pin so that dn keeps one load
   * - ``ref_late``, ``div_late``
     - input
     - Reference and divider edges delayed by kit delay cells (1 ns or more at fast)
   * - ``below``, ``above``
     - input
     - vwin flags
   * - ``osc_en``, ``osc_fast``
     - output
     - Oscillator enable, and the bypass of its tail filter's resistor for the first microsecond of a cold start
   * - ``pump_en``, ``trim[3:0]``
     - output
     - Pump enable and trim code
   * - ``pre_en``, ``sel_lo``, ``sel_hi``
     - output
     - Preset enable and level (vmid when both selects are low)
   * - ``c2_on``
     - output
     - Switch in series with C2
   * - ``band[3:0]``
     - output
     - Oscillator bank code
   * - ``rst_div``, ``rst_pfd``
     - output
     - Divider and detector resets
   * - ``en_out``
     - output
     - Fabric clock gate
   * - ``P[3:0]``
     - output
     - Modulus code, from ``mash111``

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Function
   * - 0
     - CTRL
     - [0] enable, [1] standby
     - read, write
     - enable starts a cold start. standby asks for standby, taken only from lock. Clearing it wakes the loop
   * - 1
     - FREQ
     - [28:24] K, [23:0] F
     - read, write
     - Frequency word, written at once. Reset value K = 25, F = 10066330
   * - 2
     - BAND
     - [3:0] band, [4] counts valid
     - read
     - Kept band, and whether its vlo and vhi counts may judge a FREQ write
   * - 3
     - TRIM
     - [3:0] code, [7:4] restart correction
     - read
     - Kept trim code, and the oscillator cycles that the first ratios after a restart give up
   * - 4
     - CAL
     - [15:0] TARGET, [23:16] ``M_SEARCH`` / 32, [31:24] ``M_TRIM`` / 32
     - TARGET read, write
     - Trim target, reset value 640, and the count windows
   * - 5
     - STATUS
     - [3:0] state, [4] locked, [5] lost_lock, [6] cal_fail, [7] trim_clamped, [8] vctrl_low, [9] vctrl_high
     - read
     - cal_fail stays set until the next calibration, lost_lock until the loop is next enabled from OFF

Parameters of ``makfrac_logic`` set the long windows. Their defaults are the values of the design.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - ``M_SEARCH``, ``M_PICK``, ``M_TRIM``
     - 256, 512, 1536
     - Count windows in reference cycles
   * - ``START_CYCLES``
     - 375
     - Bias and oscillator start at vmid (3 µs)
   * - ``REFRESH_CYCLES``
     - 62,500
     - Standby time between refreshes (0.5 ms)
   * - ``RETRIM_EVERY``
     - 16
     - Refreshes between two retrims
   * - ``LOCK_TIMEOUT``, ``RELOCK_TIMEOUT``
     - 2,500, 1,250
     - Wait for lock after acquisition (20 µs) and in a refresh (10 µs)

Counts
------

A count holds the divider in reset up to a reference edge and releases it on that edge, so the count starts with the window.
The Gray code of the divider edges is sampled by two reference flops, and the sample taken on the window's last edge is kept.
P is forced to 0 through every count, so each window counts edges of ratio 16.
The modulator is frozen before P is forced and released after, so no accumulator step goes without its ratio.
The target count of a window of M cycles is M (K + F / 2^24), kept with four fraction bits.
A count is the floor of the edges in its window, so half a count is added before it is compared with a target.

The band search keeps a bit when its trial band counts at or below the target at vmid, then counts the band found and the one above over ``M_PICK`` and keeps the nearer.
The trim counts at vlo and vhi and computes code = round(TARGET / Δcount) - 12 by a restoring division, clamped to 0 to 15 with ``trim_clamped``.
A Δcount of zero or less, or a target outside the two counts, fails the trim and is never divided by.
The trim also picks the preset nearest the lock point: vlo below a quarter of the way from the vlo count to the vhi count, vhi above three quarters, vmid between.

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - What the loop does
   * - 0
     - OFF
     - Everything off, divider and detector in reset
   * - 1
     - START
     - Oscillator on at vmid with its filter bypass for 125 cycles, P forced to 0 for the counts, 3 µs
   * - 2
     - SEARCH
     - Band search at vmid, pump off
   * - 3
     - TRIM
     - Counts at vlo and vhi in the band found, pump off
   * - 4
     - ACQUIRE
     - Preset, modulator parked, restart trial after a trim, divider released on a reference edge, pump on three edges later and detector half a cycle after that, wait for lock
   * - 5
     - LOCKED
     - Loop closed, fabric clock on
   * - 6
     - STOP
     - Standby entry
   * - 7
     - STANDBY
     - Oscillator and pump off, band, trim and modulator kept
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

A cold start runs START, SEARCH, TRIM and ACQUIRE.
ACQUIRE presets vctrl at the level the trim chose for 1 µs.
Meanwhile it runs the divider with the pump off until the phase tracker finds the modulator's accumulated phase error under one oscillator cycle, holds the modulator there and resets the divider.
After a trim it then runs the restart trial (see Restart below) on the preset, with the pump off.
Then it releases the divider on one reference edge, enables the pump three edges later and releases the detector on the falling edge after that.
A trim failure sets cal_fail and parks the loop. An acquisition that takes longer than ``LOCK_TIMEOUT`` sets lost_lock and parks it.

A FREQ write in lock goes to the modulator alone when the counts are valid and its target count lies between them.
Any other write reruns START from its last microsecond, SEARCH and TRIM.
The word crosses into the divider domain on a toggle, so K and F change on one divider edge, and the modulator delays K with F.

Loss of lock in LOCKED sets lost_lock and waits for lock again with the fabric clock gated.
The detector samples up on the delayed reference edge and dn on the delayed divider edge, so a divider late or early by more than the delay less the detector's reset pulse is a violation either way.
Both sampling flops are cleared while the detector is in reset.

Standby
-------

Standby is entered only from LOCKED, and in this order:

1. The fabric clock is gated.
2. If vwin flags vctrl, the band is stepped by one toward the window centre as a refresh would (STEP below), and the loop relocks before it stops.
3. The detector is reset and the pump turned off on the same edge.
4. The modulator is held on the first divider edge whose accumulated phase error is under one oscillator cycle.
5. The divider is reset, which also clears the divider-domain hold.
6. The oscillator is turned off.

Clearing CTRL.standby wakes the loop.
The oscillator starts, and 16 reference cycles later the divider is restarted as below.
The modulator resumes on the first divider edge with the ratio it held, so the sequence continues where it stopped.
The band and trim are those that standby kept, and the fabric clock returns in lock.

Restart
-------

The divider's first edge after its reset is released comes the release flop's clock-to-output delay plus the divider's own latency after the reference edge, 2.2 to 3.2 ns over the corners and the tank's phase at the release (schematic, ``runs/restart.txt``).
A restart therefore shortens the first ratios by the restart correction (TRIM[7:4]), in oscillator cycles.
The first three ratios that the resumed modulator loads give it up between them, at most 5 cycles each, so every ratio from 21 up stays within the divider's range, and the correction can reach 15 cycles.
The phase tracker takes the ratios before the correction, so the hold decision at the next standby is not moved by it.

The sync passes a ratio on one divider edge after the modulator loads it, so the fifth divider edge after the release is the first after the whole correction, and it falls near reference edge k + 4.
The pump is enabled on edge k + 3 and the detector leaves reset on the falling reference edge after it.
``rst_pfd`` leaves a flop clocked on the falling edge for this reason, and the detector's first comparison, k + 4 against the fifth edge, is pumped whole whichever edge leads.

The restart trial sets the correction after every trim of a cold start or of a FREQ write, with the preset on and the pump off.
It restarts the divider as above, releases the detector, and samples dn (from the ``dnb`` pin) on the comparison's reference edge through two flops.
A high sample means that the divider came early, and the trial's successive approximation then clears the bit under trial.
Each approximation takes four restarts, from bit 3 to bit 0, and keeps the largest code that is not early.
Four approximations are summed, and the correction is the sum divided by four plus one, rounded down.
Each approximation lies half a cycle under the latency on average, and rounding down loses another half, so the correction is the latency rounded to the nearest cycle.
The trial parks the modulator afresh before each of its 16 restarts, and takes about 1.8 µs.

Each restart of the trial lands at another phase of the tank, and the modulator's own phase at the comparison spreads over about ±2 oscillator cycles, so the four approximations average both.
Note that the trial runs on the preset, so an oscillator off the channel by a fraction ε moves every sample by 32 ns × ε.
Note also that dn is sampled by a flop in the logic, whose clock reaches it later than the reference reaches the detector, and that offset moves the correction as well.
Neither is measured on transistors yet.

Refresh
-------

After every 62,500 reference cycles in STANDBY a refresh runs with the fabric clock gated:

1. The band, trim and counts are saved.
2. The oscillator is restarted and the loop relocks as at a wake.
3. A FREQ word written during standby is taken now. A word inside the counts goes to the modulator and the loop relocks. Any other reruns search and trim, and a failure there sets cal_fail.
4. If vwin flags vctrl, the neighbouring band toward the window centre is tried (STEP). C2 is opened, the modulator frozen and P forced to 0, and the new band is counted at vlo and vhi. If the counts hold the target, the new band and code are kept, the counts are marked invalid, and the loop relocks from the preset nearest the new lock point with C2 closed. Otherwise, or when the step would pass band 0 or 15, the old band and code stay and the loop relocks on C2's voltage.
5. Otherwise every ``RETRIM_EVERY``-th refresh retakes the trim counts in the kept band with C2 open. A failed retrim keeps the old code.
6. The loop stops as at standby entry.

A refresh never sets cal_fail.
A relock that takes longer than ``RELOCK_TIMEOUT`` sets lost_lock and parks the loop, and the next wake runs a cold start.
A FREQ write during standby starts a refresh at once.

A wake during a refresh aborts it.
The saved band, trim and counts are restored, C2 is closed, the divider runs until the modulator is held on a small phase error, and the loop relocks as at a wake.
A wake during the refresh's own relock, before any count, lets that relock go on.

Timing exceptions
-----------------

``div_control`` carries every signal that crosses from the reference domain to the divider domain through two flops, and the frequency word is held still while its toggle crosses.
The restart correction is read in the divider domain without a synchronizer. It changes only between trial restarts or when the trial ends, while the divider is held in reset or past its third load.
``rst_pfd`` leaves a flop clocked on the falling reference edge, and ``dnb`` is sampled on the rising reference edge through two flops for the trial, with no timing relation.
The hold request and its synchronizer are cleared by the divider reset, and freeze and force are not, so a count window starts with P forced from its first edge.
The edge counter's Gray code is read through two reference flops.
The detector's sampling flops are clocked by ``ref_late`` and ``div_late``, and their outputs cross into the reference domain through two flops.

Verification
------------

The logic bench (``python3 -m makfrac.logic_bench``, bench ``logic``) prints failures and reset_unknowns.
It runs the reset test in Icarus, then cocotb cases on Icarus through cocotb's Python runner, with the test modules in ``tb/``.
Each check of a case is written to a record, and failures counts the failed checks plus one for each case that did not finish or checked nothing.

The reset test raises ``rst`` before any clock edge and with the divider clock stopped, then runs the reference alone, and reads every register.
It counts output bits that are neither 0 nor 1.

The unit cases drive each module alone: windows of known length over known divider periods, band searches on a known bank, trims on known counts, the lock detector with aligned, late, early and intermittent dividers, and the modulator with the phase tracker against ``makfrac.mash`` over 6,000 edges.

The closed-loop cases run the whole logic around ``makfrac.sampled.Plant``.
The testbench steps the plant to a boundary 1 ps after each reference edge and every 2 ns between, so that P reaches the plant before the divider's falling edge, and reads every control at those boundaries.
While the oscillator and pump are off the plant is left for the idle time and then started again from its node voltage less the leakage over that time, so a long standby costs only the logic's reference cycles.
A second modulator in Python follows every divider edge and must give the same P.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - ``cold_start_middle``
     - Cold start at 3.2 GHz. FREQ writes inside and outside the band's counts. Standby of 1 µs. A FREQ write during standby. Early and late dividers. A railed loop
   * - ``cold_start_bottom``
     - Cold start at 3.12 GHz and a standby of 1 ms
   * - ``cold_start_top``
     - Cold start at 3.28 GHz and a standby of 10 ms with its retrim
   * - ``calibration_fails``
     - A target above every band ends in cal_fail with the loop parked, and standby is refused
   * - ``band_floor``
     - A refresh at band 0 whose vwin flag asks for a step past it. A refresh whose relock times out, and the cold start at the next wake
   * - ``band_ceiling``
     - A refresh at band 15 whose vwin flag asks for a step past it
   * - ``refresh_wakes``
     - A wake at each step of a refresh, a band step at standby entry, a refresh that steps the band, and the FREQ write after it (built with ``RETRIM_EVERY`` = 2)

Every cold start checks lock within 60 µs of enable, the band whose lock voltage lies nearest vmid in the model, a trim code within one of round(TARGET / Δcount) - 12 from the model's own counts, the oscillator filter bypass, and the pump off through search and trim.
Every wake checks that the divider stays within 0.8 ns of the reference from at most 6 µs after it, that the first ratios continue the modulator's sequence, and that the band and trim are those kept.
The plant's divider gives its first edge 6 oscillator cycles after a release, plus its output delay, about 3 ns at 3.2 GHz.
Every cold start checks that the detector leaves reset 17 times (the trial's 16 restarts and the acquisition's), and every cold start and every wake that restarts the divider checks the restart error left at the first pumped comparison: the divider's first edge after the release, less the release's reference edge, less the correction in cycles, within 0.5 ns.
The unit case of the modulator draws a new correction at each divider reset and checks that the first three loads after it give it up, and that the tracked phase leaves it out.

Results
-------

The figures below come from the logic bench on the RTL around the sampled model with its nominal bank, in the whole CI run of commit 22ba0d2 (``runs/ci.txt``).
They are figures of the model, not of transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures, reset_unknowns
     - 0, 0 (352 checks in 13 cases)
   * - Lock after enable, cold starts at 3.12, 3.2 and 3.28 GHz
     - 52.3, 53.0 and 53.6 µs
   * - Restart trial of a cold start, and the correction it set
     - 1.78 to 1.84 µs, 9 or 10 cycles
   * - Restart error left at the first pumped comparison, 6 cold starts and 12 wakes that restart the divider
     - -306 to +131 ps
   * - Lock after each of 13 wakes (256 clean cycles)
     - 1.50 to 3.12 µs
   * - Divider within 0.8 ns of the reference after a wake
     - 1.1 µs at most
   * - Refreshes in standby of 1 ms and 10 ms
     - 1 and 19, one retrim in the 19
   * - Lock lost after an 80 MHz drift
     - 0.09 µs
   * - cal_fail after enable, target above every band
     - 38.7 µs
   * - Bench CPU time
     - 430 s

In the faults of the same CI run, the band search's bit kept on the wrong comparison (``tests/faults/band_search_bit.patch``) gave 120 failures, and the restart trial clearing its bit on a late divider instead of an early one (``tests/faults/restart_trial_sign.patch``) gave 18.
