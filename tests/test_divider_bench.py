"""Tests of the divider bench's counting."""

import numpy as np
import pytest

from makfrac import divider_bench as bench
from makfrac import waveform

F_IN = 4.0e9


def edges_for(ratios, phase=0.3, first=3):
    """Input edges every cycle and output edges after the given ratios."""
    total = first + sum(ratios) + 3
    inputs = np.arange(total) / F_IN
    marks = first + np.concatenate(([0], np.cumsum(ratios)))
    return inputs, (marks + phase) / F_IN


def test_counts_known_sequence():
    ratios = [21, 30, 22, 29, 16, 31]
    inputs, outputs = edges_for(ratios)
    assert list(bench.period_counts(inputs, outputs)) == ratios


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.999])
def test_counts_with_edge_on_input_crossing(phase):
    ratios = [25] * 5
    inputs, outputs = edges_for(ratios, phase=phase)
    assert list(bench.period_counts(inputs, outputs)) == ratios


def test_one_late_edge_is_two_errors():
    ratios = [21, 30, 22, 29]
    inputs, outputs = edges_for(ratios)
    outputs[2] += 1 / F_IN
    counts = list(bench.period_counts(inputs, outputs))
    assert counts == [21, 31, 21, 29]
    assert bench.sequence_errors(counts, ratios) == 2
    assert bench.ratio_error([25, 25, 26, 25], 25)
    assert bench.ratio_error([25, 24, 25, 25], 25)
    assert not bench.ratio_error([25] * 4, 25)


def test_counts_from_waveforms():
    t = np.arange(0, 40e-9, 1 / (50 * F_IN))
    vin = 0.6 * np.sin(2 * np.pi * F_IN * t)
    vdiv = np.where((t * F_IN) % 25 < 8, 1.2, 0.0)
    inputs = bench.input_edges(t, vin)
    outputs = bench.output_edges(t, vdiv, 0.6, 1e-9)
    assert list(bench.period_counts(inputs, outputs)) == [25] * (outputs.size - 1)
    assert outputs.size >= 5


def test_dead_input_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError, match="not running"):
        bench.input_edges(t, np.zeros_like(t))


def test_too_few_periods_fail():
    with pytest.raises(ValueError, match="4 are needed"):
        bench.counted([25, 25, 25, 25], 1, 4)
    with pytest.raises(ValueError, match="no whole period"):
        bench.period_counts(np.arange(10) / F_IN, [1e-9])


def test_output_outside_input_record_fails():
    inputs, outputs = edges_for([25, 25])
    with pytest.raises(ValueError, match="outside"):
        bench.period_counts(inputs[5:], outputs)


def test_loaded_ratio_weights_and_edge():
    t = np.linspace(0, 10e-9, 1001)
    change = 5e-9
    # Bits step from P = 0b0001 to P = 0b1000 at change
    bits = [np.where(t < change, 1.2, 0.0), np.zeros_like(t), np.zeros_like(t),
            np.where(t < change, 0.0, 1.2)]
    ratios = bench.loaded_ratios(t, bits, [change - 0.5e-9, change + 0.5e-9], 0.6)
    assert list(ratios) == [17, 24]


def test_loaded_ratio_needs_four_bits():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="4 are needed"):
        bench.loaded_ratios(t, [t, t, t], [0.5e-9], 0.6)


def test_sequence_order():
    bench.check_sequence([22, 29, 21, 30, 22, 29, 21, 30])
    with pytest.raises(ValueError, match="do not follow"):
        bench.check_sequence([21, 22, 30, 29, 21, 22, 30, 29])
    with pytest.raises(ValueError, match="not in the sequence"):
        bench.check_sequence([25, 25, 25, 25])


def test_sequence_length_mismatch_fails():
    with pytest.raises(ValueError, match="against"):
        bench.sequence_errors([21, 30], [21, 30, 22])


def test_chain_delay_known_answer():
    period = 1 / F_IN
    inputs = np.arange(200) * period
    # Each stage adds its own delay to the latest edge of its clock
    out1 = inputs[::2] + 40e-12
    out2 = out1[::2] + 60e-12
    div = out2[::4] + 500e-12
    stages = (out2, out1, inputs)
    delay = bench.chain_delay(div[3], stages)
    assert delay == pytest.approx(600e-12, abs=1e-15)


def test_chain_delay_without_clock_edge_fails():
    inputs = np.arange(100) / F_IN
    with pytest.raises(ValueError, match="no clock edge"):
        bench.chain_delay(-1e-9, (inputs,))


def test_static_deck_bits():
    text, points = bench.deck_text("header.lib", "cells.spice", bench.Run("r", F_IN, 25), 1.2)
    # Ratio 25 is P = 9: d0 and d3 high
    assert "vd0 dsrc0 0 1.2\n" in text and "vd3 dsrc3 0 1.2\n" in text
    assert "vd1 dsrc1 0 0\n" in text and "vd2 dsrc2 0 0\n" in text
    assert points > 0


def test_sequence_deck_has_counter():
    text, _ = bench.deck_text("header.lib", "cells.spice", bench.Run("s", F_IN, sequence=True), 1.2)
    assert text.count("sg13g2_dfrbp_1") == 2
    assert "xp3 d3 s0 vdd 0 sg13g2_buf_2" in text


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_run(tmp_path / "divider.txt")


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("time v(inp)\n0 0.1\n1e-12 x\n")
    with pytest.raises(waveform.WaveformError):
        bench.read_run(path)


def test_run_without_columns_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("time v(inp)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(waveform.WaveformError, match="missing column"):
        bench.read_run(path)


def test_counts_with_jitter_across_input_crossing():
    ratios = [25] * 6
    inputs, outputs = edges_for(ratios, phase=0.0)
    outputs = outputs + np.array([1, -1, 1, -1, 1, -1, 1]) * 0.01 / F_IN
    assert list(bench.period_counts(inputs, outputs)) == ratios
