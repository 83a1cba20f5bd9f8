"""Lock bench helpers."""

import numpy as np
import pytest

from makfrac import blocks, lock, mash

CHANNEL = blocks.DEFAULT_CHANNEL
T_VCO = 1 / CHANNEL.frequency


# Phase-domain source

def test_ideal_edges_follow_the_ratios():
    ratios = [25, 26, 25, 26]
    edges = lock.ideal_edges(ratios, 5e-9, f_target=25.5 * lock.FREF)
    assert np.diff(edges) == pytest.approx(np.array(ratios) / (25.5 * lock.FREF), rel=1e-12)
    assert np.mean(edges - 5e-9 - lock.T_REF * np.arange(edges.size)) == pytest.approx(0.0, abs=1e-15)


def test_phase_source_carries_every_edge():
    fit = blocks.OscillatorFit(band=7, vctrl=[0.35, 0.8], frequency=[3.1e9, 3.3e9],
                             coefficients=[1e6, 125e6, 0.0], vlock=0.576, kvco_lock=125e6,
                             kvco_window=125e6)
    edges = lock.ideal_edges(lock.ratio_sequence(CHANNEL, 9), 5e-9, CHANNEL.frequency)
    text = lock.phase_source(fit, 200e-12, edges, 1.2, CHANNEL.frequency)
    assert text.count("\n+ ,") == 4 * (edges.size - 1) + 1
    assert "(v(psi) + 0.200000)*1e-9" in text


def test_ratio_sequence_matches_the_reference_model():
    ratios = lock.ratio_sequence(CHANNEL, 2000)
    assert ratios == mash.ratios(CHANNEL.k, CHANNEL.f, 2000)
    assert np.mean(ratios) == pytest.approx(CHANNEL.n, abs=5e-3)


# Time grid

def test_time_grid_merges_close_windows():
    points, windows = lock.time_grid([10e-9, 10.3e-9, 20e-9], step=100e-12, margin=100e-12, tail=300e-12)
    assert windows.shape == (2, 2)
    assert windows[0] == pytest.approx([9.8e-9, 10.7e-9])
    assert np.all(np.diff(points) > 0)
    assert np.max(np.diff(points[points < 11e-9])) == pytest.approx(100e-12)


def test_time_grid_rejects_unordered_edges():
    with pytest.raises(ValueError):
        lock.time_grid([20e-9, 10e-9])
    with pytest.raises(ValueError):
        lock.time_grid([])


def test_clear_of_drops_points_near_other_breakpoints():
    points = np.array([1e-9, 2e-9, 3e-9])
    kept = lock.clear_of(points, [2.005e-9, 5e-9], 10e-12)
    assert list(kept) == [1e-9, 3e-9]


def test_check_on_grid_catches_an_edge_outside():
    windows = np.array([[1e-9, 2e-9], [9e-9, 10e-9]])
    lock.check_on_grid([1.5e-9, 9.5e-9], windows)
    with pytest.raises(lock.LockError):
        lock.check_on_grid([1.5e-9, 5e-9], windows)
    with pytest.raises(lock.LockError):
        lock.check_on_grid([1.01e-9], windows)


# Frequency error

def _edges(ratios, scale, start=0.0):
    cycles = lock.edge_cycles(ratios, len(ratios) + 1)
    return start + cycles * T_VCO / scale, cycles


def test_frequency_error_of_a_known_offset():
    ratios = lock.ratio_sequence(CHANNEL, 400)
    edges, cycles = _edges(ratios, 1 + 5e-6)
    assert lock.frequency_error_ppm(edges, cycles, 1e-6, CHANNEL.frequency) == pytest.approx(5.0, rel=1e-3)
    edges, cycles = _edges(ratios, 1 - 5e-6)
    assert lock.frequency_error_ppm(edges, cycles, 1e-6, CHANNEL.frequency) == pytest.approx(5.0, rel=1e-3)


def test_frequency_error_uses_only_the_window():
    ratios = lock.ratio_sequence(CHANNEL, 400)
    early, cycles = _edges(ratios[:200], 1 + 100e-6)
    late, more = _edges(ratios[200:], 1.0, start=early[-1])
    edges = np.concatenate((early, late[1:]))
    cycles = np.concatenate((cycles, cycles[-1] + more[1:]))
    assert lock.frequency_error_ppm(edges, cycles, early[-1], CHANNEL.frequency) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges, cycles, start", [
    ([1e-9, 2e-9], [0, 25, 50], 0.0),
    ([1e-9, np.nan, 3e-9], [0, 25, 50], 0.0),
    ([1e-9, 2e-9, 3e-9], [0, 25, 50], 2.5e-9),
])
def test_frequency_error_rejects_garbled_input(edges, cycles, start):
    with pytest.raises(ValueError):
        lock.frequency_error_ppm(edges, cycles, start, CHANNEL.frequency)


# Ten-cycle figures

def test_cycle_counts_and_count_error():
    osc = np.arange(0, 200) * T_VCO + 0.3 * T_VCO
    divider = np.array([0, 25, 51, 76]) * T_VCO + 0.5 * T_VCO
    counts = lock.cycle_counts(osc, divider)
    assert list(counts) == [25, 26, 25]
    assert lock.count_error(counts, [25, 26, 25]) == 0
    assert lock.count_error(counts, [26, 25, 25]) == 2
    assert lock.count_error([26, 25, 25], counts) == 2


def test_cycle_counts_rejects_short_input():
    with pytest.raises(ValueError):
        lock.cycle_counts(np.arange(10) * T_VCO, [0.0])
    with pytest.raises(ValueError):
        lock.cycle_counts(np.arange(10) * T_VCO, [0.0, 20 * T_VCO])
    with pytest.raises(ValueError):
        lock.count_error([25, 26], [25])


def test_correction_ratio_sign_and_size():
    errors = np.full(10, 100e-12)
    assert lock.correction_ratio(60e-6 * 1e-9, 60e-6, errors) == pytest.approx(1.0)
    assert lock.correction_ratio(-60e-6 * 1e-9, 60e-6, errors) == pytest.approx(-1.0)
    assert lock.correction_ratio(30e-6 * 1e-9, 60e-6, errors) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        lock.correction_ratio(1e-15, 60e-6, [100e-12, -100e-12])
    with pytest.raises(ValueError):
        lock.correction_ratio(1e-15, 60e-6, [])


def test_filter_charge_of_a_known_pulse():
    values = {"c1": 2.7e-12, "r2": 14.3e3, "r3": 8e3}
    t = np.linspace(0, 10e-9, 10001)
    vcp = np.where((t > 2e-9) & (t < 3e-9), 0.7, 0.6)
    vz = np.full(t.size, 0.6)
    charge = lock.filter_charge(t, vcp, vz, vz, values, 0.0, 10e-9)
    expected = 0.1 * 1e-9 * (1 / 14.3e3 + 1 / 8e3)
    assert charge == pytest.approx(expected, rel=2e-3)
    step = np.where(t > 5e-9, 0.61, 0.6)
    assert lock.filter_charge(t, step, step, step, values, 0.0, 10e-9) == pytest.approx(2.7e-14)


def test_sample_code_reads_bits_and_rejects_midlevels():
    t = np.array([0.0, 1.0, 2.0])
    bits = [np.full(3, 1.2), np.zeros(3), np.full(3, 1.2), np.zeros(3)]
    assert list(lock.sample_code(t, bits, [0.5, 1.5], 0.6)) == [5, 5]
    bits[1] = np.array([0.0, 0.6, 1.2])
    with pytest.raises(ValueError):
        lock.sample_code(t, bits, [1.0], 0.6)


def test_modulator_reference_continues_the_warm_up():
    model = mash.Mash111()
    model.warm_up(CHANNEL.k, CHANNEL.f, lock.MASH_WARMUP)
    expected = [model.clock(CHANNEL.k, CHANNEL.f) for _ in range(12)]
    assert lock.modulator_reference(CHANNEL, 12) == expected
    assert all(5 <= value <= 14 for value in expected)



def test_window_moduli_take_the_ten_counted_periods():
    codes = list(range(20))
    moduli = lock.window_moduli(codes)
    first = lock.TEN_SKIP - lock.SYNC_LATENCY
    assert list(moduli) == [16 + code for code in range(first, first + lock.TEN_CYCLES)]


def test_window_moduli_reject_a_short_code_list():
    with pytest.raises(ValueError, match="modulator codes"):
        lock.window_moduli([1, 2, 3])


# Channel from the environment

def test_channel_defaults_without_the_variables(monkeypatch):
    monkeypatch.delenv("MAKFRAC_K", raising=False)
    monkeypatch.delenv("MAKFRAC_F", raising=False)
    assert lock.channel_from_environment() == CHANNEL


def test_channel_follows_the_variables(monkeypatch):
    monkeypatch.setenv("MAKFRAC_K", "26")
    monkeypatch.setenv("MAKFRAC_F", "3858760")
    channel = lock.channel_from_environment()
    assert (channel.k, channel.f) == (26, 3858760)


@pytest.mark.parametrize("k, f", [("25.5", "0"), ("25", "0x10"), ("27", "0"), ("25", "16777216")])
def test_channel_rejects_garbled_or_outside_words(monkeypatch, k, f):
    monkeypatch.setenv("MAKFRAC_K", k)
    monkeypatch.setenv("MAKFRAC_F", f)
    with pytest.raises(lock.LockError):
        lock.channel_from_environment()
