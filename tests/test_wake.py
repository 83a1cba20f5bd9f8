import math
from pathlib import Path

import numpy as np
import pytest

from makfrac import vco_bench, wake, waveform


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


# Snapshot

def test_snapshot_takes_the_last_row_of_node_voltages(tmp_path):
    path = write(tmp_path / "snap.txt", ["time", "outp", "xvco.vreg", "time", "vdd#branch", "xcoil.l1:flux"],
                 [[0, 0.1, 0.2, 0, 1e-3, 5], [5e-8, 0.9, 0.3797, 5e-8, 2e-3, 6]])
    assert wake.read_snapshot(path) == pytest.approx({"outp": 0.9, "xvco.vreg": 0.3797})


def test_snapshot_fails_on_a_short_or_garbled_row(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("time outp vreg\n0 0.1 0.2\n5e-8 0.9\n")
    with pytest.raises(ValueError, match="fields"):
        wake.read_snapshot(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time outp vreg\n0 0.1 0.2\n5e-8 0.9 abc\n")
    with pytest.raises(ValueError, match="numeric"):
        wake.read_snapshot(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("time outp vreg\n")
    with pytest.raises(ValueError, match="no data"):
        wake.read_snapshot(empty)
    with pytest.raises(FileNotFoundError):
        wake.read_snapshot(tmp_path / "missing.txt")


def test_snapshot_fails_on_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time outp vreg\n0 0.1 0.2\n5e-8 0.9 nan\n")
    with pytest.raises(ValueError, match="vreg"):
        wake.read_snapshot(path)


def test_the_next_run_starts_from_the_cells_own_nets():
    snapshot = {"outp": 0.93, "xcoil.mid": 0.93, "xvco.vreg": 0.35, "xvco.xcsp.1": 0.93, "xvco.tg": 0.39,
                "xbias.na": 0.72}
    assert wake.cell_state(snapshot) == {"xvco.vreg": 0.35, "xvco.tg": 0.39}
    with pytest.raises(ValueError, match="xvco"):
        wake.cell_state({"outp": 0.93})


# Levels over whole cycles

def tank(frequency=3.2e9, stop=400e-9, points=40):
    t = np.linspace(0, stop, int(stop * frequency * points) + 1)
    return t, np.sin(2 * np.pi * frequency * t)


def test_cycle_means_remove_the_ripple_and_keep_the_drift():
    t, vdiff = tank()
    values = 0.4 + 1e3 * t + 5e-3 * np.sin(4 * np.pi * 3.2e9 * t)
    middles, means = wake.cycle_means(t, vdiff, values, 100e-9, 200e-9)
    assert means == pytest.approx(0.4 + 1e3 * middles, abs=2e-6)


def test_level_and_slope_read_the_last_cycles_and_the_drift():
    t, vdiff = tank()
    values = 0.38 - 2e3 * t + 3e-3 * np.cos(4 * np.pi * 3.2e9 * t)
    level, slope = wake.level_and_slope(t, vdiff, values, t[-1])
    assert slope == pytest.approx(-2e3, rel=1e-3)
    assert level == pytest.approx(0.38 - 2e3 * (t[-1] - wake.TAIL / 2), abs=20e-6)


def test_level_fails_without_a_running_tank():
    t = np.linspace(0, 400e-9, 10001)
    with pytest.raises(ValueError, match="crossings"):
        wake.level_and_slope(t, np.zeros_like(t), np.full_like(t, 0.4), t[-1])


def test_cycle_means_fail_on_unequal_lengths():
    t, vdiff = tank()
    with pytest.raises(ValueError, match="times"):
        wake.cycle_means(t, vdiff, np.zeros(t.size - 1), 0, t[-1])


# Decay

@pytest.mark.parametrize("deviation, slope", [(2e-3, -1e3), (-2e-3, 1e3)])
def test_a_shrinking_deviation_decays_with_deviation_over_slope(deviation, slope):
    assert wake.decay_time(deviation, slope) == pytest.approx(2e-6)


@pytest.mark.parametrize("deviation, slope", [(2e-3, 1e3), (-2e-3, -1e3), (2e-3, 1e-3), (2e-3, 0.0)])
def test_a_growing_or_held_deviation_never_decays(deviation, slope):
    assert math.isinf(wake.decay_time(deviation, slope))


def test_decay_fails_on_a_number_that_is_not_finite():
    with pytest.raises(ValueError, match="slope"):
        wake.decay_time(1e-3, float("nan"))


# State

def state(**changes):
    values = dict(band=8, vctrl=0.575, balance=0.38, reference={vco_bench.REGULATION: 0.38, "xvco.tg": 0.409},
                  frequency=3.2e9, swing=1.0, standby={vco_bench.REGULATION: {5e-6: 0.37, 5e-4: 0.39}})
    return wake.WakeState(**(values | changes))


def test_shift_adds_every_share_and_terms_keep_their_decay():
    woken = state(wake_swing=0.99, offsets={vco_bench.REGULATION: (150e-6, math.inf), "xvco.tg": (-50e-6, 3e-6)})
    assert woken.oscillates
    assert woken.shift == pytest.approx(100e-6)
    assert woken.terms == ((150e-6, math.inf), (-50e-6, 3e-6))


def test_bench_figures_of_a_wake():
    woken = state(wake_swing=0.97, offsets={vco_bench.REGULATION: (-120e-6, 1e-6)})
    figures = vco_bench.wake_figures(woken)
    assert figures["standby_vreg_mv"] == pytest.approx(10.0)
    assert figures["wake_swing_pct"] == pytest.approx(-3.0)
    assert figures["wake_shift_ppm"] == pytest.approx(-120.0)


def test_a_tank_that_does_not_start_gives_no_frequency_figure():
    figures = vco_bench.wake_figures(state(wake_swing=0.0))
    assert figures["wake_swing_pct"] == pytest.approx(-100.0)
    assert "wake_shift_ppm" not in figures


# Decks

def test_entry_deck_drops_en_while_the_kicked_tank_runs(tmp_path):
    text = wake.entry_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0.575,
                           {vco_bench.REGULATION: 0.3797})
    assert f"pwl(0.000000e+00 1.2 {wake.ENTRY_AT:.6e} 1.2 {wake.ENTRY_AT + wake.EDGE:.6e} 0)" in text
    assert "xen_osc en_osc en_osc_in vdd 0 sg13g2_buf_2" in text
    assert "xen en vdd 0 sg13g2_tiehi" in text
    assert " en_osc fast ibias vdd 0 vco" in text
    assert f".ic v({vco_bench.REGULATION})=0.3797" in text
    assert "ikick 0 outp" in text
    assert f"wrdata {wake.SNAPSHOT} all" in text


def test_standby_and_wake_decks_start_from_the_snapshot(tmp_path):
    snapshot = {"xvco.tg": 0.40, "xvco.vreg": 0.3515}
    standby = wake.standby_deck(tmp_path / "h", tmp_path / "n", 1.14, 0.575, snapshot)
    assert "pwl(0.000000e+00 0)" in standby and "ikick" not in standby
    assert ".ic v(xvco.tg)=0.4\n+ v(xvco.vreg)=0.3515" in standby
    woken = wake.wake_deck(tmp_path / "h", tmp_path / "n", 1.14, 0.575, snapshot)
    assert f"{wake.WAKE_AT:.6e} 0 {wake.WAKE_AT + wake.EDGE:.6e} 1.14)" in woken
    assert f"pulse(0 300u {wake.KICK_AT:g}" in woken
    assert f"tran {vco_bench.STEP:.4e} {wake.WAKE_STOP:.6e}" in woken
    # Only the wake run, which gives no frequency, loosens the truncation tolerance
    assert woken.count(f".option trtol={wake.WAKE_TRTOL}") == 1
    assert "trtol" not in standby
    held = wake.held_deck(tmp_path / "h", tmp_path / "n", 0.575, {vco_bench.REGULATION: 0.38})
    assert "trtol" not in held


def test_held_deck_holds_each_node_with_a_source(tmp_path):
    text = wake.held_deck(tmp_path / "h", tmp_path / "n", 0.575, {vco_bench.REGULATION: 0.38, "xvco.tg": 0.43})
    assert f"vhold0 {vco_bench.REGULATION} 0 dc 0.380000" in text
    assert "vhold1 xvco.tg 0 dc 0.430000" in text
    assert text.count(".control") == 1


def test_chain_runs_at_full_priority(tmp_path, monkeypatch):
    # The held run starts its ngspice run at full priority, and a run outside the chain does not
    lines = []

    def fake_run(folder, name, text, data, points):
        lines.append(waveform.command(Path(f"{name}.run.cir"), Path(f"{name}.log")))
        raise ValueError("stop after the command")

    monkeypatch.setattr(wake, "_run", fake_run)
    monkeypatch.setattr(wake, "held_deck", lambda *args: "deck")
    with pytest.raises(ValueError, match="stop after"):
        wake.held_run(tmp_path / "h", tmp_path / "n", 0.575, {}, tmp_path)
    assert lines[0][0] == "ngspice"
    assert waveform.command(Path("a.run.cir"), Path("a.log"))[0] == "nice"
    assert hasattr(wake.standby_and_wake, "__wrapped__")
