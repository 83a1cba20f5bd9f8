"""Lock bench helpers."""

import numpy as np
import pytest

from makfrac import lock, mash

T_VCO = 1 / lock.F_TARGET


# Oscillator fit

def test_lock_point_solves_a_known_curve():
    vctrl = np.linspace(0.35, 0.8, 7)
    frequency = 3.15e9 + 125e6 * (vctrl - 0.35) - 30e6 * (vctrl - 0.35) ** 2
    vlock, coefficients = lock.lock_point(vctrl, frequency)
    expected = np.polynomial.Polynomial([3.15e9 - lock.F_TARGET, 125e6, -30e6]).roots()
    expected = [root.real + 0.35 for root in expected if 0 <= root.real <= 0.45][0]
    assert vlock == pytest.approx(expected, abs=1e-6)
    assert coefficients[-1] == pytest.approx(0.0, abs=1.0)
    slope = coefficients[-2]
    assert slope == pytest.approx(125e6 - 60e6 * (vlock - 0.35), rel=1e-6)


def test_lock_point_misses_a_curve_below_target():
    vctrl = np.linspace(0.35, 0.8, 7)
    assert lock.lock_point(vctrl, 3.0e9 + 100e6 * vctrl) is None


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.35, 0.5, 0.65, 0.8], [3.1e9, 3.15e9, 3.2e9]),
    ([0.35, 0.5, 0.65, 0.7, 0.8], [3.25e9, 3.2e9, 3.15e9, 3.12e9, 3.1e9]),
    ([0.35, 0.5, np.nan, 0.7, 0.8], [3.1e9, 3.15e9, 3.2e9, 3.22e9, 3.25e9]),
    ([0.35, 0.5], [3.1e9, 3.3e9]),
])
def test_lock_point_rejects_garbled_curves(vctrl, frequency):
    with pytest.raises(ValueError):
        lock.lock_point(vctrl, frequency)


def test_choose_band_takes_the_lock_nearest_vmid_in_both_orders():
    assert lock.choose_band({4: 0.50, 5: 0.70}, 0.576) == 4
    assert lock.choose_band({5: 0.70, 4: 0.50}, 0.576) == 4
    assert lock.choose_band({4: 0.40, 5: 0.60}, 0.576) == 5
    assert lock.choose_band({4: None, 5: 0.75}, 0.576) == 5


def test_choose_band_fails_when_no_band_locks():
    with pytest.raises(ValueError):
        lock.choose_band({4: None, 5: None}, 0.576)


def test_trim_code_holds_the_gain_product():
    assert lock.trim_code(125e6, 1.2) == 7
    assert lock.trim_code(100e6, 1.2) == 12
    assert lock.trim_code(125e6, 1.14) == 8
    assert lock.trim_code(250e6, 1.2) == 0
    assert lock.trim_code(62.5e6, 1.2) == 15
    with pytest.raises(ValueError):
        lock.trim_code(-125e6, 1.2)


# Phase-domain source

def test_ideal_edges_follow_the_ratios():
    ratios = [25, 26, 25, 26]
    edges = lock.ideal_edges(ratios, 5e-9, f_target=25.5 * lock.FREF)
    assert np.diff(edges) == pytest.approx(np.array(ratios) / (25.5 * lock.FREF), rel=1e-12)
    assert np.mean(edges - 5e-9 - lock.T_REF * np.arange(edges.size)) == pytest.approx(0.0, abs=1e-15)


def test_phase_source_carries_every_edge():
    fit = lock.OscillatorFit(band=7, vctrl=[0.35, 0.8], frequency=[3.1e9, 3.3e9],
                             coefficients=[1e6, 125e6, 0.0], vlock=0.576, kvco_lock=125e6,
                             kvco_window=125e6)
    edges = lock.ideal_edges(lock.ratio_sequence(9), 5e-9)
    text = lock.phase_source(fit, 200e-12, edges, 1.2)
    assert text.count("\n+ ,") == 4 * (edges.size - 1) + 1
    assert "(v(psi) + 0.200000)*1e-9" in text


def test_ratio_sequence_matches_the_reference_model():
    ratios = lock.ratio_sequence(2000)
    assert ratios == mash.ratios(lock.K_WORD, lock.F_WORD, 2000)
    assert np.mean(ratios) == pytest.approx(lock.N_TARGET, abs=5e-3)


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
    ratios = lock.ratio_sequence(400)
    edges, cycles = _edges(ratios, 1 + 5e-6)
    assert lock.frequency_error_ppm(edges, cycles, 1e-6) == pytest.approx(5.0, rel=1e-3)
    edges, cycles = _edges(ratios, 1 - 5e-6)
    assert lock.frequency_error_ppm(edges, cycles, 1e-6) == pytest.approx(5.0, rel=1e-3)


def test_frequency_error_uses_only_the_window():
    ratios = lock.ratio_sequence(400)
    early, cycles = _edges(ratios[:200], 1 + 100e-6)
    late, more = _edges(ratios[200:], 1.0, start=early[-1])
    edges = np.concatenate((early, late[1:]))
    cycles = np.concatenate((cycles, cycles[-1] + more[1:]))
    assert lock.frequency_error_ppm(edges, cycles, early[-1]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges, cycles, start", [
    ([1e-9, 2e-9], [0, 25, 50], 0.0),
    ([1e-9, np.nan, 3e-9], [0, 25, 50], 0.0),
    ([1e-9, 2e-9, 3e-9], [0, 25, 50], 2.5e-9),
])
def test_frequency_error_rejects_garbled_input(edges, cycles, start):
    with pytest.raises(ValueError):
        lock.frequency_error_ppm(edges, cycles, start)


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
    model.warm_up(lock.K_WORD, lock.F_WORD, lock.MASH_WARMUP)
    expected = [model.clock(lock.K_WORD, lock.F_WORD) for _ in range(12)]
    assert lock.modulator_reference(12) == expected
    assert all(5 <= value <= 14 for value in expected)


def test_log_values_must_be_present():
    assert lock.read_log_values("iup = 6.0e-05\nidn = 5.9e-05\n", ("iup", "idn")) == \
        {"iup": 6.0e-05, "idn": 5.9e-05}
    with pytest.raises(lock.LockError):
        lock.read_log_values("iup = 6.0e-05\n", ("iup", "idn"))
    with pytest.raises(lock.LockError):
        lock.read_log_values("iup = nan-ish\n", ("iup",))



def test_window_moduli_take_the_ten_counted_periods():
    codes = list(range(20))
    moduli = lock.window_moduli(codes)
    first = lock.TEN_SKIP - lock.SYNC_LATENCY
    assert list(moduli) == [16 + code for code in range(first, first + lock.TEN_CYCLES)]


def test_window_moduli_reject_a_short_code_list():
    with pytest.raises(ValueError, match="modulator codes"):
        lock.window_moduli([1, 2, 3])
