"""Sampled loop model."""

import bisect
import copy
import heapq
import itertools
import math
import numbers
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np
from scipy import optimize

from makfrac import mash

BANDS = 16
CODES = 16
TRIM_OFFSET = 12
BASE_RATIO = 16

# Gauss-Legendre nodes for the tuning curve's curvature term
GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(3)

# Eigenvalues this far below the largest are free integrators
ZERO_EIGENVALUE = 1e-9

# Newton iterations on a phase crossing before falling back to bisection
NEWTON_STEPS = 8
TIME_TOLERANCE = 1e-18


# Crossings are looked for this far past the end of a step, so that a run
# stopped at a crossing that a look-ahead found still takes it.
SLACK = 1e-15

TEE_TYPE = type(itertools.tee(())[0])


class PlantError(RuntimeError):
    pass


def _check_number(name, value, minimum=None, allow_zero=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if minimum is not None and (value < minimum or (value == minimum and not allow_zero)):
        bound = "at least" if allow_zero else "above"
        raise ValueError(f"{name} must be {bound} {minimum:g}, not {value!r}")


def _check_offsets(offsets):
    """Wake offset terms as a tuple of (fraction, time constant) pairs, math.inf for one that stays."""
    if not isinstance(offsets, (tuple, list, np.ndarray)) \
            or (isinstance(offsets, np.ndarray) and offsets.ndim not in (1, 2)):
        raise ValueError(f"offsets must be a sequence of (fraction, time constant) pairs, not {offsets!r}")
    terms = []
    for k, term in enumerate(offsets):
        if not isinstance(term, (tuple, list, np.ndarray)) or len(term) != 2:
            raise ValueError(f"offset term {k} must be a (fraction, time constant) pair, not {term!r}")
        fraction, time = term
        _check_number(f"offset term {k} fraction", fraction)
        if abs(fraction) >= 1:
            raise ValueError(f"offset term {k} fraction {fraction!r} is a fraction, not ppm")
        if time != math.inf:
            _check_number(f"offset term {k} time constant", time, 0.0)
        terms.append((float(fraction), float(time)))
    return tuple(terms)


def _decay_integral(tau, time):
    """Integral of exp(-s / time) over s from 0 to tau."""
    return tau if time == math.inf else -time * math.expm1(-tau / time)


def linear_bands(f_vmid, band_step, kvco, vmid):
    """A bank whose band k runs at f_vmid + k band_step at vmid with slope kvco.

    Coefficients are for np.polyval in volts, highest power first.
    """
    return tuple((float(kvco), float(f_vmid + k * band_step - kvco * vmid)) for k in range(BANDS))


def shifted_fit(coefficients, v_lock, f_target):
    """Polynomial in v from a fit of f - f_target in powers of v - v_lock, as makfrac.lock fits one band."""
    curve = np.polynomial.Polynomial(np.asarray(coefficients, dtype=float)[::-1])
    in_v = curve(np.polynomial.Polynomial([-v_lock, 1.0])).coef.copy()
    in_v[0] += f_target
    return tuple(float(value) for value in in_v[::-1])


# Nominal bank: 0.6 of a band step of overlap over 0.35 to 0.8 V at 125 MHz/V
NOMINAL_BANDS = linear_bands(2.975e9, 35.2e6, 125e6, 0.575)


@dataclass(frozen=True)
class Params:
    """Values of the sampled model in SI units (seconds, volts, amperes, ohms, farads, hertz).

    bands holds one polynomial a band, f(v) in Hz with np.polyval coefficients
    in volts, valid from fit_low to fit_high and extended along its end slopes
    outside, or None for a band that was not characterised and must not be
    used. tuning_node is "varactor" (the frequency follows the varactor node
    behind r_input and c_input) or "vctrl". c_input = 0 leaves out the
    oscillator's input network, so that c3 alone loads vctrl.
    """

    # Reference and divider
    t_ref: float = 8e-9
    div_delay: float = 1.065e-9
    fall_cycles: int = 8

    # Detector and pump
    reset_pulse: float = 213e-12
    iunit: float = 3.2e-6
    mismatch: float = 0.0
    leak: float = -1e-9

    # Filter and the oscillator's input
    c1: float = 2.7e-12
    r2: float = 14.3e3
    c2: float = 110e-12
    r3: float = 8e3
    c3: float = 0.05e-12
    r_input: float = 5e3
    c_input: float = 5.1e-12

    # Preset
    vlo: float = 0.40
    vmid: float = 0.575
    vhi: float = 0.75
    r_buffer: float = 300.0
    r_tie: float = 400.0

    # Window comparators
    vwin_hysteresis: float = 10e-3

    # Pump output range
    vcp_low: float = 0.15
    vcp_high: float = 1.05

    # Oscillator
    bands: tuple = NOMINAL_BANDS
    fit_low: float = 0.35
    fit_high: float = 0.8
    tuning_node: str = "varactor"
    osc_start: float = 50e-9
    start_error: float = 600e-6
    start_settle: float = 25e-9
    tail_tau: float = 1.6e-6
    tail_tau_fast: float = 0.15e-6
    tail_ready: float = 0.99

    def __post_init__(self):
        for name in ("t_ref", "div_delay", "reset_pulse", "iunit", "c1", "r2", "c2", "r3", "c3",
                     "vlo", "vmid", "vhi", "r_buffer", "r_tie", "vwin_hysteresis",
                     "osc_start", "start_settle", "tail_tau", "tail_tau_fast"):
            _check_number(name, getattr(self, name), 0.0)
        for name in ("r_input", "c_input"):
            _check_number(name, getattr(self, name), 0.0, allow_zero=True)
        for name in ("mismatch", "leak", "start_error", "fit_low", "fit_high"):
            _check_number(name, getattr(self, name))
        _check_number("tail_ready", self.tail_ready, 0.0)
        if self.tail_ready >= 1:
            raise ValueError(f"tail_ready must be below 1, not {self.tail_ready!r}")
        if isinstance(self.fall_cycles, bool) or not isinstance(self.fall_cycles, int) \
                or not 1 <= self.fall_cycles < BASE_RATIO:
            raise ValueError(f"fall_cycles must be a cycle count "
                             f"from 1 to {BASE_RATIO - 1}, not {self.fall_cycles!r}")
        if abs(self.mismatch) >= 1:
            raise ValueError(f"pump mismatch {self.mismatch!r} is a fraction, not a percentage")
        _check_number("vcp_low", self.vcp_low, 0.0, allow_zero=True)
        _check_number("vcp_high", self.vcp_high, 0.0)
        if not self.vcp_low < self.vlo < self.vmid < self.vhi < self.vcp_high:
            raise ValueError(f"levels must rise vcp_low < vlo < vmid < vhi < vcp_high, not "
                             f"{self.vcp_low!r}, {self.vlo!r}, {self.vmid!r}, {self.vhi!r}, "
                             f"{self.vcp_high!r}")
        if (self.c_input > 0) != (self.r_input > 0):
            raise ValueError("r_input and c_input must both be zero or both be positive")
        if self.tuning_node not in ("varactor", "vctrl"):
            raise ValueError(f"tuning_node must be 'varactor' or 'vctrl', not {self.tuning_node!r}")
        if self.tuning_node == "varactor" and self.c_input == 0:
            raise ValueError("tuning_node 'varactor' needs the oscillator's input network")
        if not self.fit_low < self.fit_high:
            raise ValueError(f"fit range {self.fit_low!r} to {self.fit_high!r} V is empty")

        # Check the bank
        if not isinstance(self.bands, (tuple, list)) or len(self.bands) != BANDS:
            raise ValueError(f"bands must hold {BANDS} polynomials")
        bank = []
        grid = np.linspace(self.fit_low, self.fit_high, 41)
        for band, coefficients in enumerate(self.bands):
            if coefficients is None:
                bank.append(None)
                continue
            try:
                polynomial = np.array(coefficients, dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"band {band} fit {coefficients!r} is not a list of numbers") from None
            if polynomial.ndim != 1 or polynomial.size < 2 or not np.all(np.isfinite(polynomial)):
                raise ValueError(f"band {band} fit must be finite coefficients of degree 1 or more")
            frequency = np.polyval(polynomial, grid)
            if np.any(frequency <= 0) or np.any(np.polyval(np.polyder(polynomial), grid) <= 0):
                raise ValueError(f"band {band} fit does not rise with v from {self.fit_low:g} "
                                 f"to {self.fit_high:g} V")
            bank.append(tuple(float(value) for value in polynomial))
        if all(polynomial is None for polynomial in bank):
            raise ValueError("bands holds no characterised band")
        object.__setattr__(self, "bands", tuple(bank))
        object.__setattr__(self, "_curves", tuple(
            None if polynomial is None else (np.array(polynomial), np.polyder(np.array(polynomial)))
            for polynomial in bank))

    @classmethod
    def from_mapping(cls, values):
        """Params from a mapping that must name every field."""
        names = [item.name for item in fields(cls)]
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ValueError(f"unknown sampled-model parameter(s) {', '.join(unknown)}")
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"sampled-model parameter(s) {', '.join(missing)} missing")
        return cls(**values)

    @classmethod
    def from_loop(cls, loop, trim, **changes):
        """Params with the filter, Icp and Kvco of a makfrac.loop Loop.

        The pump unit is icp / (12 + trim), and the bank is linear with slope
        kvco, its band 8 locking at vmid for the loop's n. The frequency follows
        vctrl, as in the linear model. A Loop without the oscillator's input
        network (r_input and c_input, or c_input = 0) leaves c3 alone on vctrl.
        """
        CONTROLS["trim"]("trim", trim)
        values = {name: getattr(loop, name) for name in ("c1", "r2", "c2", "r3", "c3")}
        values["c_input"] = getattr(loop, "c_input", 0.0)
        values["r_input"] = getattr(loop, "r_input", 0.0) if values["c_input"] > 0 else 0.0
        values["tuning_node"] = "vctrl"
        values["iunit"] = loop.icp / (TRIM_OFFSET + trim)
        vmid = changes.get("vmid", cls.vmid)
        t_ref = changes.get("t_ref", cls.t_ref)
        step = changes.get("band_step", 35.2e6)
        f_lock = loop.n / t_ref
        values["bands"] = linear_bands(f_lock - 8 * step, step, loop.kvco, vmid)
        changes.pop("band_step", None)
        return cls(**(values | changes))

    def frequency(self, band, v):
        """Oscillator frequency in band at tuning voltage v, and its slope."""
        if self.bands[band] is None:
            raise PlantError(f"band {band} was not characterised")
        edge = min(max(v, self.fit_low), self.fit_high)
        value = slope = 0.0
        for coefficient in self.bands[band]:
            slope = slope * edge + value
            value = value * edge + coefficient
        return value + slope * (v - edge), slope

    def frequencies(self, band, v):
        """Frequency in band over an array of tuning voltages."""
        if self._curves[band] is None:
            raise PlantError(f"band {band} was not characterised")
        polynomial, derivative = self._curves[band]
        v = np.asarray(v, dtype=float)
        edge = np.clip(v, self.fit_low, self.fit_high)
        return np.polyval(polynomial, edge) + np.polyval(derivative, edge) * (v - edge)

    def curved(self, band):
        return self.bands[band] is not None and len(self.bands[band]) > 2

    def lock_voltage(self, band, f_target):
        """Tuning voltage at which band runs at f_target, or None outside the fit range."""
        if self.bands[band] is None:
            return None
        low, _ = self.frequency(band, self.fit_low)
        high, _ = self.frequency(band, self.fit_high)
        if not low <= f_target <= high:
            return None
        return optimize.brentq(lambda v: self.frequency(band, v)[0] - f_target,
                               self.fit_low, self.fit_high, xtol=1e-12)

    def icp(self, trim):
        return self.iunit * (TRIM_OFFSET + trim)


# Controls

def _flag(name, value):
    if value not in (0, 1) or not isinstance(value, (bool, numbers.Integral)):
        raise ValueError(f"control {name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < CODES:
        raise ValueError(f"control {name} must be an integer from 0 to {CODES - 1}, not {value!r}")
    return int(value)


CONTROLS = {
    "osc_en": _flag, "osc_fast": _flag, "pump_en": _flag, "pre_en": _flag,
    "sel_lo": _flag, "sel_hi": _flag, "c2_on": _flag, "div_rst": _flag, "pfd_rst": _flag,
    "band": _code, "trim": _code, "p": _code,
}

STANDBY = dict(osc_en=0, osc_fast=0, pump_en=0, pre_en=0, sel_lo=0, sel_hi=0, c2_on=1,
               div_rst=1, pfd_rst=1, band=8, trim=7, p=0)


class Event(NamedTuple):
    time: float
    name: str
    value: int


# Filter network

class _Modes:
    """Mode rates with the integrals of exp(rate s) over [0, tau] and of that again."""

    def __init__(self, rates):
        self.rates = rates
        self.zero = (rates == 0).astype(float)
        self.inverse = np.divide(1.0, rates, out=np.zeros_like(rates), where=rates != 0)

    def decay(self, tau):
        return np.exp(self.rates * tau)

    def phi1(self, tau):
        return np.expm1(self.rates * tau) * self.inverse + self.zero * tau

    def phi2(self, tau):
        # The cancellation in expm1(x) - x costs at most 1e-16 / rate^2, far
        # below a femtosecond of phase for the slowest mode of the filter.
        x = self.rates * tau
        return (np.expm1(x) - x) * self.inverse ** 2 + self.zero * (0.5 * tau * tau)


@dataclass
class Network:
    """Node equations C dv/dt = -G v + u of one switch setting, in modal form."""

    nodes: tuple
    scale: np.ndarray
    modes: np.ndarray
    rates: _Modes

    @classmethod
    def build(cls, params, c2_on, preset):
        nodes = ["vcp", "vc2", "vctrl"]
        capacitance = [params.c1, params.c2, params.c3]
        if params.c_input > 0:
            nodes.append("vvar")
            capacitance.append(params.c_input)
        index = {name: k for k, name in enumerate(nodes)}
        capacitance = np.array(capacitance)
        conductance = np.zeros((len(nodes), len(nodes)))

        def branch(a, b, resistance):
            g = 1 / resistance
            i, j = index[a], index[b]
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g

        branch("vcp", "vctrl", params.r3)
        if params.c_input > 0:
            branch("vctrl", "vvar", params.r_input)
        if c2_on:
            branch("vcp", "vc2", params.r2)
            if preset:
                branch("vcp", "vc2", params.r_tie)
        if preset:
            conductance[0, 0] += 1 / params.r_buffer

        # Symmetrise with C^-1/2 so that the modes are real
        scale = 1 / np.sqrt(capacitance)
        rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        rates[np.abs(rates) < ZERO_EIGENVALUE * np.max(np.abs(rates))] = 0.0
        return cls(tuple(nodes), scale, modes, _Modes(-rates))

    def to_modes(self, v):
        return self.modes.T @ (v / self.scale)

    def node_rows(self):
        return self.scale[:, None] * self.modes


# Plant

class _Interval:
    """Closed-form solution from t0 with constant inputs.

    Each voltage is a sum over the network's modes, a exp(rate tau) plus
    b phi1(rate, tau), and the phase integrates the tuning curve along it.
    """

    def __init__(self, plant, network, inputs, tune_row, vctrl_row, vcp_row):
        params = plant.params
        z0 = network.to_modes(plant.v)
        drive = network.modes.T @ (inputs * network.scale)
        self.t0 = plant.t
        self.rates = network.rates
        self.tune = (tune_row * z0, tune_row * drive)
        self.vctrl_parts = (vctrl_row * z0, vctrl_row * drive)
        self.vcp_parts = (vcp_row * z0, vcp_row * drive)
        self.z0, self.drive = z0, drive
        self.phase0 = plant.phase
        self.running = plant.running
        self.terms = tuple(term for term in ((plant.start_term, params.start_settle), *plant.offset_terms)
                           if term[0])
        self.params = params
        self.band = plant.controls["band"]
        self.curved = params.curved(self.band)
        self.v0 = float(np.sum(self.tune[0]))
        self.f0, self.slope = params.frequency(self.band, self.v0)

    def modes_at(self, tau):
        return self.rates.decay(tau) * self.z0 + self.rates.phi1(tau) * self.drive

    def _value(self, parts, tau):
        return float(parts[0] @ self.rates.decay(tau) + parts[1] @ self.rates.phi1(tau))

    def tuning(self, tau):
        return self._value(self.tune, tau)

    def vctrl(self, tau):
        return self._value(self.vctrl_parts, tau)

    def vcp(self, tau):
        return self._value(self.vcp_parts, tau)

    def frequency(self, tau):
        offset = sum(amplitude * math.exp(-tau / time) for amplitude, time in self.terms)
        return self.params.frequency(self.band, self.tuning(tau))[0] + offset

    def phase(self, tau):
        if not self.running or tau == 0:
            return self.phase0
        integral = float(self.tune[0] @ self.rates.phi1(tau) + self.tune[1] @ self.rates.phi2(tau))
        total = self.phase0 + (self.f0 - self.slope * self.v0) * tau + self.slope * integral
        for amplitude, time in self.terms:
            total += amplitude * _decay_integral(tau, time)

        # Add the curvature of the tuning curve
        if self.curved:
            points = (0.5 * tau * (1 + GAUSS_X))[:, None]
            v = self.rates.decay(points) @ self.tune[0] + self.rates.phi1(points) @ self.tune[1]
            excess = self.params.frequencies(self.band, v) - self.f0 - self.slope * (v - self.v0)
            total += 0.5 * tau * float(GAUSS_W @ excess)
        return total

    def crossing(self, target, tau_max):
        """Time after t0 at which the phase reaches target, known to lie in (0, tau_max]."""
        tau = min(max((target - self.phase0) / max(self.f0, 1.0), 0.0), tau_max)
        low, high = 0.0, tau_max
        for _ in range(NEWTON_STEPS):
            error = self.phase(tau) - target
            if error > 0:
                high = min(high, tau)
            else:
                low = max(low, tau)
            step = error / self.frequency(tau)
            tau -= step
            if not low <= tau <= high:
                break
            if abs(step) < TIME_TOLERANCE:
                return tau
        return optimize.brentq(lambda s: self.phase(s) - target, low, high, xtol=TIME_TOLERANCE,
                               rtol=4 * np.finfo(float).eps)


class Plant:
    """Analog side of the loop, run event by event for the logic.

    Times are in seconds and voltages in volts. At time 0 every filter node is
    at v_start (vmid unless given, 0 for a discharged filter), the oscillator
    is stopped and its tail filter discharged unless running or tail_charged
    say otherwise, and the first reference edge comes at first_ref (one
    period unless given). Keyword controls give the starting value of each
    control, the others starting as in standby (STANDBY). offsets holds
    (fraction, time constant) pairs that add to the start_error term at each
    start of the oscillator. Each adds fraction f0 exp(-t / time constant) to
    the frequency, f0 being the frequency and t the time since the start, and
    a time constant of math.inf gives an offset that stays. Controls, set
    with set():

    ========  ====================================================================
    osc_en    1 runs the oscillator. It starts osc_start after the tail filter
              is charged (tail_ready), with a start_error frequency offset that
              decays with start_settle and the offsets terms. 0 stops it at
              once, clearing both, and the divider gets no more cycles. The
              tail filter charges from time 0 and stays charged
    osc_fast  1 bypasses the tail filter's resistor (time constant tail_tau_fast
              instead of tail_tau)
    pump_en   1 lets up and dn steer Icp = iunit (12 + trim) into vcp, up at
              1 + mismatch / 2 and dn at 1 - mismatch / 2 of it. 0 blocks both,
              and leak then flows into vctrl
    pre_en    1 drives vpre onto vcp through r_buffer and ties vz to vcp
              through r_tie
    sel_lo    with sel_hi, picks vpre: vlo, vhi, or vmid when both are 0
    sel_hi    (both 1 is an error)
    c2_on     1 closes the switch in series with C2. 0 opens it, and C2 holds
              its voltage exactly
    band      bank code 0 to 15, acting at once
    trim      pump trim 0 to 15
    div_rst   1 stops the divider with its output low. On release it counts
              from the oscillator's next rising edge, and its first rising edge
              comes after one modulus of cycles, or after restart_cycles
              cycles when that is given (the divider's own latency)
    pfd_rst   1 holds up and dn low and the detector ignores its edges
    p         modulus code. The period that starts at a divider rising edge
              counts 16 + p oscillator cycles, p taken at that period's
              falling divider edge (fall_cycles cycles after the rise)
    ========  ====================================================================

    advance_to(t) returns the events up to and including t in time order, as
    Event(time, name, value) with name one of:

    ========  ====================================================================
    ref       reference clock, 1 at each edge k t_ref after first_ref, 0 half a
              period later
    div       divider output at the detector, 1 div_delay after the oscillator
              cycle that ends a period, 0 fall_cycles cycles later
    up, dn    detector outputs. up rises on ref and dn on div, and both fall
              reset_pulse after the later of the two has risen
    below     1 when vctrl falls through vlo, 0 when it rises through vlo plus
              the hysteresis
    above     1 when vctrl rises through vhi, 0 when it falls through vhi less
              the hysteresis
    ========  ====================================================================

    A control takes effect at the time of the last advance_to. next_event_time()
    gives the time of the next event if no control changes before it. Pass
    that float back to advance_to unchanged, and round it only for the
    simulator's own timer, or an event a fraction of the simulator's step
    away stays in the future. moduli, when given, is an iterator of division
    ratios (16 to 31) that overrides p. record holds one row at each rising
    reference edge: time, oscillator phase in cycles, vcp, vctrl, tuning
    voltage, band and 1 while running.
    """

    def __init__(self, params, *, v_start=None, first_ref=None, running=False, tail_charged=False,
                 moduli=None, offsets=(), restart_cycles=None, **controls):
        if not isinstance(params, Params):
            raise TypeError(f"params must be a Params, not {type(params).__name__}")
        if restart_cycles is not None and (isinstance(restart_cycles, bool)
                                           or not isinstance(restart_cycles, numbers.Integral)
                                           or not 1 <= restart_cycles <= BASE_RATIO):
            raise ValueError(f"restart_cycles must be a whole number of cycles from 1 to {BASE_RATIO}, "
                             f"not {restart_cycles!r}")
        self.params = params
        self.restart_cycles = restart_cycles
        self.t = 0.0
        self.controls = dict(STANDBY)
        self._check_controls(controls)
        self.controls.update(controls)
        if self.controls["sel_lo"] and self.controls["sel_hi"]:
            raise ValueError("sel_lo and sel_hi are both 1")
        self.moduli = moduli

        # Filter and oscillator state
        v_start = params.vmid if v_start is None else v_start
        _check_number("v_start", v_start)
        self.nodes = Network.build(params, 1, 0).nodes
        self.v = np.full(len(self.nodes), float(v_start))
        self.phase = 0.0
        self.start_term = 0.0
        self.offsets = _check_offsets(offsets)
        self.offset_terms = ()
        self.running = bool(running) and bool(self.controls["osc_en"])
        self.tail = 1.0 if tail_charged else 0.0
        self._tail_time = 0.0
        self._networks = {}

        # Divider and detector state
        self.rise_target = None
        self.fall_target = None
        self.period_start = None
        self.up = self.dn = 0
        self.clipped = set()
        self.reset_at = None
        self.below = int(self.vctrl < params.vlo)
        self.above = int(self.vctrl > params.vhi)

        # Scheduled actions
        self._queue = []
        self._serial = 0
        self._osc_token = 0
        first_ref = params.t_ref if first_ref is None else first_ref
        _check_number("first_ref", first_ref, 0.0, allow_zero=True)
        self.first_ref = first_ref
        self._schedule(first_ref, "ref", 1)
        if not self.controls["div_rst"]:
            self._restart_divider()
        if self.controls["osc_en"] and not self.running:
            self._arm_oscillator()

        # Keep a row at each reference edge
        self.record = []
        self.events = []

    # Public interface

    @property
    def vctrl(self):
        return float(self.v[self.nodes.index("vctrl")])

    def voltage(self, node):
        return float(self.v[self.nodes.index(node)])

    def set(self, **controls):
        self._check_controls(controls)
        old = dict(self.controls)
        if (old | controls)["sel_lo"] and (old | controls)["sel_hi"]:
            raise ValueError("sel_lo and sel_hi are both 1")
        self._advance_tail(self.t)
        self.controls.update(controls)
        changed = {name for name in controls if controls[name] != old[name]}

        # Apply the edges of the controls
        if "osc_fast" in changed:
            self._arm_oscillator()
        if "osc_en" in changed:
            if self.controls["osc_en"]:
                self._arm_oscillator()
            else:
                self.running = False
                self.start_term = 0.0
                self.offset_terms = ()
                self._osc_token += 1
        if "div_rst" in changed:
            if self.controls["div_rst"]:
                self._stop_divider()
            else:
                self._restart_divider()
        if "pfd_rst" in changed and self.controls["pfd_rst"]:
            self._clear_detector(self.t)

    def advance_to(self, t_end):
        _check_number("t_end", t_end)
        if t_end < self.t:
            raise ValueError(f"time runs forward: {t_end!r} is before {self.t!r}")
        self.events = []
        while self.t < t_end or self._due(t_end):
            self._step(t_end)
        events, self.events = self.events, []
        return events

    def next_event_time(self):
        probe = self._clone()
        while not probe.events:
            probe._step(math.inf)
        return probe.events[0].time

    def _clone(self):
        """An independent copy for looking ahead, sharing the parameters and networks."""
        probe = copy.copy(self)
        probe.v = self.v.copy()
        probe.controls = dict(self.controls)
        probe.clipped = set(self.clipped)
        probe._queue = list(self._queue)
        probe.events = []
        probe.record = []
        if self.moduli is not None:
            if not isinstance(self.moduli, TEE_TYPE):
                self.moduli = itertools.tee(self.moduli, 1)[0]
            probe.moduli = copy.copy(self.moduli)
        return probe

    def shift_phase(self, cycles):
        """Move the oscillator's phase, which is arbitrary after a start, by cycles.

        The recorded phases move with it, so the shift leaves no frequency step.
        """
        self.phase += cycles
        self.record = [(row[0], row[1] + cycles, *row[2:]) for row in self.record]

    # Controls

    @staticmethod
    def _check_controls(controls):
        for name, value in controls.items():
            if name not in CONTROLS:
                raise ValueError(f"unknown control {name!r}")
            CONTROLS[name](name, value)

    # Oscillator start

    def _tail_tau(self):
        return self.params.tail_tau_fast if self.controls["osc_fast"] else self.params.tail_tau

    def _advance_tail(self, t):
        self.tail = 1 - (1 - self.tail) * math.exp(-(t - self._tail_time) / self._tail_tau())
        self._tail_time = t

    def _arm_oscillator(self):
        if not self.controls["osc_en"] or self.running:
            return
        self._osc_token += 1
        if self.tail >= self.params.tail_ready:
            ready = self.t
        else:
            ready = self.t + self._tail_tau() * math.log((1 - self.tail) / (1 - self.params.tail_ready))
        self._schedule(ready + self.params.osc_start, "osc_run", self._osc_token)

    # Scheduling

    def _schedule(self, t, kind, value):
        self._serial += 1
        heapq.heappush(self._queue, (t, self._serial, kind, value))

    def _due(self, t_end):
        return bool(self._queue) and self._queue[0][0] <= t_end and self._queue[0][0] <= self.t

    # Network and inputs

    def _network(self):
        key = (self.controls["c2_on"], self.controls["pre_en"])
        if key not in self._networks:
            self._networks[key] = Network.build(self.params, *key)
        return self._networks[key]

    def _inputs(self):
        params = self.params
        current = np.zeros(len(self.nodes))
        if self.controls["pump_en"]:
            icp = params.icp(self.controls["trim"])
            if self.up and "up" not in self.clipped:
                current[0] += icp * (1 + params.mismatch / 2)
            if self.dn and "dn" not in self.clipped:
                current[0] -= icp * (1 - params.mismatch / 2)
        else:
            current[2] += params.leak
        if self.controls["pre_en"]:
            vpre = params.vlo if self.controls["sel_lo"] else params.vhi if self.controls["sel_hi"] \
                else params.vmid
            current[0] += vpre / params.r_buffer
        return current

    def _interval(self):
        network = self._network()
        rows = network.node_rows()
        tuning = "vvar" if self.params.tuning_node == "varactor" else "vctrl"
        return _Interval(self, network, self._inputs(), rows[self.nodes.index(tuning)],
                         rows[self.nodes.index("vctrl")], rows[0])

    # Stepping

    def _step(self, t_end):
        """Advance to the next action or to t_end, whichever comes first."""
        if self._queue and self._queue[0][0] <= self.t:
            self._act(*heapq.heappop(self._queue))
            return
        limit = min(t_end, self._queue[0][0]) if self._queue else t_end
        if limit <= self.t:
            return
        interval = self._interval()
        tau = limit - self.t
        kind = None

        # Find a divider cycle before the limit
        target = self._next_phase_target()
        if self.running and target is not None and interval.phase(tau + SLACK) >= target[0]:
            tau = min(tau, interval.crossing(target[0], tau + SLACK))
            kind = target[1]

        # Find a window or rail crossing before that
        crossing = self._crossing(interval, tau)
        if crossing is not None:
            tau, kind = crossing

        self._move(interval, tau)
        if kind in ("rise", "fall"):
            self._divider_cycle(kind)
        elif kind in ("up", "dn"):
            self.clipped.add(kind)
        elif kind is not None:
            self._window_flip(kind)

    def _move(self, interval, tau):
        network = self._network()
        self.v = network.node_rows() @ interval.modes_at(tau)
        self.phase = interval.phase(tau)
        if self.start_term:
            self.start_term *= math.exp(-tau / self.params.start_settle)
        if self.offset_terms:
            self.offset_terms = tuple((amplitude * math.exp(-tau / time), time)
                                      for amplitude, time in self.offset_terms)
        self.t = interval.t0 + tau

    def _crossing(self, interval, tau):
        """First window flag change or pump output reaching its rail within tau."""
        params = self.params
        levels = [("below", interval.vctrl, params.vlo + (params.vwin_hysteresis if self.below else 0.0)),
                  ("above", interval.vctrl, params.vhi - (params.vwin_hysteresis if self.above else 0.0))]
        if self.controls["pump_en"]:
            if self.up and "up" not in self.clipped:
                levels.append(("up", interval.vcp, params.vcp_high))
            if self.dn and "dn" not in self.clipped:
                levels.append(("dn", interval.vcp, params.vcp_low))
        found = None
        for name, voltage, level in levels:
            if (voltage(0.0) - level) * (voltage(tau + SLACK) - level) < 0:
                when = optimize.brentq(lambda s: voltage(s) - level, 0.0, tau + SLACK, xtol=TIME_TOLERANCE)
                if found is None or when < found[0]:
                    found = (min(when, tau), name)
        return found

    def _window_flip(self, name):
        value = 1 - getattr(self, name)
        setattr(self, name, value)
        self._emit(name, value)

    def _emit(self, name, value):
        self.events.append(Event(self.t, name, value))

    # Actions at scheduled times

    def _act(self, t, _serial, kind, value):
        self.t = max(self.t, t)
        if kind == "ref":
            self._emit("ref", value)
            if value:
                self.record.append(self._snapshot())
                self._detector_edge("up")
                # Count the edges from the first, so that no rounding accumulates
                k = round((t - self.first_ref) / self.params.t_ref)
                self._schedule(self.first_ref + (k + 0.5) * self.params.t_ref, "ref", 0)
                self._schedule(self.first_ref + (k + 1) * self.params.t_ref, "ref", 1)
        elif kind == "div":
            self._emit("div", value)
            if value:
                self._detector_edge("dn")
            elif self.moduli is None and self.period_start is not None and self.rise_target is None:
                self.rise_target = self.period_start + BASE_RATIO + self.controls["p"]
                if self.phase >= self.rise_target:
                    raise PlantError(f"modulus sampled at {t:.6g} s after the period had ended; "
                                     f"div_delay is too long for fall_cycles")
        elif kind == "reset" and self.reset_at == t:
            self._clear_detector(t)
        elif kind == "osc_run" and value == self._osc_token and self.controls["osc_en"]:
            self.running = True
            f0 = self.params.frequency(self.controls["band"], self._tuning_voltage())[0]
            self.start_term = self.params.start_error * f0
            self.offset_terms = tuple((fraction * f0, time) for fraction, time in self.offsets)

    def _snapshot(self):
        return (self.t, self.phase, self.voltage("vcp"), self.vctrl, self._tuning_voltage(),
                self.controls["band"], int(self.running))

    def _tuning_voltage(self):
        return float(self.v[self.nodes.index("vvar" if self.params.tuning_node == "varactor" else "vctrl")])

    # Detector

    def _detector_edge(self, output):
        if self.controls["pfd_rst"] or self.reset_at is not None:
            return
        if not getattr(self, output):
            setattr(self, output, 1)
            self._emit(output, 1)
            self.clipped.discard(output)
            # Start clipped when vcp already sits at the rail
            vcp = self.voltage("vcp")
            if vcp >= self.params.vcp_high if output == "up" else vcp <= self.params.vcp_low:
                self.clipped.add(output)
        if self.up and self.dn:
            self.reset_at = self.t + self.params.reset_pulse
            self._schedule(self.reset_at, "reset", None)

    def _clear_detector(self, t):
        self.reset_at = None
        for output in ("up", "dn"):
            if getattr(self, output):
                setattr(self, output, 0)
                self._emit(output, 0)

    # Divider

    def _next_phase_target(self):
        targets = [(value, kind) for value, kind in ((self.rise_target, "rise"), (self.fall_target, "fall"))
                   if value is not None]
        return min(targets) if targets else None

    def _next_modulus(self):
        if self.moduli is None:
            return None
        ratio = next(self.moduli, None)
        if ratio is None:
            raise PlantError("the sequence of division ratios ran out")
        if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) \
                or not BASE_RATIO <= ratio < BASE_RATIO + CODES:
            raise PlantError(f"division ratio {ratio!r} is outside {BASE_RATIO} to {BASE_RATIO + CODES - 1}")
        return int(ratio)

    def _restart_divider(self):
        self.period_start = math.floor(self.phase)
        if self.restart_cycles is not None:
            self.rise_target = self.period_start + self.restart_cycles
            self.fall_target = None
            return
        ratio = self._next_modulus()
        if ratio is None:
            ratio = BASE_RATIO + self.controls["p"]
        self.rise_target = self.period_start + ratio
        self.fall_target = None

    def _stop_divider(self):
        if self.fall_target is not None:
            self._schedule(self.t + self.params.div_delay, "div", 0)
        self.rise_target = self.fall_target = self.period_start = None

    def _divider_cycle(self, kind):
        delay = self.params.div_delay
        if kind == "fall":
            self.fall_target = None
            self._schedule(self.t + delay, "div", 0)
            return
        self.period_start = self.rise_target
        self.fall_target = self.rise_target + self.params.fall_cycles
        ratio = self._next_modulus()
        self.rise_target = None if ratio is None else self.period_start + ratio
        self._schedule(self.t + delay, "div", 1)

    # Start in lock

    @classmethod
    def in_lock(cls, params, *, band, trim, moduli, n, error=0.0, first_ref=None):
        """A running loop at the lock voltage for ratio n, its first divider edge error after first_ref.

        The filter sits at the lock voltage with no current flowing, and the
        divider's period ending at that edge has just been counted.
        """
        first_ref = params.t_ref if first_ref is None else first_ref
        _check_number("n", n, 0.0)
        _check_number("error", error)
        f_target = n / params.t_ref
        v_lock = params.lock_voltage(band, f_target)
        if v_lock is None:
            raise PlantError(f"band {band} does not reach {f_target / 1e9:.6f} GHz")
        plant = cls(params, v_start=v_lock, first_ref=first_ref, running=True, tail_charged=True,
                    moduli=moduli, osc_en=1, pump_en=1, c2_on=1, div_rst=1, pfd_rst=0,
                    band=band, trim=trim)
        v_tune = plant._tuning_voltage()
        crossing = first_ref + error - params.div_delay
        if crossing <= 0:
            raise PlantError(f"first divider cycle at {crossing:.6g} s, before time 0")

        # Place the oscillator so that a period ends at the crossing
        frequency = params.frequency(band, v_tune)[0]
        plant.rise_target = float(BASE_RATIO + CODES)
        plant.phase = plant.rise_target - frequency * crossing
        plant.period_start = plant.rise_target - BASE_RATIO
        plant.controls["div_rst"] = 0
        return plant


def _ratio_list(ratios, count):
    """Ratios as a list of at least count, from one ratio or a sequence."""
    if isinstance(ratios, numbers.Integral) and not isinstance(ratios, bool):
        return [int(ratios)] * count
    sequence = list(ratios)
    if len(sequence) < count:
        raise ValueError(f"{len(sequence)} ratios given, {count} needed")
    for ratio in sequence:
        if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) \
                or not BASE_RATIO <= ratio < BASE_RATIO + CODES:
            raise ValueError(f"division ratio {ratio!r} is outside {BASE_RATIO} to {BASE_RATIO + CODES - 1}")
    return sequence


def nearest_band(params, f_target, v_centre=None):
    """Band whose lock voltage for f_target lies nearest v_centre (vmid by default)."""
    v_centre = params.vmid if v_centre is None else v_centre
    locks = {band: params.lock_voltage(band, f_target) for band in range(BANDS)}
    usable = {band: v for band, v in locks.items() if v is not None}
    if not usable:
        raise PlantError(f"no band reaches {f_target / 1e9:.6f} GHz")
    return min(usable, key=lambda band: (abs(usable[band] - v_centre), band))


def quantisation_offset(ratios, n, f_target):
    """Mean lead of the divider edges over the reference for a ratio sequence, in seconds."""
    cycles = np.concatenate(([0.0], np.cumsum(ratios, dtype=float)))
    return float(np.mean(cycles - n * np.arange(cycles.size))) / f_target


def phase_step(params, step_s, periods, *, trim, ratios=25, n=None, band=None):
    """Phase error t_div - t_ref in seconds at each of periods reference edges.

    The loop starts in lock and the reference steps early by step_s just
    before its first edge, so the first error is step_s plus the modulator's
    quantisation error. ratios is one ratio or a sequence (from makfrac.mash)
    whose first entry is the period after that edge, and n the mean ratio
    (the sequence's mean by default). The quantisation error is made to
    average zero over the edges of the whole sequence, as the lock bench's
    divider source does, so that both runs see the same edges. trim has no
    default, because Icp is iunit (12 + trim) and a run's Icp must come back
    with its own code.
    """
    _check_number("step_s", step_s)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 2:
        raise ValueError(f"periods must be a count of two or more, not {periods!r}")
    sequence = _ratio_list(ratios, periods + 1)
    n = float(np.mean(sequence)) if n is None else n
    _check_number("n", n, 0.0)
    f_target = n / params.t_ref
    band = nearest_band(params, f_target) if band is None else band
    offset = quantisation_offset(sequence, n, f_target)

    # Run the locked loop
    plant = Plant.in_lock(params, band=band, trim=trim, moduli=iter(sequence), n=n,
                          error=step_s - offset)
    events = plant.advance_to(params.t_ref * (periods + 0.5))
    ref = [event.time for event in events if event.name == "ref" and event.value]
    div = [event.time for event in events if event.name == "div" and event.value]
    if len(ref) < periods or len(div) < periods:
        raise PlantError(f"{len(ref)} reference and {len(div)} divider edges for {periods} periods")
    return np.array(div[:periods]) - np.array(ref[:periods])


# Counts

def edge_time(plant, k):
    """Time of reference edge k of the plant, the first being edge 0."""
    return plant.first_ref + k * plant.params.t_ref


def next_edge(plant):
    """Index of the first reference edge after the plant's time."""
    return max(0, math.floor((plant.t - plant.first_ref) / plant.params.t_ref) + 1)


def count_window(plant, m):
    """Divider edges over m reference cycles, the divider restarted on the window's first edge.

    The divider is held in reset up to the next reference edge and released on
    it. Edges are counted after that edge and up to and including the edge m
    cycles later, and the divider is held in reset again at the end. Returns
    the count and the index of the window's last edge.
    """
    if isinstance(m, bool) or not isinstance(m, numbers.Integral) or m < 1:
        raise ValueError(f"window must be a count of reference cycles, not {m!r}")
    plant.set(div_rst=1)
    first = next_edge(plant)
    plant.advance_to(edge_time(plant, first))
    plant.set(div_rst=0)
    events = plant.advance_to(edge_time(plant, first + m))
    plant.set(div_rst=1)
    count = sum(1 for event in events if event.name == "div" and event.value)
    return count, first + m


# Settling to 10 ppm

SETTLE_PPM = 10.0
SETTLE_WINDOW = 32


def settle_time(record, f_target, *, window=SETTLE_WINDOW, ppm=SETTLE_PPM):
    """Time from which the oscillator stays within ppm of f_target, judged over windows.

    record holds rows (time, phase in cycles, ...) taken at successive
    reference edges. The frequency over each window of `window` reference
    periods is the phase it gains over its duration, and a window counts at
    its last edge, so the result is the last edge of the first window from
    which every later window is within ppm. A window over which the
    oscillator was stopped counts as outside. In lock the modulator's noise
    alone moves the frequency of a single reference period by up to 17 ppm,
    and that of 32 periods by under 2 ppm, so the window must span many
    periods on a fractional channel.
    """
    rows = np.asarray(record, dtype=float)
    if rows.ndim != 2 or rows.shape[0] <= window or rows.shape[1] < 2:
        raise ValueError(f"record of {rows.shape[0] if rows.ndim == 2 else 0} edges is too short "
                         f"for a window of {window}")
    if not np.all(np.isfinite(rows[:, :2])):
        raise ValueError("record holds NaN or infinite times or phases")
    _check_number("f_target", f_target, 0.0)
    times, phases = rows[:, 0], rows[:, 1]
    if np.any(np.diff(times) <= 0):
        raise ValueError("record times must increase")

    # Judge every window
    gained = phases[window:] - phases[:-window]
    error = np.abs(gained / ((times[window:] - times[:-window]) * f_target) - 1) * 1e6
    outside = np.flatnonzero(~(error <= ppm))
    if outside.size and outside[-1] == error.size - 1:
        raise PlantError(f"the oscillator is {error[-1]:.4g} ppm off at the end of the run")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first + window])


# Channels

class Channel(NamedTuple):
    """Frequency word: the oscillator runs at (k + f / 2^24) reference frequencies."""

    k: int
    f: int

    @property
    def n(self):
        return self.k + self.f / mash.MODULUS

    def frequency(self, params):
        return self.n / params.t_ref

    def ratios(self):
        """Endless division ratios from the modulator, started from a cleared state."""
        mash.check_word("K", self.k, 5)
        mash.check_word("F", self.f, mash.WIDTH)
        model = mash.Mash111(latency=0)
        while True:
            yield model.ratio(self.k, self.f)


# Channel of the lock bench, 3.2 GHz
CHANNEL = Channel(25, round(0.6 * mash.MODULUS))


# Calibration decisions

# Trim target: (12 + 7) counts of 33.6 at 125 MHz/V over 0.35 V
TRIM_TARGET = 638

PRESETS = ("vlo", "vmid", "vhi")


def nearest_preset(params, v):
    """Preset level nearest v, as a name, and the sel_lo and sel_hi controls that pick it."""
    levels = {"vlo": params.vlo, "vmid": params.vmid, "vhi": params.vhi}
    name = min(PRESETS, key=lambda level: abs(levels[level] - v))
    return name, dict(sel_lo=int(name == "vlo"), sel_hi=int(name == "vhi"))


def nearer_band(counts, goal):
    """Band whose count lies nearer goal, the lower band on a tie, from {band: count}."""
    if len(counts) != 2:
        raise ValueError(f"two neighbouring bands are compared, not {len(counts)}")
    return min(counts, key=lambda band: (abs(counts[band] - goal), band))


def trim_from_counts(delta, target=TRIM_TARGET):
    """Pump trim code round(target / delta) - 12, clamped to 0 to 15, and whether it was clamped."""
    if isinstance(delta, bool) or not isinstance(delta, numbers.Integral):
        raise ValueError(f"count difference must be an integer, not {delta!r}")
    if delta <= 0:
        raise PlantError(f"calibration fails: count difference {delta} is not positive")
    code = round(target / delta) - TRIM_OFFSET
    return min(max(code, 0), CODES - 1), not 0 <= code < CODES


# Wake from standby

WAKE_WAIT = 16
RELOCK_HORIZON = 12e-6

# Reference cycles from the divider's release to the detector's, which is a
# half cycle later still with the pump already on
RESTART_CYCLES = 3


def restart_divider(plant, edge, error):
    """Release the divider and detector on reference edge `edge` with a given restart error.

    The oscillator's phase after a start is arbitrary, so it is moved until
    the divider's first edge comes error after the next reference edge.
    """
    plant.advance_to(edge_time(plant, edge))
    plant.set(div_rst=0, pfd_rst=0)
    wanted = edge_time(plant, edge + 1) + error
    for _ in range(NEWTON_STEPS):
        probe = plant._clone()
        first = None
        while first is None:
            probe._step(math.inf)
            first = next((event.time for event in probe.events if event.name == "div" and event.value), None)
        if abs(first - wanted) < 1e-15:
            return
        plant.shift_phase((first - wanted) * plant._interval().frequency(0.0))
    raise PlantError(f"the divider's first edge did not come {error * 1e12:.1f} ps after the reference")


# Lock detector and the sequencer's relock wait in reference cycles
LOCK_DELAY = 1e-9
LOCK_CYCLES = 256
RELOCK_TIMEOUT = 1250


def lock_time(events, pump_on, *, delay=LOCK_DELAY):
    """Seconds from the pump's enable at pump_on to lock as the logic's lock detector declares it.

    events are a plant's events from the detector's release on, the detector
    having been held in reset before them, so that up and dn start low. up
    is sampled delay after each reference edge and dn delay after each
    divider edge, and a cycle is clean when neither sample is high. Both
    pulses carry the detector's reset pulse, so a cycle is clean when its
    edges are less than delay - reset_pulse apart. Each sample is taken into
    the reference domain on the next reference edge and passes two more
    flops, so a cycle is counted three reference edges after its own, and
    lock is declared on the edge that counts the 256th clean cycle in a row.
    The three counts ahead of the first cycle are clean, because the
    detector's samples are cleared in reset.

    The samples are taken as the logic takes them, with no pairing of edges.
    A divider edge that leads its reference edge by more than the delay has
    its dn sample taken on that reference edge, and the sample is held and
    taken again on the next, so the count restarts exactly as if the sample
    belonged to its own reference cycle. A sample at the very time of a
    change sees the level before it. Raises PlantError when no lock is
    declared by the end of the events.
    """
    _check_number("pump_on", pump_on)
    _check_number("delay", delay, 0.0)

    # Collect the pulse levels, clock edges and sampling times
    changes = {"up": ([], []), "dn": ([], [])}
    level = {"up": 0, "dn": 0}
    clocks, samples = [], []
    last = -math.inf
    for event in events:
        try:
            time, name, value = event
        except (TypeError, ValueError):
            raise ValueError(f"event {event!r} is not (time, name, value)") from None
        _check_number("event time", time)
        if time < last:
            raise ValueError(f"events must come in time order, not {time!r} after {last!r}")
        last = time
        if name in ("up", "dn"):
            if value not in (0, 1) or value == level[name]:
                raise ValueError(f"{name} goes to {value!r} at {time:.6g} s while at {level[name]}, "
                                 f"so the events do not start at the detector's release")
            level[name] = value
            changes[name][0].append(time)
            changes[name][1].append(value)
        elif name in ("ref", "div") and value:
            samples.append((time + delay, "up" if name == "ref" else "dn"))
            if name == "ref":
                clocks.append(time)
    if len(clocks) < 2:
        raise ValueError(f"{len(clocks)} reference edge(s) in the events, too few to count")
    if delay >= min(np.diff(clocks)):
        raise ValueError(f"delay {delay!r} s must be shorter than the reference period")
    samples.sort()

    def sampled(name, time):
        times, values = changes[name]
        index = bisect.bisect_left(times, time)
        return values[index - 1] if index else 0

    # Run the samples, synchronizer and count on each reference edge
    seen = {"up": 0, "dn": 0}
    first = second = 0
    clean = longest = 0
    index = 0
    for clock in clocks:
        while index < len(samples) and samples[index][0] < clock:
            when, name = samples[index]
            seen[name] = sampled(name, when)
            index += 1
        if second:
            clean = 0
        elif clean == LOCK_CYCLES - 1:
            if clock <= pump_on:
                raise ValueError(f"lock declared at {clock:.6g} s, before the pump's enable at {pump_on:.6g} s")
            return clock - pump_on
        else:
            clean += 1
            longest = max(longest, clean)
        first, second = seen["up"] | seen["dn"], first
    raise PlantError(f"the lock detector declared no lock in {len(clocks)} reference cycles, "
                     f"the longest clean run being {longest}")


@dataclass
class WakeRun:
    """One wake: seconds to 10 ppm from the wake, the plant, and its events from the detector's release."""

    settle: float
    plant: Plant
    events: list
    pump_on: float

    def lock_time(self, delay=LOCK_DELAY):
        """Seconds from the pump's enable to lock as the logic's lock detector declares it."""
        return lock_time(self.events, self.pump_on, delay=delay)


def run_wake(params, channel, droop_v, restart_error_s, *, trim, stepped=False, horizon=RELOCK_HORIZON,
             offsets=()):
    """Run one wake from standby and return it as a WakeRun.

    A plain wake starts with every filter node drooped by droop_v from the lock
    voltage, and the oscillator starts with the offsets terms (see Plant). A
    stepped wake arrives while a refresh has stepped the band by one toward
    the window centre and preset vctrl near the new band's lock point, with
    C2 open and holding the lock voltage. The wake then restores the band,
    closes C2 and releases the preset. Its oscillator is already running, so
    it takes no offsets. Both then wait WAKE_WAIT reference cycles and
    release the divider, and RESTART_CYCLES edges later enable the pump. The
    detector leaves reset half a cycle after that, so the first pumped
    comparison is the next reference edge against a divider edge the given
    restart error after it (positive for a late divider). The plant's divider
    is started on the pump's edge, as the chip's edges before that comparison
    reach no pump. The run
    goes on to horizon seconds and raises PlantError when the
    oscillator is not then within 10 ppm. Returns None for a stepped wake
    when no neighbouring band reaches the channel.
    """
    _check_number("droop_v", droop_v)
    _check_number("restart_error_s", restart_error_s)
    _check_number("horizon", horizon, 0.0)
    offsets = _check_offsets(offsets)
    if stepped and offsets:
        raise ValueError("a stepped wake starts no oscillator, so it takes no offsets")
    f_target = channel.frequency(params)
    band = nearest_band(params, f_target)
    v_lock = params.lock_voltage(band, f_target)
    common = dict(first_ref=params.t_ref, tail_charged=True, moduli=channel.ratios(),
                  band=band, trim=trim, div_rst=1, pfd_rst=1)

    if not stepped:
        plant = Plant(params, v_start=v_lock - droop_v, offsets=offsets, **common)
        plant.set(osc_en=1)
    else:
        # Refresh state: stepped band, vctrl preset, C2 holding the lock voltage
        other = band + 1 if v_lock > params.vmid else band - 1
        if not 0 <= other < BANDS or params.lock_voltage(other, f_target) is None:
            return None
        v_other = params.lock_voltage(other, f_target)
        level, select = nearest_preset(params, v_other)
        plant = Plant(params, v_start=getattr(params, level), running=True, **(common | dict(band=other)),
                      osc_en=1, pre_en=1, c2_on=0, **select)
        plant.v[plant.nodes.index("vc2")] = v_lock
        plant.set(band=band, c2_on=1, pre_en=0, sel_lo=0, sel_hi=0)
    pump_on = edge_time(plant, WAKE_WAIT + RESTART_CYCLES)
    if horizon <= pump_on:
        raise ValueError(f"horizon {horizon!r} s ends before the pump's enable at {pump_on:.6g} s")

    # Release the detector and enable the pump before the comparison
    # The plant's divider starts here, its first edge being the one compared,
    # and the chip's earlier edges reach no pump.
    restart_divider(plant, WAKE_WAIT + RESTART_CYCLES, restart_error_s)
    plant.set(pump_en=1)
    events = plant.advance_to(horizon)
    try:
        settle = settle_time(plant.record, f_target)
    except PlantError as error:
        kind = "stepped" if stepped else "plain"
        raise PlantError(f"{kind} wake with a {restart_error_s * 1e9:+.3g} ns restart error, "
                         f"run to {horizon * 1e6:g} us: {error}") from error
    return WakeRun(settle, plant, events, pump_on)


def wake(params, channel, droop_v, restart_error_s, *, trim, stepped=False, horizon=RELOCK_HORIZON,
         offsets=()):
    """Run one wake from standby and return (seconds to 10 ppm from the wake, plant).

    The wake is run as run_wake runs it, and None comes back for a stepped
    wake when no neighbouring band reaches the channel.
    """
    run = run_wake(params, channel, droop_v, restart_error_s, trim=trim, stepped=stepped, horizon=horizon,
                   offsets=offsets)
    return None if run is None else (run.settle, run.plant)


def relock_us(params, droop_v, restart_error_s, *, trim, channel=CHANNEL, horizon=RELOCK_HORIZON,
              both_signs=True, offsets=()):
    """Wake to within 10 ppm in microseconds, the worst of the plain and band-stepped wakes.

    Each wake is run as relock_cases runs it. 10 ppm is judged by
    settle_time: the oscillator's frequency averaged over every window of 32
    reference periods (0.256 us) from then to the end of a run of horizon
    seconds stays within 10 ppm of the channel, and the time is that of the
    first such window's last edge, counted from the wake.
    """
    return max(relock_cases(params, droop_v, restart_error_s, channel=channel, trim=trim, horizon=horizon,
                            both_signs=both_signs, offsets=offsets).values()) * 1e6


def relock_cases(params, droop_v, restart_error_s, *, trim, channel=CHANNEL, horizon=RELOCK_HORIZON,
                 both_signs=True, offsets=()):
    """Seconds to 10 ppm of each wake, keyed by (stepped, restart error), from relock_runs."""
    runs = relock_runs(params, droop_v, restart_error_s, channel=channel, trim=trim, horizon=horizon,
                       both_signs=both_signs, offsets=offsets)
    return {key: run.settle for key, run in runs.items()}


def relock_runs(params, droop_v, restart_error_s, *, trim, channel=CHANNEL, horizon=RELOCK_HORIZON,
                both_signs=True, offsets=()):
    """The plain and band-stepped wakes as WakeRun, keyed by (stepped, restart error).

    With both_signs, each wake is run with the restart error at
    +restart_error_s and -restart_error_s, for an error of unknown sign.
    Without it, each runs at restart_error_s alone, positive for a late
    divider. offsets go to the plain wakes only.
    """
    _check_number("restart_error_s", restart_error_s)
    if not isinstance(both_signs, bool):
        raise ValueError(f"both_signs must be True or False, not {both_signs!r}")
    offsets = _check_offsets(offsets)
    errors = (restart_error_s, -restart_error_s) if both_signs and restart_error_s else (restart_error_s,)
    runs = {}
    for stepped in (False, True):
        for error in errors:
            run = run_wake(params, channel, droop_v, error, stepped=stepped, trim=trim, horizon=horizon,
                           offsets=() if stepped else offsets)
            if run is not None:
                runs[stepped, error] = run
    return runs


# Cold start

START_WAIT = 3e-6
FAST_START = 1e-6
PRESET_WAIT = 1e-6
SEARCH_WINDOW = 256
# The logic bench's cold start at 3.2 GHz spent 1.784 us in the restart
# trial's sixteen restarts, each parking the modulator afresh
TRIAL_WAIT = 1.8e-6
CHOICE_WINDOW = 512
TRIM_WINDOW = 1536
ACQUISITION = 12e-6


@dataclass
class ColdStart:
    """Result of a cold start, with the reference-edge record for plots."""

    time: float
    band: int
    trim: int
    clamped: bool
    counts: dict
    preset: str
    steps: list
    record: np.ndarray


def cold_start(params, target=CHANNEL, *, trim_target=TRIM_TARGET, acquisition=ACQUISITION):
    """Enable to within 10 ppm (as relock_us judges it), with band search and trim.

    The filter starts discharged, the oscillator starts with its tail filter
    bypassed for FAST_START and the preset at vmid, and the search begins
    START_WAIT after enable. Counts run with p = 0 (ratio 16). Raises
    PlantError where calibration fails, as cal_fail would be set.
    """
    _check_number("trim_target", trim_target, 0.0)
    f_target = target.frequency(params)
    steps, counts = [], {}
    plant = Plant(params, v_start=0.0, first_ref=params.t_ref, osc_en=1, osc_fast=1, pre_en=1, c2_on=1,
                  div_rst=1, pfd_rst=1, band=8, trim=7, p=0)

    def goal(m):
        return target.n * m / BASE_RATIO

    # Start the bias and oscillator at vmid
    plant.advance_to(FAST_START)
    plant.set(osc_fast=0)
    plant.advance_to(START_WAIT)
    steps.append(("start", 0.0, plant.t))

    # Search four bits at vmid, then pick the nearer neighbour
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        plant.set(band=trial)
        count, _ = count_window(plant, SEARCH_WINDOW)
        counts[f"search_{trial}"] = count
        if count <= goal(SEARCH_WINDOW):
            band = trial
    pair = (band, band + 1) if band < BANDS - 1 else (band - 1, band)
    choice = {}
    for candidate in pair:
        plant.set(band=candidate)
        choice[candidate], _ = count_window(plant, CHOICE_WINDOW)
        counts[f"choice_{candidate}"] = choice[candidate]
    band = nearer_band(choice, goal(CHOICE_WINDOW))
    plant.set(band=band)
    steps.append(("search", steps[-1][2], plant.t))

    # Count at vlo and vhi, each after a preset
    window = {}
    for name, select in (("vlo", dict(sel_lo=1, sel_hi=0)), ("vhi", dict(sel_lo=0, sel_hi=1))):
        plant.set(**select)
        plant.advance_to(plant.t + PRESET_WAIT)
        window[name], _ = count_window(plant, TRIM_WINDOW)
        counts[f"trim_{name}"] = window[name]
    delta = window["vhi"] - window["vlo"]
    trim, clamped = trim_from_counts(delta, trim_target)
    if not window["vlo"] <= goal(TRIM_WINDOW) <= window["vhi"]:
        raise PlantError(f"calibration fails: target count {goal(TRIM_WINDOW):.1f} is outside "
                         f"{window['vlo']} to {window['vhi']} in band {band}")
    steps.append(("trim", steps[-1][2], plant.t))

    # Preset nearest the estimated lock point
    v_estimate = params.vlo + (goal(TRIM_WINDOW) - window["vlo"]) / delta * (params.vhi - params.vlo)
    preset, select = nearest_preset(params, v_estimate)
    plant.set(trim=trim, **select)
    plant.advance_to(plant.t + PRESET_WAIT)

    # Run the restart trial on the preset, with the pump off
    plant.advance_to(plant.t + TRIAL_WAIT)
    steps.append(("trial", steps[-1][2], plant.t))

    # Release the preset with the divider, then the pump and detector
    restart = next_edge(plant)
    plant.advance_to(edge_time(plant, restart))
    plant.set(pre_en=0, sel_lo=0, sel_hi=0)
    plant.advance_to(edge_time(plant, restart + RESTART_CYCLES))
    plant.moduli = target.ratios()
    plant.set(div_rst=0, pfd_rst=0, pump_en=1)
    steps.append(("preset", steps[-1][2], plant.t))
    plant.advance_to(plant.t + acquisition)
    time = settle_time(plant.record, f_target)
    steps.append(("acquisition", steps[-1][2], time))
    return ColdStart(time=time, band=band, trim=trim, clamped=clamped, counts=counts, preset=preset,
                     steps=steps, record=np.array(plant.record))


def coldstart_us(params, target=CHANNEL, **options):
    """Enable to within 10 ppm in microseconds, from cold_start."""
    return cold_start(params, target, **options).time * 1e6
