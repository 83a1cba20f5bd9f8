"""Command bench entry"""

import pytest

from makfrac import bench


class Failure(RuntimeError):
    pass


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    return tmp_path


def test_figures_are_printed_from_the_corner(corner, capsys):
    seen = {}

    def measure_corner(header, netlist, vdd, workdir):
        seen.update(header=header, netlist=netlist, vdd=vdd, workdir=workdir)
        return {"count_error": 0, "duty_pct": 50.75}

    assert bench.run("div2", measure_corner) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "count_error = 0" in printed
    assert "duty_pct = 50.75" in printed
    assert seen == {"header": str(corner / "header.spice"), "netlist": str(corner / "cells.spice"),
                    "vdd": 1.14, "workdir": corner}


def test_missing_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.run("div2", lambda *corner: {"count_error": 0}) == 2
    assert "count_error" not in capsys.readouterr().out


def test_failed_run_prints_no_figure(corner, capsys):
    def measure_corner(*corner):
        raise Failure("ratio_31: no divider edge")

    assert bench.run("divider", measure_corner, (Failure,)) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no divider edge" in captured.err
    assert not any(line.startswith("Error") for line in captured.out.splitlines())


def test_garbled_supply_fails(corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    assert bench.run("vco", lambda *corner: {"fmin_ghz": 3.0}) == 2
    assert "fmin_ghz" not in capsys.readouterr().out
