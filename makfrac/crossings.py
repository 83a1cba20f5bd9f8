"""Crossings table"""

import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CROSSINGS = {
    "slow-cold": ("slow", -40.0, "(ss) at 1.14 V and -40 C"),
    "fast-hot": ("fast", 125.0, "(ff) at 1.14 V and 125 C"),
}
VDD = 1.14
ROW_LINE = re.compile(r"row (\S+), ([^:]+): (.*)")
WORST = re.compile(r"(\S+)(?: ([^()]+?))? \(([^)]*)\) at ([^;]*)")
LAST_LINE = "Not a sign-off."


@dataclass
class Row:
    crossing: str
    bench: str
    name: str
    worst: str = ""
    limit: str = ""
    status: str = ""
    cpu: str = ""
    commit: str = ""


@dataclass
class Run:
    crossing: str
    bench: str
    rows: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def spec_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    path = Path(config)
    settings = tomllib.loads(path.read_text())
    found = list(settings.get("spec", []))
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += spec_rows(name)
    return found


def read_cpu(path):
    """User plus system seconds from the last line of /usr/bin/time's output."""
    lines = path.read_text().split("\n")
    words = [line for line in lines if line.strip()][-1].split()
    if len(words) != 2:
        raise ValueError(f"{path}: expected user and system seconds, got {words}")
    return float(words[0]) + float(words[1])


def read_values(path):
    """Values of each row in signoff's values.csv, as (value, where) pairs."""
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise ValueError(f"{path}: no row and value columns")
        for line in table:
            values.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
    return values


def collect(folder, config):
    """Rows, figures and failures of one run: folder is build/crossings/CROSSING/BENCH."""
    folder = Path(folder)
    crossing, bench = folder.parent.name, folder.name
    run = Run(crossing, bench)
    if crossing not in CROSSINGS:
        run.failures.append(f"unknown crossing {crossing}")
        return run
    corner = CROSSINGS[crossing][0]

    # Read the run's records
    try:
        log = folder.with_suffix(".log").read_text()
    except OSError:
        run.failures.append("no log: the run was not made or did not end")
        return run
    try:
        cpu = f"{read_cpu(folder.with_suffix('.cpu')):.0f}"
    except (OSError, ValueError, IndexError) as problem:
        cpu = ""
        run.failures.append(f"no CPU time: {problem}")
    try:
        commit = folder.with_suffix(".commit").read_text().strip()
    except OSError:
        commit = ""
    if not commit:
        run.failures.append("no commit recorded")
    try:
        values = read_values(folder / "spec" / "values.csv")
    except (OSError, ValueError, KeyError) as problem:
        values = {}
        run.failures.append(f"no values table: {problem}")
    if LAST_LINE not in log:
        run.failures.append(f"signoff did not finish: {last_words(log)}")

    # Figures that the bench printed
    for line in log.splitlines():
        if line.startswith(f"{bench} "):
            run.figures.append(line)
            if "runs failed" in line:
                run.failures.append(line)

    # Each row of the bench that holds at this crossing's corner
    printed = {match[1]: (match[2].strip(), match[3]) for match in map(ROW_LINE.match, log.splitlines()) if match}
    rows = [row for row in spec_rows(config) if row.get("figure", "").split(".")[0] == bench]
    if not rows:
        run.failures.append(f"no [[spec]] row of {config} reads bench {bench}")
    for spec in rows:
        name = spec["name"]
        if spec.get("corners") and corner not in spec["corners"]:
            run.left_out.append(f"{name}: {spec.get('reason', 'held at ' + ', '.join(spec['corners']))}")
            continue
        row = Row(crossing, bench, name, cpu=cpu, commit=commit)
        run.rows.append(row)
        if name not in printed:
            row.status = "failed to run"
            run.failures.append(f"{name}: signoff printed no result")
            continue
        status, text = printed[name]
        worst = WORST.match(text)
        if status == "not measured" or not worst:
            row.status = "failed to run"
            run.failures.append(f"{name}: {text}")
            continue
        if name not in values:
            row.status = "failed to run"
            run.failures.append(f"{name}: not in the values table")
            continue
        if not all(at_crossing(where, crossing) for _, where in values[name]):
            row.status = "failed to run"
            run.failures.append(f"{name}: a value is not at the crossing: {values[name][0][1]}")
            continue
        row.worst = " ".join(filter(None, worst.group(1, 2)))
        row.limit = worst[3]
        row.status = status + " (stretch)" * bool(spec.get("stretch"))
    return run


def at_crossing(where, crossing):
    """Whether signoff's place of a value is the crossing's corner, temperature and supply."""
    corner, temperature = CROSSINGS[crossing][:2]
    words = where.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    try:
        return (words[:1] == [corner] and float(settings["temp"]) == temperature
                and float(settings["vdd"]) == VDD)
    except (KeyError, ValueError):
        return False


def last_words(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def table(rows, heads):
    """Columns padded to their widest entry."""
    cells = [heads] + rows
    widths = [max(len(line[column]) for line in cells) for column in range(len(heads))]
    return ["  " + "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells]


def report(runs):
    """Text of runs/crossings.txt."""
    lines = ["Crossings of the specification's ranges", "=" * 39, ""]
    lines += [f"{name} runs the {corner} corner {words}." for name, (corner, _, words) in CROSSINGS.items()]
    lines += ["Each run is signoff sim CONFIG BENCH -j 2 --corner CORNER --at vdd=1.14",
              "--at temp=TEMP (make crossings). CPU is the user plus system time of the",
              "whole signoff command, in seconds.", ""]

    # Rows
    entries = [[row.crossing, row.bench, row.name, row.worst, row.limit, row.status, row.cpu, row.commit]
               for run in runs for row in run.rows]
    entries += [[run.crossing, run.bench, "(run)", "", "", "failed to run", "", ""]
                for run in runs if run.failures and not run.rows]
    lines += table(entries, ["crossing", "bench", "row", "worst", "limit", "status", "CPU (s)", "commit"])

    # Figures
    lines += ["", "Figures printed", "---------------", ""]
    for run in runs:
        lines += [f"{run.crossing} {line}" for line in run.figures] or [f"{run.crossing} {run.bench}: none"]

    # Rows held elsewhere
    held = [f"{run.crossing} {run.bench} {text}" for run in runs for text in run.left_out]
    if held:
        lines += ["", "Rows not judged at a crossing", "-----------------------------", ""] + held

    # Failures
    failed = [f"{run.crossing} {run.bench}: {text}" for run in runs for text in run.failures]
    lines += ["", "Failures", "--------", ""] + (failed or ["none"])
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m makfrac.crossings OUTPUT FOLDER:CONFIG ...", file=sys.stderr)
        return 2
    runs = []
    for argument in arguments[1:]:
        folder, _, config = argument.partition(":")
        print(f"crossings: reading {folder}", flush=True)
        try:
            runs.append(collect(folder, config))
        except (OSError, tomllib.TOMLDecodeError) as problem:
            run = Run(Path(folder).parent.name, Path(folder).name)
            run.failures.append(f"{config}: {problem}")
            runs.append(run)
    Path(arguments[0]).write_text(report(runs))
    failed = [run for run in runs if run.failures]
    missed = [row for run in runs for row in run.rows if row.status.startswith("missed") and "stretch" not in row.status]
    print(f"crossings: runs {len(runs)}, failed to run {len(failed)}, missed rows {len(missed)}, "
          f"table in {arguments[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
