"""Oscillator bench tests."""

import numpy as np
import pytest

from makfrac import vco_bench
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
    vlo, vhi = vco_bench.window_limits(vdd)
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


def test_figures_window_follows_vdd():
    assert figures(model_table(vdd=1.14), 1.14)["window_margin_mhz"] == pytest.approx(
        (0.625 - 1 / 3) * 1.14 * 125 / 2 - 35 / 2, abs=0.1)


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
        for vctrl in [*points, *vco_bench.window_limits(1.2)]:
            bow = 40e6 * (vctrl - 0.35) ** 2
            table[bent, vctrl] = Oscillation(table[bent, vctrl].frequency + bow, 0.5 if bent == 7 else 0.95)
        curve = [table[bent, vctrl].frequency for vctrl in points]
        result = figures(table, 1.2)
        assert result["kvco_spread_pct"] == pytest.approx(100 * kvco_spread(points, curve))
        assert result["swing_min_v"] == pytest.approx(0.5 if bent == 7 else 0.75)


def test_kvco_taken_from_band_nearest_vmid():
    # Bands 7 and 8 both reach 3.2 GHz, band 8 nearer 0.576 V
    vlo, vhi = vco_bench.window_limits(1.2)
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
