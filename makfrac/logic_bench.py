"""Logic bench: the reset test and the cocotb cases on Icarus."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from makfrac import logic_checks

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"

RESET_TOP = "makfrac_logic_reset"
RESET_TIMEOUT_S = 120

# Each toplevel with its test module and cases
SUITES = [
    ("edge_counter", "test_logic_units", ["edge_counter_windows"]),
    ("band_search", "test_logic_units", ["band_search_cases"]),
    ("bw_trim", "test_logic_units", ["bw_trim_cases"]),
    ("lock_detect", "test_logic_units", ["lock_detect_cases"]),
    ("div_control_harness", "test_logic_units", ["div_control_hold_and_phase"]),
    ("regs", "test_logic_units", ["regs_cases"]),
    ("logic_loop_harness", "test_logic_loop",
     ["cold_start_middle", "cold_start_bottom", "cold_start_top", "calibration_fails",
      "band_floor", "band_ceiling"]),
    # A retrim every other refresh, so that one comes up soon enough to be woken in
    ("logic_loop_harness", "test_logic_loop", ["refresh_wakes"], {"RETRIM_EVERY": 2}),
]


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic bench: {text}", flush=True)


def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources under {rtl}")
    return files + sorted(TB.glob("*harness*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def parse_unknowns(text):
    """The count that the reset test prints last; ValueError when it is missing."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the reset test printed reset_unknowns {len(found)} times, once expected")
    return int(found[0])


def reset_unknowns(workdir, rtl=RTL):
    """Compile the whole logic with its reset testbench and count unknown outputs."""
    image = Path(workdir) / "reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", RESET_TOP, "-o", str(image)]
                              + [str(path) for path in sources(rtl)] + [str(TB / f"{RESET_TOP}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=RESET_TIMEOUT_S)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited with {run.returncode}:\n{run.stderr}")
    return parse_unknowns(run.stdout)


def run_suite(workdir, toplevel, module, cases, record, parameters=None):
    """Build one toplevel and run its cases; failures land in record."""
    from cocotb_tools.runner import get_runner

    # The runner passes its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(TB)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    build = workdir / "_".join([toplevel] + [f"{name}{value}" for name, value in (parameters or {}).items()])
    runner.build(sources=sources(), hdl_toplevel=toplevel, build_dir=build, parameters=parameters or {},
                 timescale=("1ns", "1ps"), build_args=["-Wall"], always=True,
                 log_file=build / "build.log")
    runner.test(test_module=module, hdl_toplevel=toplevel, testcase=cases, build_dir=build,
                test_dir=build, seed=1, results_xml=str(build / "results.xml"),
                extra_env={logic_checks.ENVIRONMENT: str(record)},
                log_file=build / "test.log")


def report(record, seen):
    """Print the check records that a suite added."""
    lines = record.read_text().splitlines() if record.exists() else []
    for line in lines[seen:]:
        print(f"  {line}", flush=True)


def main(selected=()):
    """Run every suite, or only the cases named in selected."""
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    workdir.mkdir(parents=True, exist_ok=True)
    record = workdir / "checks.jsonl"
    record.unlink(missing_ok=True)
    started = time.process_time()

    try:
        say("reset test in Icarus")
        unknowns = reset_unknowns(workdir)
        cases = []
        for toplevel, module, names, *parameters in SUITES:
            names = [name for name in names if not selected or name in selected]
            if not names:
                continue
            say(f"{toplevel}: {', '.join(names)}")
            seen = len(record.read_text().splitlines()) if record.exists() else 0
            run_suite(workdir, toplevel, module, names, record, *parameters)
            report(record, seen)
            cases += names
        failures, misses = logic_checks.tally(record, cases)
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        return 1

    # Report
    for miss in misses:
        say(f"miss: {miss}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time() - started
    say(f"CPU time {own + children.ru_utime + children.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
