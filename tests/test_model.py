"""Noise model tests."""

import math

import numpy as np
import pytest
from scipy import signal

from makfrac import mash, model
from makfrac.loop import Loop

NOMINAL = dict(icp=60e-6, kvco=125e6, n=25.6, c1=2.7e-12, r2=14.3e3, c2=110e-12,
               r3=8e3, c3=3.1e-12)
FREF = model.FREF


@pytest.fixture
def loop():
    return Loop(**NOMINAL)


def silent(**values):
    return model.Sources(**dict(dict(detector_time=0.0, divider_time=0.0, pump_current=0.0,
                                     oscillator=0.0, output_time=0.0), **values))


# Loop figures

def test_known_loop_figures(loop):
    bandwidth, margin = model.loop_figures(loop)
    print(f"\nnominal loop: {bandwidth / 1e6:.3f} MHz, {margin:.2f} deg")
    assert bandwidth == pytest.approx(1.00e6, abs=0.02e6)
    assert margin == pytest.approx(59.0, abs=0.3)


def test_delay_takes_its_phase_at_crossover(loop):
    _, plain = model.loop_figures(loop)
    _, delayed = model.loop_figures(loop, 5e-9)
    assert plain - delayed == pytest.approx(360 * 0.60e6 * 5e-9, rel=0.03)
    assert model.sampling_delay(1e-9) == pytest.approx(5e-9)


@pytest.mark.parametrize("delay", [-1e-9, float("nan")])
def test_bad_delay_fails(loop, delay):
    with pytest.raises(ValueError):
        model.loop_figures(loop, delay)


# Jitter integration

def test_white_source_integrates_to_its_jitter():
    f = model.jitter_grid()
    level = 1e-14
    expected = math.sqrt(level * (20e6 - 10e3)) / (2 * np.pi * 1.6e9)
    assert model.rms_jitter(f, level, 1.6e9) == pytest.approx(expected, rel=1e-3)


def test_falling_source_integrates_to_its_jitter():
    f = model.jitter_grid()
    level = 1e-2
    expected = math.sqrt(level * (1 / 10e3 - 1 / 20e6)) / (2 * np.pi * 3.2e9)
    assert model.rms_jitter(f, level / f ** 2, 3.2e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("psd, band", [(-1e-14, model.JITTER_BAND), (float("nan"), model.JITTER_BAND),
                                       (1e-14, (1e3, 20e6)), (1e-14, (20e6, 10e3))])
def test_bad_jitter_inputs_fail(psd, band):
    with pytest.raises(ValueError):
        model.rms_jitter(model.jitter_grid(), psd, 1.6e9, band)


def test_short_psd_fails():
    with pytest.raises(ValueError):
        model.rms_jitter(model.jitter_grid(), np.ones(10), 1.6e9)


def test_unsorted_grid_fails():
    with pytest.raises(ValueError):
        model.rms_jitter(np.array([1e6, 1e4, 1e8]), 1e-14, 1.6e9)


# Modulator noise

def test_mash_noise_has_the_third_order_shape():
    f = np.array([1e6, 5e6, 20e6, 50e6])
    shape = (2 * np.sin(np.pi * f / FREF)) ** 6
    assert model.ratio_psd(f) == pytest.approx(2 / (12 * FREF) * shape, rel=1e-12)
    assert model.mash_phase_psd(f) == pytest.approx(
        (2 * np.pi) ** 2 * model.ratio_psd(f) / (2 * np.sin(np.pi * f / FREF)) ** 2, rel=1e-12)


def test_mash_noise_matches_the_sequence():
    # The modulator's own ratios, at a fraction without short cycles
    ratios = mash.ratio_array(25, 10066331, 1 << 18).astype(float)
    frequency, density = signal.welch(ratios - ratios.mean(), fs=FREF, nperseg=4096)
    for target in (10e6, 30e6, 60e6):
        index = int(np.argmin(np.abs(frequency - target)))
        ratio = density[index] / model.ratio_psd(frequency[index:index + 1])[0]
        print(f"\n{frequency[index] / 1e6:.1f} MHz: sequence over model {ratio:.3f}")
        assert 0.8 < ratio < 1.25


def test_vectorised_mash_matches_the_reference():
    for k, f, start in ((25, 10066330, (0, 0, 0)), (24, 16106127, (5, 7, 9))):
        assert list(mash.ratio_array(k, f, 3000, *start)) == mash.ratios(k, f, 3000, *start)


# Sources through the loop

def test_oscillator_passes_above_the_loop(loop):
    f = model.jitter_grid()
    level = 1e-2 / f ** 2
    parts = model.output_phase(loop, silent(oscillator=level), f, 300.0)
    assert parts["oscillator"][-1] == pytest.approx(level[-1] / 4, rel=0.02)
    assert parts["oscillator"][0] < 0.01 * level[0] / 4


def test_detector_noise_passes_in_band(loop):
    f = model.jitter_grid()
    parts = model.output_phase(loop, silent(detector_time=1e-33), f, 300.0)
    expected = (2 * np.pi * loop.n * FREF) ** 2 * 1e-33 / 4
    assert parts["detector"][0] == pytest.approx(expected, rel=0.01)
    assert parts["detector"][-1] < 0.01 * expected


def test_pump_noise_uses_the_detector_gain(loop):
    f = model.jitter_grid()
    current = model.output_phase(loop, silent(pump_current=1e-23), f, 300.0)["pump"]
    time = model.output_phase(loop, silent(detector_time=1e-23 / (loop.icp * FREF) ** 2), f, 300.0)["detector"]
    assert current == pytest.approx(time, rel=1e-9)


def test_resistor_transfers_match_nodal_solution(loop):
    for f in (100e3, 1e6, 10e6):
        s = 2j * np.pi * f
        g2, g3 = 1 / loop.r2, 1 / loop.r3
        admittance = np.array([[s * loop.c1 + g2 + g3, -g2, -g3],
                               [-g2, g2 + s * loop.c2, 0],
                               [-g3, 0, g3 + s * loop.c3]])
        # A unit voltage in series with R2 drives +g2 into vz and -g2 into vcp
        r2 = np.linalg.solve(admittance, [-g2, g2, 0])[2]
        # A unit voltage in series with R3 (vcp to vctrl) drives +g3 into vctrl
        r3 = np.linalg.solve(admittance, [-g3, 0, g3])[2]
        transfers = model.resistor_transfers(loop, f)
        assert abs(transfers["r2"]) == pytest.approx(abs(r2), rel=1e-9)
        assert abs(transfers["r3"]) == pytest.approx(abs(r3), rel=1e-9)


def test_resistor_noise_scales_with_temperature(loop):
    f = model.jitter_grid()
    cold = model.output_phase(loop, silent(), f, 233.15)
    hot = model.output_phase(loop, silent(), f, 398.15)
    assert hot["r2"] == pytest.approx(cold["r2"] * 398.15 / 233.15, rel=1e-9)
    assert np.all(hot["r3"] > 0)


def test_output_stage_adds_at_the_fabric_clock(loop):
    f = model.jitter_grid()
    parts = model.output_phase(loop, silent(output_time=1e-34), f, 300.0)
    carrier = loop.n * FREF / 2
    assert model.rms_jitter(f, parts["output"], carrier) == pytest.approx(
        math.sqrt(1e-34 * (20e6 - 10e3)), rel=1e-3)


@pytest.mark.parametrize("name, value", [("oscillator", -1.0), ("pump_current", float("nan")),
                                         ("detector_time", np.ones(3)), ("output_time", "loud")])
def test_garbled_source_fails(loop, name, value):
    with pytest.raises(ValueError, match=name):
        model.output_phase(loop, silent(**{name: value}), model.jitter_grid(), 300.0)


def test_bad_temperature_fails(loop):
    with pytest.raises(ValueError):
        model.output_phase(loop, silent(), model.jitter_grid(), 0.0)


# Trim

def test_trim_code_at_typical_gain():
    # 125 MHz/V over 0.35 V at ratio 16 and 1536 cycles is 33.6 counts
    trim = model.Trim(target=19 * 34)
    f_low = 3.2e9
    f_high = f_low + 125e6 * 0.35
    assert trim.delta(f_low, f_high) in (33, 34)
    assert trim.code(f_low, f_high)[0] in (7, 8)


def test_trim_follows_gain_both_ways():
    trim = model.Trim(target=19 * 34)
    low_gain = trim.code(3.2e9, 3.2e9 + 0.7 * 43.75e6)
    high_gain = trim.code(3.2e9, 3.2e9 + 1.4 * 43.75e6)
    assert low_gain[0] > 7 > high_gain[0]


def test_trim_clamps_and_flags():
    trim = model.Trim(target=19 * 34)
    assert trim.code(3.2e9, 3.2e9 + 0.3 * 43.75e6) == (15, True)
    assert trim.code(3.2e9, 3.2e9 + 3.0 * 43.75e6) == (0, True)


def test_trim_without_gain_fails():
    trim = model.Trim(target=19 * 34)
    with pytest.raises(ValueError, match="calibration"):
        trim.code(3.2e9 + 43.75e6, 3.2e9)
    with pytest.raises(ValueError):
        trim.count(float("nan"))


# Pump mismatch

def test_pump_charge_known_values():
    charge = model.pump_charge([100e-12, -100e-12, 0.0], 60e-6, 0.1, 200e-12)
    up, down = 63e-6, 57e-6
    assert charge == pytest.approx([up * 300e-12 - down * 200e-12,
                                    up * 200e-12 - down * 300e-12,
                                    (up - down) * 200e-12], rel=1e-12)


@pytest.mark.parametrize("mismatch", [0.03, -0.03])
def test_lock_offset_opposes_mismatch(mismatch):
    phase = np.zeros(8)
    offset = model.lock_offset(phase, 60e-6, mismatch, 200e-12)
    assert np.sign(offset) == -np.sign(mismatch)
    assert abs(offset) == pytest.approx(abs(mismatch) * 200e-12, rel=0.05)


def test_matched_pump_folds_nothing():
    _, nonlinear = model.charge_error(25, 10066330, 3.2e9, 60e-6, 0.0, 200e-12, count=1 << 14)
    assert np.max(np.abs(nonlinear)) < 1e-18


def test_folding_grows_with_mismatch_of_either_sign():
    sizes = {mismatch: np.std(model.charge_error(25, 10066330, 3.2e9, 60e-6, mismatch, 200e-12,
                                                 count=1 << 14)[1])
             for mismatch in (0.01, 0.03, -0.03)}
    assert sizes[0.03] > 2 * sizes[0.01]
    assert sizes[-0.03] == pytest.approx(sizes[0.03], rel=0.3)


def test_folded_noise_is_the_sequence_density():
    rng = np.random.default_rng(1)
    white = rng.normal(0, 1e-12, 1 << 16)
    f = model.jitter_grid()
    density = model.folded_psd(white, f)
    assert np.median(density) == pytest.approx(2 * 1e-24 / FREF, rel=0.1)


# Spur

def test_tone_gives_its_spur(loop):
    n = 1 << 16
    tone = 64 * FREF / n
    errors = 1e-12 * np.sin(2 * np.pi * tone * np.arange(n) / FREF)
    frequency, level = model.worst_spur(loop, errors)
    phase = 2 * np.pi * loop.n * FREF * 1e-12 * abs(model.low_pass(loop, tone)) / 2
    assert frequency == pytest.approx(tone)
    assert level == pytest.approx(20 * math.log10(phase / 2), abs=0.05)


def test_larger_of_two_tones_is_the_spur(loop):
    n = 1 << 16
    t = np.arange(n) / FREF
    slow, fast = 64 * FREF / n, 512 * FREF / n
    first = 1e-12 * np.sin(2 * np.pi * slow * t) + 0.1e-12 * np.sin(2 * np.pi * fast * t)
    second = 0.1e-12 * np.sin(2 * np.pi * slow * t) + 1e-12 * np.sin(2 * np.pi * fast * t)
    assert model.worst_spur(loop, first)[0] == pytest.approx(slow)
    assert model.worst_spur(loop, second)[0] == pytest.approx(fast)


@pytest.mark.parametrize("errors", [np.zeros(10), np.full(128, np.nan), np.zeros((8, 16))])
def test_bad_sequence_fails(loop, errors):
    with pytest.raises(ValueError):
        model.worst_spur(loop, errors)
