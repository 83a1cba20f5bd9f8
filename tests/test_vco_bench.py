"""Oscillator bench tests."""

from dataclasses import replace

from pathlib import Path

import numpy as np
import pytest

from makfrac import bench, vco_bench, waveform
from makfrac.vco_bench import (Oscillation, figures, kvco_at, kvco_spread, oscillation, overlap_min,
                               read_table, read_tank, window_margin, write_table)
from makfrac.waveform import WaveformError


def sine(frequency, amplitude, stop=10e-9, step=6e-12, phase=0.4):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


def write_tank(path, t, outp, outn):
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, outp, outn))
    path.write_text(f"time v(outp) v(outn)\n{rows}\n")


# Frequency and swing

def test_known_sine():
    t, v = sine(3.2e9, 0.45)
    result = oscillation(t, v, 2e-9)
    assert result.frequency == pytest.approx(3.2e9, rel=1e-4)
    assert result.swing == pytest.approx(0.45, rel=0.01)


def test_half_frequency_is_not_doubled():
    t, v = sine(1.6e9, 0.45)
    assert oscillation(t, v, 2e-9).frequency == pytest.approx(1.6e9, rel=1e-4)


def test_swapped_tank_sign_gives_same_figures():
    t, v = sine(3.35e9, 0.7)
    direct = oscillation(t, v, 2e-9)
    swapped = oscillation(t, -v, 2e-9)
    assert swapped.frequency == pytest.approx(direct.frequency, rel=1e-4)
    assert swapped.swing == pytest.approx(direct.swing, rel=1e-6)


def test_start_excludes_the_start_up():
    t, v = sine(3.0e9, 0.6)
    v = np.where(t < 4e-9, 0.05 * v, v)
    assert oscillation(t, v, 5e-9).swing == pytest.approx(0.6, rel=0.01)


def test_dead_oscillator_fails():
    t, v = sine(3.2e9, 0.01)
    with pytest.raises(ValueError, match="no oscillation"):
        oscillation(t, v, 2e-9)


def test_too_few_cycles_fail():
    t, v = sine(0.5e9, 0.5, stop=6e-9)
    with pytest.raises(ValueError, match="zero crossings"):
        oscillation(t, v, 2e-9)


def test_tank_file(tmp_path):
    t, v = sine(3.1e9, 0.8)
    path = tmp_path / "tank.txt"
    write_tank(path, t, 0.6 + v / 2, 0.6 - v / 2)
    result = read_tank(path, start=2e-9)
    assert result.frequency == pytest.approx(3.1e9, rel=1e-4)
    assert result.swing == pytest.approx(0.8, rel=0.01)


def test_missing_tank_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_tank(tmp_path / "tank.txt")


def test_garbled_tank_file(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("time v(outp) v(outn)\n0 0.6 0.6\n1e-12 0.61 nonsense\n")
    with pytest.raises(WaveformError):
        read_tank(path)


def test_tank_file_without_outn(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("time v(outp)\n0 0.6\n1e-12 0.61\n")
    with pytest.raises(WaveformError, match="v\\(outn\\)"):
        read_tank(path)


# Band figures

def test_overlap_picks_the_smaller_in_both_orders():
    # Overlaps of 2/3 and 1/2 of a step
    low = [3.00e9, 3.03e9, 3.07e9]
    high = [3.05e9, 3.09e9, 3.12e9]
    assert overlap_min(low, high) == pytest.approx(0.5)
    low = [3.00e9, 3.04e9, 3.07e9]
    high = [3.06e9, 3.09e9, 3.12e9]
    assert overlap_min(low, high) == pytest.approx(0.5)


def test_overlap_negative_at_a_gap():
    assert overlap_min([3.0e9, 3.1e9], [3.08e9, 3.2e9]) == pytest.approx(-0.2)


def test_overlap_rejects_falling_bands():
    with pytest.raises(ValueError, match="not above"):
        overlap_min([3.1e9, 3.0e9], [3.15e9, 3.05e9])


def test_window_margin_at_crossover():
    ranges = [(3.10e9, 3.21e9), (3.19e9, 3.30e9)]
    assert window_margin(ranges) == pytest.approx(10e6, abs=0.1e6)
    assert window_margin(ranges[::-1]) == pytest.approx(10e6, abs=0.1e6)


def test_window_margin_at_edge_and_gap():
    # The lower band starts 4 MHz below 3.12 GHz
    assert window_margin([(3.116e9, 3.22e9), (3.18e9, 3.30e9)]) == pytest.approx(4e6, abs=0.1e6)
    assert window_margin([(3.10e9, 3.19e9), (3.21e9, 3.30e9)]) == pytest.approx(-10e6, abs=0.1e6)
    assert window_margin([(3.21e9, 3.30e9), (3.10e9, 3.19e9)]) == pytest.approx(-10e6, abs=0.1e6)
    assert window_margin([]) < 0


def test_window_margin_rejects_falling_range():
    with pytest.raises(ValueError, match="does not rise"):
        window_margin([(3.25e9, 3.15e9)])


def test_kvco_segment_and_sign():
    vctrl = np.linspace(0.35, 0.8, 7)
    frequency = 3.15e9 + 125e6 * (vctrl - 0.35)
    assert kvco_at(vctrl, frequency) == pytest.approx(125e6)
    assert kvco_at(vctrl, frequency[::-1]) is None
    assert kvco_at(vctrl, frequency + 0.2e9) is None


def test_kvco_spread():
    vctrl = np.linspace(0.35, 0.8, 7)
    straight = 3.15e9 + 125e6 * (vctrl - 0.35)
    assert kvco_spread(vctrl, straight) == pytest.approx(0, abs=1e-9)
    bent = 3.15e9 + 125e6 * (vctrl - 0.35) + 50e6 * (vctrl - 0.35) ** 2
    slopes = np.diff(bent) / np.diff(vctrl)
    assert kvco_spread(vctrl, bent) == pytest.approx(np.max(np.abs(slopes / slopes.mean() - 1)))
    with pytest.raises(ValueError, match="falls"):
        kvco_spread(vctrl, straight[::-1])


def model_table(vdd=1.2, step=35e6, kvco=125e6, f0=2.95e9):
    """Straight tuning lines: f = f0 + band x step + kvco x (vctrl - 0.35)."""
    vlo, vhi = vco_bench.window_limits()
    points = list(vco_bench.kvco_points()) + [vlo, vhi]
    return {(band, vctrl): Oscillation(f0 + band * step + kvco * (vctrl - 0.35), 0.9 - 0.01 * band)
            for band in range(16) for vctrl in points}


def test_figures_of_straight_lines():
    result = figures(model_table(), 1.2)
    assert result["fmin_ghz"] == pytest.approx(2.95)
    assert result["fmax_ghz"] == pytest.approx(2.95 + 15 * 0.035 + 0.45 * 0.125)
    assert result["overlap_min"] == pytest.approx(0.45 * 125 / 35 - 1)
    assert result["kvco_mhz_per_v"] == pytest.approx(125)
    assert result["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert result["swing_min_v"] == pytest.approx(0.75)

    # Bands between vlo and vhi reach 0.35 V x 125 MHz/V = 43.75 MHz for a step of 35 MHz
    assert result["window_margin_mhz"] == pytest.approx((43.75 - 35) / 2, abs=0.1)


def test_figures_window_holds_over_vdd():
    # The ladder sits on the bandgap, so vlo and vhi are 0.40 and 0.75 V at every supply
    for vdd in (1.14, 1.26):
        assert figures(model_table(vdd=vdd), vdd)["window_margin_mhz"] == pytest.approx(
            (0.75 - 0.40) * 125 / 2 - 35 / 2, abs=0.1)


def detector_columns(error, cycles=40, period=1 / 3.2e9, points=50):
    t = np.arange(cycles * points) * period / points
    return {"time": t, "v(outp)": 0.6 + 0.45 * np.sin(2 * np.pi * t / period),
            "v(outn)": 0.6 - 0.45 * np.sin(2 * np.pi * t / period),
            "v(xvco.pkl)": 0.3 + error + 0.004 * np.sin(4 * np.pi * t / period),
            "v(xvco.scm)": np.full(t.size, 0.3)}


def test_detector_error_known_answer():
    assert vco_bench.detector_error(detector_columns(12e-3)) == pytest.approx(12e-3, abs=2e-4)
    assert vco_bench.detector_error(detector_columns(-5e-3)) == pytest.approx(-5e-3, abs=2e-4)


def test_detector_error_needs_its_nodes_and_cycles():
    columns = detector_columns(0.0)
    del columns["v(xvco.scm)"]
    with pytest.raises(KeyError):
        vco_bench.detector_error(columns)
    still = detector_columns(0.0)
    still["v(outp)"] = still["v(outn)"] = np.full(still["time"].size, 0.6)
    with pytest.raises(ValueError, match="zero crossings"):
        vco_bench.detector_error(still)


def test_next_level_secant():
    # Error rises 1 V per V of vreg and is zero at 0.42 V
    tried = [(0.50, 0.08), (0.45, 0.03)]
    assert vco_bench.next_level(tried, rest=0.5) == pytest.approx(0.42)

    # A zero above the resting level is held at rest
    assert vco_bench.next_level([(0.40, -0.05), (0.45, -0.04)], rest=0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError, match="stays"):
        vco_bench.next_level([(0.40, 0.01), (0.45, 0.01)], rest=0.5)


def test_next_level_limits_an_unbracketed_step():
    # Flat error near rest points far below; the step stops at twice the last one
    assert vco_bench.next_level([(0.61, 0.104), (0.46, 0.079)], rest=0.61) == pytest.approx(0.16)


def test_next_level_keeps_inside_the_bracket():
    # The last two pairs point below 0.30 V, but 0.30 V already reads below target
    tried = [(0.50, 0.05), (0.30, -0.01), (0.32, -0.02)]
    assert vco_bench.next_level(tried, rest=0.57) == pytest.approx(0.5 - 0.05 * 0.2 / 0.06)


def test_second_level_steps_at_the_nominal_slope():
    # 20 mV above target at 0.42 V steps 20 mV down; 30 mV below steps 30 mV up
    assert vco_bench.second_level(0.42, 0.020, rest=0.6) == pytest.approx(0.40)
    assert vco_bench.second_level(0.42, -0.030, rest=0.6) == pytest.approx(0.45)
    # Far below target the step stops at rest, far above at REGULATION_STEP down
    assert vco_bench.second_level(0.42, -0.300, rest=0.6) == pytest.approx(0.6)
    assert vco_bench.second_level(0.42, 0.400, rest=0.6) == pytest.approx(0.42 - vco_bench.REGULATION_STEP)


def test_read_rest():
    assert vco_bench.read_rest("v(xvco.vreg) = 6.0930772279e-01\n") == pytest.approx(0.6093077)
    with pytest.raises(ValueError, match="no v"):
        vco_bench.read_rest("v(xvco.tg) = 4.5e-01\n")
    with pytest.raises(ValueError):
        vco_bench.read_rest("v(xvco.vreg) = garbled\n")


def test_settled_regulation_without_anchors(tmp_path):
    assert vco_bench.settled_regulation(tmp_path / "nokit.spice", tmp_path / "none.spice", 8, 0.575) is None


def test_kicked_deck_holds_the_regulation_level(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    held = vco_bench.deck_text(header, netlist, 8, 0.575, regulation=0.4123)
    assert ".ic v(xvco.vreg)=0.412300" in held
    assert ".ic v(xvco.vreg)" not in vco_bench.deck_text(header, netlist, 8, 0.575, regulation=None)


def test_regulated_run_leaves_the_balanced_waveform(tmp_path, monkeypatch):
    # Stand in for ngspice: each run's file holds its vreg, and the detector balances at 0.4 V
    def fake_simulate(deck, folder, outputs=None):
        folder.mkdir(parents=True, exist_ok=True)
        level = float(deck.split("vreg=")[1].split()[0])
        (folder / vco_bench.DATA).write_text(f"{level}\n")

    monkeypatch.setattr(vco_bench, "rest_level", lambda *args: 0.6)
    monkeypatch.setattr(vco_bench, "deck_text", lambda *args, regulation=None: f"vreg={regulation}\n")
    monkeypatch.setattr(vco_bench, "_simulate", fake_simulate)
    monkeypatch.setattr(vco_bench.waveform, "read_wrdata", lambda path: {"level": float(path.read_text())})
    monkeypatch.setattr(vco_bench, "detector_error", lambda columns: columns["level"] - 0.4)

    columns = vco_bench.regulated_run("header", "netlist", 8, 0.575, tmp_path)
    assert columns["level"] == pytest.approx(0.4, abs=vco_bench.REGULATION_TOLERANCE)
    assert float((tmp_path / vco_bench.DATA).read_text()) == columns["level"]
    # The first level lies 20 mV above the balance, and the nominal slope's step lands on it
    assert sorted(path.name for path in tmp_path.glob("level*")) == ["level1", "level2"]


def test_band_bits_in_deck():
    deck = vco_bench.deck_text("header.spice", "cells.spice", 5, 0.5)
    assert "xtie0 b0 vdd 0 sg13g2_tiehi" in deck
    assert "xtie1 b1 vdd 0 sg13g2_tielo" in deck
    assert "xtie2 b2 vdd 0 sg13g2_tiehi" in deck
    assert "xtie3 b3 vdd 0 sg13g2_tielo" in deck
    assert "mmd_cml23" in deck and "div2_cml" in deck and " bias\n" in deck
    with pytest.raises(ValueError):
        vco_bench.deck_text("header.spice", "cells.spice", 16, 0.5)
    with pytest.raises(ValueError, match="no stand-in"):
        vco_bench.deck_text("header.spice", "cells.spice", 3, 0.5, stand_ins=("vco",))


def test_table_round_trip(tmp_path):
    table = model_table()
    write_table(table, tmp_path / "table.csv")
    back = read_table(tmp_path / "table.csv")
    assert back.keys() == table.keys()
    assert back[7, 0.5].frequency == pytest.approx(table[7, 0.5].frequency, rel=1e-6)


def test_table_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.csv")
    path = tmp_path / "bad.csv"
    path.write_text("band,vctrl_v,frequency_ghz,swing_v\n3,0.5,three,0.9\n")
    with pytest.raises(ValueError, match="line 2"):
        read_table(path)


def test_figures_pick_worst_band_in_both_orders():
    points = vco_bench.kvco_points()
    for bent in (7, 9):
        table = model_table()
        for vctrl in [*points, *vco_bench.window_limits()]:
            bow = 40e6 * (vctrl - 0.35) ** 2
            table[bent, vctrl] = Oscillation(table[bent, vctrl].frequency + bow, 0.5 if bent == 7 else 0.95)
        curve = [table[bent, vctrl].frequency for vctrl in points]
        result = figures(table, 1.2)
        assert result["kvco_spread_pct"] == pytest.approx(100 * kvco_spread(points, curve))
        assert result["swing_min_v"] == pytest.approx(0.5 if bent == 7 else 0.75)


def test_kvco_taken_from_band_nearest_vmid():
    # Bands 7 and 8 both reach 3.2 GHz, band 8 nearer 0.576 V
    vlo, vhi = vco_bench.window_limits()
    table = {}
    for band in range(16):
        kvco = 100e6 + 5e6 * band
        for vctrl in [*vco_bench.kvco_points(), vlo, vhi]:
            frequency = 2.95e9 + band * 30e6 + kvco * (vctrl - 0.35) - 0.0245e9 * (band >= 8)
            table[band, vctrl] = Oscillation(frequency, 0.9)
    f8 = [table[8, vctrl].frequency for vctrl in vco_bench.kvco_points()]
    f7 = [table[7, vctrl].frequency for vctrl in vco_bench.kvco_points()]
    assert f7[0] < 3.2e9 < f7[-1] and f8[0] < 3.2e9 < f8[-1]
    assert figures(table, 1.2)["kvco_mhz_per_v"] == pytest.approx(140)


# Kvco grid plan

def test_kvco_bands_of_straight_lines():
    # Bands 4 to 9 reach the window, and bands 6 and 7 bracket 3.2 GHz
    table = model_table()
    low = [table[band, vco_bench.V_LOW].frequency for band in range(16)]
    high = [table[band, vco_bench.V_HIGH].frequency for band in range(16)]
    assert vco_bench.window_bands(low, high) == [4, 5, 6, 7, 8, 9]
    assert vco_bench.kvco_bands(low, high) == [4, 6, 7, 9]


def test_kvco_bands_at_a_bracket_edge():
    low = [3.10e9, 3.20e9, 3.30e9]
    high = [3.20e9, 3.25e9, 3.35e9]
    assert vco_bench.kvco_bands(low, high) == [0, 1]
    assert vco_bench.kvco_bands([3.21e9, 3.30e9], [3.26e9, 3.35e9]) == [0]


def test_kvco_bands_garbled_fail():
    with pytest.raises(ValueError, match="bands at the low"):
        vco_bench.kvco_bands([3.0e9, 3.1e9], [3.1e9])
    with pytest.raises(ValueError, match="no band"):
        vco_bench.kvco_bands([2.5e9, 2.6e9], [2.55e9, 2.65e9])


def planned_table(table, vdd=1.2):
    """The points that the bench runs: band ends, vlo and vhi in the window bands, the Kvco grid in kvco_bands."""
    low = [table[band, vco_bench.V_LOW].frequency for band in range(16)]
    high = [table[band, vco_bench.V_HIGH].frequency for band in range(16)]
    keep = {(band, vctrl) for band in range(16) for vctrl in (vco_bench.V_LOW, vco_bench.V_HIGH)}
    keep |= {(band, vctrl) for band in vco_bench.window_bands(low, high) for vctrl in vco_bench.window_limits()}
    keep |= {(band, float(vctrl)) for band in vco_bench.kvco_bands(low, high) for vctrl in vco_bench.kvco_points()}
    return {point: table[point] for point in keep}


def bend(table, band, size):
    for vctrl in [*vco_bench.kvco_points(), *vco_bench.window_limits()]:
        point = table[band, vctrl]
        table[band, vctrl] = Oscillation(point.frequency + size * (vctrl - 0.35) ** 2, point.swing)


def test_planned_points_give_the_whole_figures():
    table = model_table()
    bend(table, 4, 40e6)
    assert len(planned_table(table)) == 32 + 12 + 20
    assert figures(planned_table(table), 1.2) == pytest.approx(figures(table, 1.2))


def test_spread_takes_the_worse_end_band_in_both_orders():
    points = vco_bench.kvco_points()
    for low_bow, high_bow in ((60e6, 20e6), (20e6, 60e6)):
        table = model_table()
        bend(table, 4, low_bow)
        bend(table, 9, high_bow)
        worse = 4 if low_bow > high_bow else 9
        curve = [table[worse, vctrl].frequency for vctrl in points]
        assert figures(planned_table(table), 1.2)["kvco_spread_pct"] == pytest.approx(
            100 * kvco_spread(points, curve))


def test_spread_skips_the_bands_between():
    # Band 5 lies between the end band 4 and the bracketing band 6
    table = model_table()
    bend(table, 5, 60e6)
    assert figures(table, 1.2)["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_kvco_point_fails():
    table = planned_table(model_table())
    del table[9, float(vco_bench.kvco_points()[3])]
    with pytest.raises(KeyError):
        figures(table, 1.2)


# Settled measurement

def chirp(first, second, amplitude=0.5, switch=4.15e-9, stop=6.5e-9, step=6e-12):
    """A sine at first Hz that continues in phase at second Hz from switch."""
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * np.where(t < switch, first * t, first * switch + second * (t - switch))
    return t, amplitude * np.sin(phase + 0.4)


def test_settled_known_sine():
    t, v = sine(3.2e9, 0.6, stop=6.5e-9)
    result = vco_bench.settled_oscillation(t, v, 1.8e-9)
    assert result.frequency == pytest.approx(3.2e9, rel=2e-5)
    assert result.swing == pytest.approx(0.6, rel=0.01)
    assert abs(result.drift_ppm) < 20


def test_settled_takes_the_later_window():
    t, v = chirp(3.2e9, 3.2e9 * (1 + 60e-6))
    result = vco_bench.settled_oscillation(t, v, 1.8e-9)
    assert result.frequency == pytest.approx(3.2e9 * (1 + 60e-6), rel=1e-5)
    assert result.drift_ppm == pytest.approx(60, abs=15)


@pytest.mark.parametrize("ppm", [300, -300, 150, -150])
def test_unsettled_point_fails_either_way(ppm):
    t, v = chirp(3.2e9, 3.2e9 * (1 + ppm * 1e-6))
    with pytest.raises(ValueError, match="not settled"):
        vco_bench.settled_oscillation(t, v, 1.8e-9)


def test_settled_run_too_short_fails():
    t, v = sine(3.2e9, 0.6, stop=5e-9)
    with pytest.raises(ValueError, match="covers"):
        vco_bench.settled_oscillation(t, v, 1.8e-9)


def test_settled_dead_tank_fails():
    t, v = sine(3.2e9, 0.01, stop=6.5e-9)
    with pytest.raises(ValueError, match="no oscillation"):
        vco_bench.settled_oscillation(t, v, 1.8e-9)


def test_settled_tank_file(tmp_path):
    t, v = sine(3.0e9, 0.9, stop=6.5e-9)
    path = tmp_path / "tank.txt"
    write_tank(path, t, 0.6 + v / 2, 0.6 - v / 2)
    assert vco_bench.read_settled_tank(path).frequency == pytest.approx(3.0e9, rel=2e-5)
    with pytest.raises(FileNotFoundError):
        vco_bench.read_settled_tank(tmp_path / "none.txt")
    path.write_text("time v(outp) v(outn)\n0 0.6 0.6\n1e-12 0.61 nonsense\n")
    with pytest.raises(WaveformError):
        vco_bench.read_settled_tank(path)


# Start-up figures

def test_growth_of_a_linear_envelope():
    # The envelope reaches 0.95 of 0.8 V at 3.8 ns
    t, v = sine(3.2e9, 1.0, stop=8e-9)
    v = v * 0.8 * np.minimum(1, t / 4e-9)
    assert vco_bench.growth_time(t, v, 0.8) == pytest.approx(3.8e-9, abs=0.2e-9)
    assert vco_bench.growth_time(t, v, 0.8, fraction=0.5) == pytest.approx(2.0e-9, abs=0.2e-9)


def test_growth_that_never_ends_fails():
    t, v = sine(3.2e9, 1.0, stop=8e-9)
    with pytest.raises(ValueError, match="last half-cycle"):
        vco_bench.growth_time(t, v * t / 16e-9, 0.8)


def test_settle_time_from_below_and_above():
    # exp(-t / 100 ns) falls to 0.5 % at 530 ns
    t = np.linspace(0, 2e-6, 20001)
    rising = 0.45 * (1 - np.exp(-t / 100e-9))
    falling = 0.45 * (1 + np.exp(-t / 100e-9))
    assert vco_bench.settle_time(t, rising, 0.45, 0.005) == pytest.approx(530e-9, rel=0.01)
    assert vco_bench.settle_time(t, falling, 0.45, 0.005) == pytest.approx(530e-9, rel=0.01)
    assert vco_bench.settle_time(t, rising, 0.45, 0.01) == pytest.approx(461e-9, rel=0.01)


def test_settle_time_failures():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="still"):
        vco_bench.settle_time(t, 0.45 * (1 - np.exp(-t / 1e-6)), 0.45, 0.005)
    with pytest.raises(ValueError, match="positive"):
        vco_bench.settle_time(t, t, 0.0, 0.005)
    with pytest.raises(ValueError):
        vco_bench.settle_time(t, t[:-1], 0.45, 0.005)


def test_tail_ready_counts_from_enable():
    t = np.linspace(0, 4e-6, 4001)
    after = np.clip(t - vco_bench.ENABLE_AT, 0, None)
    columns = {"time": t, "v(ibias)": np.full(t.size, 0.46),
               "v(xvco.tg)": 0.46 * (1 - np.exp(-after / 200e-9))}
    assert vco_bench.tail_ready(columns) == pytest.approx(200e-9 * np.log(200), rel=0.01)


def test_tail_ready_holds_the_gate_to_its_own_final_level():
    # A gate that ends 0.3 % under ibias reaches 0.5 % of its own level at
    # 200 ns x ln(200); held to ibias it would take 200 ns x ln(496)
    t = np.linspace(0, 4e-6, 40001)
    after = np.clip(t - vco_bench.ENABLE_AT, 0, None)
    final = 0.385
    columns = {"time": t, "v(ibias)": np.full(t.size, 1.003 * final),
               "v(xvco.tg)": final * (1 - np.exp(-after / 200e-9))}
    assert vco_bench.tail_ready(columns) == pytest.approx(200e-9 * np.log(200), rel=0.01)


def test_tail_ready_after_a_droop_at_fast_hot():
    # The gate meets ibias when the bypass opens at 1 us, then droops with the
    # filter's 3 us to 2.4 mV below it at the end; 0.5 % of that final level
    # is reached 0.411 us after the bypass, while against ibias it never is
    t = np.linspace(0, 4e-6, 40001)
    bias = 0.385
    bypass = vco_bench.ENABLE_AT + vco_bench.BYPASS
    tau, depth, span = 3e-6, 2.4e-3, t[-1] - bypass
    droop = depth * (1 - np.exp(-np.clip(t - bypass, 0, None) / tau)) / (1 - np.exp(-span / tau))
    after = np.clip(t - vco_bench.ENABLE_AT, 0, None)
    columns = {"time": t, "v(ibias)": np.full(t.size, bias),
               "v(xvco.tg)": bias * (1 - np.exp(-after / 50e-9)) - droop}
    tolerance = vco_bench.TAIL_TOLERANCE * (bias - depth)
    rest = np.exp(-span / tau)
    expected = vco_bench.BYPASS - tau * np.log(tolerance * (1 - rest) / depth + rest)
    assert expected == pytest.approx(1.411e-6, rel=1e-3)
    assert vco_bench.tail_ready(columns) == pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError, match="still"):
        vco_bench.settle_time(t, columns["v(xvco.tg)"], bias, vco_bench.TAIL_TOLERANCE)


def test_tail_ready_garbled_inputs_fail():
    t = np.linspace(0, 4e-6, 4001)
    after = np.clip(t - vco_bench.ENABLE_AT, 0, None)
    settled = 0.46 * (1 - np.exp(-after / 200e-9))
    bias = np.full(t.size, 0.46)
    with pytest.raises(KeyError):
        vco_bench.tail_ready({"time": t, "v(ibias)": bias})
    broken = settled.copy()
    broken[2000] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        vco_bench.tail_ready({"time": t, "v(ibias)": bias, "v(xvco.tg)": broken})
    with pytest.raises(ValueError, match="apart"):
        vco_bench.tail_ready({"time": t, "v(ibias)": bias, "v(xvco.tg)": 0.9 * settled})
    with pytest.raises(ValueError, match="apart"):
        vco_bench.tail_ready({"time": t, "v(ibias)": np.zeros(t.size), "v(xvco.tg)": settled})
    with pytest.raises(ValueError):
        vco_bench.tail_ready({"time": t[:-1], "v(ibias)": bias, "v(xvco.tg)": settled})


def test_tail_ready_still_moving_fails():
    # A gate still rising at the end is not settled, even against its own last value
    t = np.linspace(0, 4e-6, 4001)
    after = np.clip(t - vco_bench.ENABLE_AT, 0, None)
    columns = {"time": t, "v(ibias)": np.full(t.size, 0.46),
               "v(xvco.tg)": 0.46 * (1 - np.exp(-after / 1e-6)) + 0.46 * np.exp(-4)}
    with pytest.raises(ValueError, match="still"):
        vco_bench.tail_ready(columns)


def test_cold_start_file_without_the_tail_gate_fails(tmp_path):
    path = tmp_path / vco_bench.START_DATA
    path.write_text("time v(ibias) v(fast)\n0 0.46 0\n1e-6 0.46 0\n")
    with pytest.raises(WaveformError):
        waveform.read_wrdata(path, required=("v(xvco.tg)", "v(ibias)"))


# Settled start state

def anchor_columns(band, common=0.64, amplitude=0.5, offset=0.02, current=0.02, resistance=2.0, stop=8e-9):
    """Waveforms of an anchor run: every node swings with the tank, and the first row is the operating point."""
    t = np.arange(0, stop, 6e-12)
    phase = 2 * np.pi * 3.1e9 * t
    wave = amplitude * np.cos(phase)
    columns = {"time": t, "v(outp)": common + wave, "v(outn)": common - wave,
               "i(l.xcoil.l1)": -current * np.sin(phase)}
    columns["v(xcoil.mid)"] = columns["v(outn)"] + resistance * columns["i(l.xcoil.l1)"]
    half_rate = np.sign(np.sin(phase / 2 + 0.3))
    for node, sign in (("ip", 1), ("in", -1), ("qp", 1), ("qn", -1)):
        columns[f"v({node})"] = 0.92 + sign * 0.2 * half_rate
    gains = {"vctrl": 0.0, "xvco.sp": 0.9, "xvco.sn": -0.9, "xvco.tail": 0.05}
    gains |= {node: 0.02 for node in vco_bench.FAST_NODES if node != "xvco.tail"}
    # The amplitude loop's memory barely moves over a cycle
    gains |= {node: 0.001 for node in vco_bench.MEMORY}
    for node in vco_bench.coupled_nodes():
        gains.setdefault(node, 0.8 if node.endswith(("p", "p1", "gn2")) else -0.8)
    for bit in range(4):
        state = (band >> bit) & 1
        gains[vco_bench.plate("p", bit)] = 0.9 if state else 0.01
        gains[vco_bench.plate("n", bit)] = -0.9 if state else -0.01
    for node, gain in gains.items():
        level = 1.2 if node.startswith("xvco.a") and (band >> int(node[-1])) & 1 else 0.5
        values = level + offset + gain * wave
        values[0] = level
        columns[f"v({node})"] = values
    return columns


def test_start_state_levels_and_deviations():
    # The run starts where the tank has risen to 2 ohm x 20 mA
    state = vco_bench.start_state(anchor_columns(0), 0, 0.35)
    assert state.common == pytest.approx(0.64, abs=1e-3)
    assert state.swing == pytest.approx(1.0, rel=1e-3)
    assert state.deviations["outp"] == pytest.approx(0.02, abs=1e-3)
    assert state.deviations["outn"] == pytest.approx(-0.02, abs=1e-3)
    assert state.deviations["xvco.sp"] == pytest.approx(0.018, abs=1e-3)

    # Coupled nodes settle at their operating point, fast nodes at their mean
    assert state.levels["xvco.gp"] == pytest.approx(0.5)
    assert state.levels["xvco.tail"] == pytest.approx(0.52, abs=1e-3)
    assert state.plates["p", 2] == pytest.approx((0.5, 0.0002), abs=1e-4)
    assert vco_bench.start_state(anchor_columns(15), 15, 0.35).plates["n", 2] == pytest.approx((1.2, -0.018), abs=1e-3)


def test_long_anchor_takes_coupled_means():
    print("a short anchor takes the operating point, a long one its own means")
    short = vco_bench.start_state(anchor_columns(0), 0, 0.35)
    long = vco_bench.start_state(anchor_columns(0, stop=vco_bench.LONG_ANCHOR_STOP + 6e-12), 0, 0.35)
    assert short.length < vco_bench.LONG_ANCHOR_STOP <= long.length
    assert short.levels["xvco.gp"] == pytest.approx(0.5)
    assert long.levels["xvco.gp"] == pytest.approx(0.52, abs=1e-3)

    # The control input's nodes keep their offset from vctrl
    assert long.deviations["vctrl"] - short.deviations["vctrl"] == pytest.approx(0.52 - 0.35, abs=1e-3)
    assert long.deviations["xvco.sp"] - short.deviations["xvco.sp"] == pytest.approx(0.52 - 0.35, abs=2e-3)


def test_start_state_follows_the_coil_current_sign():
    state = vco_bench.start_state(anchor_columns(0, current=0.03), 0, 0.35)
    assert state.deviations["outp"] == pytest.approx(0.03, abs=1e-3)
    with pytest.raises(ValueError, match="coil resistance"):
        vco_bench.start_state(anchor_columns(0, resistance=-2.0), 0, 0.35)
    with pytest.raises(ValueError, match="coil current"):
        vco_bench.start_state(anchor_columns(0, current=0.0), 0, 0.35)


def test_start_state_missing_node_fails():
    columns = anchor_columns(0)
    del columns["v(xvco.gp)"]
    with pytest.raises(KeyError):
        vco_bench.start_state(columns, 0, 0.35)


def test_start_state_needs_the_operating_point():
    columns = {name: values[10:] for name, values in anchor_columns(0).items()}
    with pytest.raises(ValueError, match="operating point"):
        vco_bench.start_state(columns, 0, 0.35)


def four_anchors():
    commons = {(0, 0.35): 0.64, (0, 0.8): 0.62, (15, 0.35): 0.60, (15, 0.8): 0.58}
    return [vco_bench.start_state(anchor_columns(band, common=common), band, vctrl)
            for (band, vctrl), common in commons.items()]


def test_initial_conditions_between_anchors_in_both_orders():
    anchors = four_anchors()
    for order in (anchors, anchors[::-1]):
        levels = vco_bench.initial_conditions(order, 5, 0.5)

        # Band 5 and 0.5 V lie a third of the way along each side of the plane
        assert levels["outp"] == pytest.approx(0.64 - 0.04 / 3 - 0.02 / 3 + 0.02, abs=1e-3)
        assert levels["outn"] == pytest.approx(0.64 - 0.04 / 3 - 0.02 / 3 - 0.02, abs=1e-3)
        assert levels["xvco.sp"] == pytest.approx(0.5 + 0.018, abs=1e-3)
        assert levels["vctrl"] == pytest.approx(0.5, abs=1e-6)
        assert levels["xvco.gp"] == pytest.approx(0.5 + 0.8 * 0.02, abs=1e-3)

        # Bits 0 and 2 are high in band 5 and take their plates from band 15
        assert levels[vco_bench.plate("p", 0)] == pytest.approx(1.2 + 0.018, abs=1e-3)
        assert levels[vco_bench.plate("p", 1)] == pytest.approx(0.5, abs=1e-3)

        # The divider's latches keep a whole state
        assert {round(levels["ip"], 3), round(levels["in"], 3)} == {0.72, 1.12}


def test_initial_conditions_need_four_anchors():
    with pytest.raises(ValueError, match="two bands"):
        vco_bench.initial_conditions(four_anchors()[:3], 5, 0.5)


def test_regulation_level_between_anchors():
    held = {(0, 0.35): 0.344, (0, 0.8): 0.340, (15, 0.35): 0.325, (15, 0.8): 0.319}
    anchors = [replace(anchor, levels=anchor.levels | {"xvco.vreg": held[anchor.band, anchor.vctrl]},
                       deviations=anchor.deviations | {"xvco.vreg": 0.0}) for anchor in four_anchors()]

    # Band 5 and 0.5 V lie a third of the way along each side of the plane
    level = vco_bench.regulation_level(anchors, 5, 0.5)
    print(f"vreg at band 5, 0.5 V: {level:.6f} V")
    assert level == pytest.approx((4 * 0.344 + 2 * 0.340 + 2 * 0.325 + 0.319) / 9, abs=1e-9)
    with pytest.raises(ValueError, match="two bands"):
        vco_bench.regulation_level(anchors[1:], 5, 0.5)


def test_deck_with_and_without_start():
    settled = vco_bench.deck_text("header.spice", "cells.spice", 5, 0.5, start=four_anchors())
    kicked = vco_bench.deck_text("header.spice", "cells.spice", 5, 0.5)
    assert ".ic v(outp)=" in settled and "ikick" not in settled
    assert "ikick" in kicked and ".ic" not in kicked
    assert "v(xvco.sp)" in kicked and "v(xvco.ap3)" in kicked and "i(l.xcoil.l1)" in kicked
    assert "xvco outp outn vctrl b0 b1 b2 b3 en fast ibias vdd 0 vco" in settled


# Simulator options

def test_every_deck_is_tight():
    anchors = four_anchors()
    for deck in (vco_bench.deck_text("h", "n", 5, 0.5), vco_bench.deck_text("h", "n", 5, 0.5, start=anchors),
                 vco_bench.start_deck("h", "n", 1.2)):
        assert ".option method=trap\n" in deck and ".option reltol=1e-4\n" in deck


def test_parallel_runs_from_the_environment():
    assert bench.lane_count(vco_bench.WORKERS, {}) == vco_bench.WORKERS
    assert bench.lane_count(vco_bench.WORKERS, {"MAKFRAC_LANES": "1"}) == 1
    with pytest.raises(ValueError, match="whole number"):
        bench.lane_count(vco_bench.WORKERS, {"MAKFRAC_LANES": "one"})
    with pytest.raises(ValueError, match="1 or more"):
        bench.lane_count(vco_bench.WORKERS, {"MAKFRAC_LANES": "0"})


def unsettled_point(monkeypatch, tmp_path, long_result):
    """run_point with every ngspice run stubbed: short anchors leave the point unsettled."""
    short = tuple(vco_bench.start_state(anchor_columns(band), band, vctrl) for band, vctrl in vco_bench.ANCHORS)
    long = tuple(replace(state, length=vco_bench.LONG_ANCHOR_STOP) for state in short)
    asked = []

    def fake_anchor(header, netlist, workdir, stand_ins=(), workers=vco_bench.WORKERS, stop=vco_bench.ANCHOR_STOP):
        asked.append(stop)
        return long if stop > vco_bench.ANCHOR_STOP else short

    def fake_read(path):
        if path.parent.name.endswith("_long"):
            if isinstance(long_result, Exception):
                raise long_result
            return long_result
        raise vco_bench.Unsettled("frequency moves by +120 ppm")

    monkeypatch.setattr(vco_bench, "anchor", fake_anchor)
    monkeypatch.setattr(vco_bench, "_SLOW_SETTLING", set())
    monkeypatch.setattr(vco_bench, "_simulate", lambda deck, folder, outputs=None: None)
    monkeypatch.setattr(vco_bench, "read_settled_tank", fake_read)
    return asked


def test_unsettled_point_runs_again_from_long_anchors(monkeypatch, tmp_path):
    print("a point unsettled from short anchors is taken from long ones")
    settled = vco_bench.Oscillation(3.2e9, 0.9, 12.0)
    asked = unsettled_point(monkeypatch, tmp_path, settled)
    assert not vco_bench.slow_settling("h", "n")
    assert vco_bench.run_point("h", "n", 10, 0.8, tmp_path) == settled
    assert asked == [vco_bench.ANCHOR_STOP, vco_bench.LONG_ANCHOR_STOP]

    # Later calls of this header and netlist get long anchors
    assert vco_bench.slow_settling("h", "n")
    assert not vco_bench.slow_settling("h", "other")


def test_point_unsettled_from_long_anchors_fails(monkeypatch, tmp_path):
    print("a point still unsettled from long anchors fails")
    unsettled_point(monkeypatch, tmp_path, vco_bench.Unsettled("frequency moves by +130 ppm"))
    with pytest.raises(vco_bench.BenchError, match="anchors of 150 ns"):
        vco_bench.run_point("h", "n", 10, 0.8, tmp_path)


def test_other_point_failures_are_not_retried(monkeypatch, tmp_path):
    print("a dead tank fails at once")
    asked = unsettled_point(monkeypatch, tmp_path, None)
    monkeypatch.setattr(vco_bench, "read_settled_tank",
                        lambda path: (_ for _ in ()).throw(ValueError("no oscillation")))
    with pytest.raises(vco_bench.BenchError, match="no oscillation"):
        vco_bench.run_point("h", "n", 10, 0.8, tmp_path)
    assert asked == [vco_bench.ANCHOR_STOP]


def test_unsettled_is_a_value_error():
    t = np.arange(0, 8e-9, 1e-12)
    v = np.sin(2 * np.pi * 3.2e9 * (1 + 150e-6 * (t > 4.15e-9)) * t)
    with pytest.raises(vco_bench.Unsettled):
        vco_bench.settled_oscillation(t, v, 1.8e-9)
    assert issubclass(vco_bench.Unsettled, ValueError)


def test_table_runs_again_from_long_anchors(monkeypatch, tmp_path):
    print("a corner that needed long anchors runs its whole table from them")
    calls = []

    def fake_sweep(header, netlist, points, workdir, stand_ins=(), workers=vco_bench.WORKERS):
        calls.append(vco_bench.slow_settling(header, netlist))
        if len(calls) == 1:
            vco_bench._SLOW_SETTLING.add((str(Path(header).resolve()), str(Path(netlist).resolve()), ()))
        frequencies = {band: 3.0e9 + 0.03e9 * band for band in range(vco_bench.BANDS)}
        return {(band, vctrl): vco_bench.Oscillation(frequencies[band] + 0.2e9 * (vctrl - 0.35), 0.9)
                for band, vctrl in points}

    monkeypatch.setattr(vco_bench, "_SLOW_SETTLING", set())
    monkeypatch.setattr(vco_bench, "anchor", lambda *args, **keywords: None)
    monkeypatch.setattr(vco_bench, "sweep", fake_sweep)
    table = vco_bench.characterise("h", "n", 1.14, tmp_path)
    assert calls == [False, True, True]
    assert len(table) > 2 * vco_bench.BANDS


def test_anchors_run_at_their_own_width(monkeypatch, tmp_path):
    print("the anchors may run wider than the points, and the points keep the lanes")
    widths = []

    def fake_sweep(header, netlist, points, workdir, stand_ins=(), workers=vco_bench.WORKERS):
        widths.append(("points", workers))
        frequencies = {band: 3.0e9 + 0.03e9 * band for band in range(vco_bench.BANDS)}
        return {(band, vctrl): vco_bench.Oscillation(frequencies[band] + 0.2e9 * (vctrl - 0.35), 0.9)
                for band, vctrl in points}

    monkeypatch.setattr(vco_bench, "_SLOW_SETTLING", set())
    monkeypatch.setattr(vco_bench, "anchor", lambda *args: widths.append(("anchors", args[4])))
    monkeypatch.setattr(vco_bench, "sweep", fake_sweep)
    vco_bench.characterise("h", "n", 1.14, tmp_path, workers=2, anchor_workers=4)
    vco_bench.characterise("h", "n", 1.14, tmp_path, workers=3)
    assert widths[0] == ("anchors", 4) and set(widths[1:3]) == {("points", 2)}
    assert widths[3] == ("anchors", 3) and set(widths[4:]) == {("points", 3)}
