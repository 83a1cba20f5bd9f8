"""Flow bench: the logic through the stock OpenROAD flow."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "makfrac_logic" / "base"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow bench: {text}", flush=True)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def last_count(text, pattern, what):
    """The last integer that pattern captures in text."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return int(found[-1])


def corner_slacks(text):
    """{corner: (setup, hold)} in ns from the flow's corner report."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in slacks:
                raise FlowError(f"corner {corner} is reported twice")
            slacks[corner] = {}
        elif words[0] in ("setup_slack", "hold_slack") and len(words) == 2:
            if corner is None:
                raise FlowError(f"{words[0]} before any corner")
            if not re.fullmatch(NUMBER, words[1]):
                raise FlowError(f"{words[0]} of {corner} is not a number: {words[1]!r}")
            value = float(words[1])
            # OpenSTA reports an unconstrained corner as a huge slack
            if abs(value) >= 1e9:
                raise FlowError(f"{words[0]} of {corner} is {words[1]}: no path was timed")
            slacks[corner][words[0]] = value
        else:
            raise FlowError(f"unexpected line in the corner report: {line!r}")
    result = {}
    for name in CORNERS:
        figures = slacks.get(name, {})
        if set(figures) != {"setup_slack", "hold_slack"}:
            raise FlowError(f"corner {name} lacks setup or hold slack")
        result[name] = (figures["setup_slack"], figures["hold_slack"])
    return result


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slacks = corner_slacks(text)
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def route_violations(text):
    """DRC violations after the last detailed routing pass, and antenna net violations."""
    drc = last_count(text, r"Number of violations = (\d+)\.", "detailed routing violation count")
    antenna = last_count(text, r"Found (\d+) net violations\.", "antenna check")
    return drc, antenna


def electrical_violations(text):
    """Slew, capacitance and fanout violations in the final report."""
    return sum(last_count(text, rf"^max {kind} violation count (\d+)\s*$", f"max {kind} violation count")
               for kind in ("slew", "cap", "fanout"))


def derate_pct(text):
    """The smallest derate, early and late, on cells and nets, in percent, from the written SDC."""
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"unreadable derate: {line!r}")
        for kind in kinds:
            factors[sides[0], kind] = float(values[0])
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net")
               if (side, kind) not in factors]
    if missing:
        raise FlowError(f"the SDC sets no {', '.join(missing)} derate")
    margins = [1.0 - factors["early", kind] for kind in ("cell", "net")]
    margins += [factors["late", kind] - 1.0 for kind in ("cell", "net")]
    return 100.0 * min(margins)


def total_power_mw(text):
    """Total power in mW from OpenSTA's power report (watts)."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0+%",
                       text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the power report has {len(found)} Total lines, one expected")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power report's total {total} W does not add up")
    return 1e3 * total


def figures(work):
    """Every figure of the bench from the flow's reports under work."""
    logs = Path(work) / "logs" / DESIGN
    reports = Path(work) / "reports" / DESIGN
    results = Path(work) / "results" / DESIGN
    drc, antenna = route_violations(read(logs / "5_2_route.log"))
    electrical = electrical_violations(read(reports / "6_finish.rpt"))
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    say(f"routing {drc}, antenna {antenna}, slew, cap and fanout {electrical} violations")
    for corner, (corner_setup, corner_hold) in corner_slacks(read(reports / "6_corners.rpt")).items():
        say(f"{corner}: setup {corner_setup:+.4f} ns, hold {corner_hold:+.4f} ns")
    return {
        "violations": drc + antenna + electrical,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "power_mw": total_power_mw(read(reports / "7_power.rpt")),
    }


def run_flow(work):
    """Run the flow script from scratch; FlowError when it fails."""
    say(f"running {SCRIPT.relative_to(ROOT)} into {work}")
    environment = dict(os.environ, FLOW_WORK=str(work), TMPDIR="/tmp")
    done = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the flow script exited with {done.returncode}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow-bench") / "orfs"
    started = time.process_time()
    try:
        if work.exists():
            subprocess.run(["rm", "-rf", str(work)], check=True)
        run_flow(work)
        values = figures(work)
    except (FlowError, OSError, subprocess.SubprocessError) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        return 1

    # Report
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU time {time.process_time() - started + children.ru_utime + children.ru_stime:.1f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
