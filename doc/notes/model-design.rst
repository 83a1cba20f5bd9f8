Loop model and its bench
========================

The loop model (``makfrac.model``) is the linear phase-domain model of ``makfrac.loop`` with every noise source referred to the oscillator output and then to the fabric clock.
The model bench (``python3 -m makfrac.model_bench``, bench ``model``) characterises the blocks at one corner, applies the bandwidth trim as the logic does and prints the model's figures.
Random jitter, phase noise and the fractional spur are estimates, from simulated sensitivities and device noise, never from a noise transient.

Noise sources
-------------

Each source is a one-sided PSD, and G is the open-loop gain of ``makfrac.loop``.
Sources at the detector input pass G / (1 + G) and the oscillator's own noise passes 1 / (1 + G).
The fabric clock divides the oscillator phase by 2, so its phase PSD is a quarter of the oscillator's, and the output stage adds its own there.

============================  ===================================================  ==============================
Source                        Entry                                                Transfer to the oscillator
============================  ===================================================  ==============================
Reference buffer, detector    time noise at the detector input                     (2π fvco)² |G/(1+G)|²
Divider                       time noise at the divider output                     (2π fvco)² |G/(1+G)|²
Pump                          output current noise averaged over a cycle           same, over (Icp fref)²
Modulator                     (2π)² 2/(12 fref) (2 sin(π f/fref))⁴                 |G/(1+G)|²
Modulator folded by mismatch  time noise of the sampled charge error               (2π fvco)² |G/(1+G)|²
R2 with the C2 switch, R3     4kTR through Z(s) Y(s) to vctrl                      (Kvco/f)² |1/(1+G)|²
Oscillator                    free-running phase noise                             |1/(1+G)|²
Divide-by-2 and converter     time noise at the fabric clock                       added at the fabric clock
============================  ===================================================  ==============================

The modulator's ratio error is e3 (1 - z^-1)³ with e3 uniform over one cycle (Grundman, "Design and Analysis of a Delta Sigma Modulator for a Fractional N Phase Locked Loop Frequency Synthesizer Operating at 2.4 GHz", section 3.2.1), so its PSD has the (2 sin(π f/fref))⁶ shape, and the divider's sum takes one power of (2 sin)² off it.
A resistor's noise voltage reaches vctrl as the current it drives into vcp, so the transfer is the pump transimpedance Z(s) times the admittance of the branch behind it: sC2 / (1 + sR2C2) for R2, and sC1 plus that for R3.
The integrated jitter covers 10 kHz to 20 MHz on the fabric clock.

Pump mismatch and the fractional spur
-------------------------------------

The charge per reference cycle is Iup (tr + max(e, 0)) - Idn (tr + max(-e, 0)), with tr the detector's reset pulse and e = t_div - t_ref.
The model runs the modulator's own sequence for 2^18 cycles, takes e as its divider phase plus the static offset that brings the mean charge to zero, and divides the charge by Icp.
What mismatch adds to e is the folded noise, whose Welch PSD enters the jitter.
The whole sequence, through G/(1+G) and halved for the fabric clock, gives the spurs, and each bin of a Hann-windowed spectrum is read as a tone.

The spur channels are the bench's three channels and the ratios 25 and 26 moved by 0.0008, 0.0032 and 0.0128 either way, which put the fractional offset at 100 kHz, 400 kHz and 1.6 MHz.
Each uses the loop of the nearest bench channel.
The mismatch is this corner's nominal mismatch at the lock voltage and the pump row's limit of 3 % either way, because a random sample may reach it, and the worst case is taken.

Trim and the figures
--------------------

The bench finds the band that the logic's search at vmid would choose (binary steps, then the nearer of two neighbours), tunes it and fits f(vctrl) for each of the channels at 3.12, 3.2 and 3.28 GHz.
The middle channel is tuned at the vco bench's seven points, the others at 0.35, 0.425, vmid, 0.725 and 0.8 V (note "Model bench run time").
The trim counts divider edges at ratio 16 over 1536 reference cycles at vlo and vhi, and the code is round(608 / Δcount) - 12, clamped to 0..15.
The target 608 is 19 times the middle channel's Δcount of 32 at tt, so the typical corner's gain gives code 7.
Icp comes from the pump at that code and at the channel's lock voltage, and R2 includes the C2 switch at that voltage.

=================  =========================================================================================
Figure             Definition
=================  =========================================================================================
bw_mhz             closed-loop -3 dB bandwidth of the channel farthest from 1.0 MHz
pm_deg             smallest phase margin, less 360° × crossover × (divider delay + half a reference period)
jitter_ps          integrated random jitter of the fabric clock at the middle channel (estimate)
frac_spur_dbc      worst spur over the spur channels and mismatches (estimate)
bw_wake_mhz        this corner's bandwidth with the code taken at the opposite supply and temperature
relock_us          worst over the channels of a plain wake and a band-stepping wake (sampled model)
coldstart_us       worst over the channels of enable to 10 ppm with search and trim (sampled model)
=================  =========================================================================================

For bw_wake_mhz the oscillator is run at this corner's process with the other supply and temperature, at 0.35 and 0.8 V in each channel's band, and this corner's fitted curve, scaled and shifted through those two points, gives the frequencies at that supply's vlo and vhi.
A start between the two ends failed the vco bench's settling check at 1.14 V and 125 °C, so the curve's shape is borrowed.
At slow (1.14 V, 125 °C) the code comes from 1.26 V and -40 °C, at fast (1.26 V, -40 °C) from 1.14 V and 125 °C, and at tt from both, taking the worse.
The code's pump current is then taken at this corner.

The sampled model takes every band's curve from the tuned bands, each untuned band scaled to its own frequency at vmid.
Its wake starts with vctrl drooped by the 1 nA leakage budget over the 0.5 ms between refreshes (a budget value, listed in signoff/pending), with the oscillator's frequency shares after 0.5 ms of standby from this corner's transistor wake (makfrac/wake.py), and with the divider's worst restart error over four tank phases from this corner's transistor restart runs (makfrac/restart.py).
