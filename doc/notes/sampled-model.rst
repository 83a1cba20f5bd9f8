Sampled loop model
==================

``makfrac.sampled`` runs the loop in the time domain, one event at a time.
Reference edges come every 8 ns. The oscillator's phase advances at f(band, v), where each of the 16 bands has its own polynomial fit and v is the voltage on the varactors behind the oscillator's input network (or vctrl itself, as you choose).
The divider emits a rising edge after each modulus of oscillator cycles, delayed by the divider delay, and the tri-state detector turns those edges into up and dn pulses that end one reset pulse after the later of the two has risen.
The pump steers Icp = Iunit × (12 + trim) into vcp, with up and dn apart by the mismatch, and the filter carries the charge to vctrl.

Between two events every input is constant, so the filter is integrated exactly: its node equations are put into modal form once for each switch setting, and each voltage is a sum of exponentials.
The phase integrates the tuning curve along that solution, in closed form for the tangent at the start of the step and by three-point Gauss quadrature for the curvature.
Every edge is placed by Newton's method on that phase, to better than a femtosecond, so no fixed time step is used.
A cold start of 60 µs takes 5 to 11 s of CPU on the shared 8-core machine, and a wake of 12 µs about 2 s.

What it models
--------------

=====================  ==============================================================================
Part                   Model
=====================  ==============================================================================
Reference              Ideal edges every ``t_ref``
Oscillator             f(band, v) from per-band fits, extended along the end slopes outside the fit.
                       It starts ``osc_start`` after its tail filter is charged, with a frequency
                       offset (``start_error``) that decays with ``start_settle``
Tail filter            Charges from time 0 (bias on) with ``tail_tau``, or ``tail_tau_fast`` while
                       ``osc_fast`` bypasses its resistor, and stays charged in standby
Divider                Counts rising oscillator edges from its release. The modulus of a period is
                       taken at its falling edge, ``fall_cycles`` cycles after the rise
Detector               Tri-state, with ``reset_pulse`` as the minimum pulse. ``pfd_rst`` holds both
                       outputs low
Pump                   Icp = ``iunit`` × (12 + trim), up at 1 + mismatch/2 and dn at 1 - mismatch/2,
                       each cut off while vcp is beyond ``vcp_high`` or ``vcp_low``
Filter                 C1 at vcp, R2 to C2 through the C2 switch, R3 to vctrl, C3 at vctrl, and the
                       oscillator's input (``r_input`` in series with ``c_input``)
Preset                 The buffer drives vpre onto vcp through ``r_buffer`` and ties vz to vcp
                       through ``r_tie``
Leakage                ``leak`` into vctrl while the pump is disabled
Window comparators     vctrl below vlo or above vhi, with ``vwin_hysteresis``
=====================  ==============================================================================

Every value sits in one ``Params`` dataclass in SI units.
A missing, non-numeric, non-finite or out-of-range value raises ``ValueError``, and so does a band fit that does not rise over its range.
``Params.from_mapping`` also refuses an unknown or missing name.
The defaults are the nominal design, and you must replace them with the figures of the corner's block benches before a figure from the model counts for that corner.

==============================  ================  ===============================================================
Default                         Value             Source
==============================  ================  ===============================================================
c1, r2, c2, r3, iunit           as designed       lpf and cp schematics
r_input, c_input                5 kΩ, 5.1 pF      oscillator's input, AC run of the vco schematic at tt
c3                              0.05 pF           wire load estimate, since lpf has no C3
div_delay                       1065 ps           lock bench, divider delay at ratio 25, tt
reset_pulse                     213 ps            pfd check deck, minimum up pulse, tt
r_buffer, r_tie                 300 Ω, 400 Ω      chosen so that a preset from vlo to vhi is within 1 mV in
                                                  0.53 µs, against 0.48 µs in the pump's hand transient at tt
osc_start, start_error,         50 ns, 600 ppm,   hand run of the vco schematic at tt with the bias on
start_settle                    25 ns
tail_tau, tail_tau_fast         1.6 µs, 0.15 µs   placeholders until the tail filter is drawn
vcp_low, vcp_high               0.15 V, 1.05 V    placeholders for the pump's output range at 1.2 V
bands                           linear            16 bands 35.2 MHz apart at 125 MHz/V, 0.6 of a step of overlap
==============================  ================  ===============================================================

Using it
--------

==================================================  ==================================================
Call                                                Returns
==================================================  ==================================================
``phase_step(params, step_s, periods, trim=...)``   t_div - t_ref at each reference edge after a
                                                    reference step, from lock. ``ratios`` may be a
                                                    modulator sequence
``relock_us(params, droop_v, error_s, trim=...)``   Wake to 10 ppm, the worst of the plain and the
                                                    band-stepped wake at both signs of the error
``coldstart_us(params, target)``                    Enable to 10 ppm with band search and trim
``cold_start(params, target)``                      The same, with the chosen band, trim, counts and
                                                    the reference-edge record for plots
``Plant(params, ...)``                              The analog side for the logic bench
==================================================  ==================================================

For the logic bench you drive ``Plant`` with the logic's outputs through ``set()`` and call ``advance_to(t)`` with ``t`` in seconds, which returns the events (ref, div, up, dn, below, above) up to ``t`` in time order.
``next_event_time()`` tells you how far you can run the logic before the plant has anything to report.
The docstring of ``Plant`` is the contract for each control.
A cocotb test can close the loop like this, with the logic's clocks and inputs driven from the events:

.. code-block:: python

   plant = Plant(params, v_start=0.0)
   while plant.t < stop:
       t = plant.next_event_time()
       await Timer(round(t * 1e12), "ps")
       for event in plant.advance_to(t):
           drive(dut, event)
       await ReadWrite()
       plant.set(**controls_from(dut))

Pass ``t`` to ``advance_to`` as the plant gave it and round it only for the timer.
If a logic output changes between two plant events, call ``advance_to`` with that time before ``set()``.

The lock bench compares its settling run with ``phase_step`` called with the same modulator sequence and mean ratio.
Use ``shifted_fit`` to turn the lock bench's fit of one band into a band of ``Params``, and give the other bands as None.
Set ``tuning_node`` to ``"vctrl"`` if the settling run's oscillator follows vctrl rather than the varactor node.

Within 10 ppm
-------------

The frequency is judged over windows of 32 reference periods (0.256 µs), each counted at its last edge.
The settling time is that edge for the first window from which every later window, to the end of the run, is within 10 ppm of the channel.
A window during which the oscillator was stopped counts as outside, and a run that ends outside raises ``PlantError``.
A single period is not enough, because in lock the modulator alone moves the frequency of one period by up to 17 ppm, while over 32 periods it stays under 2 ppm (model, nominal values, six channels from K = 24 to 26, ``runs/sampled.txt``).

Sequences
---------

A wake turns the oscillator on, waits 16 reference cycles and three more, in which the logic restarts the divider and shortens its first ratios by the restart correction.
It then enables the pump and releases the detector, and the oscillator's phase is placed so that the divider's first edge comes exactly the given restart error after the next reference edge.
The chip's divider edges before that comparison reach no pump, so the model starts its divider there.
The plain wake starts with every filter node drooped by ``droop_v``.
The band-stepped wake arrives while a refresh has stepped the band by one toward the window centre and preset vctrl nearest the new band's lock point, with C2 open and holding the lock voltage.
The wake restores the band, closes C2 and ends the preset at once, and then follows the plain wake's steps.
``relock_us`` runs each wake with the restart error at both signs and returns the slowest of the four.

A cold start runs these steps:

#. Oscillator on with the tail filter bypassed for 1 µs, preset at vmid, search from 3 µs.
#. Four SAR steps at vmid, M = 256, keeping a bit while the count is at most N × M / 16.
#. The nearer of the chosen band and the one above (below for band 15), M = 512.
#. Counts at vlo and vhi, M = 1536, each after a 1 µs preset. The trim code is round(638 / Δcount) - 12, clamped to 0 to 15.
   A Δcount that is not positive, or a target count outside the two counts, raises ``PlantError``, as cal_fail would be set.
#. 1 µs preset at the level nearest the lock point estimated from the two counts, then ``TRIAL_WAIT`` (1.8 µs) of the restart trial on the same preset, then the preset's release on a reference edge, the divider and pump three edges later, and acquisition.

All counts run at P = 0. The divider is held in reset up to the window's first edge and released on it.

Results at the nominal values
-----------------------------

These are model figures at the defaults of ``Params``, on channel K = 25, F = 0.6 × 2^24 (3.2 GHz), not at any corner.

=========================================  ===========  =========
Figure                                     Value        CPU (s)
=========================================  ===========  =========
Plain wake, 4.4 mV droop, ±0.5 ns          3.39 µs
Band-stepped wake, ±0.5 ns                 3.49 µs
relock_us, worst of the four wakes         3.49 µs      4.8
Cold start                                 52.9 µs      8.1
Step of 20 ps, gap to linear model         0.98 %       0.42
=========================================  ===========  =========

The cold start chose band 6 and trim 7 and preset at vhi. Its steps took 3.0 µs (start), 16.4 µs (search), 26.6 µs (trim), 1.0 µs (preset) and 5.9 µs (acquisition), against 3, 17, 26.6 and 8 µs (preset and acquisition together) in the cold start table of the architecture's Budgets section.
``plots/cold_start.py`` makes ``plots/cold_start.png`` from the same run.
The step row is the largest gap between ``phase_step`` and the linear model's step response over 400 periods, with c_input = 0 and 3.1 pF at vctrl as in the linear model.
Every run is recorded in ``runs/sampled.txt``.

Against the transistor settling run
-----------------------------------

Given the fit, filter, input network, trim, Icp, divider delay and modulator sequence of a lock bench run at tt (transistor pfd, cp, lpf and bias, behavioural oscillator tuned by vctrl), ``phase_step`` stayed within 5.7 % of the 0.5 ns step of that run's phase errors over 875 periods (model against schematic, 2.1 s of CPU).
With the frequency taken at the varactor node instead the gap was 7.25 %.
The model settles a little faster than the transistors (166 ps against 187 ps at the 40th edge), and the linear model came within 5.3 % of the same run.
Pass the run's trim code to ``phase_step`` together with ``iunit``, because Icp is iunit × (12 + trim).
The specification allows 20 %.

What it leaves out
------------------

Noise of every kind, so it gives no jitter.
The pump current's dependence on vcp inside its range, its charge injection and the buffer's own dynamics during a preset.
The detector's gain error near zero phase and any dead zone.
Temperature and supply drift while running, and the oscillator's amplitude.
The delay of the window comparators and of the switches.
The modulator's pipeline, since the plant takes the ratios or P as they are given.
A window flag that crosses and returns within one step (at most half a reference period) is not seen.
