"""Measurement tests."""

import numpy as np
import pytest

from makfrac.measure import (average_power, charge, crossings, duty_cycle, frequency,
                             largest_abs, periods, phase_errors, step_ringing, tone_amplitude, worst_of)
from makfrac.waveform import read_wrdata, run_ngspice


def uneven_times(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, count)), [stop]))


def square(t, period, high, edge, delay=0.0):
    """Trapezoid clock from 0 to 1.2 V, rising at delay, high for `high` at mid-swing."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return 1.2 * (rise - fall)


# Edges and frequency

def test_sine_frequency_uneven_samples():
    t = uneven_times(10e-9, 4000)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    assert frequency(t, v, 0.6) == pytest.approx(3.2e9, rel=1e-4)
    assert frequency(t, v, 0.6, start=2e-9, stop=8e-9, edge="fall") == pytest.approx(3.2e9, rel=1e-4)
    np.testing.assert_allclose(periods(t, v, 0.6), 312.5e-12, rtol=1e-3)


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 40e-9, 40001)
    v = square(t, 8e-9, 2e-9, 100e-12, delay=1e-9)
    rises = crossings(t, v, 0.6, "rise")
    falls = crossings(t, v, 0.6, "fall")
    np.testing.assert_allclose(rises, 1.05e-9 + 8e-9 * np.arange(5), atol=1e-13)
    np.testing.assert_allclose(falls, 3.05e-9 + 8e-9 * np.arange(5), atol=1e-13)


def test_duty_cycle_quarter():
    t = uneven_times(40e-9, 20000)
    v = square(t, 8e-9, 2e-9, 100e-12, delay=1e-9)
    assert duty_cycle(t, v, 0.6) == pytest.approx(0.25, abs=1e-3)
    assert duty_cycle(t, 1.2 - v, 0.6) == pytest.approx(0.75, abs=1e-3)


def test_crossing_interpolates():
    assert crossings([0, 1, 2], [0, 1, 0], 0.25, "rise") == pytest.approx([0.25])
    assert crossings([0, 1, 2], [0, 1, 0], 0.25, "fall") == pytest.approx([1.75])


# Charge and power

def test_charge_of_pulse():
    t = np.linspace(0, 3e-9, 3001)
    i = -60e-6 * np.clip(np.minimum((t - 1e-9) / 100e-12, (2.1e-9 - t) / 100e-12), 0, 1)
    assert charge(t, i) == pytest.approx(-60e-6 * 1.0e-9, rel=1e-6)
    assert charge(t, i, start=0, stop=1.55e-9) == pytest.approx(-60e-6 * 0.5e-9, rel=1e-6)
    assert charge(t, -i, start=1.55e-9, stop=3e-9) == pytest.approx(60e-6 * 0.5e-9, rel=1e-6)


def test_power_of_sourcing_supply_is_positive():
    t = np.linspace(0, 1e-9, 11)
    i_source = np.where(t < 0.5e-9, -10e-3, -30e-3)
    # Trapezoids ramp the step over one 100 ps sample.
    assert average_power(t, i_source, 1.2) == pytest.approx(1.2 * 21e-3, rel=1e-9)
    assert average_power(t, np.full(11, -10e-3), np.full(11, 1.2)) == pytest.approx(12e-3)


def test_power_sign_from_ngspice(tmp_path):
    deck = tmp_path / "load.cir"
    deck.write_text("""supply into a resistor
Vdd vdd 0 1.2
R1 vdd 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata load.txt v(vdd) i(Vdd)
.endc
.end
""")
    run_ngspice(deck, tmp_path, max_points=10000, outputs=["load.txt"])
    data = read_wrdata(tmp_path / "load.txt")
    assert average_power(data["time"], data["i(Vdd)"], data["v(vdd)"]) == pytest.approx(1.44e-3, rel=1e-3)


# Phase

def test_late_divider_is_positive():
    reference = 8e-9 * np.arange(10)
    assert phase_errors(reference, reference + 100e-12) == pytest.approx(np.full(10, 100e-12))
    assert phase_errors(reference, reference - 100e-12) == pytest.approx(np.full(10, -100e-12))


def test_phase_errors_pair_nearest_edge():
    reference = np.array([0.0, 8e-9, 16e-9])
    divider = np.array([-7.9e-9, 0.3e-9, 7.8e-9, 16.5e-9, 24e-9])
    assert phase_errors(reference, divider) == pytest.approx([0.3e-9, -0.2e-9, 0.5e-9])


def test_missing_divider_edge_fails():
    with pytest.raises(ValueError, match="same divider edge"):
        phase_errors([0, 8e-9, 16e-9, 24e-9], [0.1e-9, 8.1e-9, 16.1e-9])


# Figures

def test_largest_abs_both_orders():
    assert largest_abs([-3e-12, 2e-12]) == pytest.approx(3e-12)
    assert largest_abs([2e-12, -3e-12]) == pytest.approx(3e-12)
    assert largest_abs([3e-12, -2e-12]) == pytest.approx(3e-12)


def test_worst_of_both_orders():
    assert worst_of({"tt": 1.0, "ss": 1.4, "ff": 0.8}) == ("ss", 1.4)
    assert worst_of({"ss": 1.4, "tt": 1.0, "ff": 0.8}) == ("ss", 1.4)
    assert worst_of({"tt": 59.0, "ss": 56.5, "ff": 60.5}, higher_is_worse=False) == ("ss", 56.5)
    assert worst_of({"ff": 60.5, "ss": 56.5, "tt": 59.0}, higher_is_worse=False) == ("ss", 56.5)
    assert worst_of([2.0, 5.0]) == (1, 5.0)
    assert worst_of([5.0, 2.0]) == (0, 5.0)


# Tones

FREF = 125e6


def test_tone_amplitude_on_drift_and_harmonics():
    t = uneven_times(100e-9, 20000)
    drift = 0.56 + 2e3 * t + 1e-4 * np.exp(-t / 200e-9)
    tone = 3e-6 * np.cos(2 * np.pi * FREF * t + 0.7)
    harmonics = 5e-6 * np.cos(4 * np.pi * FREF * t) + 1e-6 * np.sin(6 * np.pi * FREF * t)
    v = drift + tone + harmonics
    assert tone_amplitude(t, v, FREF, 10e-9, 8) == pytest.approx(3e-6, rel=2e-3)
    assert tone_amplitude(t, v, FREF, 10.3e-9, 4) == pytest.approx(3e-6, rel=2e-3)
    assert tone_amplitude(t, drift + harmonics, FREF, 10e-9, 8) < 1e-8


def test_tone_amplitude_of_a_pulse_train():
    # Pulses of 1 ns every 8 ns, 1 mV high: the fundamental is 2 h sin(pi d) / pi with duty d.
    t = np.linspace(0, 80e-9, 80001)
    v = 1e-3 * (np.mod(t, 8e-9) < 1e-9)
    expected = 2 * 1e-3 * np.sin(np.pi / 8) / np.pi
    assert tone_amplitude(t, v, FREF, 8e-9, 8) == pytest.approx(expected, rel=2e-3)
    assert tone_amplitude(t, v, 2 * FREF, 8e-9, 16) == pytest.approx(expected * np.sin(np.pi / 4)
                                                                     / np.sin(np.pi / 8) / 2, rel=2e-3)


@pytest.mark.parametrize("call", [
    lambda t, v: tone_amplitude(t, v, FREF, 0.0, 8),
    lambda t, v: tone_amplitude(t, v, FREF, 20e-9, 10),
    lambda t, v: tone_amplitude(t, v, FREF, 20e-9, 0),
    lambda t, v: tone_amplitude(t, v, FREF, 20e-9, 2.5),
    lambda t, v: tone_amplitude(t, v, 0.0, 20e-9, 2),
    lambda t, v: tone_amplitude(t, v, np.nan, 20e-9, 2),
    lambda t, v: tone_amplitude(t, np.where(t > 30e-9, np.nan, v), FREF, 20e-9, 2),
    lambda t, v: tone_amplitude(t[:-1], v, FREF, 20e-9, 2),
    lambda t, v: tone_amplitude([], [], FREF, 20e-9, 2),
])
def test_tone_amplitude_rejects_bad_input(call):
    t = np.linspace(0, 80e-9, 8001)
    with pytest.raises(ValueError):
        call(t, 1e-6 * np.cos(2 * np.pi * FREF * t))


# Bad input

@pytest.mark.parametrize("call", [
    lambda: crossings([], [], 0.6),
    lambda: crossings([0, 1, 2], [0, 1], 0.6),
    lambda: crossings([0, 1, 2], [0, np.nan, 1], 0.6),
    lambda: crossings([0, 2, 1], [0, 1, 0], 0.6),
    lambda: crossings([0, 1, 2], [0, 1, 0], 0.6, edge="up"),
    lambda: crossings([0, 1, 2], [0, 1, 0], np.nan),
    lambda: crossings([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5),
    lambda: crossings(["a", "b"], [0, 1], 0.5),
    lambda: frequency([0, 1, 2, 3], [0, 1, 0, 0], 0.5),
    lambda: frequency(np.arange(10.0), np.arange(10.0) % 2, 0.5, start=-1, stop=5),
    lambda: frequency(np.arange(10.0), np.arange(10.0) % 2, 0.5, start=5, stop=20),
    lambda: frequency(np.arange(10.0), np.arange(10.0) % 2, 0.5, start=6, stop=4),
    lambda: periods(np.arange(10.0), np.zeros(10), 0.5),
    lambda: duty_cycle(np.arange(10.0), np.zeros(10), 0.5),
    lambda: charge([0, 1], [1, 1], start=0, stop=2),
    lambda: charge([0, 1], [1], start=0, stop=1),
    lambda: charge([], []),
    lambda: average_power([0, 1], [1, np.inf], 1.2),
    lambda: average_power([0, 1, 2], [1, 1, 1], [1.2, 1.2]),
    lambda: phase_errors([], [1.0]),
    lambda: phase_errors([1.0], []),
    lambda: phase_errors([2.0, 1.0], [1.0, 2.0]),
    lambda: phase_errors([1.0, np.nan], [1.0, 2.0]),
    lambda: largest_abs([]),
    lambda: largest_abs([1.0, np.nan]),
    lambda: worst_of([]),
    lambda: worst_of({"tt": np.nan}),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# Numerical ringing

def _uneven_times(count=3000, seed=4):
    return np.cumsum(np.random.default_rng(seed).uniform(1e-12, 4e-12, count))


def test_step_ringing_of_a_known_alternation():
    t = _uneven_times()
    smooth = 0.5 + 0.1 * np.sin(2 * np.pi * 2e8 * t)
    assert step_ringing(t, smooth) < 1e-9
    ringing = smooth + 4e-3 * (-1.0) ** np.arange(t.size)
    assert step_ringing(t, ringing) == pytest.approx(4e-3, rel=0.01)
    assert step_ringing(t, smooth + 2e-3 * (-1.0) ** np.arange(t.size)) == pytest.approx(2e-3, rel=0.01)


def test_step_ringing_takes_the_largest_stretch_in_either_order():
    t = _uneven_times()
    sign = (-1.0) ** np.arange(t.size)
    amplitude = np.where(t < t[t.size // 2], 1e-3, 5e-3)
    assert step_ringing(t, 0.6 + amplitude * sign) == pytest.approx(5e-3, rel=0.01)
    assert step_ringing(t, 0.6 + amplitude[::-1] * sign) == pytest.approx(5e-3, rel=0.01)
    late = t[t.size // 2 + 10]
    assert step_ringing(t, 0.6 + amplitude[::-1] * sign, start=late) == pytest.approx(1e-3, rel=0.01)


def test_step_ringing_ignores_kinks_and_edges():
    t = np.arange(4000) * 2e-12
    ramp = np.clip((t - 3e-9) / 50e-12, 0, 1) * 1.2
    pulse = np.where((t > 5e-9) & (t < 5.004e-9), 1e-3, 0.0)
    assert step_ringing(t, ramp + pulse) < 1e-9


def test_step_ringing_rejects_short_or_garbled_input():
    t = _uneven_times(10)
    with pytest.raises(ValueError):
        step_ringing(t[:3], np.zeros(3))
    with pytest.raises(ValueError):
        step_ringing(t, np.full(t.size, np.nan))
    with pytest.raises(ValueError):
        step_ringing(t[::-1], np.zeros(t.size))
    with pytest.raises(ValueError):
        step_ringing(t, np.zeros(t.size), run=1)
    with pytest.raises(ValueError):
        step_ringing(t, np.zeros(t.size), start=t[-1] * 2)
