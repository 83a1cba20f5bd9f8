"""Reference spur bench."""

from pathlib import Path

import numpy as np
import pytest

from makfrac import blocks, lock_decks, spur_bench, waveform
from makfrac.spur_bench import SpurError

FREF = blocks.FREF
T_REF = blocks.T_REF
VALUES = {"c1": 3e-12, "r2": 16e3, "r3": 4.5e3}


# Sideband

def test_sideband_of_a_known_ripple():
    # 125 MHz/V and 10 uV give a 1.25 kHz deviation, an index of 1e-5 and
    # sidebands at -106.02 dBc on the oscillator.
    assert spur_bench.sideband_dbc(125e6, 10e-6, divide=1) == pytest.approx(-106.021, abs=1e-3)
    assert spur_bench.sideband_dbc(125e6, 10e-6) == pytest.approx(-112.041, abs=1e-3)
    assert spur_bench.sideband_dbc(250e6, 10e-6) - spur_bench.sideband_dbc(125e6, 10e-6) \
        == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("kvco, amplitude", [
    (125e6, 0.0), (125e6, -1e-6), (0.0, 1e-6), (-125e6, 1e-6), (np.nan, 1e-6), (125e6, np.inf),
    (125e6, 0.5),
])
def test_sideband_rejects_a_missing_or_wide_ripple(kvco, amplitude):
    with pytest.raises(ValueError):
        spur_bench.sideband_dbc(kvco, amplitude)


def test_input_transfer_at_the_corner_and_far_above():
    network = blocks.InputNetwork(resistance=5e3, capacitance=1 / (2 * np.pi * 5e3 * 10e6), shunt=0.1e-12)
    assert spur_bench.input_transfer(network, 10e6) == pytest.approx(2 ** -0.5, rel=1e-9)
    assert spur_bench.input_transfer(network, FREF) == pytest.approx(1 / np.hypot(1, 12.5), rel=1e-9)


# Static offset search

class Pump:
    """Net charge a cycle of a pump whose switching adds charge at aligned edges."""

    def __init__(self, aligned, current, curvature=0.0):
        self.aligned, self.current, self.curvature = aligned, current, curvature
        self.calls = []

    def __call__(self, offsets):
        self.calls.append(list(offsets))
        return [self.aligned + self.current * offset + self.curvature * offset ** 2 for offset in offsets]


def test_offset_of_a_linear_pump():
    pump = Pump(2e-15, 50e-6)
    offset, history = spur_bench.static_offset(pump, 0.0, -50e-12, 0.2e-12)
    assert offset == pytest.approx(-40e-12, abs=0.01e-12)
    assert pump.calls[0] == [0.0, -50e-12]
    assert len(history) == 3


def test_offset_of_a_curved_pump_in_either_order():
    # The charge rises faster with the offset near lock, as in the transistor runs.
    results = []
    for first, second in ((0.0, -50e-12), (-50e-12, 0.0)):
        pump = Pump(1.7e-15, 40e-6, curvature=-4e5)
        offset, history = spur_bench.static_offset(pump, first, second, 0.2e-12)
        assert abs(pump([offset])[0]) < 0.2e-12 * 80e-6
        assert len(history) <= spur_bench.SEARCH_RUNS
        results.append(offset)
    root = (40e-6 - np.sqrt(40e-6 ** 2 + 4 * 4e5 * 1.7e-15)) / (2 * 4e5)
    assert results == pytest.approx([root, root], abs=0.2e-12)


def test_offset_of_a_pump_that_loses_charge_at_aligned_edges():
    offset, _ = spur_bench.static_offset(Pump(-1e-15, 40e-6), 0.0, -50e-12, 0.2e-12)
    assert offset == pytest.approx(25e-12, abs=0.2e-12)


def test_offset_search_fails_on_swapped_pulses():
    with pytest.raises(SpurError, match="does not rise"):
        spur_bench.static_offset(Pump(2e-15, -40e-6), 0.0, -50e-12, 0.2e-12)
    with pytest.raises(SpurError, match="does not rise"):
        spur_bench.static_offset(Pump(2e-15, 0.0), 0.0, -50e-12, 0.2e-12)


def test_secant_pair_brackets_zero_in_either_order():
    history = {-8e-12: -0.09e-15, -7e-12: -0.05e-15, 0.0: 0.5e-15, -50e-12: -2.5e-15}
    assert spur_bench.secant_pair(history) == (-7e-12, 0.0)
    assert spur_bench.secant_pair(dict(reversed(list(history.items())))) == (-7e-12, 0.0)
    history = {-8e-12: 0.09e-15, -50e-12: -2.5e-15, -7e-12: 0.05e-15}
    assert spur_bench.secant_pair(history) == (-7e-12, -50e-12)
    assert spur_bench.secant_pair({0.0: 0.5e-15, -50e-12: 0.2e-15}) == (-50e-12, 0.0)


def test_offset_search_fails_where_the_charge_falls_with_the_lag():
    # As at fast with the default tolerance: -0.05 fC at -7 ps but -0.19 fC at -5.4 ps.
    charges = {0.0: 0.496e-15, -50e-12: -2.496e-15, -8.29e-12: -0.085e-15}

    def charge_at(offsets):
        return [charges.get(offset, -0.19e-15 if offset > -7e-12 else -0.05e-15) for offset in offsets]

    with pytest.raises(SpurError):
        spur_bench.static_offset(charge_at, 0.0, -50e-12, 0.3e-12)


def test_offset_search_fails_on_a_broken_run_or_too_many_runs():
    with pytest.raises(SpurError, match="not finite"):
        spur_bench.static_offset(lambda offsets: [np.nan] * len(offsets), 0.0, -50e-12, 0.2e-12)
    with pytest.raises(SpurError, match="after 3 runs"):
        spur_bench.static_offset(Pump(1.7e-15, 40e-6, curvature=-4e5), 0.0, -50e-12, 0.01e-12, runs=3)
    with pytest.raises(ValueError):
        spur_bench.static_offset(Pump(2e-15, 40e-6), 0.0, 0.0, 0.2e-12)


# Oscillator gain

def test_lock_gain_of_a_known_parabola_in_any_order():
    def curve(v):
        return 3.2e9 + 150e6 * (v - 0.56) - 40e6 * (v - 0.56) ** 2

    points = [0.38, 0.62, 0.7125]
    for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
        vctrl = [points[index] for index in order]
        vlock, kvco, window = spur_bench.lock_gain(vctrl, [curve(v) for v in vctrl], 3.2e9)
        assert vlock == pytest.approx(0.56, abs=1e-9)
        assert kvco == pytest.approx(150e6, rel=1e-9)
        assert window == pytest.approx((curve(0.7125) - curve(0.38)) / (0.7125 - 0.38), rel=1e-9)


def test_lock_gain_outside_the_ends_gives_none():
    assert spur_bench.lock_gain([0.38, 0.55, 0.71], [3.17e9, 3.19e9, 3.21e9], 3.22e9) is None
    assert spur_bench.lock_gain([0.38, 0.55, 0.71], [3.17e9, 3.19e9, 3.21e9], 3.16e9) is None


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.38, 0.55], [3.17e9, 3.19e9]),
    ([0.38, 0.55, 0.71], [3.17e9, 3.19e9]),
    ([0.38, 0.55, 0.71], [3.21e9, 3.19e9, 3.17e9]),
    ([0.38, 0.38, 0.71], [3.17e9, 3.19e9, 3.21e9]),
    ([0.38, 0.55, 0.71], [3.17e9, np.nan, 3.21e9]),
])
def test_lock_gain_rejects_garbled_points(vctrl, frequency):
    with pytest.raises(ValueError):
        spur_bench.lock_gain(vctrl, frequency, 3.19e9)


def test_anchor_vctrl_inverts_the_band_prediction():
    frequencies = {(0, 0.35): 2.90e9, (0, 0.8): 2.96e9, (15, 0.35): 3.40e9, (15, 0.8): 3.47e9}
    vctrl = spur_bench.anchor_vctrl(frequencies, 9, 3.2e9, (0.38, 0.7125))
    assert blocks.predicted_band(frequencies, vctrl, 3.2e9) == pytest.approx(9, abs=0.01)
    assert spur_bench.anchor_vctrl(frequencies, 9, 3.19e9, (0.38, 0.7125)) < vctrl
    assert spur_bench.anchor_vctrl(frequencies, 10, 3.2e9, (0.38, 0.7125)) == pytest.approx(0.41)


# Cycles in lock

def edge(t, at, vdd=1.14, rise=100e-12):
    """Clock of period T_REF that rises through vdd / 2 at `at`."""
    phase = np.mod(t - at + T_REF / 2, T_REF) - T_REF / 2
    return vdd * np.clip(0.5 + phase / rise, 0, 1) * (phase < T_REF / 4)


def lock_run(offset=-45e-12, charge=0.4e-15, ripple=0.3e-6, growth=0.0, stop=None):
    """Waveforms of a loop in lock: a net charge a cycle on C1 alone and a tone on the varactor node."""
    stop = stop or lock_decks.FIRST_EDGE + (spur_bench.SKIP_CYCLES + spur_bench.COUNT_CYCLES + 1) * T_REF
    t = np.linspace(0, stop, 40001)
    vcp = 0.56 + charge / VALUES["c1"] * t / T_REF
    tone = ripple * (1 + growth * t / stop) * np.cos(2 * np.pi * FREF * t + 0.4)
    return waveform.Waveforms({
        "time": t, "v(ref)": edge(t, lock_decks.FIRST_EDGE), "v(div)": edge(t, lock_decks.FIRST_EDGE + offset),
        "v(vcp)": vcp, "v(vz)": vcp, "v(vctrl)": vcp + 30 * tone, "v(vin_c)": 0.56 + tone,
    }, "synthetic")


def test_cycle_figures_of_a_known_lock():
    figures = spur_bench.cycle_figures(lock_run(), 0.57, VALUES)
    assert figures["offset"] == pytest.approx(-45e-12, abs=0.5e-12)
    assert figures["charge"] == pytest.approx(0.4e-15, rel=1e-3)
    assert figures["ripple"] == pytest.approx(0.3e-6, rel=1e-3)
    assert figures["ripple_vctrl"] == pytest.approx(9e-6, rel=1e-3)


def test_cycle_figures_keep_the_signs():
    figures = spur_bench.cycle_figures(lock_run(offset=30e-12, charge=-0.2e-15), 0.57, VALUES)
    assert figures["offset"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures["charge"] == pytest.approx(-0.2e-15, rel=1e-3)


def test_cycle_figures_reject_a_ripple_still_growing():
    with pytest.raises(SpurError, match="not periodic"):
        spur_bench.cycle_figures(lock_run(growth=1.0), 0.57, VALUES)


def test_cycle_figures_reject_a_flat_varactor_node():
    with pytest.raises(SpurError, match="no 125 MHz ripple"):
        spur_bench.cycle_figures(lock_run(ripple=0.0), 0.57, VALUES)


def test_cycle_figures_reject_a_short_or_incomplete_run():
    with pytest.raises(SpurError, match="ends at"):
        spur_bench.cycle_figures(lock_run(stop=60e-9), 0.57, VALUES)
    data = lock_run()
    del data["v(vin_c)"]
    with pytest.raises(waveform.WaveformError):
        spur_bench.cycle_figures(data, 0.57, VALUES)
    data = lock_run()
    data["v(div)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        spur_bench.cycle_figures(data, 0.57, VALUES)


# Deck and run

@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return blocks.Corner("slow", 1.14, header, header, tmp_path)


REALISED = blocks.RealisedInput(length=20e-6, side=30e-6, shunt=0.1e-12)


def test_deck_drives_both_inputs_through_kit_buffers(corner):
    text = spur_bench.spur_deck(corner, 4, 0.5612, REALISED, -45e-12)
    first = lock_decks.FIRST_EDGE - blocks.EDGE_TIME / 2
    assert f"vref_src ref_src 0 pulse(0 1.14 {first:.6e}" in text
    assert f"vdiv_src div_src 0 pulse(0 1.14 {first - 45e-12:.6e}" in text
    assert "rdiv_src div_src div_in 50" in text and "xdiv_buf div div_in vbench 0 sg13g2_buf_2" in text
    assert "xpfd ref div rst up upb dn dnb vdda 0 pfd" in text
    assert "xcp up upb dn dnb low low high low high low vpre iunit vcp vz vdda 0 cp" in text
    assert "xvin_r vctrl vin_c 0 rppd" in text
    assert ".ic v(vcp)=0.561200 v(vz)=0.561200 v(vctrl)=0.561200 v(vin_c)=0.561200" in text
    assert "method=gear maxord=2" in text


def fake_ngspice(write, log="Transient timepoints = 1500\nTransient analysis time = 15.2\n"):
    def run(deck, folder, max_points, outputs=()):
        write(Path(folder))
        for name in outputs:
            if not (Path(folder) / name).is_file():
                raise waveform.SimulationError(f"output file {name} was not written")
        return log
    return run


def write_lock(folder):
    data = lock_run()
    names = ["time", "v(ref)", "v(div)", "v(vcp)", "v(vz)", "v(vctrl)", "v(vin_c)"]
    np.savetxt(folder / "spur.txt", np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")


def test_run_reads_its_own_waveforms(corner, monkeypatch):
    monkeypatch.setattr(waveform, "run_ngspice", fake_ngspice(write_lock))
    figures = spur_bench.run_offset(corner, 4, 0.56, REALISED, VALUES, -45e-12, "lock0")
    assert figures["charge"] == pytest.approx(0.4e-15, rel=1e-3)
    assert figures["analysis_s"] == 15.2


def test_run_fails_without_waveforms(corner, monkeypatch):
    monkeypatch.setattr(waveform, "run_ngspice", fake_ngspice(lambda folder: None))
    with pytest.raises(waveform.SimulationError):
        spur_bench.run_offset(corner, 4, 0.56, REALISED, VALUES, -45e-12, "lock0")


def test_run_fails_on_an_unparsed_line(corner, monkeypatch):
    def garbled(folder):
        write_lock(folder)
        lines = (folder / "spur.txt").read_text().splitlines()
        lines[100] = lines[100].replace(" ", " x", 1)
        (folder / "spur.txt").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(waveform, "run_ngspice", fake_ngspice(garbled))
    with pytest.raises(waveform.WaveformError, match="non-numeric"):
        spur_bench.run_offset(corner, 4, 0.56, REALISED, VALUES, -45e-12, "lock0")


def test_run_fails_without_its_analysis_time(corner, monkeypatch):
    monkeypatch.setattr(waveform, "run_ngspice", fake_ngspice(write_lock, log="Transient timepoints = 1500\n"))
    with pytest.raises(blocks.BlockError, match="analysis_s"):
        spur_bench.run_offset(corner, 4, 0.56, REALISED, VALUES, -45e-12, "lock0")


def test_bench_fails_without_the_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert spur_bench.main() == 1
    assert "ref_spur_dbc" not in capsys.readouterr().out
