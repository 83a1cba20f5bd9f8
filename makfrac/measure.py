"""Waveform measurements."""

from collections.abc import Mapping

import numpy as np


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")


def _waveform(t, v, v_name="v"):
    t = _array("t", t, minimum=2)
    v = _array(v_name, v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but {v_name} has {v.size}")
    _increasing("t", t)
    return t, v


def _window(t, start, stop):
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise ValueError("window limits must be finite")
    if start >= stop:
        raise ValueError(f"window start {start:.6g} is not before stop {stop:.6g}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} lies outside the data "
                         f"({t[0]:.6g} to {t[-1]:.6g})")
    return start, stop


def _level(level):
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    return level


# Edges

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation between samples.

    A rising crossing goes from below level to level or above, a falling one
    from above to level or below. The result can be empty.
    """
    t, v = _waveform(t, v)
    level = _level(level)
    if edge == "rise":
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def _edges_in_window(t, v, level, start, stop, edge, minimum):
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    edges = crossings(t, v, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {edge} crossing(s) of {level:.6g} between "
                         f"{start:.6g} and {stop:.6g}, at least {minimum} needed")
    return edges


def periods(t, v, level, start=None, stop=None, edge="rise"):
    edges = _edges_in_window(t, v, level, start, stop, edge, minimum=2)
    return np.diff(edges)


def frequency(t, v, level, start=None, stop=None, edge="rise"):
    """Mean frequency over the whole periods between the first and last crossing."""
    edges = _edges_in_window(t, v, level, start, stop, edge, minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, start=None, stop=None):
    """High time over total time, for the whole periods between rising edges."""
    t, v = _waveform(t, v)
    rises = _edges_in_window(t, v, level, start, stop, "rise", minimum=2)
    falls = crossings(t, v, level, "fall")

    # Pair each period with its falling edge
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rises at "
                             f"{begin:.6g} and {end:.6g}, exactly 1 expected")
        high += inside[0] - begin
    return high / (rises[-1] - rises[0])


# Charge and power

def _integral(t, y, start, stop):
    start, stop = _window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return np.trapezoid(values, times), stop - start


def charge(t, i, start=None, stop=None):
    """Net charge of current i from start to stop (trapezoidal), in the sign of i."""
    t, i = _waveform(t, i, "i")
    return _integral(t, i, start, stop)[0]


def average_power(t, i_source, v_supply, start=None, stop=None):
    """Average power delivered by a supply source over the window.

    i_source is the branch current that ngspice reports for the voltage source
    (for example i(vdd)), which flows into its positive terminal, so it is
    negative while the supply sources current. The result is positive for a
    supply that sources current.
    """
    t, i_source = _waveform(t, i_source, "i_source")
    if np.ndim(v_supply) == 0:
        v_supply = np.full(t.size, _level(v_supply))
    else:
        t, v_supply = _waveform(t, v_supply, "v_supply")
    energy, duration = _integral(t, -i_source * v_supply, start, stop)
    return energy / duration


# Tones

def tone_amplitude(t, v, frequency, start, cycles):
    """Peak amplitude of the component of v at frequency, over whole cycles from start.

    The mean of v over one period about each sample is taken off first. On
    the uneven steps of a transient the level of a node leaks into the
    projection, and a drift has a component at every harmonic of the window.
    The running mean holds no harmonic of frequency and follows a straight
    line exactly. v needs half a period of data beyond each end of the window.
    """
    t, v = _waveform(t, v)
    frequency = float(frequency)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of 1 or more, not {cycles!r}")
    period = 1 / frequency
    start, stop = _window(t, start, float(start) + cycles * period)
    _window(t, start - period / 2, stop + period / 2)

    # Take off the running mean over one period
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    running = (np.interp(times + period / 2, t, area) - np.interp(times - period / 2, t, area)) / period

    # Project on the tone
    rotation = np.exp(-2j * np.pi * frequency * (times - start))
    return float(2 * abs(np.trapezoid((values - running) * rotation, times)) / (stop - start))


# Numerical ringing

def step_ringing(t, v, start=None, stop=None, run=4):
    """Largest amplitude of an oscillation of v that flips sign at every time step.

    Each sample's offset from the line through its two neighbours is twice
    the amplitude of such an oscillation, whatever the steps. A stretch
    counts once run offsets in a row alternate in sign, and its amplitude is
    the smallest of them, halved. A kink or an edge bends v one way over
    several steps and does not count.
    """
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)
    if int(run) != run or run < 2:
        raise ValueError(f"run must be a whole number of 2 or more, not {run!r}")
    run = int(run)
    inside = np.flatnonzero((t >= start) & (t <= stop))
    inside = inside[(inside > 0) & (inside < t.size - 1)]
    if inside.size < run:
        raise ValueError(f"{inside.size} inner samples from {start:.6g} to {stop:.6g}, at least {run} needed")

    # Offset of each sample from its neighbours' line
    before, after = inside - 1, inside + 1
    weight = (t[inside] - t[before]) / (t[after] - t[before])
    offsets = v[inside] - ((1 - weight) * v[before] + weight * v[after])

    # Keep stretches that alternate at every step
    windows = np.lib.stride_tricks.sliding_window_view(offsets, run)
    alternating = np.all(windows[:, 1:] * windows[:, :-1] < 0, axis=1)
    if not np.any(alternating):
        return 0.0
    return float(np.max(np.min(np.abs(windows[alternating]), axis=1)) / 2)


# Phase

def phase_errors(reference_edges, divider_edges):
    """t_div - t_ref for each reference edge, with the nearest divider edge.

    Positive when the divider is late. Two reference edges that pick the same
    divider edge mean a missing edge or an error beyond half a period, and fail.
    """
    reference = _array("reference_edges", reference_edges)
    divider = _array("divider_edges", divider_edges)
    _increasing("reference_edges", reference)
    _increasing("divider_edges", divider)

    # Find the nearest divider edge
    if divider.size == 1:
        nearest = np.zeros(reference.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
        before = after - 1
        closer_after = np.abs(divider[after] - reference) < np.abs(divider[before] - reference)
        nearest = np.where(closer_after, after, before)

    # Reject shared divider edges
    if np.any(np.diff(nearest) == 0):
        index = int(np.argmax(np.diff(nearest) == 0))
        raise ValueError(f"reference edges at {reference[index]:.6g} and "
                         f"{reference[index + 1]:.6g} pair with the same divider edge")
    return divider[nearest] - reference


# Figures

def largest_abs(values):
    return float(np.max(np.abs(_array("values", values))))


def worst_of(values, higher_is_worse=True):
    """Worst entry of a mapping or sequence, as (key or index, value)."""
    if isinstance(values, Mapping):
        keys = list(values)
        array = _array("values", [values[key] for key in keys])
    else:
        array = _array("values", values)
        keys = list(range(array.size))
    index = int(np.argmax(array) if higher_is_worse else np.argmin(array))
    return keys[index], float(array[index])
