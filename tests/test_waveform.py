"""Waveform reader and ngspice runner tests."""

from pathlib import Path

import numpy as np
import pytest

from makfrac import waveform
from makfrac.waveform import SimulationError, WaveformError, read_wrdata, run_ngspice, simulate

RC_DECK = """rc step
V1 in 0 PULSE(0 1.2 1n 50p 50p 2n 4n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 8n
wrdata rc.txt v(in) v(out)
{measure}
.endc
.end
"""


def write(path, text):
    path.write_text(text)
    return path


# Reader

def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "wave.txt",
                 " time v(a) i(vdd)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n")
    data = read_wrdata(path, required=["time", "v(a)"])
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    np.testing.assert_allclose(data["v(a)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_pairs_complex_columns(tmp_path):
    path = write(tmp_path / "ac.txt", "frequency v(o) v(o)\n1e6 0.5 -0.25\n1e7 0.1 -0.5\n")
    data = read_wrdata(path)
    assert data["v(o)"][0] == pytest.approx(0.5 - 0.25j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path / "w.txt", "\n \n"))


def test_header_only_fails(tmp_path):
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(write(tmp_path / "w.txt", "time v(a)\n"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(write(tmp_path / "w.txt", "0 1\n1 2\n"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1 2\n")
    with pytest.raises(WaveformError, match=r"v\(b\)"):
        read_wrdata(path, required=["v(b)"])
    with pytest.raises(WaveformError, match=r"v\(b\)"):
        read_wrdata(path)["v(b)"]


def test_non_numeric_line_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(WaveformError, match="line 3"):
        read_wrdata(path)


def test_nan_fails(tmp_path):
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9 nan\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="line 3"):
        read_wrdata(write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9\n"))


def test_time_not_increasing_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n2e-9 2\n2e-9 3\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(path)


def test_repeated_scale_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) time v(b)\n0 1 0 2\n1 1 1 2\n")
    with pytest.raises(WaveformError, match="wr_singlescale"):
        read_wrdata(path)


# Runner

def test_run_returns_log_and_data(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK.format(
        measure="meas tran t50 when v(out)=0.6 rise=1\nprint t50"))
    log = run_ngspice(deck, tmp_path, max_points=100000, outputs=["rc.txt"])
    assert "t50" in log
    data = read_wrdata(tmp_path / "rc.txt", required=["time", "v(out)"])
    assert data["v(out)"].max() > 1.0


def test_simulate_writes_runs_and_reads(tmp_path):
    # The RC time constant is 1 ns, so v(out) crosses 0.6 V 0.69 ns after the edge at 1 ns.
    data = simulate(tmp_path / "run", "rc", RC_DECK.format(measure=""), 100000, "rc.txt",
                    required=["v(out)"])
    assert (tmp_path / "run" / "rc.cir").is_file()
    t50 = data["time"][np.argmax(data["v(out)"] >= 0.6)]
    assert abs(t50 - (1.025e-9 + np.log(2) * 1e-9)) < 20e-12


def test_simulate_without_data_fails(tmp_path):
    with pytest.raises(SimulationError, match="absent.txt"):
        simulate(tmp_path / "run", "rc", RC_DECK.format(measure=""), 100000, "absent.txt")


def test_failed_measure_raises(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK.format(
        measure="meas tran t50 when v(out)=5 rise=1\nprint t50"))
    with pytest.raises(SimulationError, match="failed") as failure:
        run_ngspice(deck, tmp_path, max_points=100000)
    assert not any(line.startswith("Error") for line in str(failure.value).splitlines())


def test_missing_vector_raises(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK.format(measure="print v(nowhere)"))
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path, max_points=100000)


def test_point_limit_raises(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK.format(measure=""))
    with pytest.raises(SimulationError, match="limit of 50 points"):
        run_ngspice(deck, tmp_path, max_points=50)


def test_missing_output_raises(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK.format(measure=""))
    with pytest.raises(SimulationError, match="absent.txt"):
        run_ngspice(deck, tmp_path, max_points=100000, outputs=["absent.txt"])


def test_missing_deck_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_ngspice(tmp_path / "absent.cir", tmp_path, max_points=100)


def test_deck_without_control_raises(tmp_path):
    deck = write(tmp_path / "plain.cir", "plain\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n")
    with pytest.raises(ValueError, match=".control"):
        run_ngspice(deck, tmp_path, max_points=100)


def test_relative_include_follows_deck(tmp_path):
    source = tmp_path / "bench"
    run = tmp_path / "run"
    source.mkdir()
    run.mkdir()
    write(source / "load.spice", "C1 out 0 1p\n")
    deck = write(source / "rc.cir", RC_DECK.replace("C1 out 0 1p", ".include load.spice")
                 .format(measure=""))
    run_ngspice(deck, run, max_points=100000, outputs=["rc.txt"])


def test_run_past_its_hang_guard_fails(tmp_path):
    # A shell command in the control block keeps ngspice busy far past the guard
    deck = write(tmp_path / "rc.cir", RC_DECK.format(measure="shell sleep 30"))
    with pytest.raises(SimulationError, match="hung: no exit after 2 s"):
        run_ngspice(deck, tmp_path, max_points=100000, hang_guard=2)


# Priority

def test_runs_outside_a_foreground_call_are_lowered():
    line = waveform.command(Path("/tmp/run/a.run.cir"), Path("/tmp/run/a.log"))
    assert line == ["nice", "-n", str(waveform.BACKGROUND_NICE), "ngspice", "-b", "a.run.cir", "-o", "a.log"]
    assert waveform.BACKGROUND_NICE > 0


def test_foreground_call_runs_at_full_priority_and_resets():
    @waveform.foreground
    def inner():
        return waveform.command(Path("a.run.cir"), Path("a.log"))

    @waveform.foreground
    def fails():
        raise ValueError("run failed")

    assert inner() == ["ngspice", "-b", "a.run.cir", "-o", "a.log"]
    with pytest.raises(ValueError, match="run failed"):
        fails()
    assert waveform.command(Path("a.run.cir"), Path("a.log"))[0] == "nice"


def test_foreground_stays_in_its_own_thread():
    import concurrent.futures

    @waveform.foreground
    def spawn():
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            other = pool.submit(waveform.command, Path("b.run.cir"), Path("b.log")).result()
        return waveform.command(Path("a.run.cir"), Path("a.log")), other

    own, other = spawn()
    assert own[0] == "ngspice" and other[0] == "nice"


def test_lowered_run_still_gives_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKFRAC_RUN_CACHE", "off")
    deck = tmp_path / "rc.cir"
    deck.write_text("rc\nv1 in 0 1\nr1 in out 1k\nc1 out 0 1p\n.control\ntran 1n 10n\n"
                    "wrdata out.txt v(out)\n.endc\n.end\n")
    log = waveform.run_ngspice(deck, tmp_path, 10_000, outputs=("out.txt",))
    assert (tmp_path / "out.txt").is_file() and "rc" in log
