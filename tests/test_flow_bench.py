"""Tests of the flow bench's report parsing."""

import subprocess

import pytest

from makfrac import flow_bench
from makfrac.flow_bench import FlowError

CORNERS = """corner slow
setup_slack 0.1234
hold_slack 0.0581
corner fast
setup_slack 1.9020
hold_slack 0.1375
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 3

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1
"""

SDC = """set_propagated_clock [all_clocks]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.200000e-03   2.000000e-04   1.000000e-08   1.400010e-03  40.0%
Combinational          1.000000e-03   1.100000e-03   2.000000e-08   2.100020e-03  60.0%
----------------------------------------------------------------
Total                  2.200000e-03   1.300000e-03   3.000000e-08   3.500030e-03 100.0%
                          62.9%      37.1%       0.0%
"""


def corners(slow, fast):
    return (f"corner slow\nsetup_slack {slow[0]}\nhold_slack {slow[1]}\n"
            f"corner fast\nsetup_slack {fast[0]}\nhold_slack {fast[1]}\n")


# Slack

def test_corner_slacks_known_report():
    assert flow_bench.corner_slacks(CORNERS) == {"slow": (0.1234, 0.0581), "fast": (1.902, 0.1375)}
    assert flow_bench.worst_slacks(CORNERS) == (0.1234, 0.0581)


@pytest.mark.parametrize("slow, fast, worst", [
    ((-0.3, 0.2), (0.1, -0.05), (-0.3, -0.05)),
    ((0.1, -0.05), (-0.3, 0.2), (-0.3, -0.05)),
    ((0.25, 0.02), (0.5, 0.04), (0.25, 0.02)),
    ((0.5, 0.04), (0.25, 0.02), (0.25, 0.02)),
])
def test_worse_corner_is_taken(slow, fast, worst):
    assert flow_bench.worst_slacks(corners(slow, fast)) == worst


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_bench.worst_slacks(corners((-0.556, -0.012), (0.9, 0.3)))
    assert setup == -0.556
    assert hold == -0.012


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nsetup_slack 0.1\nhold_slack 0.1\n",
    corners((0.1, 0.1), (0.2, 0.2)).replace("hold_slack 0.2", ""),
    corners(("nan?", 0.1), (0.2, 0.2)),
    corners((0.1, 0.1), (0.2, 0.2)).replace("0.2\n", "0.2 ns\n", 1),
    corners((1e30, 0.1), (0.2, 0.2)),
    corners((0.1, 0.1), (0.2, 0.2)) + "corner slow\n",
    "setup_slack 0.1\n" + corners((0.1, 0.1), (0.2, 0.2)),
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(text)


# Violations

def test_violations_known_reports():
    assert flow_bench.route_violations(ROUTE_LOG) == (2, 1)
    assert flow_bench.electrical_violations(FINISH) == 4


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("Number of violations", "violations"),
    ROUTE_LOG.replace("[INFO ANT-0002] Found 1 net violations.\n", ""),
])
def test_route_log_without_counts_fails(text):
    with pytest.raises(FlowError):
        flow_bench.route_violations(text)


@pytest.mark.parametrize("kind", ["slew", "fanout", "cap"])
def test_final_report_without_a_count_fails(kind):
    with pytest.raises(FlowError, match=kind):
        flow_bench.electrical_violations(FINISH.replace(f"max {kind} violation count", "count"))


# Derate

def test_derate_known_sdc():
    assert flow_bench.derate_pct(SDC) == pytest.approx(5.0)


def test_derate_takes_the_smallest_of_cells_and_nets():
    text = ("set_timing_derate -early -cell_delay 0.9000\nset_timing_derate -late -cell_delay 1.1000\n"
            "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0250\n")
    assert flow_bench.derate_pct(text) == pytest.approx(2.5)


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95 1.05\nset_timing_derate -late 1.05\n",
])
def test_missing_derate_fails(text):
    with pytest.raises(FlowError):
        flow_bench.derate_pct(text)


# Power

def test_power_known_report():
    assert flow_bench.total_power_mw(POWER) == pytest.approx(3.50003, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("Total ", "Sum "),
    POWER.replace("3.500030e-03 100.0%", "7.000060e-03 100.0%"),
    POWER + POWER,
])
def test_garbled_power_report_fails(text):
    with pytest.raises(FlowError):
        flow_bench.total_power_mw(text)


# Files and the flow itself

def fill(work, **replace):
    texts = {
        ("logs", "5_2_route.log"): ROUTE_LOG,
        ("reports", "6_finish.rpt"): FINISH,
        ("reports", "6_corners.rpt"): CORNERS,
        ("results", "6_final.sdc"): SDC,
        ("reports", "7_power.rpt"): POWER,
    }
    for (folder, name), text in texts.items():
        path = work / folder / flow_bench.DESIGN / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if replace.get(name.replace(".", "_"), text) is not None:
            path.write_text(replace.get(name.replace(".", "_"), text))


def test_figures_from_known_reports(tmp_path):
    fill(tmp_path)
    values = flow_bench.figures(tmp_path)
    assert values == {"violations": 7, "setup_slack_ns": 0.1234, "hold_slack_ns": 0.0581,
                      "derate_pct": pytest.approx(5.0), "power_mw": pytest.approx(3.50003)}


@pytest.mark.parametrize("name", ["5_2_route_log", "6_finish_rpt", "6_corners_rpt", "6_final_sdc",
                                  "7_power_rpt"])
def test_missing_report_fails(tmp_path, name):
    fill(tmp_path, **{name: None})
    with pytest.raises(FlowError, match="missing"):
        flow_bench.figures(tmp_path)


def test_empty_report_fails(tmp_path):
    fill(tmp_path, **{"6_corners_rpt": ""})
    with pytest.raises(FlowError, match="empty"):
        flow_bench.figures(tmp_path)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 2)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench.subprocess, "run", failing)
    assert flow_bench.main() == 1
    captured = capsys.readouterr()
    assert "exited with 2" in captured.err
    assert "violations =" not in captured.out


def test_flow_without_reports_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    assert flow_bench.main() == 1
    captured = capsys.readouterr()
    assert "missing" in captured.err
    assert "=" not in captured.out.replace("flow bench:", "")
