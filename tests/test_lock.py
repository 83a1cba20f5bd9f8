"""Lock bench helpers."""

from pathlib import Path

import numpy as np
import pytest

from makfrac import blocks, lock, lock_analysis, lock_decks, mash, vco_bench, waveform

CHANNEL = blocks.DEFAULT_CHANNEL
T_VCO = 1 / CHANNEL.frequency


# Phase-domain source

def test_ideal_edges_follow_the_ratios():
    ratios = [25, 26, 25, 26]
    edges = lock_decks.ideal_edges(ratios, 5e-9, f_target=25.5 * lock_decks.FREF)
    assert np.diff(edges) == pytest.approx(np.array(ratios) / (25.5 * lock_decks.FREF), rel=1e-12)
    assert np.mean(edges - 5e-9 - lock_decks.T_REF * np.arange(edges.size)) == pytest.approx(0.0, abs=1e-15)


def test_phase_source_carries_every_edge():
    fit = blocks.OscillatorFit(band=7, vctrl=[0.35, 0.8], frequency=[3.1e9, 3.3e9],
                             coefficients=[1e6, 125e6, 0.0], vlock=0.576, kvco_lock=125e6,
                             kvco_window=125e6)
    edges = lock_decks.ideal_edges(lock_decks.ratio_sequence(CHANNEL, 9), 5e-9, CHANNEL.frequency)
    text = lock_decks.phase_source(fit, 200e-12, edges, 1.2, CHANNEL.frequency)
    assert text.count("\n+ ,") == 4 * (edges.size - 1) + 1
    assert "(v(psi) + 0.200000)*1e-9" in text


def test_ratio_sequence_matches_the_reference_model():
    ratios = lock_decks.ratio_sequence(CHANNEL, 2000)
    assert ratios == mash.ratios(CHANNEL.k, CHANNEL.f, 2000)
    assert np.mean(ratios) == pytest.approx(CHANNEL.n, abs=5e-3)


# Time grid

def test_time_grid_merges_close_windows():
    points, windows = lock_decks.time_grid([10e-9, 10.3e-9, 20e-9], step=100e-12, margin=100e-12, tail=300e-12)
    assert windows.shape == (2, 2)
    assert windows[0] == pytest.approx([9.8e-9, 10.7e-9])
    assert np.all(np.diff(points) > 0)
    assert np.max(np.diff(points[points < 11e-9])) == pytest.approx(100e-12)


def test_time_grid_rejects_unordered_edges():
    with pytest.raises(ValueError):
        lock_decks.time_grid([20e-9, 10e-9])
    with pytest.raises(ValueError):
        lock_decks.time_grid([])


def test_clear_of_drops_points_near_other_breakpoints():
    points = np.array([1e-9, 2e-9, 3e-9])
    kept = lock_decks.clear_of(points, [2.005e-9, 5e-9], 10e-12)
    assert list(kept) == [1e-9, 3e-9]


def test_check_on_grid_catches_an_edge_outside():
    windows = np.array([[1e-9, 2e-9], [9e-9, 10e-9]])
    lock_analysis.check_on_grid([1.5e-9, 9.5e-9], windows)
    with pytest.raises(lock.LockError):
        lock_analysis.check_on_grid([1.5e-9, 5e-9], windows)
    with pytest.raises(lock.LockError):
        lock_analysis.check_on_grid([1.01e-9], windows)


# Frequency error

def _edges(ratios, scale, start=0.0):
    cycles = lock_analysis.edge_cycles(ratios, len(ratios) + 1)
    return start + cycles * T_VCO / scale, cycles


def test_frequency_error_of_a_known_offset():
    ratios = lock_decks.ratio_sequence(CHANNEL, 400)
    edges, cycles = _edges(ratios, 1 + 5e-6)
    assert lock_analysis.frequency_error_ppm(edges, cycles, 1e-6, CHANNEL.frequency) == pytest.approx(5.0, rel=1e-3)
    edges, cycles = _edges(ratios, 1 - 5e-6)
    assert lock_analysis.frequency_error_ppm(edges, cycles, 1e-6, CHANNEL.frequency) == pytest.approx(5.0, rel=1e-3)


def test_frequency_error_uses_only_the_window():
    ratios = lock_decks.ratio_sequence(CHANNEL, 400)
    early, cycles = _edges(ratios[:200], 1 + 100e-6)
    late, more = _edges(ratios[200:], 1.0, start=early[-1])
    edges = np.concatenate((early, late[1:]))
    cycles = np.concatenate((cycles, cycles[-1] + more[1:]))
    assert lock_analysis.frequency_error_ppm(edges, cycles, early[-1], CHANNEL.frequency) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges, cycles, start", [
    ([1e-9, 2e-9], [0, 25, 50], 0.0),
    ([1e-9, np.nan, 3e-9], [0, 25, 50], 0.0),
    ([1e-9, 2e-9, 3e-9], [0, 25, 50], 2.5e-9),
])
def test_frequency_error_rejects_garbled_input(edges, cycles, start):
    with pytest.raises(ValueError):
        lock_analysis.frequency_error_ppm(edges, cycles, start, CHANNEL.frequency)


# Ten-cycle figures

def test_cycle_counts_and_count_error():
    osc = np.arange(0, 200) * T_VCO + 0.3 * T_VCO
    divider = np.array([0, 25, 51, 76]) * T_VCO + 0.5 * T_VCO
    counts = lock_analysis.cycle_counts(osc, divider)
    assert list(counts) == [25, 26, 25]
    assert lock_analysis.count_error(counts, [25, 26, 25]) == 0
    assert lock_analysis.count_error(counts, [26, 25, 25]) == 2
    assert lock_analysis.count_error([26, 25, 25], counts) == 2


def test_cycle_counts_rejects_short_input():
    with pytest.raises(ValueError):
        lock_analysis.cycle_counts(np.arange(10) * T_VCO, [0.0])
    with pytest.raises(ValueError):
        lock_analysis.cycle_counts(np.arange(10) * T_VCO, [0.0, 20 * T_VCO])
    with pytest.raises(ValueError):
        lock_analysis.count_error([25, 26], [25])


def test_correction_ratio_sign_and_size():
    errors = np.full(10, 100e-12)
    assert lock_analysis.correction_ratio(60e-6 * 1e-9, 60e-6, errors) == pytest.approx(1.0)
    assert lock_analysis.correction_ratio(-60e-6 * 1e-9, 60e-6, errors) == pytest.approx(-1.0)
    assert lock_analysis.correction_ratio(30e-6 * 1e-9, 60e-6, errors) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        lock_analysis.correction_ratio(1e-15, 60e-6, [100e-12, -100e-12])
    with pytest.raises(ValueError):
        lock_analysis.correction_ratio(1e-15, 60e-6, [])


def test_filter_charge_of_a_known_pulse():
    values = {"c1": 2.7e-12, "r2": 14.3e3, "r3": 8e3}
    t = np.linspace(0, 10e-9, 10001)
    vcp = np.where((t > 2e-9) & (t < 3e-9), 0.7, 0.6)
    vz = np.full(t.size, 0.6)
    charge = lock_analysis.filter_charge(t, vcp, vz, vz, values, 0.0, 10e-9)
    expected = 0.1 * 1e-9 * (1 / 14.3e3 + 1 / 8e3)
    assert charge == pytest.approx(expected, rel=2e-3)
    step = np.where(t > 5e-9, 0.61, 0.6)
    assert lock_analysis.filter_charge(t, step, step, step, values, 0.0, 10e-9) == pytest.approx(2.7e-14)


def test_sample_code_reads_bits_and_rejects_midlevels():
    t = np.array([0.0, 1.0, 2.0])
    bits = [np.full(3, 1.2), np.zeros(3), np.full(3, 1.2), np.zeros(3)]
    assert list(lock_analysis.sample_code(t, bits, [0.5, 1.5], 0.6)) == [5, 5]
    bits[1] = np.array([0.0, 0.6, 1.2])
    with pytest.raises(ValueError):
        lock_analysis.sample_code(t, bits, [1.0], 0.6)


def test_modulator_reference_continues_the_warm_up():
    model = mash.Mash111()
    model.warm_up(CHANNEL.k, CHANNEL.f, lock_decks.MASH_WARMUP)
    expected = [model.clock(CHANNEL.k, CHANNEL.f) for _ in range(12)]
    assert lock_analysis.modulator_reference(CHANNEL, 12) == expected
    assert all(5 <= value <= 14 for value in expected)



def test_window_moduli_are_the_codes_of_the_second_to_eleventh_periods():
    # The sync's second rank passes P on one period after the modulator
    # computed it, and the count starts at the third divider edge.
    assert list(lock_analysis.window_moduli(list(range(20)))) == list(range(17, 27))
    assert list(lock_analysis.window_moduli(list(range(11)))) == list(range(17, 27))


def test_window_moduli_reject_ten_codes():
    with pytest.raises(ValueError, match="modulator codes"):
        lock_analysis.window_moduli(list(range(10)))


# Ten-cycle analysis on synthetic waveforms

VDD = 1.2
STEP = 2e-12
FILTER = {"c1": 2.7e-12, "r2": 14.3e3, "r3": 8e3}
PULSE = 0.05
ICP = PULSE * (1 / FILTER["r2"] + 1 / FILTER["r3"])
LAGS = 1e-12 * np.array([120, 80, 100, 140, 60, 100, 90, 110, 130, 70])


def _square(t, rises, width, edge=20e-12):
    """Level VDD from each rise for width, with linear edges."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(t[-1])
    values.append(0.0)
    return np.interp(t, times, values)


def synthetic_ten(late_p=False, pump_sign=1.0, currents=(-5e-3, -7.5e-3)):
    """Waveforms of a ten-cycle run whose counts, lags, charge and power are known.

    The divider's periods take 16 + P oscillator cycles, with P of the
    period SYNC_LATENCY before when aligned and of one more period before
    when late_p. The reference
    leads each counted divider edge by LAGS, and each lag drives vcp by PULSE
    for its length, up when pump_sign is +1.
    """
    periods = lock_decks.TEN_SKIP + lock_decks.TEN_CYCLES + 2
    codes = lock_analysis.modulator_reference(CHANNEL, periods)
    shift = lock_decks.SYNC_LATENCY + (1 if late_p else 0)
    used = [codes[0]] * shift + codes[:len(codes) - shift]
    counts = np.array([16 + code for code in used])
    div_edges = 10e-9 + np.concatenate(([0], np.cumsum(counts))) * T_VCO
    t = np.arange(0.0, div_edges[-1] + 2e-9, STEP)

    # Oscillator rising through zero 0.3 of a cycle before each divider edge
    phase = 2 * np.pi * ((t - div_edges[0]) / T_VCO + 0.3)
    columns = {"time": t, "v(xip.outp)": 0.6 + 0.2 * np.sin(phase), "v(xip.outn)": 0.6 - 0.2 * np.sin(phase)}
    columns["v(div)"] = _square(t, div_edges, 0.5 * lock_decks.T_REF)

    # Reference leading the counted divider edges
    ref_edges = div_edges[lock_decks.TEN_SKIP:lock_decks.TEN_SKIP + lock_decks.TEN_CYCLES] - LAGS
    columns["v(ref)"] = _square(t, ref_edges, 0.5 * lock_decks.T_REF)

    # Modulus code of each period, changing 0.5 ns after its divider edge
    period = np.clip(np.searchsorted(div_edges[:-1] + 0.5e-9, t, side="right") - 1, 0, None)
    shown = np.asarray(codes)[period]
    for bit in range(4):
        columns[f"v(d{bit})"] = np.where((shown >> bit) & 1, VDD, 0.0)

    # Pump pulses as long as the lags
    vcp = np.full(t.size, 0.55)
    for edge, lag in zip(ref_edges, LAGS):
        vcp[(t >= edge) & (t < edge + lag)] += pump_sign * PULSE
    columns["v(xip.vcp)"] = vcp
    columns["v(xip.vz)"] = np.full(t.size, 0.55)
    columns["v(vctrl)"] = np.full(t.size, 0.55)
    columns["i(vdda)"] = np.full(t.size, currents[0])
    columns["i(vdd)"] = np.full(t.size, currents[1])
    return waveform.Waveforms(columns, "synthetic ten-cycle run"), codes


CORNER = blocks.Corner("tt", VDD, Path("header"), Path("netlist"), Path("."))


def test_ten_cycle_analysis_counts_an_aligned_divider():
    data, codes = synthetic_ten()
    result = lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)
    first = lock_decks.TEN_SKIP - lock_decks.SYNC_LATENCY
    assert result["moduli"] == [16 + code for code in codes[first:first + 10]]
    assert result["counts"] == result["moduli"]
    assert result["count_error"] == 0
    assert result["phase_errors_ps"] == pytest.approx(list(LAGS * 1e12), abs=0.5)


def test_ten_cycle_analysis_catches_p_a_period_late():
    data, codes = synthetic_ten(late_p=True)
    result = lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)
    first = lock_decks.TEN_SKIP - lock_decks.SYNC_LATENCY
    expected = sum(abs(codes[index - 1] - codes[index]) for index in range(first, first + 10))
    assert expected > 0
    assert result["count_error"] == expected


def test_correction_ratio_follows_the_pump_sign():
    data, _ = synthetic_ten()
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)["correction_ratio"] == pytest.approx(1.0, rel=0.02)
    data, _ = synthetic_ten(pump_sign=-1.0)
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)["correction_ratio"] == pytest.approx(-1.0, rel=0.02)
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, 2 * ICP, FILTER)["correction_ratio"] == pytest.approx(-0.5, rel=0.02)


def test_power_counts_both_supplies():
    data, _ = synthetic_ten()
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)["power_mw"] == pytest.approx(15.0, rel=1e-6)
    data, _ = synthetic_ten(currents=(-7.5e-3, -5e-3))
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)["power_mw"] == pytest.approx(15.0, rel=1e-6)
    data, _ = synthetic_ten(currents=(-5e-3, 0.0))
    assert lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_ten_cycle_analysis_rejects_a_wrong_modulator_code():
    data, _ = synthetic_ten()
    data["v(d0)"] = VDD - data["v(d0)"]
    with pytest.raises(lock.LockError, match="modulator codes"):
        lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)


def test_ten_cycle_analysis_rejects_missing_input():
    data, _ = synthetic_ten()
    del data["i(vdd)"]
    with pytest.raises(waveform.WaveformError):
        lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)
    data, _ = synthetic_ten()
    data["v(ref)"] = np.where(data["time"] < 60e-9, data["v(ref)"], 0.0)
    with pytest.raises(lock.LockError, match="reference edges"):
        lock_analysis.analyse_ten(data, CORNER, CHANNEL, ICP, FILTER)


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


# Settling run against the model

PARTS = lock.Characterisation(
    fit=blocks.OscillatorFit(band=8, vctrl=[0.35, 0.8], frequency=[3.17e9, 3.23e9],
                             coefficients=[0.0, 132e6, 0.0], vlock=0.558, kvco_lock=132e6,
                             kvco_window=130e6),
    code=6, delay=1.06e-9, icp=57e-6,
    filter={"c1": 2.7e-12, "r2": 14.3e3, "c2": 110e-12, "r3": 8e3, "c3": 10e-15, "r_switch": 165.0},
    network=blocks.InputNetwork(resistance=4.9e3, capacitance=5.3e-12, shunt=2e-15),
    realised=blocks.RealisedInput(length=9.4e-6, side=59.2e-6, shunt=2e-15))


def test_settling_model_carries_the_oscillator_input():
    model = lock_analysis.settling_model(PARTS, CHANNEL.n)
    assert (model.r_input, model.c_input) == (4.9e3, 5.3e-12)
    assert model.c3 == pytest.approx(10e-15 + lock_decks.VCTRL_WIRE + 2e-15)
    assert (model.icp, model.kvco, model.n) == (57e-6, 132e6, CHANNEL.n)


def test_settling_deck_loads_vctrl_with_the_realised_input():
    text = lock_decks.settling_deck(CORNER, PARTS, np.array([5e-9, 13e-9, 21e-9]), np.array([4.9e-9, 5e-9]),
                              CHANNEL.frequency)
    assert "xvin_r vctrl vin_c 0 rppd" in text
    assert "xvin_c vin_c 0 cap_cmim w=5.9200e-05" in text
    assert "cap_cmim w=1.412" not in text
    assert "v(vin_c)=0.558000" in text


def test_model_error_is_the_largest_gap_in_both_orders():
    measured = np.array([500e-12, 300e-12, 100e-12])
    assert lock_analysis.model_error_pct(measured, [500e-12, 250e-12, 100e-12]) == pytest.approx(10.0)
    assert lock_analysis.model_error_pct(measured, [500e-12, 350e-12, 80e-12]) == pytest.approx(10.0)
    assert lock_analysis.model_error_pct(measured, [440e-12, 300e-12, 100e-12]) == pytest.approx(12.0)
    assert lock_analysis.model_error_pct(measured[::-1], [100e-12, 300e-12, 440e-12]) == pytest.approx(12.0)
    assert lock_analysis.model_error_pct(measured, measured, step=1e-9) == 0.0


@pytest.mark.parametrize("measured, predicted", [([], []), ([1e-12, 2e-12], [1e-12]),
                                                 ([1e-12, np.nan], [1e-12, 1e-12])])
def test_model_error_rejects_garbled_input(measured, predicted):
    with pytest.raises(ValueError):
        lock_analysis.model_error_pct(measured, predicted)


def test_linear_phase_errors_start_at_the_step():
    model = lock_analysis.settling_model(PARTS, CHANNEL.n)
    errors = lock_analysis.linear_phase_errors(model, 875)
    assert errors.size == 875
    assert errors[0] == pytest.approx(lock_decks.START_ERROR, rel=1e-6)
    assert -0.5 * lock_decks.START_ERROR < errors.min() < -0.1 * lock_decks.START_ERROR
    assert abs(errors[-1]) < 0.01 * lock_decks.START_ERROR


def test_quantisation_is_the_edge_train_offset():
    edges = 5e-9 + lock_decks.T_REF * np.arange(4) + np.array([10e-12, -20e-12, 0.0, 30e-12])
    assert lock_analysis.quantisation(edges, 5e-9) == pytest.approx([10e-12, -20e-12, 0.0, 30e-12], abs=1e-18)


def test_settle_time_of_the_designed_loop():
    # The linear model's frequency error stays under 1 ppm after about 6 us.
    model = lock_analysis.settling_model(PARTS, CHANNEL.n)
    assert 5.0e-6 < lock_analysis.settle_time(model) < lock_decks.SETTLE_STOP - 0.5e-6
    assert lock_analysis.settle_time(model, limit=10e-6) < lock_analysis.settle_time(model)
    with pytest.raises(ValueError):
        lock_analysis.settle_time(model, stop=1e-6)


def test_sampled_model_takes_the_settling_run_values():
    params = lock_analysis.sampled_params(PARTS, CHANNEL)
    assert params.iunit * (12 + PARTS.code) == pytest.approx(57e-6)
    assert (params.r_input, params.c_input, params.tuning_node) == (4.9e3, 5.3e-12, "vctrl")
    assert params.div_delay == 1.06e-9 and params.leak == 0.0
    assert params.frequency(8, 0.558)[0] == pytest.approx(CHANNEL.frequency, rel=1e-9)
    assert [band for band, fit in enumerate(params.bands) if fit is not None] == [8]


def test_sampled_phase_errors_follow_the_linear_model():
    ratios = lock_decks.ratio_sequence(CHANNEL, 400)
    errors = lock_analysis.model_phase_errors(PARTS, CHANNEL, ratios, 300)
    offsets = lock_analysis.quantisation(lock_decks.ideal_edges(ratios, lock_decks.FIRST_EDGE, CHANNEL.frequency), lock_decks.FIRST_EDGE)
    linear = lock_analysis.linear_phase_errors(lock_analysis.settling_model(PARTS, CHANNEL.n), 300)
    assert errors[0] - offsets[0] == pytest.approx(lock_decks.START_ERROR, abs=5e-12)
    assert lock_analysis.model_error_pct(errors - offsets[:300], linear) < 15


# Integration method of the settling deck

def test_settling_deck_takes_its_method():
    edges, grid = np.array([5e-9, 13e-9, 21e-9]), np.array([4.9e-9, 5e-9])
    gear = lock_decks.settling_deck(CORNER, PARTS, edges, grid, CHANNEL.frequency)
    assert ".option method=gear maxord=2\n" in gear
    trap = lock_decks.settling_deck(CORNER, PARTS, edges, grid, CHANNEL.frequency, "trap")
    assert ".option method=trap\n" in trap and "gear" not in trap
    assert trap.replace("method=trap", "method=gear maxord=2") == gear
    with pytest.raises(ValueError):
        lock_decks.settling_deck(CORNER, PARTS, edges, grid, CHANNEL.frequency, "euler")


# Recorded characterisation

def _record(tmp_path, change=None):
    from dataclasses import asdict
    import json
    record = asdict(PARTS) | {"k": CHANNEL.k, "f": CHANNEL.f}
    if change:
        change(record)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(record))
    return path


def test_characterisation_reads_back_as_written(tmp_path):
    parts, channel = lock.load_characterisation(_record(tmp_path))
    assert parts == PARTS
    assert channel == CHANNEL


@pytest.mark.parametrize("change", [
    lambda record: record.pop("icp"),
    lambda record: record["filter"].pop("r3"),
    lambda record: record["network"].update(resistance=float("nan")),
    lambda record: record["fit"].update(colour=1),
    lambda record: record.update(k=31),
    lambda record: record.update(delay="1 ns"),
])
def test_characterisation_rejects_a_garbled_record(tmp_path, change):
    with pytest.raises(lock.LockError):
        lock.load_characterisation(_record(tmp_path, change))


def test_characterisation_rejects_a_missing_or_broken_file(tmp_path):
    with pytest.raises(lock.LockError):
        lock.load_characterisation(tmp_path / "none.json")
    broken = tmp_path / "fit.json"
    broken.write_text('{"fit": ')
    with pytest.raises(lock.LockError):
        lock.load_characterisation(broken)


# Schedule of the whole bench

class _Tally:
    """Counts the stand-in simulations that run at once."""

    def __init__(self):
        import threading
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.order = []

    def run(self, name, seconds, count=1, result=None):
        import time
        with self.lock:
            self.running += count
            self.most = max(self.most, self.running)
            self.order.append(f"{name} start")
        time.sleep(seconds)
        with self.lock:
            self.running -= count
            self.order.append(f"{name} end")
        return result


def _stub_bench(monkeypatch, tally, fail_fit=False):
    def fit_oscillator(corner, target, pool=None, width=1, predict=False):
        tally.fit_options = (pool is not None, width, predict)
        if fail_fit:
            raise blocks.BlockError("no band reaches the target")
        return tally.run("fit", 0.3, 2, PARTS.fit)

    monkeypatch.setattr(blocks, "fit_oscillator", fit_oscillator)
    monkeypatch.setattr(blocks, "divider_delay", lambda corner, target: tally.run("delay", 0.2, 1, PARTS.delay))
    monkeypatch.setattr(blocks, "pump_current", lambda corner, code, vcp: tally.run(
        "pump", 0.05, 1, (PARTS.icp, {"iup": PARTS.icp, "idn": PARTS.icp})))
    monkeypatch.setattr(blocks, "vco_input", lambda corner, band, vctrl: tally.run("input", 0.05, 1, PARTS.network))
    monkeypatch.setattr(blocks, "realise_input", lambda corner, network, vctrl: tally.run(
        "realise", 0.05, 1, PARTS.realised))
    monkeypatch.setattr(blocks, "filter_values", lambda corner: tally.run("filter", 0.05, 1, PARTS.filter))
    monkeypatch.setattr(lock, "ten_cycle_run", lambda corner, channel, fit, code: tally.run(
        "ten", 0.4, 1, ({"ten": True}, {"ten_analysis_s": 1.0})))
    monkeypatch.setattr(lock, "settling_run", lambda corner, channel, parts, method: tally.run(
        f"settle {method} {parts.delay}", 0.2, 1, {"settle": True}))
    monkeypatch.setattr(lock_analysis, "analyse_ten", lambda data, corner, channel, icp, values: dict(data, icp=icp))


def test_bench_runs_its_parts_side_by_side(monkeypatch, tmp_path):
    tally = _Tally()
    _stub_bench(monkeypatch, tally)
    corner = blocks.Corner("tt", VDD, Path("header"), Path("netlist"), tmp_path)
    parts, settle, ten = lock.run_bench(corner, CHANNEL, method="trap")
    assert parts == PARTS and settle == {"settle": True}
    assert ten == {"ten": True, "icp": PARTS.icp, "ten_analysis_s": 1.0}
    assert tally.most == 3
    assert tally.fit_options == (True, 2, True)
    order = tally.order
    assert order.index("delay start") < order.index("fit end")
    assert order.index("fit end") < order.index("ten start") < order.index("filter end")
    assert order.index(f"settle trap {PARTS.delay} start") > max(order.index("delay end"), order.index("filter end"))
    assert (tmp_path / "fit.json").is_file()


def test_bench_stops_after_the_characterisation_when_asked(monkeypatch, tmp_path):
    tally = _Tally()
    _stub_bench(monkeypatch, tally)
    corner = blocks.Corner("tt", VDD, Path("header"), Path("netlist"), tmp_path)
    assert lock.run_bench(corner, CHANNEL, characterise_only=True) == (PARTS, None, None)
    assert not any(entry.startswith(("ten", "settle")) for entry in tally.order)


def test_bench_fails_when_the_fit_fails(monkeypatch, tmp_path):
    tally = _Tally()
    _stub_bench(monkeypatch, tally, fail_fit=True)
    corner = blocks.Corner("tt", VDD, Path("header"), Path("netlist"), tmp_path)
    with pytest.raises(blocks.BlockError):
        lock.run_bench(corner, CHANNEL)
    assert "ten start" not in tally.order
    assert not (tmp_path / "fit.json").exists()


# Rerun of one arm

def _signoff_environment(monkeypatch, folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_rerun_takes_the_arm_and_method(monkeypatch, tmp_path, capsys):
    from makfrac import lock_rerun
    _signoff_environment(monkeypatch, tmp_path)
    calls = []
    monkeypatch.setattr(lock, "settling_run", lambda corner, channel, parts, method, name: calls.append(
        (method, name, parts.delay)) or {"freq_error_ppm": 2.5})
    assert lock_rerun.main(["settle", str(_record(tmp_path)), "--method", "trap"]) == 0
    assert calls == [("trap", "settle_trap", PARTS.delay)]
    assert "freq_error_ppm = 2.5" in capsys.readouterr().out
    assert (tmp_path / "settle_trap.json").is_file()

    monkeypatch.setattr(lock, "ten_cycle_run", lambda corner, channel, fit, code: ({"code": code}, {"ten_analysis_s": 9.0}))
    monkeypatch.setattr(lock_analysis, "analyse_ten", lambda data, corner, channel, icp, values: {"count_error": data["code"]})
    assert lock_rerun.main(["ten", str(_record(tmp_path))]) == 0
    assert "count_error = 6" in capsys.readouterr().out


def test_rerun_fails_on_a_garbled_record(monkeypatch, tmp_path, capsys):
    from makfrac import lock_rerun
    _signoff_environment(monkeypatch, tmp_path)
    path = _record(tmp_path, lambda record: record.pop("filter"))
    assert lock_rerun.main(["settle", str(path)]) == 1
    assert "lock rerun failed" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert lock_rerun.main(["ten", str(_record(tmp_path))]) == 1


# Amplitude loop in the ten-cycle run

def test_ten_cycle_deck_starts_vreg_at_the_settled_level():
    for pump_on in (False, True):
        text = lock_decks.ten_cycle_deck(CORNER, CHANNEL, PARTS.fit, PARTS.code, 5e-9, 40e-9, pump_on, 0.3342)
        line = next(line for line in text.splitlines() if line.startswith(".ic v(xip.xvco.vreg)="))
        # The amplitude loop's memory starts at the same level
        assert sorted(line.split()[1:]) == sorted(f"v(xip.{node})=0.334200"
                                                  for node in (vco_bench.REGULATION, *vco_bench.MEMORY))
        assert "ikick 0 xip.outp" in text


@pytest.mark.parametrize("level", [float("nan"), 0.0, -0.1, VDD + 0.1])
def test_ten_cycle_deck_refuses_a_garbled_level(level):
    with pytest.raises(ValueError, match="amplitude loop"):
        lock_decks.ten_cycle_deck(CORNER, CHANNEL, PARTS.fit, PARTS.code, 5e-9, 40e-9, True, level)


def test_settled_level_comes_from_this_corner_anchors(monkeypatch, tmp_path):
    from makfrac import vco_bench
    corner = blocks.Corner("fast", 1.26, Path("header"), Path("netlist"), tmp_path)
    calls = []
    monkeypatch.setattr(vco_bench, "anchor", lambda header, netlist, workdir: calls.append(
        (header, netlist, workdir)) or "states")
    monkeypatch.setattr(vco_bench, "regulation_level", lambda states, band, vctrl: {
        ("states", 8, 0.558): 0.3342}[states, band, vctrl])
    assert lock.settled_level(corner, PARTS.fit) == 0.3342
    assert calls == [(Path("header"), Path("netlist"), tmp_path / "vco")]


def test_ten_cycle_deck_shunts_every_node_for_its_operating_point():
    text = lock_decks.ten_cycle_deck(CORNER, CHANNEL, PARTS.fit, PARTS.code, 5e-9, 40e-9, True, 0.3342)
    assert ".option rshunt=1e12\n" in text


def test_lock_decks_write_time_to_thirteen_digits():
    ten = lock_decks.ten_cycle_deck(CORNER, CHANNEL, PARTS.fit, PARTS.code, 5e-9, 40e-9, True, 0.3342)
    settle = lock_decks.settling_deck(CORNER, PARTS, np.array([5e-9, 13e-9, 21e-9]), np.array([4.9e-9, 5e-9]),
                                      CHANNEL.frequency)
    for text in (ten, settle):
        assert text.index("set numdgt=12") < text.index("wrdata")


def test_loop_runs_are_foreground():
    # The settling and ten-cycle runs are the lock bench's longest chain
    for function in (lock.settling_run, lock.ten_cycle_run):
        assert function.__wrapped__.__name__ == function.__name__
