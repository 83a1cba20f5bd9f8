"""Block characterisation helpers."""

import numpy as np
import pytest

from makfrac import blocks

TARGET = blocks.DEFAULT_CHANNEL.frequency


# Channel

def test_default_channel_is_the_bench_channel():
    channel = blocks.DEFAULT_CHANNEL
    assert (channel.k, channel.f) == (25, 10066330)
    assert channel.frequency == pytest.approx(3.2e9, rel=1e-7)


def test_channel_spans_the_specified_range():
    assert blocks.Channel(24, round(0.97 * 2**24)).n == pytest.approx(24.97, abs=1e-6)
    assert blocks.Channel(26, round(0.23 * 2**24)).frequency == pytest.approx(26.23 * 125e6, rel=1e-7)


@pytest.mark.parametrize("k, f", [(24, round(0.9 * 2**24)), (26, round(0.3 * 2**24)), (25, 2**24),
                                  (25, -1), (25, 1.5)])
def test_channel_rejects_ratios_outside_the_range(k, f):
    with pytest.raises((TypeError, ValueError)):
        blocks.Channel(k, f)


# Oscillator fit

def test_lock_point_solves_a_known_curve():
    vctrl = np.linspace(0.35, 0.8, 7)
    frequency = 3.15e9 + 125e6 * (vctrl - 0.35) - 30e6 * (vctrl - 0.35) ** 2
    vlock, coefficients = blocks.lock_point(vctrl, frequency, TARGET)
    expected = np.polynomial.Polynomial([3.15e9 - TARGET, 125e6, -30e6]).roots()
    expected = [root.real + 0.35 for root in expected if 0 <= root.real <= 0.45][0]
    assert vlock == pytest.approx(expected, abs=1e-6)
    assert coefficients[-1] == pytest.approx(0.0, abs=1.0)
    slope = coefficients[-2]
    assert slope == pytest.approx(125e6 - 60e6 * (vlock - 0.35), rel=1e-6)


def test_lock_point_misses_a_curve_below_target():
    vctrl = np.linspace(0.35, 0.8, 7)
    assert blocks.lock_point(vctrl, 3.0e9 + 100e6 * vctrl, TARGET) is None


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.35, 0.5, 0.65, 0.8], [3.1e9, 3.15e9, 3.2e9]),
    ([0.35, 0.5, 0.65, 0.7, 0.8], [3.25e9, 3.2e9, 3.15e9, 3.12e9, 3.1e9]),
    ([0.35, 0.5, np.nan, 0.7, 0.8], [3.1e9, 3.15e9, 3.2e9, 3.22e9, 3.25e9]),
    ([0.35, 0.5], [3.1e9, 3.3e9]),
])
def test_lock_point_rejects_garbled_curves(vctrl, frequency):
    with pytest.raises(ValueError):
        blocks.lock_point(vctrl, frequency, TARGET)


def test_choose_band_takes_the_lock_nearest_vmid_in_both_orders():
    assert blocks.choose_band({4: 0.50, 5: 0.70}, 0.576) == 4
    assert blocks.choose_band({5: 0.70, 4: 0.50}, 0.576) == 4
    assert blocks.choose_band({4: 0.40, 5: 0.60}, 0.576) == 5
    assert blocks.choose_band({4: None, 5: 0.75}, 0.576) == 5


def test_choose_band_fails_when_no_band_locks():
    with pytest.raises(ValueError):
        blocks.choose_band({4: None, 5: None}, 0.576)


def test_trim_code_holds_the_gain_product():
    assert blocks.trim_code(125e6, 1.2) == 7
    assert blocks.trim_code(100e6, 1.2) == 12
    assert blocks.trim_code(125e6, 1.14) == 8
    assert blocks.trim_code(250e6, 1.2) == 0
    assert blocks.trim_code(62.5e6, 1.2) == 15
    with pytest.raises(ValueError):
        blocks.trim_code(-125e6, 1.2)


def test_log_values_must_be_present():
    assert blocks.read_log_values("iup = 6.0e-05\nidn = 5.9e-05\n", ("iup", "idn")) == \
        {"iup": 6.0e-05, "idn": 5.9e-05}
    with pytest.raises(blocks.BlockError):
        blocks.read_log_values("iup = 6.0e-05\n", ("iup", "idn"))
    with pytest.raises(blocks.BlockError):
        blocks.read_log_values("iup = nan-ish\n", ("iup",))
