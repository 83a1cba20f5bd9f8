"""Run cache tests."""

import subprocess

import pytest

from makfrac import runcache, waveform
from makfrac.waveform import SimulationError, run_ngspice

CELLS = """* cells
.subckt stage in out vss
r1 in out 1k
c1 out vss {cap}
.ends
.subckt chain in out vss
x1 in mid vss stage
x2 mid out vss stage
.ends
.subckt other in out vss
r1 in out {other}
.ends
"""

DECK = """chain step
.include "{netlist}"
v1 in 0 pulse(0 1.2 1n 50p 50p 2n 4n)
x1 in out 0 chain
.control
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata {data} v(out)
.endc
.end
"""


def netlist(folder, cap="1p", other="2k"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(CELLS.format(cap=cap, other=other))
    return path


def deck_key(tmp_path, path, data="out.txt", outputs=("out.txt",)):
    return runcache.key(DECK.format(netlist=path, data=data), tmp_path, tmp_path, outputs)


# Key

def test_unused_cells_leave_the_key(tmp_path):
    first = deck_key(tmp_path, netlist(tmp_path / "a", other="2k"))
    second = deck_key(tmp_path, netlist(tmp_path / "b", other="9k"))
    assert first == second


def test_changed_nested_cell_changes_the_key(tmp_path):
    first = deck_key(tmp_path, netlist(tmp_path / "a", cap="1p"))
    second = deck_key(tmp_path, netlist(tmp_path / "b", cap="2p"))
    assert first != second


def test_outputs_and_text_change_the_key(tmp_path):
    path = netlist(tmp_path / "a")
    base = deck_key(tmp_path, path)
    assert deck_key(tmp_path, path, outputs=("other.txt",)) != base
    assert deck_key(tmp_path, path, data="other.txt") != base


def test_named_file_content_changes_the_key(tmp_path):
    image = tmp_path / "rtl" / "image.vvp"
    image.parent.mkdir()
    image.write_text("first")
    text = '.model cosim d_cosim simulation="rtl/image.vvp"\n.end\n'
    first = runcache.key(text, tmp_path, tmp_path)
    image.write_text("second")
    runcache._DIGESTS.clear()
    assert runcache.key(text, tmp_path, tmp_path) != first


def test_image_in_run_folder_changes_the_key(tmp_path):
    deck_folder = tmp_path / "decks"
    run_folder = tmp_path / "run"
    deck_folder.mkdir()
    run_folder.mkdir()
    text = '.model plan d_cosim simulation="ivlng" sim_args=["plan.vvp"]\n.end\n'
    (run_folder / "plan.vvp").write_text("first")
    first = runcache.key(text, deck_folder, run_folder)
    (run_folder / "plan.vvp").write_text("second image")
    assert runcache.key(text, deck_folder, run_folder) != first


def test_old_output_leaves_the_key(tmp_path):
    path = netlist(tmp_path / "a")
    fresh = deck_key(tmp_path, path)
    (tmp_path / "out.txt").write_text("left by an earlier run")
    assert deck_key(tmp_path, path) == fresh


def test_start_up_file_changes_the_key(tmp_path, monkeypatch):
    path = netlist(tmp_path / "a")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    first = deck_key(tmp_path, path)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\noption reltol=1e-4\n")
    second = deck_key(tmp_path, path)
    assert second != first
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert deck_key(tmp_path, path) != second


def test_search_path_leaves_the_key_of_a_deck_that_finds_its_files(tmp_path, monkeypatch):
    path = netlist(tmp_path / "a")
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/work/copy1' )\n")
    first = deck_key(tmp_path, path)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/work/copy2' )\n")
    assert deck_key(tmp_path, path) == first
    # Any other line of the start-up file still counts
    (init / ".spiceinit").write_text("set ngbehavior=ps\nsetcs sourcepath = ( $sourcepath '/work/copy2' )\n")
    assert deck_key(tmp_path, path) != first


def test_search_path_keys_a_deck_with_an_include_not_found(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    text = DECK.format(netlist="cells.spice", data="out.txt")
    (init / ".spiceinit").write_text("setcs sourcepath = ( $sourcepath '/work/copy1' )\n")
    first = runcache.key(text, tmp_path, tmp_path)
    (init / ".spiceinit").write_text("setcs sourcepath = ( $sourcepath '/work/copy2' )\n")
    assert runcache.key(text, tmp_path, tmp_path) != first


def test_missing_include_still_keys(tmp_path):
    text = DECK.format(netlist=tmp_path / "absent.spice", data="out.txt")
    assert runcache.key(text, tmp_path, tmp_path) != deck_key(tmp_path, netlist(tmp_path / "a"))


# Runs

def run_in(folder, path):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "chain.cir"
    deck.write_text(DECK.format(netlist=path, data="out.txt"))
    return run_ngspice(deck, folder, 100_000, outputs=("out.txt",))


def test_second_run_is_copied(tmp_path, monkeypatch):
    cells = netlist(tmp_path / "cells")
    first_log = run_in(tmp_path / "one", cells)

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran again")

    monkeypatch.setattr(waveform.subprocess, "run", refuse)
    second_log = run_in(tmp_path / "two", netlist(tmp_path / "other", other="5k"))
    assert second_log == first_log
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()


def test_files_of_other_runs_are_not_kept(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("log")
    before = runcache.snapshot(folder)
    (folder / "out.txt").write_text("own output")
    (folder / "other.txt").write_text("a run beside it")
    entry = tmp_path / "cache" / "entry"
    entry.parent.mkdir()
    (folder / "run.log").write_text("log of this run")
    runcache.store(entry, folder, folder / "run.log", before, DECK.format(netlist="cells.spice", data="out.txt"))
    assert (entry / runcache.MANIFEST).read_text().split() == ["out.txt"]
    assert not (entry / "other.txt").exists()


def test_changed_cell_runs_again(tmp_path):
    run_in(tmp_path / "one", netlist(tmp_path / "a", cap="1p"))
    run_in(tmp_path / "two", netlist(tmp_path / "b", cap="2p"))
    first = waveform.read_wrdata(tmp_path / "one" / "out.txt")["v(out)"]
    second = waveform.read_wrdata(tmp_path / "two" / "out.txt")["v(out)"]
    assert first[-1] != pytest.approx(second[-1], rel=1e-3)


def test_incomplete_entry_runs_again(tmp_path):
    cells = netlist(tmp_path / "cells")
    run_in(tmp_path / "one", cells)
    stored = [path for path in runcache.folder().glob("*/out.txt")]
    for path in stored:
        path.unlink()
    run_in(tmp_path / "two", cells)
    assert (tmp_path / "two" / "out.txt").is_file()


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKFRAC_RUN_CACHE", str(tmp_path / "cache"))
    folder = tmp_path / "run"
    folder.mkdir()
    deck = folder / "bad.cir"
    deck.write_text(DECK.format(netlist=tmp_path / "absent.spice", data="out.txt"))
    with pytest.raises(SimulationError):
        run_ngspice(deck, folder, 100_000, outputs=("out.txt",))
    assert [path for path in (tmp_path / "cache").iterdir() if path.suffix != ".lock"] == []


def test_off_keeps_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKFRAC_RUN_CACHE", "off")
    assert runcache.folder() is None
    run_in(tmp_path / "one", netlist(tmp_path / "cells"))
    assert (tmp_path / "one" / "out.txt").is_file()


def test_version_is_read_from_ngspice():
    assert "ngspice" in subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.lower()
    assert runcache._ngspice_version()
