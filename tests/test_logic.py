"""Tests of the logic bench's own code, the reset test and the synthesis check."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from makfrac import logic_bench, logic_checks

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def record(tmp_path, rows):
    path = tmp_path / "checks.jsonl"
    path.write_text("".join(row + "\n" for row in rows))
    return path


# Check records

def test_checks_counted(tmp_path):
    path = tmp_path / "checks.jsonl"
    first = logic_checks.Checks("first", path)
    first.expect(True, "one")
    first.expect(False, "two")
    with pytest.raises(AssertionError, match="1 of 2"):
        first.finish()
    second = logic_checks.Checks("second", path)
    second.expect(True, "three")
    second.finish()
    failures, misses = logic_checks.tally(path, ["first", "second"])
    print(misses)
    assert failures == 1
    assert misses == ["first: two"]


def test_missing_and_unfinished_cases_fail(tmp_path):
    path = record(tmp_path, ['{"case": "ran", "check": "a", "ok": true}',
                             '{"case": "empty", "done": 0}'])
    failures, misses = logic_checks.tally(path, ["ran", "empty", "absent"])
    assert failures == 3
    assert "ran: did not finish" in misses
    assert "empty: made no check" in misses
    assert "absent: did not finish" in misses


def test_no_record_fails_every_case(tmp_path):
    failures, _ = logic_checks.tally(tmp_path / "nothing.jsonl", ["one", "two"])
    assert failures == 2


@pytest.mark.parametrize("line", ['{"case": "a", "check": "x"}', "not json", '{"check": "x", "ok": true}'])
def test_garbled_record_line_raises(tmp_path, line):
    path = record(tmp_path, [line])
    with pytest.raises(ValueError, match="line 1"):
        logic_checks.tally(path, ["a"])


def test_checks_need_a_record(monkeypatch):
    monkeypatch.delenv(logic_checks.ENVIRONMENT, raising=False)
    with pytest.raises(RuntimeError, match="nowhere"):
        logic_checks.Checks("case")


# Reset test

def test_unknowns_parsed():
    assert logic_bench.parse_unknowns("reset test: x\nreset_unknowns = 3\n") == 3
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset test: x\n")
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")
    with pytest.raises(ValueError):
        logic_bench.parse_unknowns("reset_unknowns = none\n")


def test_reset_leaves_no_unknown(tmp_path):
    print("reset test on the logic")
    assert logic_bench.reset_unknowns(tmp_path) == 0


def test_reset_test_finds_a_synchronous_reset(tmp_path):
    # A copy whose reference-domain flops wait for the clock to reset
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text().replace("@(posedge clk_ref or posedge rst)", "@(posedge clk_ref)")
    sequencer.write_text(text)
    print("reset test on a copy with a synchronous reset in the sequencer")
    assert logic_bench.reset_unknowns(tmp_path, rtl) > 0


def test_reset_test_fails_without_sources(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no SystemVerilog"):
        logic_bench.reset_unknowns(tmp_path, tmp_path)


# Synthesis onto the kit's cells

def test_synthesis_has_no_latch(tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH, so the logic cannot be synthesised")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.exists():
        pytest.fail(f"{liberty} is missing")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_liberty -lib {liberty}; read_slang {sources} --top makfrac_logic; "
              f"synth -top makfrac_logic; dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              "opt_clean; check -assert; tee -o stat.txt stat")
    print("synthesising makfrac_logic onto sg13g2_stdcell")
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=600,
                            env=os.environ | {"TMPDIR": "/tmp"}, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    statistics = (tmp_path / "stat.txt").read_text()
    names = set(re.findall(r"sg13g2_\w+", statistics))
    print(f"{len(names)} kinds of cell")
    assert any(name.startswith("sg13g2_dfrbp") for name in names), "no flip-flop in the netlist"
    assert not [name for name in names if name.startswith("sg13g2_dl")], f"latches: {names}"
    assert "$_" not in statistics, "unmapped cells remain"


# Planted bug

def test_fault_patch_applies_and_says_so():
    patch = ROOT / "tests" / "faults" / "band_search_bit.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
