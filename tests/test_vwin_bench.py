"""Window comparator bench tests."""

import numpy as np
import pytest

from makfrac import vwin_bench
from makfrac.vwin_bench import (COLUMNS, bounds, enable_points, figures, leakage, levels, supply_current,
                                threshold_errors, hystereses, trips, vctrl_points)
from makfrac.waveform import Waveforms, WaveformError, read_wrdata

VDD = 1.2
STEP = 20e-9
LEAK = [(np.arange(0.35, 0.8501, 0.01), np.full(51, 2e-12)),
        (np.arange(0.35, 0.8501, 0.01), np.full(51, -3e-12))]


def comparator(vctrl, enabled, on, off, rising):
    """Flag of an ideal comparator that asserts past `on` and releases past `off`."""
    state, flag = False, np.zeros(vctrl.size)
    for index, (value, active) in enumerate(zip(vctrl, enabled)):
        if not active:
            state = False
        elif rising:
            state = value >= on if not state else value > off
        else:
            state = value <= on if not state else value < off
        flag[index] = VDD * state
    return flag


def run(above=(0.003, -0.009), below=(-0.005, 0.003), above_rising=True, current=-4e-6):
    """Columns of a bench run, with each flag's trips as offsets from its level."""
    stop = bounds()[vwin_bench.SEGMENTS[-1].name][1]
    t = np.arange(0, stop + STEP / 2, STEP)
    points = np.array(vctrl_points(VDD))
    vctrl = np.interp(t, points[:, 0], points[:, 1])
    switch = np.array(enable_points(VDD))
    en = np.interp(t, switch[:, 0], switch[:, 1])
    enabled = en > VDD / 2
    low, high = levels(VDD)["vlo"], levels(VDD)["vhi"]
    return Waveforms({
        "time": t,
        "v(vctrl)": vctrl,
        "v(vlo)": np.full(t.size, low),
        "v(vhi)": np.full(t.size, high),
        "v(win_en)": en,
        "v(above)": comparator(vctrl, enabled, high + above[0], high + above[1], above_rising),
        "v(below)": comparator(vctrl, enabled, low + below[0], low + below[1], False),
        "i(vdut)": np.where(enabled, current, -5e-9),
    }, "test")


def write(path, columns, names=COLUMNS):
    header = "time " + " ".join(names)
    rows = "\n".join(" ".join(f"{columns[name][index]:.9e}" for name in ("time", *names))
                     for index in range(0, columns["time"].size, 50))
    path.write_text(f"{header}\n{rows}\n")


# Known answers

def test_known_trips():
    result = figures(run(), LEAK, VDD)
    assert result["threshold_error_mv"] == pytest.approx(5.0, abs=0.05)
    assert result["hysteresis_mv"] == pytest.approx(8.0, abs=0.05)


def test_signed_errors_and_widths():
    found = trips(run(), VDD)
    errors = threshold_errors(found)
    widths = hystereses(found)
    assert errors["above"] == pytest.approx(0.003, abs=5e-5)
    assert errors["below"] == pytest.approx(-0.005, abs=5e-5)
    assert widths["above"] == pytest.approx(0.012, abs=5e-5)
    assert widths["below"] == pytest.approx(0.008, abs=5e-5)


def test_worst_is_taken_in_both_orders():
    swapped = figures(run(above=(0.005, -0.003), below=(-0.003, 0.009)), LEAK, VDD)
    assert swapped["threshold_error_mv"] == pytest.approx(5.0, abs=0.05)
    assert swapped["hysteresis_mv"] == pytest.approx(8.0, abs=0.05)


def test_early_trip_counts_by_size():
    result = figures(run(above=(-0.004, -0.014), below=(-0.001, 0.009)), LEAK, VDD)
    assert result["threshold_error_mv"] == pytest.approx(4.0, abs=0.05)


def test_supply_and_leakage():
    result = figures(run(current=-4e-6), LEAK, VDD)
    assert result["supply_ua"] == pytest.approx(4.0, rel=1e-3)
    assert result["off_supply_na"] == pytest.approx(5.0, rel=1e-3)
    assert result["vctrl_leak_pa"] == pytest.approx(3.0, rel=1e-6)


# Faults of the block

def test_swapped_polarity_fails():
    with pytest.raises(ValueError, match="above"):
        figures(run(above=(0.003, 0.015), above_rising=False), LEAK, VDD)


def test_chatter_fails():
    columns = run()
    t = columns["time"]
    start, _ = bounds()["above_on"]
    middle = (t > start + 30e-6) & (t < start + 30.5e-6)
    columns["v(above)"] = np.where(middle, 0.0, columns["v(above)"])
    with pytest.raises(ValueError, match="above: 4 edges"):
        trips(columns, VDD)


def test_flag_while_disabled_fails():
    columns = run()
    t = columns["time"]
    start, stop = bounds()["sleep"]
    columns["v(below)"] = np.where((t >= start) & (t <= stop), VDD, columns["v(below)"])
    with pytest.raises(ValueError, match="below"):
        trips(columns, VDD)


def test_dead_comparator_fails():
    columns = run()
    columns["v(above)"] = np.zeros(columns["time"].size)
    with pytest.raises(ValueError, match="above: 0 edges"):
        trips(columns, VDD)


def test_missing_bias_fails():
    columns = run()
    columns["v(vhi)"] = np.zeros(columns["time"].size)
    with pytest.raises(ValueError, match="v\\(vhi\\)"):
        trips(columns, VDD)


# Inputs

def test_missing_column_fails(tmp_path):
    path = tmp_path / "vwin.txt"
    write(path, run(), names=[name for name in COLUMNS if name != "v(below)"])
    with pytest.raises(WaveformError, match="v\\(below\\)"):
        read_wrdata(path, required=COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "vwin.txt"
    write(path, run())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, required=COLUMNS)


def test_short_leakage_sweep_fails():
    with pytest.raises(ValueError, match="leakage sweep"):
        leakage([(np.arange(0.35, 0.6, 0.01), np.zeros(25))])
    with pytest.raises(ValueError):
        leakage([])


def test_supply_window_outside_run_fails():
    columns = run()
    with pytest.raises(ValueError):
        supply_current(columns, 1.0, 2.0)


# Schedule

def test_ramps_straddle_each_level():
    value = dict(vctrl_points(VDD))
    windows = bounds()
    low, high = levels(VDD)["vlo"], levels(VDD)["vhi"]
    start, stop = windows["above_on"]
    assert value[start] < high < value[stop]
    assert stop - start == pytest.approx(50e-6)
    start, stop = windows["below_on"]
    assert value[start] > low > value[stop]


def test_enable_follows_segments():
    switch = np.array(enable_points(VDD))
    windows = bounds()
    for segment in vwin_bench.SEGMENTS:
        start, stop = windows[segment.name]
        middle = (start + stop) / 2
        assert np.interp(middle, switch[:, 0], switch[:, 1]) == pytest.approx(VDD * segment.enabled)
