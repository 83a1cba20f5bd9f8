Design review
=============

The plan was read, before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it and reported
the faults they could show. Each row below gives the failing case, its
severity, the fix taken into the plan, and the test or run that covers it now.
"Not covered yet" names the part that will cover it. A second reading of the
plan added the cases R1 to R6, which were found on paper and not simulated.
The review of the first loop (L1 to L16), of the revised plan (P1 to P5)
and of the loop at every corner (T1, T2, T4, T6, T7, T14, T15 and the C2 well so far) follow, then the review of the kept simulation runs (V1), and last the oscillator's hold through standby (H0) with the review of its circuit (H1 to H6).

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - DC-coupled inversion-mode varactors on a tank common mode near 0.57 V
       form a channel only at the ends of the vctrl range, so Kvco is near zero
       over most of 0.35 to 0.8 V.
     - Serious
     - Varactors AC-coupled through cmim, gates biased from a threshold
       replica centred on vmid.
     - Bench ``vco`` (Kvco table at 7 points on the lowest, highest and
       3.2 GHz window bands, vlo and vhi on every window band, every corner)
       and the ``vco_band_overlap`` row.
   * - D2
     - A CMOS first cell behind a converter takes about 375 ps to feed its
       modulus back, longer than one 305 ps oscillator period at slow.
     - Serious
     - The first two 2/3 cells are CML, the converter follows cell 2.
     - Bench ``divider`` (every ratio 16 to 31 at the top frequency plus
       10 %, every corner) and ``count_error`` of bench ``lock``, both
       met at every corner since the cells' loads share one supply (L5).
   * - D3
     - A DC-coupled tank drives the CML clock pair out of saturation at
       1.14 V, and beta-multiplier tails move the swing by 1.76:0.61.
     - Serious
     - Tank AC-coupled into div2_cml and mmd_cml23 with an rppd bias, swing
       tails as V/R replicas on rppd.
     - Benches ``divider`` and ``div2`` at the top frequency plus 10 % at
       every corner, driven at tank level.
   * - D4
     - Band overlap of 0.27 to 0.40 at tt falls to 0.11 to 0.22 at slow.
     - Serious
     - Overlap of 0.6 at tt, Kvco about 125 MHz/V, loop values re-derived.
     - ``vco_band_overlap`` at every corner.
   * - D5
     - Free-running count windows, a slow bare-ladder preset and a lock point
       outside the Kvco window left the bandwidth budget open.
     - Serious
     - Divider restart per window, buffered preset with the vz switch,
       Icp = Iunit × (12 + code), Kvco bounded over 0.37 to 0.78 V.
     - Preset settling and Icp per code in the pump's hand-run checks, the
       ``bandwidth`` row of bench ``model`` (worst of three channels after
       the logic's trim), and the logic bench's window counts and trim
       code in every cold start.
   * - D6
     - 232 pF of filter cmim is 88 % of the MIM area a chip may hold.
     - Serious
     - Filter impedance doubled, 116 pF in all, Icp 60 µA.
     - The filter's cmim area from its schematic, 75,022 µm² for 112.7 pF,
       in the datasheet's section "Loop filter area".
   * - D7
     - A behavioural oscillator feeding a divider keeps a 6 ps step, 11 to 94
       minutes a corner.
     - Serious
     - One phase-domain source emits only divider edges.
     - CPU times of bench ``lock`` in ``runs/lock.txt`` and CI's time in
       ``runs/ci.txt``. The 7 µs settling run takes about 1,000 s of CPU
       time a corner, beside the probe and the ten-cycle run.
   * - D8
     - Wake leaves 4.2 to 7.5 ns of phase error, so relock misses 6 µs.
     - Serious
     - Ordered standby entry, hold on a small phase error, divider and pfd
       reset released on the restart edge.
     - ``relock_time`` (bench ``model``, sampled model, restart error of
       both signs), and the logic bench's standby entry order and its check
       that the ratios after every wake continue the modulator's sequence.
   * - D9
     - A count-based lock detector stays locked with vctrl at a rail.
     - Serious
     - Phase-based lock detection, vwin comparators, FREQ writes through the
       sequencer.
     - Bench ``vwin`` and row ``vwin_threshold``, and the logic bench's FREQ
       writes inside and outside the counts and its railed loop.
   * - D10
     - No vctrl margin for the lock point or for heating after calibration.
     - Serious
     - Overlap 0.6, threshold-tracking varactor bias, vwin flags that step
       the band at the next wake.
     - Drift at fixed band in the vco hand-run crossing check, the
       band-stepped wake in ``relock_time``, and the logic bench's band
       steps at standby entry and in a refresh.
   * - D11
     - Acquisition from vmid half a band away takes 6.5 to 9.1 µs at slow.
     - Serious
     - Acquisition starts from the preset nearest the estimated lock point,
       and the settling run starts at the fitted lock vctrl for 12 µs.
     - ``lock_typical`` and ``lock_every_corner`` (settling run of bench
       ``lock``), ``cold_start_time`` (bench ``model``) and the logic bench's
       preset choice.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The top band at fast reaches about 3.67 GHz, 4.36 ns at ratio 16.
     - clk_div constrained at 4.0 ns, CML cells rated at the top frequency
       plus 10 %.
     - Bench ``divider``, and bench ``flow`` with clk_div at 4.0 ns
       (``logic_setup_slack``).
   * - M2
     - Divider-domain flops see no clock during reset.
     - Asynchronous reset in the divider domain.
     - The modulator's RTL test resets mid-run, and ``logic_reset`` (the
       Icarus reset test of the whole logic).
   * - M3
     - A FREQ write across a K boundary kicks about 0.9 ns if K and F take
       effect on different cycles.
     - K delayed with F through the pipeline.
     - The modulator's RTL test against its reference, with a K change.
   * - M4
     - The crossover is 0.60 MHz, not 0.65 MHz.
     - Figure corrected in the plan.
     - The loop model's tests.
   * - M5
     - The off-branch node takes 86 µA × 0.64 ns each cycle faster than the
       buffer responds.
     - At least 5 pF on the buffer output.
     - The pump's schematic.
   * - M6
     - The buffer input must span 0.35 to 0.8 V at 1.14 V.
     - Complementary input pairs.
     - Bench ``pump`` at slow.
   * - M7
     - No cascode fits at 1.14 V with vcp at 0.8 V.
     - Long-L sources or replica feedback.
     - ``pump_mismatch`` at every corner with 20 mismatch samples, and
       ``pump_mismatch_drawn`` of ``signoff/cp.toml`` on the extracted pump
       (tt in sign-off, slow and fast in ``runs/layout_cp.txt``).
   * - M8
     - Gate delay spreads about 1.8:1 over corners.
     - Reset delay target of 150 to 300 ps.
     - ``pfd_reset_pulse`` of ``signoff/pfd.toml`` on the extracted
       detector at tt, slow and fast, and its crossings in
       ``runs/layout_pfd.txt``. With the output chains sized to settle
       within the shortest pulse, the check deck's gain near zero phase is
       1.02 to 1.12 on the extracted detector at every corner and both
       crossings. The lock bench's correction ratio and model gap widened
       with it (``lock_correction_gap`` in ``signoff/pending``).
   * - M9
     - P enters a transistor block outside static timing.
     - An output-delay budget against the sync edge.
     - The flow's SDC gives P 0.5 ns before the falling edge of clk_div at
       the port, with the clock tree's latency counted against P. In run 2
       of ``runs/flow.txt`` P met it by 0.32 ns at slow and 0.99 ns at fast.
   * - M10
     - Kvco follows f cubed, 2.2:1 over all bands.
     - The Kvco target applies to the bands that reach 3.12 to 3.28 GHz.
     - Bench ``vco`` Kvco table on the lowest, highest and 3.2 GHz window
       bands. With every window band tuned, the spread changed by at most
       0.22 points between neighbouring bands (``runs/vco_speed.txt``).
   * - M11
     - A beta-multiplier tail gives the smallest swing at fast.
     - The oscillator tail is a replica current.
     - Bench ``vco`` (swing at every corner).
   * - M12
     - Δcount of zero or less would be divided by.
     - cal_fail, never a division.
     - The logic bench's trim cases with no gain and negative gain, and its
       ``calibration_fails`` case.
   * - M13
     - A preset source above about 450 Ω is too slow.
     - The pump's buffer drives the preset.
     - The pump's preset check.
   * - M14
     - Kind models runs no DRC or LVS.
     - Drawn blocks get configurations of kind analog.
     - ``signoff/pfd.toml`` and ``signoff/cp.toml`` (DRC, LVS and their rows
       on the extracted netlists), run by ``make test``. The fault
       ``pump_strap`` (a well tap left without its via) is caught by LVS of
       ``signoff/cp.toml``.
   * - M15
     - The shortest divider period in operation is 6.72 ns.
     - The tighter 4.0 ns constraint is kept.
     - Bench ``flow`` (``logic_setup_slack``), whose power is taken at a
       6.4 ns divider period.
   * - M16
     - The jitter table is conservative.
     - Budget kept as written.
     - The ``jitter`` row of bench ``model``, from block noise sources at
       every corner (``runs/noise.txt``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a standby longer than about 1 ms at 125 °C, pump leakage moves
       vctrl by tens of mV, so relock with the slow filter takes about 6.9 µs.
       A wake that steps the band starts up to 80 mV off as well.
     - Serious
     - Before standby, relock after any band step, digitise vctrl to within
       10 mV and preset vctrl from that code at every wake.
     - The 0.5 ms refresh replaced the digitised preset. The logic bench's
       standby cases of 1 µs, 1 ms and 10 ms, and ``relock_time`` with the
       droop of 0.5 ms at the corner's leakage.
   * - R2
     - The kept trim code is wrong once the supply moves, because Iunit, vlo
       and vhi follow VDD and Kvco does not. A trim at 1.14 V used at 1.26 V
       gives about 1.33 MHz.
     - Serious
     - Derive Iunit, vlo and vhi from one supply-independent voltage, and
       include a trim at one supply and temperature used at the other in the
       bandwidth figure.
     - Covered with L15 and P3 by the bandgap in ``bias``, the amplitude
       regulation in ``vco`` and the row ``bw_wake``.
   * - R3
     - After a wake that steps the band, a FREQ write is judged against the
       old band's vlo and vhi counts, so the loop can park below 0.35 V.
     - Serious
     - Mark the stored counts invalid on a band step, so the next FREQ write
       reruns search and trim.
     - The logic bench's refresh that steps the band, then a FREQ write.
   * - R4
     - The lock detector samples 1 ns after the reference edge and misses a
       divider that runs up to about 7 ns early.
     - Serious
     - Also sample dn at a divider edge delayed by the same amount, and hold
       the detector clear while the pfd is in reset.
     - The logic bench's early and late divider cases.
   * - R5
     - The range and overlap rows use 0.35 to 0.8 V, but calibration accepts
       only vlo to vhi, so about 8 % of channels have no accepted band at
       slow.
     - Serious
     - The vco bench also prints the margin by which the bands, each between
       its corner's vlo and vhi, cover 3.12 to 3.28 GHz.
     - Row ``vco_window_cover`` (at least 2 MHz, about one count of a trim
       window) at every corner.
   * - R6
     - A signed count_error lets a divider that loses a cycle pass, and a
       signed frequency error could pass at -500 ppm.
     - Serious
     - count_error is the sum of absolute per-period differences, and
       freq_error_ppm is a magnitude.
     - Bench ``lock`` and its tests.

Review of the first loop
------------------------

The landed first loop was read as a design review, with short ngspice runs
of the phase margin, the oscillator's standby leakage and hot swing, and the
bench times. Its findings L1 to L16 are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The settling run loads vctrl with 0.3 pF, while the oscillator's
       control input is about 5.1 pF behind 10 kΩ feeds.
     - Serious
     - vctrl is loaded by the oscillator's input network, fitted to an AC
       run of the vco at each corner and drawn in rppd and cmim. The loop
       model carries the same network (``r_input``, ``c_input``).
     - Settling run of bench ``lock`` and ``model_agreement``. Note
       "Settling run: vctrl not loaded by the oscillator".
   * - L2
     - Phase margin 51.1° at slow and 48.6° at a loop gain of 1.22.
     - Serious
     - R3 resized to 4.0 kΩ against the oscillator's input admittance,
       then the reference spur rechecked.
     - ``phase_margin`` at every corner, worst of three channels (bench
       ``model``). The spur is rechecked by bench ``spur`` (detector, pump,
       filter and bias in lock on transistors, Kvco from oscillator runs at
       the lock band) and row ``reference_spur``: -139.3 dBc at slow against
       -42 dBc (extracted detector and pump, other blocks schematic,
       ``runs/spur.txt``).
   * - L3
     - The vco bench measured the oscillator while its coupling networks
       were still settling.
     - Serious
     - Each point starts from a settled state and is taken from two
       windows. A point whose windows differ by more than 100 ppm fails.
     - Bench ``vco`` and its tests. The lock fit holds the same limit.
   * - L4
     - The lock bench stopped at channels near the ends of the range.
     - Moderate
     - The channel is a parameter of the model and lock scripts, and the
       fit's tolerance is the measurement's own limit.
     - Characterisation runs at K 24 and K 26 (``runs/lock.txt``), the
       model's three channels, ``tests/test_blocks.py``.
   * - L5
     - The CML 2/3 cells compared levels from two supplies and did not
       swallow at slow.
     - Serious
     - Every latch load on vdd, winning devices three times as wide, loads
       a quarter longer.
     - ``divider_every_ratio`` and ``lock_every_corner_count`` at slow.
       Note "CML cells never swallow at slow".
   * - L6
     - The sync loaded P about 0.4 ns before the first cells used it at
       slow.
     - Serious
     - A second rank, open while div is high, gives 1.9 ns or more of
       setup at slow and 3.77 GHz.
     - Bench ``divider`` (the sequence at every corner) and its fault
       ``sync_edge``. Note "Sync too late for the first cells at slow".
   * - L7
     - The oscillator pulled its varactor gates to VDD in standby and
       leaked 22.5 nA onto vctrl.
     - Serious
     - In standby an nmos ties the varactor gate bias to vctrl.
     - Bench ``leak`` (every block on vctrl) and row ``vctrl_leakage`` at
       ff, 1.26 V, 125 °C.
   * - L8
     - The coil had no temperature coefficient, so the hot swing was
       overstated.
     - Serious
     - The coil's loss carries 3.5e-3 per K.
     - Row ``vco_swing`` (at least 0.6 V) at every corner.
   * - L9
     - Bias and tail noise reached the tank unfiltered.
     - Serious
     - A 257 kΩ and 3.8 pF low-pass on the tail gate, tail devices 1 µm
       long.
     - The oscillator's phase noise from ``.noise`` and the ISF
       (``runs/noise.txt``) and the ``jitter`` row. Note "Oscillator flicker
       upconversion".
   * - L10
     - The div2 bench counted only between the first and last output edge.
     - Moderate
     - count_error over the whole window.
     - Tests of a stopped and a late output in ``tests/test_div2_bench.py``.
   * - L11
     - The ten-cycle analysis had no test, and two lock tests could not
       fail.
     - Moderate
     - Known-answer tests on synthetic waveforms.
     - ``tests/test_lock.py``.
   * - L12
     - The README's commands failed on a fresh machine.
     - Moderate
     - Every make target installs the Python packages, NumPy 2 or newer.
     - A fresh clone with an empty HOME (``runs/ci.txt``).
   * - L13
     - The pending list and README said things that were not true.
     - Minor
     - Both rewritten against the runs on record.
     - ``signoff/pending`` and README. The crossings of the specification's
       ranges are run by ``make crossings`` into ``runs/crossings.txt``,
       with each run's commit and CPU.
   * - L14
     - CI took 74 of its 120 minutes before the new benches.
     - Serious
     - A 7 µs settling run, one divider transient a corner, a 40 ns
       probe instead of a pump-off pass.
     - ``runs/ci.txt``. The whole run takes 43 minutes since finished
       ngspice runs are kept in a cache that the benches and the faults'
       copies share (``runs/run_cache.txt``); it took 108 minutes with the
       spur bench and the flow before the cache, and 73, 81 and 89 in the
       three runs before that. The divider bench's plan counter runs in d_cosim and its
       plan at 33 points a cycle from one anchor
       (``runs/divider_speed.txt``), the lock bench runs its divider delay
       beside the fit and its ten-cycle arm from the end of the fit
       (``runs/lock_trapezoidal.txt``, ``runs/lock_speed.txt``), the model
       bench runs its stages in two lanes (``runs/model_speed.txt``), the
       oscillator bench tunes fewer bands (``runs/vco_speed.txt``), and the
       extracted pump and detector are simulated with their parallel
       transistors merged (``runs/extracted_reduced.txt``). In the last run
       15 to 21 processes shared the eight cores, and each run cost up to
       2.7 times its CPU alone; copies of one deck cost only 12 to 20 %
       more with eight beside them (``runs/ci_load.txt``), so the time
       follows the benches' total CPU. Gear's rule is kept in the settling run,
       because full trapezoidal runs rang at every corner and stopped at
       fast (note "Settling run: the trapezoidal rule rings at every
       corner").
   * - L15
     - A trim kept across a supply step moves the bandwidth.
     - Serious
     - A supply-independent reference in bias, a retrim every 16th
       refresh, and bw_wake_mhz in the model.
     - The bandgap in ``bias`` gives Vr (vhi) within ±0.6 % over supply
       and temperature at each process and ±1.2 % at every corner, and
       Iunit and the vlo to vhi window are taken from Vr (hand operating
       points, schematic, ``runs/bias.txt``). The retrim is in the logic
       bench. Because the tank swing follows VDD, the window's own supply
       dependence had cancelled Kvco's, so the bandgap holds the trim only
       together with the amplitude regulation of P3 (note "Tank swing set
       by the supply rather than the tail"). The row ``bw_wake`` of bench
       ``model`` covers both: 0.872, 0.791 and 0.955 MHz at tt, slow and
       fast in the CI run of d91d112 (``runs/ci.txt``, ``runs/bias.txt``).
       With the regulation the trimmed bandwidth spreads so little that a
       pump with trim bits 1 and 3 exchanged stayed inside 0.75 to
       1.25 MHz, so the row ``pump_trim_step`` of bench ``trim`` checks
       every step of the pump's trim at each corner, and the planted fault
       ``cp_trim_swap`` names it (note "Trim fault not caught with the
       regulated oscillator").
   * - L16
     - The oscillator and divider exceed their power shares.
     - Minor
     - None needed for the limit.
     - ``power_analog`` at tt (15.23 mW in the CI run), ``power_logic`` (17.92 mW in
       run 2 of ``runs/flow.txt``), and the power by block in the
       datasheet.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A tail filter far below 1 MHz delays every oscillator start by 7 to
       24 µs.
     - Serious
     - The filter stays charged in standby, and ``fast`` bypasses its
       resistor for the first microsecond of a cold start.
     - ``start_us`` of bench ``vco`` at every corner, used by the sampled
       model's cold start.
   * - P2
     - A second sync rank restarts on a stale ratio.
     - Serious
     - rst clears no rank, so the ranks keep the next unused ratios.
     - Bench ``divider`` (the first period counts the held ratio) and the
       logic bench's check that the ratios after every wake continue the
       modulator's sequence.
   * - P3
     - The swing, and Kvco with it, follows the coil's Q over temperature.
     - Serious
     - Regulate the tank amplitude.
     - A peak detector and a loop on a second tail device in ``vco`` hold
       the swing within ±1.2 % between 1.26 V at -40 °C and 1.14 V at
       125 °C at each process (hand anchor runs, schematic, band 8,
       ``runs/bias.txt``), and the ``vco`` bench settles the loop in each
       anchor. The row ``bw_wake`` of bench ``model`` covers the result.
       The loop's own settling after a start or a band step has not been
       simulated (``vco_regulation_settling`` in ``signoff/pending``).
   * - P4
     - A wake during a refresh waits about 33 µs.
     - Serious
     - A switch in series with C2 keeps the lock voltage, and a wake aborts
       the refresh.
     - The logic bench's wake at each step of a refresh, and the sampled
       model's band-stepped wake in ``relock_us``.
   * - P5
     - A refresh has no failure path.
     - Serious
     - A refresh never sets cal_fail, a timed-out refresh relock parks the
       loop with lost_lock, standby is entered only from lock.
     - The logic bench's ``band_floor``, ``band_ceiling`` and
       ``calibration_fails`` cases.

Review of the loop at every corner
----------------------------------

The landed logic, model, corners and drawn blocks were read as a design
review, with a synthesis and an unplaced timing run of the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The varactors tune from the node behind the oscillator's rppd feeds
       (about 4.9 kΩ into 5.3 pF at tt, a pole near 6 MHz), but the linear
       model, the sampled model and the settling run apply Kvco at vctrl.
       With the pole the margin is 49.5° at tt and 46.7° at slow in the
       review's own calculation, where the model prints 54.7° and 52.9°.
     - Serious
     - The open-loop gain and the settling run's oscillator take the input
       network's transfer to the varactor node, checked against an AC run
       of the oscillator, and the feeds, R3 and the filter are resized so
       that the margin holds 50° at every corner at a loop gain of 1.22.
       Not built.
     - Not covered yet: ``phase_margin`` with the pole in, and a test of
       the tuning transfer against an AC run. Open in ``signoff/pending``
       (``tuning_pole``).
   * - T2
     - The model's gap to the transistors was mostly the pump's static
       charge, which the model does not carry, and the largest-gap metric
       can hide a dynamic gap of the opposite sign.
     - Serious
     - The charge was cut at its source (T14). What remains is to be
       carried by the linear and sampled models, with the static offset
       printed by the lock bench. The row's limit and metric stay.
     - ``model_agreement``: model gaps of 2.45, 5.88 and 3.30 % at tt, slow
       and fast in the CI run of fa29b5d (``runs/ci.txt``), after T14.
       Not covered yet: the charge in the models and the printed offset,
       open in ``signoff/pending`` (``lock_correction_gap``).
   * - T4
     - The model bench trims to a target of 608, the sampled model to 638
       and the RTL resets to 640, about 5 % of bandwidth apart at tt.
     - Minor
     - One target, read from the RTL's reset value, chosen so that the
       trimmed bandwidth is 1.0 MHz at tt. Not built.
     - Not covered yet: ``bandwidth`` and ``bandwidth_tight`` from the
       RTL's target. Open in ``signoff/pending`` (``trim_targets``).
   * - T6
     - The divider domain's hold is decided from the same cycle's P and
       drives 267 loads, arriving at 4.56 ns at slow against the 4.0 ns
       clk_div. The FREQ word reaches the reference domain's state through
       target_trim 0.96 ns late.
     - Serious
     - The hold is predicted one edge ahead from the modulator's next code
       and registered in seven copies, one for each bank of loads
       (``doc/notes/logic-hold-prediction.rst``). target_trim is registered
       beside the FREQ word.
     - ``logic_setup_slack`` of bench ``flow``: 0.0185 ns at slow and
       0.188 ns at fast in run 2 of ``runs/flow.txt``, where the hold's
       copies meet setup by 0.49 ns at slow. The logic bench's
       ``div_control_hold_and_phase`` checks the prediction on every edge.
   * - T7
     - Wakes restarted the divider up to 3.2 ns late, so relock took
       6.81 µs at slow.
     - Serious
     - A restart correction set by a trial shortens the first three ratios.
     - ``relock_time``, the logic bench's restart checks, fault
       ``restart_trial_sign``.
   * - T14
     - The pump's enable switches sat in series only in the branch to vcp,
       one after each steering switch, so the nodes between them (upx, dnx)
       charged on every pulse. With ref and div aligned the extracted
       detector and pump left +2.68, +1.90 and -0.16 fC a cycle at vcp
       0.40, 0.575 and 0.75 V at tt, changing sign over vcp, which the loop
       cancelled with a static offset at the detector.
     - Serious
     - The steering switches meet at one node, sw, and one enable gate
       (16 µm pmos, 8 µm nmos, four times the old widths) joins it to vcp.
       The replica branch has no enable devices, so it stays matched
       (note "Static charge from the pump's enable switches").
     - Bench ``charge``: +0.24 to +1.16 fC at tt, +0.88 to +1.43 fC at
       slow and +0.10 to +1.07 fC at fast over vcp 0.40 to 0.75 V, one
       sign but not constant; ``pump_mismatch_drawn`` 1.005 % at tt,
       ``vctrl_leakage`` 0.736 nA and ``pump_trim_step`` 0.0125 units on
       the redrawn pump; bench ``spur`` puts the static offset at -13.2,
       -16.4 and -8.3 ps at tt, slow and fast (``runs/pump_charge.txt``).
       Not covered yet: the model carrying the charge and model_agreement.

   * - T15
     - The varactor gate replica sits 5.5 mV below VDD at slow-cold, so it
       cannot follow the threshold there, and the start state at band 15,
       vctrl 0.8 V still moves after 120 ns. The tail gate ends about 0.3 %
       below ibias at fast-hot through the tail devices' own gate leakage,
       which the cold-start check read as a failure to settle. The tail
       diode in bias (2u by 0.5u) is no tail unit (4u by 1u), so the mirror
       ratio spreads over corners.
     - Serious
     - The bias diode and the sinks that copy it are one tail unit, with the
       base tail at 72 units to keep about 1.1 mA
       (``doc/notes/vco-bias-unit-diode.rst``). The cold-start check holds
       the tail gate to its own final level in the same run
       (``doc/notes/vco-tail-gate-hot.rst``). The replica cannot be given
       headroom without moving the C-V step at tt, slow and fast, and a
       stiffer or faster gate bias made the slow-cold drift larger in hand
       runs, so it is unchanged. The start pushes the gate and control
       input nodes up by as much as 84 mV at slow-cold, and they relax for
       about 100 ns, so a point that fails its drift check is run again,
       with every later point of that corner, from anchors of 150 ns that
       take those nodes at their own means (note "Oscillator start state
       unsettled at slow-cold").
     - ``tests/test_vco_bench.py`` (tail gate against its own final level,
       a droop at fast-hot, garbled and unsettled gates, the fallback to
       long anchors), bench ``vco`` at the corners and both crossings
       (``runs/osc_bias.txt``, ``runs/crossings.txt``). The start's offset
       of about +500 ppm at tt is open in ``signoff/pending``
       (``vco_start_offset``).
   * - C2 well
     - The C2 hold switch's pmos well floats whenever vz and the C2 plate
       lie within a threshold of each other, the whole time the switch is
       closed, and its current to the substrate, which the kit's models
       leave out, comes from the held voltage.
     - Minor
     - The well sits on vz through a pmos while the switch is closed and on
       vdd through another while it is open. A well always on vdd leaks 2.5
       to 4.9 nA into vz at ff, 1.26 V and 125 °C
       (``doc/notes/lpf-c2-switch-leakage.rst``).
     - Bench ``leak``, 0.737 nA at fast and 125 °C (``runs/osc_bias.txt``).

Kept simulation runs
--------------------

The run cache was read against the benches and the planted faults before
its first whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A planted fault's copy, or a changed cell, finds a kept run of the
       unchanged deck and reports the old figure, so a fault goes uncaught.
       The divider and lock benches name their d_cosim images without a
       path, which the first key did not digest.
     - Serious
     - The key digests the deck without comments, every project file it
       includes, the subcircuits reachable from its instances, every file
       that a line names beside the deck or in the run folder, the kit files
       and the ngspice version. Only runs that passed are kept
       (``doc/notes/run-cache-keys.rst``).
     - ``tests/test_runcache.py`` (a changed nested cell, a changed image
       in the run folder, a changed named file), and the four faults of the
       whole CI run, which share one cache with the spec check
       (``runs/ci.txt``).

Amplitude hold through standby
------------------------------

H0 is the fault that the wake runs found on the first amplitude loop. The
circuit that fixes it was then read as a design review by a reviewer who
had the specification and a description of the circuit with its operating
points, by hand calculation and without simulation. Its findings are H1 to
H6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H0
     - In standby ``vreg`` discharged through the amplifier and gate
       tunnelling, so 0.5 ms of standby left a 17 µs relock at tt and no
       start at slow.
     - Serious
     - Amplifier on a hold node, mirror onto ``vreg``.
     - Wake and relock rows of benches ``vco`` and ``model``.
   * - H1
     - The hold mirror's cascode bias came from the mirror itself, so from
       zero it started only through leakage (estimated 5 µs at tt to 1 ms
       at ss -40 °C), and ``vreg`` reached the cold-start preset only through
       the 25 kΩ filter after the 1 µs bypass.
     - Serious
     - A 0.6 µA start current from ``pbv`` into the cascode bias, an nmos
       that pulls the mirror's pmos gate down while ``vd`` lies far below
       ``vhold``, and a bypass of the filter while ``fast`` is high.
     - Hand transients from a dead mirror with ``vhold`` held, in standby,
       at tt, slow, fast and ss at -40 °C: ``vd`` within 1.5 % of its level
       1 µs after the start (``runs/wake.txt``). Not in CI.
   * - H2
     - The tail gate's kick settles through the bias diode, estimated 58 to
       84 ns, and the wake delay spreads over 184 to 382 ns with the rppd,
       cmim and NAND threshold, so up to 4 mV (-350 ppm) may remain when
       the bypass opens.
     - Serious
     - None in this circuit. A delay counted in reference cycles needs a
       logic output that the top level does not have.
     - The wake rows at tt, slow and fast, each with its corner's resistor
       and capacitor models, which print the tail gate's share. The delay's
       spread is open as ``wake_delay_spread`` in ``signoff/pending``.
   * - H3
     - Charge left by the switches when the wake delay ends, and the
       amplifier output resting at a rail, move ``vreg`` by up to about
       100 ppm at fast.
     - Minor
     - The amplifier output is parked on ``vd`` while it is off the hold
       node. The bypass switch was kept at its size, and its charge is in
       the wake row.
     - Row ``vco_wake_frequency`` at tt, slow and fast.
   * - H4
     - The first transient at slow showed ``vreg`` 0.27 mV higher at the
       end of standby than at its start, more than the 3.3 pA of leakage
       onto ``vhold`` explains.
     - Minor
     - None. The 0.27 mV was the entry's kick still settling at the start
       of standby, and ``vreg`` read the same 0.4939 V after 5 µs and after
       0.5 ms.
     - ``standby_vreg_mv`` of bench ``vco`` at tt, slow and fast. The
       crossings were not run.
   * - H5
     - The mirror and the 25 kΩ add noise on ``vreg`` that the jitter
       estimate leaves out, because its runs hold ``vreg``. By hand,
       L(1 MHz) rises from -105 to -104.4 dBc/Hz and the row from 1.86 to
       about 1.91 to 1.94 ps, against 0.36 to 0.40 ps from the first loop.
     - Minor
     - None yet.
     - Open as ``jitter_regulation`` in ``signoff/pending``.
   * - H6
     - With the filter pole near 100 kHz the amplitude loop keeps an
       estimated 66° of margin at tt but 49 to 53° at fast.
     - Minor
     - None yet.
     - Open as ``vco_regulation_settling`` in ``signoff/pending``, because
       no run breaks the loop or follows its settling.
