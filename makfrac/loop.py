"""Linear loop model."""

import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy import optimize, signal

# Search range for crossover and bandwidth
F_LOW = 1e3
F_HIGH = 1e10

# Time unit of the step response
# Polynomials in s span over 40 decades in SI units, so the step response is
# computed with s in 1/µs to keep scipy's state-space conversion well scaled.
TIME_UNIT = 1e-6


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop in SI units, with kvco in Hz/V and n = fvco / fref.

    c3 is the capacitance directly on vctrl. The oscillator's control input
    adds c_input behind r_input from vctrl to AC ground (its varactor channels
    behind their feeds). Both default to 0, which leaves c3 alone on vctrl,
    so c3 may then stand for the whole input.
    """

    icp: float
    kvco: float
    n: float
    c1: float
    r2: float
    c2: float
    r3: float
    c3: float
    r_input: float = 0.0
    c_input: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"loop parameter {field.name} is missing")
            if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                    or not math.isfinite(value) or value < 0
                    or (value == 0 and field.name not in OPTIONAL)):
                raise ValueError(f"loop parameter {field.name} must be a positive number, "
                                 f"not {value!r}")
        if self.c_input > 0 and self.r_input == 0:
            raise ValueError("the oscillator input's capacitance needs its series resistance")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values and name not in OPTIONAL]
        if missing:
            raise ValueError(f"loop parameter(s) {', '.join(missing)} missing")
        return cls(**{name: values[name] for name in names if name in values})

    def spread(self, r_scale, c_scale):
        """Every R and C scaled, with icp moved so that icp × r2 × kvco holds."""
        return replace(self, icp=self.icp / r_scale,
                       r2=self.r2 * r_scale, r3=self.r3 * r_scale, r_input=self.r_input * r_scale,
                       c1=self.c1 * c_scale, c2=self.c2 * c_scale, c3=self.c3 * c_scale,
                       c_input=self.c_input * c_scale)


# Fields that may be 0, for an oscillator input of c3 alone
OPTIONAL = ("r_input", "c_input")


# Filter

def filter_polynomials(loop):
    """Numerator and denominator of Z(s) s in powers of s, highest first.

    With Z2 = 1 + s R2 C2, Zi = 1 + s Ri Ci and P = C3 Zi + Ci (the vctrl
    node's admittance is s P / Zi),
    Z(s) = Z2 Zi / (s D(s)), D(s) = (C1 Z2 + C2)(Zi + s R3 P) + P Z2.
    Without the input network this is
    D(s) = C1 (1 + s R2 C2)(1 + s R3 C3) + C2 (1 + s R3 C3) + C3 (1 + s R2 C2).
    """
    zero = np.array([loop.r2 * loop.c2, 1.0])
    branch = np.array([loop.r_input * loop.c_input, 1.0])
    node = np.polyadd(loop.c3 * branch, [loop.c_input])
    d = np.polyadd(np.polymul(np.polyadd(loop.c1 * zero, [loop.c2]),
                              np.polyadd(branch, np.polymul([loop.r3, 0.0], node))),
                   np.polymul(node, zero))
    return np.polymul(zero, branch), np.trim_zeros(d, "f")


def filter_impedance(loop, s):
    """Transimpedance from pump current at vcp to vctrl."""
    s = np.asarray(s, dtype=complex)
    numerator, d = filter_polynomials(loop)
    return np.polyval(numerator, s) / (s * np.polyval(d, s))


def tuning_transfer(loop, s):
    """vctrl to the varactor node behind the oscillator's feeds, 1 / Zi."""
    s = np.asarray(s, dtype=complex)
    return 1 / (1 + s * loop.r_input * loop.c_input)


def tuning_impedance(loop, s):
    """Transimpedance from pump current at vcp to the varactor node, Z2 / (s D)."""
    s = np.asarray(s, dtype=complex)
    _, d = filter_polynomials(loop)
    return np.polyval([loop.r2 * loop.c2, 1.0], s) / (s * np.polyval(d, s))


# Gains

def open_loop_gain(loop, f):
    """G = (Icp / 2π) Z(s) (2π Kvco / s) / (N Zi) at f in Hz.

    Kvco acts at the varactor node, so the pump current reaches it through
    Z(s) and the input network's own pole 1 / Zi.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    detector = loop.icp / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco / s
    return detector * tuning_impedance(loop, s) * oscillator / loop.n


def closed_loop_gain(loop, f):
    """Reference-to-output phase transfer, N G / (1 + G)."""
    g = open_loop_gain(loop, f)
    return loop.n * g / (1 + g)


def error_transfer(loop, f):
    """Reference-to-phase-error transfer, 1 / (1 + G)."""
    return 1 / (1 + open_loop_gain(loop, f))


# Figures

def crossover_hz(loop):
    def log_gain(log_f):
        return math.log(abs(open_loop_gain(loop, 10 ** log_f)))

    low, high = math.log10(F_LOW), math.log10(F_HIGH)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError(f"no unity-gain crossing between {F_LOW:g} and {F_HIGH:g} Hz")
    return 10 ** optimize.brentq(log_gain, low, high, xtol=1e-9)


def open_loop_phase_deg(loop, f):
    """Phase of G at f, unwrapped upward from -180° at low frequency."""
    # Follow the phase along a grid, because np.angle folds a phase below
    # -180° into a positive one and would hide a loop with no margin.
    grid = np.logspace(math.log10(F_LOW), math.log10(f), 4001)
    phase = np.unwrap(np.angle(open_loop_gain(loop, grid)))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return math.degrees(phase[-1])


def phase_margin_deg(loop):
    return 180 + open_loop_phase_deg(loop, crossover_hz(loop))


def bandwidth_hz(loop):
    """Highest frequency where |N G / (1 + G)| is 3 dB below its DC value N."""
    def excess_db(log_f):
        gain = abs(closed_loop_gain(loop, 10 ** log_f)) / loop.n
        return 20 * math.log10(gain) + 10 * math.log10(2)

    # Start above the peaking
    grid = np.linspace(math.log10(F_LOW), math.log10(F_HIGH), 2001)
    above = np.array([excess_db(log_f) for log_f in grid]) > 0
    if above[-1] or not above.any():
        raise ValueError(f"no -3 dB point between {F_LOW:g} and {F_HIGH:g} Hz")
    last = int(np.flatnonzero(above)[-1])
    return 10 ** optimize.brentq(excess_db, grid[last], grid[last + 1], xtol=1e-9)


def peaking_db(loop):
    f = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 4001)
    return float(20 * np.log10(np.max(np.abs(closed_loop_gain(loop, f))) / loop.n))


# Step response

def error_polynomials(loop):
    """Numerator and denominator of 1 / (1 + G) in powers of s, highest first.

    G = Icp Kvco Z2(s) / (N s^2 D(s)) at the varactor node, so
    1 / (1 + G) = N s^2 D / (N s^2 D + Icp Kvco Z2).
    """
    _, d = filter_polynomials(loop)
    numerator = loop.n * np.polymul([1.0, 0.0, 0.0], d)
    denominator = np.polyadd(numerator, loop.icp * loop.kvco * np.array([loop.r2 * loop.c2, 1.0]))
    return numerator, denominator


def phase_error_step(loop, step, t):
    """Phase error after a reference phase step of `step` at t = 0.

    The error is θref - θdiv in the unit of step. In seconds it has the sign of
    t_div - t_ref, so it starts at +step when the reference moves early by step.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("t must be a finite one-dimensional array of two or more times")
    if t[0] != 0 or np.any(np.diff(t) <= 0):
        raise ValueError("t must start at 0 and increase strictly")
    if not math.isfinite(step):
        raise ValueError("step must be finite")

    # Rescale s to 1/µs
    numerator, denominator = error_polynomials(loop)
    order = len(denominator) - 1
    numerator = np.asarray(numerator) * TIME_UNIT ** -np.arange(order, -1, -1)
    denominator = np.asarray(denominator) * TIME_UNIT ** -np.arange(order, -1, -1)

    system = signal.lti(numerator / denominator[0], denominator / denominator[0])
    _, response = signal.step(system, T=t / TIME_UNIT)
    return step * response


def step_response(loop, step, stop, points=4001):
    """Times from 0 to stop and the phase error after a reference phase step of step."""
    grid = np.linspace(0.0, stop, points)
    return grid, phase_error_step(loop, step, grid)


def predicted_errors(loop, step, times):
    """Phase error t_div - t_ref at times after a start error of step seconds."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or times[-1] <= 0:
        raise ValueError("times must be finite and end after 0")
    return np.interp(times, *step_response(loop, step, times[-1]))
