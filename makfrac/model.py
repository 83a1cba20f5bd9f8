"""Phase-domain noise model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from makfrac import loop, mash

FREF = 125e6
BOLTZMANN = 1.380649e-23
OUTPUT_DIVIDE = 2

# Integration band of the random jitter
JITTER_BAND = (10e3, 20e6)
JITTER_POINTS = 2001

# Sampled charge-error run
SEQUENCE_LENGTH = 1 << 18
NOISE_SEGMENT = 1 << 14
SETTLE_CYCLES = 64
LOWEST_SPUR_BINS = 3


# Transfers

def low_pass(model, f):
    """Detector-referred input to output phase, G / (1 + G), unity at DC."""
    return loop.closed_loop_gain(model, f) / model.n


def high_pass(model, f):
    """Oscillator phase to output phase, 1 / (1 + G)."""
    return loop.error_transfer(model, f)


def resistor_transfers(model, f):
    """Transfers from the series noise voltages of R2 and R3 to the varactor node.

    Each is the pump-current transimpedance to that node times the
    admittance that turns the voltage into a current at vcp: the R2 and C2
    branch for R2, and everything on vcp (C1 and that branch) for R3.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = loop.filter_impedance(model, s) * loop.tuning_transfer(model, s)
    branch = s * model.c2 / (1 + s * model.r2 * model.c2)
    return {"r2": z * branch, "r3": z * (s * model.c1 + branch)}


# Noise sources

def _grid(f, minimum=1):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < minimum or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be a finite, positive one-dimensional array")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must increase strictly")
    return f


def _psd(name, values, f):
    """A one-sided PSD on the grid f, from a number (white) or an array."""
    try:
        array = np.broadcast_to(np.asarray(values, dtype=float), f.shape)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a PSD on {f.size} frequencies") from None
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} holds a negative or non-finite value")
    return np.array(array)


def mash_phase_psd(f, fref=FREF):
    """One-sided PSD (rad²/Hz) of the MASH 1-1-1 error as oscillator phase.

    The ratio error is e3 (1 - z^-1)^3, with e3 uniform over one cycle
    (Grundman, "Design and Analysis of a Delta Sigma Modulator for a
    Fractional N Phase Locked Loop Frequency Synthesizer Operating at
    2.4 GHz", section 3.2.1). Its one-sided PSD is 2 / (12 fref) times
    (2 sin(pi f / fref))^6 in cycles²/Hz, and the divider sums it into phase,
    which takes one power of (2 sin)^2 off and adds (2 pi)².
    """
    f = _grid(f)
    return (2 * np.pi) ** 2 * 2 / (12 * fref) * (2 * np.sin(np.pi * f / fref)) ** 4


def ratio_psd(f, fref=FREF):
    """One-sided PSD (cycles²/Hz) of the MASH 1-1-1 ratio error."""
    f = _grid(f)
    return 2 / (12 * fref) * (2 * np.sin(np.pi * f / fref)) ** 6


@dataclass(frozen=True)
class Sources:
    """Noise sources, each a one-sided PSD on the model's frequency grid or a white level.

    detector_time is the time noise (s²/Hz) of the reference buffer and
    detector at the detector input, divider_time that of the divider output,
    pump_current the pump's output current noise averaged over a reference
    cycle (A²/Hz), which the detector's gain Icp fref (A/s) turns into time, oscillator the free-running
    oscillator phase noise (rad²/Hz), output_time the time noise of the
    divide-by-2 and converter at the fabric clock (s²/Hz), and folded_time the
    detector-referred time noise from pump mismatch acting on the modulator (s²/Hz).
    """

    detector_time: object
    divider_time: object
    pump_current: object
    oscillator: object
    output_time: object
    folded_time: object = 0.0


def output_phase(model, sources, f, temperature):
    """Fabric-clock phase noise by source, one-sided in rad²/Hz.

    Every source is first referred to the oscillator output, then divided by
    OUTPUT_DIVIDE² for the fabric clock, where the output stage's own noise adds.
    """
    f = _grid(f)
    if not (math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"temperature {temperature!r} K must be positive")
    fvco = model.n * FREF
    to_phase = (2 * np.pi * fvco) ** 2
    in_band = np.abs(low_pass(model, f)) ** 2
    tracked = np.abs(high_pass(model, f)) ** 2
    gain = (model.kvco / f) ** 2

    oscillator = {
        "detector": to_phase * in_band * _psd("detector_time", sources.detector_time, f),
        "divider": to_phase * in_band * _psd("divider_time", sources.divider_time, f),
        "pump": to_phase * in_band * _psd("pump_current", sources.pump_current, f) / (model.icp * FREF) ** 2,
        "modulator": in_band * mash_phase_psd(f),
        "folded": to_phase * in_band * _psd("folded_time", sources.folded_time, f),
        "oscillator": tracked * _psd("oscillator", sources.oscillator, f),
    }
    for name, transfer in resistor_transfers(model, f).items():
        oscillator[name] = (4 * BOLTZMANN * temperature * getattr(model, name)
                            * gain * tracked * np.abs(transfer) ** 2)

    fabric = {name: value / OUTPUT_DIVIDE ** 2 for name, value in oscillator.items()}
    fabric["output"] = (2 * np.pi * fvco / OUTPUT_DIVIDE) ** 2 * _psd("output_time", sources.output_time, f)
    return fabric


def rms_jitter(f, phase_psd, carrier, band=JITTER_BAND):
    """RMS jitter in s of a carrier from a one-sided phase PSD integrated over band."""
    f = _grid(f, minimum=2)
    phase_psd = _psd("phase_psd", phase_psd, f)
    low, high = band
    if not (0 < low < high and f[0] <= low and high <= f[-1]):
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside {f[0]:g} to {f[-1]:g} Hz")
    if not carrier > 0:
        raise ValueError(f"carrier {carrier!r} must be positive")

    # Integrate on a log grid, interpolating the PSD in log-log
    grid = np.geomspace(low, high, JITTER_POINTS)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(phase_psd, floor))))
    return math.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * carrier)


def jitter_grid():
    return np.geomspace(JITTER_BAND[0] / 2, JITTER_BAND[1] * 2, JITTER_POINTS)


def phase_noise_dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


# Loop figures

def loop_figures(model, delay=0.0):
    """Bandwidth in Hz and phase margin in degrees, the margin less the phase of delay at crossover.

    delay is the divider's delay plus half a reference period for the
    detector's sample and hold.
    """
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay {delay!r} must be finite and not negative")
    crossover = loop.crossover_hz(model)
    margin = loop.phase_margin_deg(model) - 360 * crossover * delay
    return loop.bandwidth_hz(model), margin


def sampling_delay(divider_delay, fref=FREF):
    return divider_delay + 0.5 / fref


# Bandwidth trim

@dataclass(frozen=True)
class Trim:
    """The logic's bandwidth trim: counts of div at ratio 16 over `window` reference cycles."""

    target: int
    window: int = 1536
    ratio: int = 16
    offset: int = 12
    codes: int = 16

    def count(self, fvco, fref=FREF):
        if not (math.isfinite(fvco) and fvco > 0):
            raise ValueError(f"oscillator frequency {fvco!r} must be positive")
        return math.floor(fvco / self.ratio * self.window / fref)

    def delta(self, f_low, f_high, fref=FREF):
        return self.count(f_high, fref) - self.count(f_low, fref)

    def code(self, f_low, f_high, fref=FREF):
        """Code from the counts at vlo and vhi, and whether it was clamped.

        A difference of zero or less is a calibration failure, never a division.
        """
        delta = self.delta(f_low, f_high, fref)
        if delta <= 0:
            raise ValueError(f"count difference {delta} is not positive: calibration fails")
        raw = round(self.target / delta) - self.offset
        code = min(max(raw, 0), self.codes - 1)
        return code, code != raw


# Fractional spur and folded noise

def pump_charge(errors, icp, mismatch, reset):
    """Net charge into vcp each cycle for phase errors t_div - t_ref.

    The up current is icp (1 + mismatch / 2) and the down current
    icp (1 - mismatch / 2). Both run for the detector's reset time, and the
    early one runs for the error as well.
    """
    errors = np.asarray(errors, dtype=float)
    up = icp * (1 + mismatch / 2)
    down = icp * (1 - mismatch / 2)
    return up * (reset + np.maximum(errors, 0)) - down * (reset + np.maximum(-errors, 0))


def lock_offset(phase, icp, mismatch, reset):
    """Static phase error that brings the mean pump charge to zero."""
    span = np.max(np.abs(phase)) + abs(mismatch) * reset + reset + 1e-9

    def mean_charge(offset):
        return float(np.mean(pump_charge(phase + offset, icp, mismatch, reset)))

    return optimize.brentq(mean_charge, -span, span, xtol=1e-18)


def modulator_phase(k, f, count, fvco):
    """Divider edge lag behind the mean in s, t_div - t_ref from the MASH sequence alone."""
    ratios = mash.ratio_array(k, f, count + SETTLE_CYCLES)[SETTLE_CYCLES:].astype(float)
    cycles = np.cumsum(ratios - (k + f / mash.MODULUS))
    return (cycles - np.mean(cycles)) / fvco


def charge_error(k, f, fvco, icp, mismatch, reset, count=SEQUENCE_LENGTH):
    """Detector-referred time error each cycle, and its nonlinear part.

    The total is the pump charge over icp, about the lock offset, so it
    holds the MASH phase itself. The nonlinear part is what pump mismatch
    adds to it.
    """
    phase = modulator_phase(k, f, count, fvco)
    offset = lock_offset(phase, icp, mismatch, reset)
    total = pump_charge(phase + offset, icp, mismatch, reset) / icp
    nonlinear = total - (phase + offset)
    return total - np.mean(total), nonlinear - np.mean(nonlinear)


def folded_psd(nonlinear, f, fref=FREF):
    """One-sided PSD (s²/Hz) of the nonlinear time error, at frequencies f."""
    f = _grid(f)
    frequency, density = signal.welch(nonlinear, fs=fref, window="hann", nperseg=NOISE_SEGMENT,
                                      detrend=False, return_onesided=True, scaling="density")
    return np.interp(f, frequency[1:], density[1:])


def spur_levels(model, errors, fref=FREF):
    """Fabric-clock spurs in dBc from a detector-referred time error sequence.

    Each bin of a Hann-windowed spectrum is read as a tone of peak amplitude
    A seconds, which moves the oscillator phase by 2 pi fvco A |G / (1 + G)|
    and the fabric clock by half that. Returns (frequencies, levels).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise ValueError("the error sequence must be a finite array of 64 values or more")
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft(errors * window)
    frequency = np.fft.rfftfreq(errors.size, 1 / fref)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    keep = slice(LOWEST_SPUR_BINS, None)
    frequency, amplitude = frequency[keep], amplitude[keep]
    peak = 2 * np.pi * model.n * fref * amplitude * np.abs(low_pass(model, frequency)) / OUTPUT_DIVIDE
    floor = np.finfo(float).tiny
    return frequency, 20 * np.log10(np.maximum(peak / 2, floor))


def worst_spur(model, errors, fref=FREF):
    frequency, levels = spur_levels(model, errors, fref)
    index = int(np.argmax(levels))
    return float(frequency[index]), float(levels[index])
