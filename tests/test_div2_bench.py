"""Output divider bench tests."""

import numpy as np
import pytest

from makfrac import div2_bench
from makfrac.div2_bench import Run, count_error, duty_percent, rises_after, runt_pulses, worst_count
from makfrac.waveform import WaveformError

F_TANK = 4.0e9
VDD = 1.2


def clock(t, period, high, delay=0.0, edge=30e-12):
    """Trapezoid from 0 to VDD, rising at delay and high for `high` at mid-swing."""
    phase = np.mod(t - delay + edge, period) - edge
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high) / edge + 0.5, 0, 1)
    return VDD * (rise - fall)


def tank(t, frequency=F_TANK):
    return 0.6 * np.sin(2 * np.pi * frequency * t)


@pytest.fixture
def t():
    return np.arange(0, 40e-9, 2e-12)


# Counting

def test_divided_clock_counts_exactly(t):
    period = 2 / F_TANK
    assert count_error(t, tank(t), clock(t, period, period / 2, 70e-12), VDD / 2, 5e-9, 35e-9) == 0


def test_output_edge_on_input_edge(t):
    # A path delay of exactly one tank cycle puts every output rise on an input rise.
    period = 2 / F_TANK
    assert count_error(t, tank(t), clock(t, period, period / 2, 1 / F_TANK), VDD / 2, 5e-9, 35e-9) == 0


def test_drifting_delay_counts_exactly(t):
    # The delay grows by 0.4 tank cycles over the run, as while the coupling settles.
    period = 2 / F_TANK
    delay = 70e-12 + 0.4 / F_TANK * t / t[-1]
    assert count_error(t, tank(t), clock(t - delay, period, period / 2), VDD / 2, 5e-9, 35e-9) == 0


def test_undivided_clock_is_caught(t):
    period = 1 / F_TANK
    error = count_error(t, tank(t), clock(t, period, period / 2, 70e-12), VDD / 2, 5e-9, 35e-9)
    assert error == pytest.approx(59, abs=1)


def test_divide_by_four_is_caught(t):
    period = 4 / F_TANK
    error = count_error(t, tank(t), clock(t, period, period / 2, 70e-12), VDD / 2, 5e-9, 35e-9)
    assert error == pytest.approx(29, abs=1)


def test_missing_output_pulse_counts_one(t):
    period = 2 / F_TANK
    out = clock(t, period, period / 2, 70e-12)
    out[(t > 20.0e-9) & (t < 20.0e-9 + period)] = 0.0
    assert count_error(t, tank(t), out, VDD / 2, 5e-9, 35e-9) == 1


def test_stopped_output_counts_half_the_input(t):
    error = count_error(t, tank(t), np.full(t.size, VDD), VDD / 2, 5e-9, 35e-9)
    assert error == pytest.approx(60, abs=0.5)


def test_stopped_input_fails(t):
    period = 2 / F_TANK
    with pytest.raises(ValueError, match="input is not running"):
        count_error(t, np.zeros(t.size), clock(t, period, period / 2), VDD / 2, 5e-9, 35e-9)


def test_garbled_lengths_fail(t):
    with pytest.raises(ValueError, match="samples"):
        count_error(t, tank(t)[:-5], tank(t), VDD / 2, 5e-9, 35e-9)


# Duty cycle and runts

def test_known_duty(t):
    period = 2 / F_TANK
    assert duty_percent(t, clock(t, period, 0.3 * period), VDD / 2, 5e-9, 35e-9) == pytest.approx(30, abs=0.2)


def test_swapped_edges_give_the_complement(t):
    period = 2 / F_TANK
    inverted = VDD - clock(t, period, 0.3 * period)
    assert duty_percent(t, inverted, VDD / 2, 5e-9, 35e-9) == pytest.approx(70, abs=0.2)


def test_runt_is_found(t):
    period = 2 / F_TANK
    out = clock(t, period, period / 2, 70e-12)
    assert runt_pulses(t, out, VDD / 2, period, 5e-9, 35e-9) == 0
    rise = 70e-12 + 40 * period
    out[(t > rise + 0.3 * period / 2) & (t < rise + period / 2 + 50e-12)] = 0.0
    assert runt_pulses(t, out, VDD / 2, period, 5e-9, 35e-9) == 1


def test_rises_after_the_gate(t):
    period = 2 / F_TANK
    out = clock(t, period, period / 2, 70e-12)
    assert rises_after(t, out, VDD / 2, 30e-9) == 20
    out[t > 30e-9] = 0.0
    assert rises_after(t, out, VDD / 2, 30e-9) == 0
    with pytest.raises(ValueError, match="outside the data"):
        rises_after(t, out, VDD / 2, 50e-9)


def test_worst_count_in_both_orders():
    assert worst_count({"a": 0.0, "b": 2.0}) == ("b", 2.0)
    assert worst_count({"b": 2.0, "a": 0.0}) == ("b", 2.0)
    with pytest.raises(ValueError):
        worst_count({})


# Figures from a run

def columns(t, frequency, duty):
    period = 2 / frequency
    out = clock(t, period, duty * period, 70e-12)
    return {"time": t, "v(tankp)": 0.6 + tank(t, frequency) / 2, "v(tankn)": 0.6 - tank(t, frequency) / 2,
            "v(clk_in)": out, "v(clk)": VDD - out, "v(ip)": out, "v(in)": out,
            "i(vdut)": np.full(t.size, -1.5e-3)}


def test_fabric_figures_known_answer():
    run = Run("fabric", 3.28e9, 0.3, gate=True)
    t = np.arange(0, run.stop, 2e-12)
    figures = div2_bench.fabric_figures(columns(t, run.frequency, 0.46), run, VDD)
    assert figures["duty_pct"] == pytest.approx(46, abs=0.3)
    assert figures["spine_duty_pct"] == pytest.approx(54, abs=0.3)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["gate_runts"] == 0
    assert figures["gated_rises"] > 0


def test_count_figures_known_answer():
    run = Run("count", F_TANK, 0.3)
    t = np.arange(0, run.stop, 2e-12)
    assert div2_bench.count_figures(columns(t, run.frequency, 0.5), run, VDD) == 0


# Files and set-up

def test_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        div2_bench.read_run(tmp_path / "div2.txt")


def test_run_file_without_a_column_fails(tmp_path):
    path = tmp_path / "div2.txt"
    path.write_text("time v(tankp) v(tankn)\n0 0.6 0.6\n1e-12 0.61 0.59\n")
    with pytest.raises(WaveformError, match="missing column"):
        div2_bench.read_run(path)


def test_gate_steps_in_time_order():
    run = Run("fabric", 3.28e9, 0.3, gate=True)
    points = [tuple(map(float, point.split())) for point in div2_bench.gate_points(run, VDD)[1:]]
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert times[0] > run.window[1] and times[-1] < run.stop
    assert [level for _, level in points] == [VDD, 0, 0, VDD, VDD, 0]


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert div2_bench.main() == 2


def test_runs_take_25_points_a_cycle():
    run = Run("count_300mv", 4.0e9, 0.3)
    assert run.step == pytest.approx(1 / (25 * 4.0e9))
    text, points = div2_bench.deck_text("header.lib", "cells.spice", run, 1.2)
    assert f"tran {run.step:.4g} " in text
    assert points == int(1.5 * run.stop / run.step)
