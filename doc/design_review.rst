Design review
=============

The plan was read, before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it and reported
the faults they could show. Each row below gives the failing case, its
severity, the fix taken into the plan, and the test or run that covers it now.
"Not covered yet" names the part that will cover it. A second reading of the
plan added the cases R1 to R6, which were found on paper and not simulated.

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
     - Bench ``vco`` (Kvco table at 7 points, every corner) and the
       ``vco_band_overlap`` row.
   * - D2
     - A CMOS first cell behind a converter takes about 375 ps to feed its
       modulus back, longer than one 305 ps oscillator period at slow.
     - Serious
     - The first two 2/3 cells are CML, the converter follows cell 2.
     - Bench ``divider`` (every ratio 16 to 31 at the top frequency plus
       10 %, every corner) and ``count_error`` of bench ``lock``. The
       divider row is still missed at slow and stands in ``signoff/pending``.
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
     - Preset settling and Icp per code in the pump's hand-run checks. Not
       covered yet for the bandwidth row: the model bench and the logic bench.
   * - D6
     - 232 pF of filter cmim is 88 % of the MIM area a chip may hold.
     - Serious
     - Filter impedance doubled, 116 pF in all, Icp 60 µA.
     - The filter's cmim area, from its schematic, in the datasheet (not
       written yet).
   * - D7
     - A behavioural oscillator feeding a divider keeps a 6 ps step, 11 to 94
       minutes a corner.
     - Serious
     - One phase-domain source emits only divider edges.
     - CPU times of bench ``lock`` in ``runs/``, and CI's time. The
       settling run takes 2,470 to 2,570 s of CPU time at each corner and
       the ten-cycle run on transistors, with its 40 ns probe, 1,140 to
       1,530 s beside it, so the bench takes 46 to 48 minutes a corner
       (``runs/lock.txt``, schematic) and stays over CI's 30-minute aim.
   * - D8
     - Wake leaves 4.2 to 7.5 ns of phase error, so relock misses 6 µs.
     - Serious
     - Ordered standby entry, hold on a small phase error, divider and pfd
       reset released on the restart edge.
     - Not covered yet: the relock row of the model bench and a logic bench
       case.
   * - D9
     - A count-based lock detector stays locked with vctrl at a rail.
     - Serious
     - Phase-based lock detection, vwin comparators, FREQ writes through the
       sequencer.
     - Not covered yet: vwin and the logic bench.
   * - D10
     - No vctrl margin for the lock point or for heating after calibration.
     - Serious
     - Overlap 0.6, threshold-tracking varactor bias, vwin flags that step
       the band at the next wake.
     - Drift at fixed band in the vco hand-run crossing check. Not covered yet
       for the band-stepping wake: the model bench.
   * - D11
     - Acquisition from vmid half a band away takes 6.5 to 9.1 µs at slow.
     - Serious
     - Acquisition starts from the preset nearest the estimated lock point,
       and the settling run starts at the fitted lock vctrl for 12 µs.
     - ``lock_typical`` and ``lock_every_corner`` (settling run of bench
       ``lock``). Not covered yet for cold start: the model bench.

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
     - Bench ``divider``. The 4.0 ns constraint is not covered yet (flow).
   * - M2
     - Divider-domain flops see no clock during reset.
     - Asynchronous reset in the divider domain.
     - The modulator's RTL test resets mid-run. The Icarus reset test of the
       whole logic is not covered yet.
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
     - ``pump_mismatch`` at every corner with 20 mismatch samples.
   * - M8
     - Gate delay spreads about 1.8:1 over corners.
     - Reset delay target of 150 to 300 ps.
     - The pfd check deck at tt, slow and fast.
   * - M9
     - P enters a transistor block outside static timing.
     - An output-delay budget against the sync edge.
     - Not covered yet: the flow's constraints.
   * - M10
     - Kvco follows f cubed, 2.2:1 over all bands.
     - The Kvco target applies to the bands that reach 3.12 to 3.28 GHz.
     - Bench ``vco`` Kvco table.
   * - M11
     - A beta-multiplier tail gives the smallest swing at fast.
     - The oscillator tail is a replica current.
     - Bench ``vco`` (swing at every corner).
   * - M12
     - Δcount of zero or less would be divided by.
     - cal_fail, never a division.
     - Not covered yet: the logic bench.
   * - M13
     - A preset source above about 450 Ω is too slow.
     - The pump's buffer drives the preset.
     - The pump's preset check.
   * - M14
     - Kind models runs no DRC or LVS.
     - Drawn blocks get configurations of kind analog.
     - Not covered yet: the layout of pfd and cp.
   * - M15
     - The shortest divider period in operation is 6.72 ns.
     - The tighter 4.0 ns constraint is kept.
     - Not covered yet: the flow.
   * - M16
     - The jitter table is conservative.
     - Budget kept as written.
     - Not covered yet: the model's jitter estimate.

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
     - Not covered yet: the logic, vwin and the sampled model.
   * - R2
     - The kept trim code is wrong once the supply moves, because Iunit, vlo
       and vhi follow VDD and Kvco does not. A trim at 1.14 V used at 1.26 V
       gives about 1.33 MHz.
     - Serious
     - Derive Iunit, vlo and vhi from one supply-independent voltage, and
       include a trim at one supply and temperature used at the other in the
       bandwidth figure.
     - Still open and listed in ``signoff/pending``.
   * - R3
     - After a wake that steps the band, a FREQ write is judged against the
       old band's vlo and vhi counts, so the loop can park below 0.35 V.
     - Serious
     - Mark the stored counts invalid on a band step, so the next FREQ write
       reruns search and trim.
     - Not covered yet: the logic bench.
   * - R4
     - The lock detector samples 1 ns after the reference edge and misses a
       divider that runs up to about 7 ns early.
     - Serious
     - Also sample dn at a divider edge delayed by the same amount, and hold
       the detector clear while the pfd is in reset.
     - Not covered yet: the logic bench.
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
