"""Crossings table tests."""

from pathlib import Path

import pytest

from makfrac import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/crossings")
ROWS = str(CASES / "rows.toml")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_met_row_known_answer():
    run = crossings.collect(CASES / "slow-cold" / "pfd", ROWS)
    assert run.failures == []
    (row,) = run.rows
    assert (row.crossing, row.bench, row.name) == ("slow-cold", "pfd", "pfd_reset_pulse")
    assert row.worst == "295.2 ps"
    assert row.limit == "at least 150, at most 300"
    assert row.status == "met"
    assert row.cpu == "52"
    assert row.commit == "6c9c263"
    assert run.figures == ["pfd slow temp=-40.0 vdd=1.14: up_min_ps=295.2, dn_min_ps=296.72, min_pulse_ps=295.2"]


def test_missed_row_is_recorded_not_failed():
    run = crossings.collect(CASES / "fast-hot" / "pfd", ROWS)
    assert run.failures == []
    (row,) = run.rows
    assert row.status == "missed"
    assert row.worst == "310.4 ps"
    assert row.cpu == "49"


def test_row_held_at_tt_is_left_out_and_stretch_marked():
    run = crossings.collect(CASES / "slow-cold" / "model", ROWS)
    assert run.failures == []
    assert [(row.name, row.status) for row in run.rows] == [
        ("bandwidth", "met"), ("bandwidth_tight", "missed (stretch)")]
    assert len(run.left_out) == 1 and run.left_out[0].startswith("jitter: the specification sets")


def test_crashed_run_fails():
    run = crossings.collect(CASES / "slow-cold" / "vwin", ROWS)
    assert run.rows[0].status == "failed to run"
    assert any("no values table" in text for text in run.failures)
    assert any("Timestep too small" in text for text in run.failures)


def test_garbled_row_and_cpu_fail():
    run = crossings.collect(CASES / "fast-hot" / "div2", ROWS)
    assert run.rows[0].status == "failed to run"
    assert any(text.startswith("no CPU time") for text in run.failures)
    assert any(text.startswith("div2_at_top") for text in run.failures)


def test_missing_run_fails():
    run = crossings.collect(CASES / "fast-hot" / "vwin", ROWS)
    assert run.rows == []
    assert run.failures == ["no log: the run was not made or did not end"]


def copy_run(tmp_path, old, new):
    """The slow-cold pfd case in tmp_path, with old replaced by new in its log and values."""
    folder = tmp_path / "slow-cold" / "pfd"
    (folder / "spec").mkdir(parents=True)
    source = CASES / "slow-cold" / "pfd"
    for suffix in (".cpu", ".commit"):
        folder.with_suffix(suffix).write_text(source.with_suffix(suffix).read_text())
    folder.with_suffix(".log").write_text(source.with_suffix(".log").read_text().replace(old, new))
    values = (source / "spec" / "values.csv").read_text().replace(old, new)
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_unfinished_signoff_fails(tmp_path):
    run = crossings.collect(copy_run(tmp_path, "Not a sign-off.", "Traceback"), ROWS)
    assert any(text.startswith("signoff did not finish") for text in run.failures)


def test_main_writes_table_and_exit_status(tmp_path, capsys):
    output = tmp_path / "crossings.txt"
    good = [f"{CASES}/slow-cold/pfd:{ROWS}", f"{CASES}/fast-hot/pfd:{ROWS}", f"{CASES}/slow-cold/model:{ROWS}"]
    assert crossings.main([str(output), *good]) == 0
    text = output.read_text()
    assert "slow-cold  pfd    pfd_reset_pulse  295.2 ps" in text
    assert "missed" in text and "Failures\n--------\n\nnone" in text
    assert "missed rows 1" in capsys.readouterr().out

    assert crossings.main([str(output), *good, f"{CASES}/fast-hot/vwin:{ROWS}"]) == 1
    assert "fast-hot   vwin   (run)" in output.read_text()
    assert crossings.main([str(output), f"{CASES}/slow-cold/pfd:{CASES}/missing.toml"]) == 1
    assert crossings.main([str(output)]) == 2


def test_place_of_a_value():
    assert crossings.at_crossing("slow temp=-40.0 vdd=1.14", "slow-cold")
    assert crossings.at_crossing("slow temp=-40.0 vdd=1.14 sample 13", "slow-cold")
    assert crossings.at_crossing("fast temp=125.0 vdd=1.14", "fast-hot")
    assert not crossings.at_crossing("slow temp=125.0 vdd=1.14", "slow-cold")
    assert not crossings.at_crossing("fast temp=-40.0 vdd=1.14", "fast-hot")
    assert not crossings.at_crossing("fast temp=125.0 vdd=1.26", "fast-hot")
    assert not crossings.at_crossing("fast temp=-40.0 vdd=1.14", "slow-cold")
    assert not crossings.at_crossing("slow vdd=1.14", "slow-cold")
    assert not crossings.at_crossing("", "slow-cold")


def test_run_at_the_locked_corner_fails(tmp_path):
    run = crossings.collect(copy_run(tmp_path, "temp=-40.0", "temp=125.0"), ROWS)
    assert run.rows[0].status == "failed to run"
    assert any("not at the crossing" in text for text in run.failures)


@pytest.mark.parametrize("text, worst, limit", [
    ("0.755153 band steps (at least 0.25) at slow temp=-40.0 vdd=1.14", ("0.755153", "band steps"), "at least 0.25"),
    ("295.2 ps (at least 150, at most 300) at slow temp=-40.0 vdd=1.14", ("295.2", "ps"), "at least 150, at most 300"),
    ("0 (at most 0) at fast temp=125.0 vdd=1.14", ("0", None), "at most 0"),
])
def test_worst_value_with_units_of_any_length(text, worst, limit):
    print(f"reading {text!r}")
    found = crossings.WORST.match(text)
    assert found.group(1, 2) == worst
    assert found[3] == limit


def test_worst_value_without_limit_fails():
    assert crossings.WORST.match("1 of 1 runs gave no value: at slow temp=-40.0 vdd=1.14") is None
