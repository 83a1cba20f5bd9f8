"""Detector pulse measurement tests."""

import numpy as np
import pytest

from makfrac import pfd_pulse
from makfrac.pfd_pulse import min_pulse, pulse_widths
from makfrac.waveform import WaveformError

PERIOD = 8e-9
EDGE = 40e-12


def pulses(t, starts, widths, high=1.2):
    """Trapezoid pulses that cross mid-swing at each start and start plus width."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((t - start - width) / EDGE + 0.5, 0, 1)
        v += high * (rise - fall)
    return v


def grid():
    return np.linspace(0, 52e-9, 260001)


STARTS = 1e-9 + PERIOD * np.arange(7)


def test_known_widths_up_shorter():
    t = grid()
    up = pulses(t, STARTS, [400e-12, 400e-12, 213e-12, 220e-12, 215e-12, 230e-12, 218e-12])
    dn = pulses(t, STARTS, [400e-12, 400e-12, 240e-12, 236e-12, 250e-12, 238e-12, 245e-12])
    shortest = min_pulse(t, up, dn, 0.6)
    assert shortest[0] == pytest.approx(213e-12, abs=0.5e-12)
    assert shortest[1] == pytest.approx(236e-12, abs=0.5e-12)


def test_known_widths_dn_shorter():
    t = grid()
    up = pulses(t, STARTS, [400e-12, 400e-12, 260e-12, 255e-12, 270e-12, 258e-12, 262e-12])
    dn = pulses(t, STARTS, [400e-12, 400e-12, 180e-12, 175e-12, 190e-12, 178e-12, 185e-12])
    shortest = min_pulse(t, up, dn, 0.6)
    assert shortest == pytest.approx((255e-12, 175e-12), abs=0.5e-12)


def test_pulses_before_start_are_ignored():
    t = grid()
    up = pulses(t, STARTS, [50e-12, 50e-12, 210e-12, 210e-12, 210e-12, 210e-12, 210e-12])
    widths = pulse_widths(t, up, 0.6, pfd_pulse.START)
    assert widths.size == 5
    np.testing.assert_allclose(widths, 210e-12, atol=0.5e-12)


def test_inverted_output_is_not_a_pulse_width():
    t = grid()
    up = pulses(t, STARTS, [210e-12] * 7)
    upb = 1.2 - up
    with pytest.raises(ValueError, match="does not fall"):
        pulse_widths(t, upb, 0.6, pfd_pulse.START)
    widths = pulse_widths(t[t < 49.1e-9], upb[t < 49.1e-9], 0.6, pfd_pulse.START)
    assert np.all(widths > PERIOD - 300e-12)


def test_too_few_pulses_fail():
    t = grid()
    up = pulses(t, STARTS[:4], [210e-12] * 4)
    dn = pulses(t, STARTS, [210e-12] * 7)
    with pytest.raises(ValueError, match="up has 2 pulses"):
        min_pulse(t, up, dn, 0.6)


def test_output_stuck_high_fails():
    t = grid()
    up = pulses(t, STARTS, [210e-12] * 7)
    dn = pulses(t, STARTS, [210e-12] * 6 + [20e-9])
    with pytest.raises(ValueError, match="dn does not fall"):
        min_pulse(t, up, dn, 0.6)


def write_data(path, t, up, dn):
    rows = ["time v(up) v(dn) v(vdd)"]
    rows += [f"{a:.12e} {b:.6e} {c:.6e} 1.2" for a, b, c in zip(t, up, dn)]
    path.write_text("\n".join(rows) + "\n")


def test_main_prints_the_figure(tmp_path, capsys):
    t = np.linspace(0, 52e-9, 52001)
    write_data(tmp_path / pfd_pulse.DATA, t,
               pulses(t, STARTS, [220e-12] * 7), pulses(t, STARTS, [205e-12] * 7))
    pfd_pulse.main(tmp_path)
    out = capsys.readouterr().out
    value = float(out.split("min_pulse_ps = ")[1].split()[0])
    assert value == pytest.approx(205, abs=1)


def test_main_fails_without_data(tmp_path):
    with pytest.raises(FileNotFoundError):
        pfd_pulse.main(tmp_path)


def test_main_fails_on_missing_column(tmp_path):
    (tmp_path / pfd_pulse.DATA).write_text("time v(up) v(vdd)\n0 0 1.2\n1e-9 0 1.2\n")
    with pytest.raises(WaveformError, match="v\\(dn\\)"):
        pfd_pulse.main(tmp_path)
