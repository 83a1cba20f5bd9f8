Noise sources of the loop
=========================

``makfrac/noise.py`` gives the loop model its noise sources, each from ngspice runs of the blocks on transistors (schematic netlists).
ngspice has no periodic noise analysis and its devices are silent in a transient.
Every source is therefore built from a noiseless transient, which sets the waveforms and the sensitivities, and ``.noise`` at bias points taken from that transient, which sets the device noise.
Every figure it gives is an estimate.

Sources
-------

``characterise(corner, band, vlock, kvco, code, icp)`` returns one ``NoiseSource`` for each row below.
The band, lock voltage and gain come from the oscillator's lock fit at the middle channel (3.2 GHz), and the trim code and pump current from the lock bench's helpers at that point.
Each source holds a one-sided PSD at 26 offsets from 1 kHz to 100 MHz and the point where it enters the loop.

===============================  ==============  ========  =========================================================
Source                           Point           Unit      Counted in
===============================  ==============  ========  =========================================================
oscillator                       oscillator      rad²/Hz   radians of the tank (3.2 GHz)
reference buffer and detector    reference       rad²/Hz   radians of the 125 MHz reference
charge pump                      pump current    A²/Hz     pump output current, averaged over the reference cycle
divider output                   divider         rad²/Hz   radians of the divider output (125 MHz)
divide-by-2 and converter        output          rad²/Hz   radians of the fabric clock (1.6 GHz)
===============================  ==============  ========  =========================================================

L(f) is S_phi / 2.
To refer the pump's current noise to the reference, divide it by (Icp / 2π)² (``current_to_reference_phase``).

Running it
----------

``python3 -m makfrac.noise`` runs at the corner that the ``SIGNOFF_*`` variables name (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD`` and ``SIGNOFF_CORNER``), as signoff sets them for a command bench.
It is for hand runs and is not a signoff bench, so no row reads its figures.
It fits the oscillator as the lock bench does, then characterises every source with at most two ngspice runs at a time, prints the figures below and writes every spectrum to ``noise_sources.csv`` in ``SIGNOFF_DIR``.

=========================  ===========================================================================
Figure                     Meaning
=========================  ===========================================================================
l1m_dbc_hz                 Oscillator L(1 MHz), and its white, flicker and varactor parts
isf_rms_rad_per_pc         RMS of the ISF of outp, prompt step and tail together
isf_dc_rad_per_pc          Mean of that ISF, and of the prompt steps alone (isf_step_dc_rad_per_pc)
isf_tail_ns                Time constant of the slow tail of the kick response
reference_floor_dbc_hz     L at 10 MHz of the reference buffer and detector, at the reference
pump_floor_pa_rthz         Pump current noise at 10 MHz, averaged over the cycle
pump_floor_ref_dbc_hz      The same referred to the reference through Icp / 2π
divider_floor_dbc_hz       L at 10 MHz of the divider output, at the divider output
output_floor_dbc_hz        L at 10 MHz of the divide-by-2 and converter, at the fabric clock
\*_jitter_fs               RMS edge jitter of each edge path from white noise
fit_cpu_s, noise_cpu_s     CPU time of the oscillator fit and of the noise characterisation
=========================  ===========================================================================

Oscillator
----------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The oscillator runs on the vco bench's deck at the lock band and vctrl, with the bias cell, the first divider cell and the divide-by-2 on the tank.
Two transients run side by side, one with 20 charge kicks of 40 fC into outp (2 mA for 20 ps) and one without.
The kicks start at 6 ns and are 6.62 cycles apart, so that the golden-ratio fraction spreads them over the cycle whatever the exact frequency.
Both runs end 12 ns after the last kick, with a 3 ps step.

At each rising crossing of outp − outn the kicked run is ahead of the reference by a phase that sums, over the kicks so far, a prompt step and a tail that grows as 1 − exp(−t/τ).
The steps, the tails and τ (from 2 to 200 ns) are fitted by least squares, leaving out the four cycles after each kick while the amplitude settles.
Each kick's phase is its place between the reference's rising crossings, plus the advance that the kicks before it left.
Steps and tails, divided by the kick charge, are each fitted by a Fourier series of four harmonics in that phase.

The tail is the oscillator's own.
A kick changes the amplitude, the AC-coupled varactor and pair gate nodes take up a little of that change, and their 10 kΩ feeds let it go again over tens of nanoseconds, which moves the frequency meanwhile.
At an offset f the tail counts as the tail ISF times 1 / (1 + j2πfτ).

Device noise at bias points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Twelve bias points are taken over the last cycle of the reference run.
At each one, sources hold outp and outn at their values.
Every node that a capacitor couples to the tank (found in the vco netlist) is tied to its tank node by a DC source at the difference of their voltages, so that at RF its noise current reaches the tank as it does through the coupling capacitor, while its bias stays where the cycle has it.
``.noise`` then gives the short-circuit noise currents into outp, into outn and into both, at the oscillation frequency and at offsets from 1 kHz to 100 MHz (two points a decade).
Above its value at 100 MHz, which is the thermal floor that the white part already counts, the low-frequency PSD of each current is what the ISF's mean turns into phase noise.
It is used as it is, not as a fitted 1/f line, because a tail filter makes the tail's noise fall faster than 1/f above the filter's corner.
The tail, its bias and its filter, whatever they are, stay free and add their noise through the devices that reach the tank.

Combination
~~~~~~~~~~~

With w_p(θ, f) the ISF of outp (step plus lagging tail) and w_n(θ) = w_p(θ + π) that of outn, and ⟨ ⟩ the mean over the twelve bias phases::

    S_phi(f) = [ <|w_p|² S_pp + |w_n|² S_nn + 2 Re(w_p w_n*) C_pn>
                 + max( |<w_p √X_pp + s w_n √X_nn>|²,
                        |<w_p √X_pp>|² + |<w_n √X_nn>|² ) ] / (2πf)²
               + Kvco² S_var(f) / f²

The first term is the white noise at the oscillation frequency through the ISF, with C_pn the correlation of the two currents.
The second is the low-frequency noise X(f) above the floor, upconverted through the ISF's mean.
Its first reading takes that noise as one slow source shared by both sides, such as the tail with its bias, with s the sign of the correlation of outp and outn at that phase and offset.
Its second takes each side's noise as that side's own devices, such as the pair devices, each keeping its sign over the cycle.
The shared reading cancels a current that is differential at every phase, which the second does not, so the larger of the two is kept.
The third is the noise of the varactor control voltage: with the tank held at its cycle mean, ``.noise`` gives the PSD of the mean over the varactors of their channel less their gate voltage, and Kvco at lock turns it into frequency.
vctrl is fed through a noiseless resistor in these runs, because the loop filter's own noise is a separate source of the model.

Assumptions
~~~~~~~~~~~

- The ISF of outn is that of outp half a cycle later. Only outp is kicked.
- The kicks are small enough to act linearly (steps of at most about 10 mrad).
- The response to a kick is a prompt step and one first-order tail. Slower tails, such as a tail-current filter far below 1 MHz, fall outside the 20 ns wait and are left out.
- White noise is read at the oscillation frequency and taken to be the same near every harmonic.
- Each low-frequency noise source keeps its sign over the cycle, and the sources are either shared by both sides or confined to one. At tt a per-device ``.noise`` summary at two bias points puts the bias cell's mirror device first on the conducting side over 10 to 100 kHz, and the other side's pmos pair device about nine times lower in amplitude. The larger of the two readings bounds a mixture of the two kinds from above only roughly, and is an estimate.
- Each bias point is quasi-static: the devices' noise and small-signal network are those of a DC operating point at that instant.
- Amplitude noise is left out.

In-band sources
---------------

Edge jitter
~~~~~~~~~~~

Each edge path is simulated once with real edges, and each node that switches in turn on the way to the edge is a stage (a differential pair of nodes counts as one stage read at zero).
For each stage three bias points are taken, from where the stage has moved 10 % of its swing to its crossing of VDD/2.
At each, the stage and every other node of the path are held at their transient values.
``.noise`` of the short-circuit current into the stage, fitted as W + F/f over 1 kHz to 1 GHz, gives its white PSD W and 1/f coefficient F, and ``.op`` at the crossing gives its drive current I.
The noise charge that builds up over the transition moves the crossing by that charge over I::

    sigma²     = ∫ W/2 dt / I²
    S_x,1/f(f) = (∫ √F dt)² / (I² f)

Stages add in quadrature.
Edges at a rate f_e give a phase PSD in radians of a carrier f_c of (2π f_c)² (2 sigma² / f_e + Σ S_x,1/f(f)).

==============================  ================================================================  ====================================
Path                            Transient                                                         Stages
==============================  ================================================================  ====================================
reference buffer and detector   sg13g2_buf_2 from 50 Ω with 100 ps edges, detector, pump, filter  buffer, detector up path, detector
                                and bias, divider edge aligned through its own sg13g2_buf_2        dn path from div
divider output                  mmd_cmos23 cells 3 and 4 at P = 9 and the output sg13g2_buf_4,    latch, outputs and buffer of both
                                clocked at 800 MHz by sg13g2_buf_2 (50 ps edges), detector load    cells, buffer
divide-by-2 and converter       vco bench deck at lock with div2_cml, both cml2cmos and the       ip − in, converter b path to fclk
                                clock spine's sg13g2_buf_16
==============================  ================================================================  ====================================

The bias-point runs of the detector leave out the pump, because the sources that hold up, upb, dn and dnb cut it off from the detector.
The converter's input nodes follow ip and in through their coupling capacitors, which carry no DC current, so they are held rather than read as stages.

Charge pump
~~~~~~~~~~~

With up and dn both on from kit cells and vcp held at the lock voltage, ``.noise`` of the current into vcp, fitted in the same way, gives the pump's white PSD W and 1/f coefficient F.
In lock both switches are on only for the reset overlap, which the detector transient measures, so over the reference cycle the pump gives d W + d² F / f with d that overlap times 125 MHz.
The pump's noise while both switches are off is left out.

Left out
~~~~~~~~

The CML divider cells and the divider's converter, whose jitter is at the oscillator's rate, the reference's own phase noise (its 50 Ω source is noiseless here) and the loop filter's resistors, which the model takes on its own.

Results
-------

The figures below come from ``python3 -m makfrac.noise`` at each corner (``runs/noise.txt``), on the schematic netlists.
They are estimates.
At slow and fast the oscillator fit stopped inside the vco bench, so those corners ran at the band and vctrl that the lock bench had fitted on the first loop's oscillator, within 1.5 % of 3.2 GHz.

=====================================  =========  =========  =========
Figure                                 tt         slow       fast
=====================================  =========  =========  =========
L(1 MHz), oscillator (dBc/Hz)          -113.6     -109.8     -110.3
  white noise through the ISF          -117.2     -112.6     -111.3
  low-frequency noise, ISF mean        -127.3     -130.1     -131.9
  varactor control noise               -116.4     -113.1     -117.6
ISF rms (rad/pC)                       0.135      0.208      0.197
ISF mean, prompt steps alone (rad/pC)  0.025      0.023      0.029
ISF mean with the tail (rad/pC)        0.049      0.042      0.038
Tail time constant (ns)                22.4       35.6       25.2
Reference buffer and detector (fs)     312        543        190
Divider output (fs)                    262        455        155
Divide-by-2 and converter (fs)         199        356        134
Pump noise at 10 MHz (pA/√Hz)          1.00       1.06       0.84
Pump noise at the reference (dBc/Hz)   -143.1     -139.7     -145.1
CPU time of the characterisation (s)   421        351        347
=====================================  =========  =========  =========

The jitter figures are the RMS edge jitter from white noise, one edge per period of each path's clock.
The architecture's budget allows L(1 MHz) of -110 dBc/Hz at tt, which the estimate meets by 3.6 dB.
The characterisation's CPU time is above the five minutes that the model bench aims at, mostly in the two kick runs (206 to 231 s on a machine with eight busy sessions).

