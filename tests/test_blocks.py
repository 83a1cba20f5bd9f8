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


# Oscillator control input

FREQUENCIES = np.logspace(4, 8, 41)


def test_input_network_fit_recovers_a_known_network():
    known = blocks.InputNetwork(resistance=4.9e3, capacitance=5.3e-12, shunt=20e-15)
    fitted = blocks.fit_input_network(FREQUENCIES, known.admittance(FREQUENCIES))
    assert fitted.resistance == pytest.approx(4.9e3, rel=1e-3)
    assert fitted.capacitance == pytest.approx(5.3e-12, rel=1e-3)
    assert fitted.shunt == pytest.approx(20e-15, rel=1e-2)


def test_input_network_fit_tells_resistance_from_capacitance():
    slow = blocks.InputNetwork(resistance=9.8e3, capacitance=5.3e-12, shunt=20e-15)
    large = blocks.InputNetwork(resistance=4.9e3, capacitance=10.6e-12, shunt=20e-15)
    assert blocks.fit_input_network(FREQUENCIES, slow.admittance(FREQUENCIES)).resistance == \
        pytest.approx(9.8e3, rel=1e-3)
    assert blocks.fit_input_network(FREQUENCIES, large.admittance(FREQUENCIES)).capacitance == \
        pytest.approx(10.6e-12, rel=1e-3)


def test_input_network_fit_fails_on_a_network_it_cannot_hold():
    # Two branches with corners a decade apart miss one series RC by over 3 %.
    first = blocks.InputNetwork(resistance=50e3, capacitance=3e-12, shunt=1e-15)
    second = blocks.InputNetwork(resistance=2e3, capacitance=3e-12, shunt=1e-15)
    with pytest.raises(ValueError, match="miss"):
        blocks.fit_input_network(FREQUENCIES, first.admittance(FREQUENCIES) + second.admittance(FREQUENCIES))


def test_input_network_fit_recovers_a_gate_conductance():
    # 10 nS is 3 % of the admittance at 10 kHz
    known = blocks.InputNetwork(resistance=4.4e3, capacitance=4.8e-12, shunt=3.5e-15, conductance=10e-9)
    fitted = blocks.fit_input_network(FREQUENCIES, known.admittance(FREQUENCIES))
    print(f"fitted network: {fitted}")
    assert fitted.conductance == pytest.approx(10e-9, rel=1e-3)
    assert fitted.resistance == pytest.approx(4.4e3, rel=1e-3)
    assert fitted.capacitance == pytest.approx(4.8e-12, rel=1e-3)


def fake_input(monkeypatch, admittance, decks, tune=None):
    def simulate(folder, name, text, max_points, data, required=()):
        decks.append(text)
        return {"frequency": FREQUENCIES, "yin": admittance,
                "tune": np.ones(FREQUENCIES.size) if tune is None else tune}
    monkeypatch.setattr(blocks.waveform, "simulate", simulate)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "signoff")


def test_vco_input_holds_the_regulation_level(tmp_path, monkeypatch):
    corner = blocks.Corner("fast", 1.26, tmp_path / "h", tmp_path / "n", tmp_path)
    known = blocks.InputNetwork(resistance=4.4e3, capacitance=4.8e-12, shunt=3.5e-15, conductance=10e-9)
    decks = []
    tune = 1 / (1 + 2j * np.pi * FREQUENCIES * known.resistance * known.capacitance)
    fake_input(monkeypatch, known.admittance(FREQUENCIES), decks, tune)
    network = blocks.vco_input(corner, 6, 0.571, regulation=0.3342)
    blocks.vco_input(corner, 6, 0.571)
    print(f"held input: {network}")
    assert "\nvhold xvco.vreg 0 dc 0.334200\n" in decks[0]
    assert "vhold" not in decks[1]
    assert network.conductance == pytest.approx(10e-9, rel=1e-3)


def test_vco_input_with_a_garbled_sweep_fails(tmp_path, monkeypatch):
    corner = blocks.Corner("fast", 1.26, tmp_path / "h", tmp_path / "n", tmp_path)
    fake_input(monkeypatch, np.where(FREQUENCIES > 1e6, np.nan, 1j * FREQUENCIES), [])
    with pytest.raises(blocks.BlockError, match="band 6, vctrl 0.571"):
        blocks.vco_input(corner, 6, 0.571, regulation=0.3342)


@pytest.mark.parametrize("f, admittance", [
    (FREQUENCIES[:3], np.ones(3) * 1j),
    (FREQUENCIES, -1j * np.ones(41)),
    (FREQUENCIES[::-1], 1j * FREQUENCIES),
    (FREQUENCIES, np.where(FREQUENCIES > 1e6, np.nan, 1j * FREQUENCIES)),
])
def test_input_network_fit_rejects_garbled_input(f, admittance):
    with pytest.raises(ValueError):
        blocks.fit_input_network(f, admittance)


def test_rppd_length_from_two_probes():
    # 400 ohm of heads and 500 ohm per micrometre
    lengths = (10e-6, 40e-6)
    resistances = (5.4e3, 20.4e3)
    assert blocks.rppd_length(lengths, resistances, 4.9e3) == pytest.approx(9e-6)
    assert blocks.rppd_length(lengths[::-1], resistances[::-1], 4.9e3) == pytest.approx(9e-6)
    with pytest.raises(ValueError):
        blocks.rppd_length(lengths, resistances[::-1], 4.9e3)
    with pytest.raises(ValueError):
        blocks.rppd_length(lengths, resistances, 100.0)


def test_cmim_side_from_two_probes():
    # 1.5 fF/um^2 and 0.1 fF/um of edge
    sides = (10e-6, 40e-6)
    capacitances = [1.5e-3 * side ** 2 + 0.1e-9 * 4 * side for side in sides]
    side = 60e-6
    target = 1.5e-3 * side ** 2 + 0.1e-9 * 4 * side
    assert blocks.cmim_side(sides, capacitances, target) == pytest.approx(side)
    with pytest.raises(ValueError):
        blocks.cmim_side(sides, capacitances, -1e-12)


def test_realised_input_lines():
    text = blocks.RealisedInput(length=9.4e-6, side=59.2e-6, shunt=2e-15).netlist("vctrl")
    assert "xvin_r vctrl vin_c 0 rppd w=5.000e-07 l=9.4000e-06" in text
    assert "xvin_c vin_c 0 cap_cmim w=5.9200e-05 l=5.9200e-05" in text
    assert "xvin_shunt vctrl 0 cparasitic c=2.0000e-15" in text


# Fit tolerance

def _curve(vctrl, target_at_vmid):
    return target_at_vmid + 130e6 * (vctrl - 0.576) - 20e6 * (vctrl - 0.576) ** 2


@pytest.mark.parametrize("target", [24.97 * blocks.FREF, 25.6 * blocks.FREF, 26.23 * blocks.FREF])
def test_lock_point_holds_a_measurement_scatter_at_any_channel(target):
    vctrl = np.linspace(0.35, 0.8, 7)
    scatter = target * 80e-6 * np.array([1, -1, 1, -1, 1, -1, 1])
    vlock, _ = blocks.lock_point(vctrl, _curve(vctrl, target) + scatter, target)
    assert vlock == pytest.approx(0.576, abs=0.005)


def test_lock_point_rejects_a_point_beyond_the_repeatability():
    vctrl = np.linspace(0.35, 0.8, 7)
    frequency = _curve(vctrl, 3.2e9)
    frequency[3] += 3.2e9 * 600e-6
    with pytest.raises(ValueError, match="ppm"):
        blocks.lock_point(vctrl, frequency, 3.2e9)


# Pump points

def pump_log(currents):
    return "\n".join(f"{name} = {value:.6e}" for name, value in currents.items()) + "\n"


def fake_pump(monkeypatch, currents, decks):
    def run(deck, folder, max_points, outputs=(), env=None):
        decks.append(deck.read_text())
        return pump_log(currents)
    monkeypatch.setattr(blocks.waveform, "run_ngspice", run)


def test_pump_points_reads_each_point(tmp_path, monkeypatch):
    corner = blocks.Corner("tt", 1.2, tmp_path / "h", tmp_path / "n", tmp_path)
    decks = []
    fake_pump(monkeypatch, {"iup_4590_7": 61e-6, "idn_4590_7": 59e-6,
                            "iup_5724_6": 55e-6, "idn_5724_6": 57e-6}, decks)
    table = blocks.pump_points(corner, [(0.459, 7), (0.5724, 6), (0.459, 7)])
    print(f"pump table: {table}")
    assert table == {(4590, 7): (61e-6, 59e-6), (5724, 6): (55e-6, 57e-6)}
    assert decks[0].splitlines().count("op") == 4
    assert "alter vvcp dc = 0.459000" in decks[0] and "alter vvcp dc = 0.572400" in decks[0]
    assert "alter vt1_sel dc = 1.2" in decks[0] and "alter vt0_sel dc = 1.2" in decks[0]


def test_pump_table_covers_every_code(tmp_path, monkeypatch):
    corner = blocks.Corner("tt", 1.2, tmp_path / "h", tmp_path / "n", tmp_path)
    currents = {f"{kind}_6000_{code}": (40 + code) * 1e-6 for code in range(16) for kind in ("iup", "idn")}
    fake_pump(monkeypatch, currents, [])
    table = blocks.pump_table(corner, [0.6])
    assert sorted(table) == [(6000, code) for code in range(16)]
    assert table[6000, 15] == (55e-6, 55e-6)


@pytest.mark.parametrize("currents", [{"iup_4590_7": 61e-6}, {"iup_4590_7": 61e-6, "idn_4590_7": 1e-9}])
def test_pump_points_with_a_missing_or_dead_current_fails(tmp_path, monkeypatch, currents):
    corner = blocks.Corner("tt", 1.2, tmp_path / "h", tmp_path / "n", tmp_path)
    fake_pump(monkeypatch, currents, [])
    with pytest.raises(blocks.BlockError):
        blocks.pump_points(corner, [(0.459, 7)])


def test_pump_points_without_points_fails(tmp_path):
    corner = blocks.Corner("tt", 1.2, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.pump_points(corner, [])


# Band search

def _frequency(band):
    return 2.93e9 / np.sqrt(1 - 0.018 * band)


def _bank():
    """Band frequencies at one vctrl, from a bank that loses equal capacitance steps."""
    return {band: _frequency(band) for band in range(16)}


def _anchors(bank, spread=0.02):
    return {(band, vctrl): bank[band] * (1 + spread * (vctrl - 0.575)) for band in (0, 15) for vctrl in (0.35, 0.8)}


def _binary(bank, target):
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if bank[middle] <= target else (low, middle)
    return [low, high]


def _counted(bank):
    calls = []

    def frequency_at(bands):
        calls.append(list(bands))
        return {band: bank[band] for band in bands}
    return frequency_at, calls


def test_predicted_band_of_an_even_bank():
    bank = _bank()
    falling = {band: bank[15 - band] for band in bank}
    for band in (3, 8.5, 12.25):
        target = _frequency(band)
        assert blocks.predicted_band(_anchors(bank), 0.575, target) == pytest.approx(band, abs=1e-9)
    assert blocks.predicted_band(_anchors(bank), 0.35, bank[8] * (1 - 0.0045)) == pytest.approx(8, abs=1e-9)
    with pytest.raises(ValueError):
        blocks.predicted_band(_anchors(falling), 0.575, TARGET)


def test_band_probes_split_the_interval_or_bracket_the_guess():
    assert blocks.band_probes(0, 15, 1) == [7]
    assert blocks.band_probes(7, 11, 1) == [9]
    assert blocks.band_probes(0, 15, 2) == [5, 10]
    assert blocks.band_probes(0, 15, 2, guess=8.7) == [8, 9]
    assert blocks.band_probes(0, 15, 2, guess=14.6) == [14]
    assert blocks.band_probes(0, 15, 2, guess=-0.4) == [1, 2]
    assert blocks.band_probes(8, 9, 2) == []


@pytest.mark.parametrize("target", [3.1e9, 3.2e9, 3.3e9, 2.95e9, 3.42e9, 2.9e9, 3.6e9])
def test_band_search_finds_the_pair_of_a_binary_search(target):
    bank = _bank()
    expected = _binary(bank, target)
    for width, guess in ((1, None), (2, None), (3, None), (2, 8.7), (2, 2.0), (2, 13.4)):
        frequency_at, calls = _counted(bank)
        assert blocks.search_bands(frequency_at, target, width, guess) == expected
        assert max(len(bands) for bands in calls) <= width


def test_band_search_with_a_good_guess_takes_one_step():
    bank = _bank()
    target = 0.5 * (bank[8] + bank[9])
    frequency_at, calls = _counted(bank)
    assert blocks.search_bands(frequency_at, target, 2, guess=8.7) == [8, 9]
    assert calls == [[8, 9]]
    frequency_at, calls = _counted(bank)
    assert blocks.search_bands(frequency_at, target, 1) == [8, 9]
    assert len(calls) == 4


def test_band_search_fails_on_a_bank_that_does_not_rise():
    bank = _bank()
    bank[9], bank[8] = bank[8], bank[9]
    frequency_at, _ = _counted(bank)
    with pytest.raises(blocks.BlockError):
        blocks.search_bands(frequency_at, 0.5 * (bank[8] + bank[9]), 2, guess=8.2)


def test_anchor_frequencies_need_every_anchor_run(tmp_path):
    corner = blocks.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)
    folder = tmp_path / "vco" / "anchor" / "band00_v0350"
    folder.mkdir(parents=True)
    t = np.arange(0, 12e-9, 5e-12)
    (folder / "tank.txt").write_text("time v(outp) v(outn)\n" + "\n".join(
        f"{time:.6e} {0.5 * np.sin(2 * np.pi * 3e9 * time):.6e} 0" for time in t) + "\n")
    with pytest.raises(blocks.BlockError, match="band 0 at vctrl 0.8"):
        blocks.anchor_frequencies(corner)


# Tuning transfer against the fitted input network

def test_tuning_check_passes_the_networks_own_transfer_and_catches_a_doubled_resistance():
    network = blocks.InputNetwork(resistance=4.9e3, capacitance=5.3e-12, shunt=3e-15)
    f = np.logspace(4, 8, 41)
    own = 1 / (1 + 2j * np.pi * f * network.resistance * network.capacitance)
    assert blocks.check_tuning(network, f, own) < 1e-12
    doubled = 1 / (1 + 2j * np.pi * f * 2 * network.resistance * network.capacitance)
    with pytest.raises(ValueError):
        blocks.check_tuning(network, f, doubled)
    with pytest.raises(ValueError):
        blocks.check_tuning(network, f, np.conj(own))


@pytest.mark.parametrize("f, transfer", [([1e4, 1e5], [1.0]), ([1e4, 1e5], [1.0, np.nan]), ([1e9, 2e9], [0.01, 0.005])])
def test_tuning_check_rejects_garbled_or_missing_points(f, transfer):
    network = blocks.InputNetwork(resistance=4.9e3, capacitance=5.3e-12, shunt=3e-15)
    with pytest.raises(ValueError):
        blocks.check_tuning(network, f, transfer)
