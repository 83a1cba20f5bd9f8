"""Waveform files and ngspice runs."""

import contextvars
import functools
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from makfrac import runcache


# Priority of the runs
# A CI run has more runs than cores. The runs on its longest chains, the
# oscillator's standby and wake and the lock bench's loop runs, go at
# ngspice's own priority, and every other run at this much lower, so that
# the chains do not wait their turn behind the short runs.
BACKGROUND_NICE = 10
_FOREGROUND = contextvars.ContextVar("makfrac_foreground", default=False)


def foreground(function):
    """function with every ngspice run that it starts in its own thread at full priority."""
    @functools.wraps(function)
    def wrapper(*arguments, **keywords):
        token = _FOREGROUND.set(True)
        try:
            return function(*arguments, **keywords)
        finally:
            _FOREGROUND.reset(token)
    return wrapper


def command(run_deck, log_path):
    """ngspice's command line for a batch run, lowered in priority outside a foreground call."""
    line = ["ngspice", "-b", run_deck.name, "-o", log_path.name]
    return line if _FOREGROUND.get() else ["nice", "-n", str(BACKGROUND_NICE), *line]


class WaveformError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


class Waveforms(dict):
    def __init__(self, columns, source):
        super().__init__(columns)
        self.source = source

    def __missing__(self, name):
        raise WaveformError(f"{self.source}: no column {name!r}, "
                            f"the file has {', '.join(self)}")


def read_wrdata(path, required=()):
    """Columns of a wrdata file by vector name, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file {path} does not exist")

    # Split header and rows
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    header = lines[0][1]
    rows = lines[1:]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: first line holds numbers, not vector names "
                            "(the deck must set wr_vecnames)")
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    # Parse numbers
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields "
                                f"where the header has {len(header)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: non-numeric field in "
                                f"{' '.join(fields)!r}") from None
        if not np.all(np.isfinite(table[index])):
            raise WaveformError(f"{path}, line {number}: non-finite value in "
                                f"{' '.join(fields)!r}")

    # Pair complex columns
    # ngspice writes a complex vector as two columns under the same name.
    columns = {header[0]: table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if name in columns:
            raise WaveformError(f"{path}: column {name!r} repeats "
                                "(the deck must set wr_singlescale)")
        if column + 1 < len(header) and header[column + 1] == name:
            columns[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            columns[name] = table[:, column]
            column += 1

    # Check scale
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path}, line {rows[bad + 1][0]}: {header[0]} does not "
                            f"increase ({table[bad, 0]:.9g} then {table[bad + 1, 0]:.9g})")

    waveforms = Waveforms(columns, str(path))
    missing = [name for name in required if name not in waveforms]
    if missing:
        raise WaveformError(f"{path}: missing column(s) {', '.join(missing)}, "
                            f"the file has {', '.join(waveforms)}")
    return waveforms


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


LOG_FAILURES = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
]


def log_failures(text):
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in LOG_FAILURES)]


def run_ngspice(deck, folder, max_points, outputs=(), env=None, hang_guard=None):
    """Run deck in batch in folder and return the log text.

    Each analysis in the deck's .control block is stopped after max_points
    points, which counts as a failure. Raises SimulationError on a non-zero
    exit, an error line in the log or a missing output file.
    """
    deck = Path(deck).resolve()
    folder = Path(folder).resolve()
    if not deck.is_file():
        raise FileNotFoundError(f"deck {deck} does not exist")
    if not folder.is_dir():
        raise FileNotFoundError(f"run folder {folder} does not exist")
    if int(max_points) != max_points or max_points < 1:
        raise ValueError(f"max_points must be a positive count, not {max_points!r}")

    # Write the limited copy
    # ngspice stops an analysis at the point limit and logs "simulation
    # interrupted", which is caught below as a failure.
    text = _limited_deck(deck, folder, int(max_points))
    run_deck = folder / f"{deck.stem}.run.cir"
    log_path = folder / f"{deck.stem}.log"
    run_deck.write_text(text)
    if log_path.exists():
        log_path.unlink()

    # Reuse a finished run of the same deck
    # The key covers the deck, the files it reads and the subcircuits it
    # instantiates, so a bench that repeats another's run waits for it and
    # copies its outputs instead.
    code = runcache.key(text, deck.parent, folder, outputs, env)
    with runcache.claim(code) as entry:
        if runcache.fetch(entry, folder, log_path):
            log = log_path.read_text()
            problems = _problems(log, "", 0, log_path, folder, outputs, max_points)
        else:
            before = runcache.snapshot(folder)
            log, problems = _run(run_deck, log_path, folder, outputs, max_points, env, hang_guard)
            if not problems:
                runcache.store(entry, folder, log_path, before, text, skip={run_deck.name})
    if problems:
        # Indent every quoted line so that none of them starts with "Error"
        # when a caller prints the exception.
        details = "\n".join(f"  {line}" for line in problems)
        raise SimulationError(f"ngspice run of {deck.name} in {folder} failed:\n{details}")
    return log


def _run(run_deck, log_path, folder, outputs, max_points, env, hang_guard):
    # Run in batch
    # The shell may name another kit in PDK, and the kit's .spiceinit loads
    # its OSDI models through it.
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    environment.update(env or {})
    # Give ngspice no terminal to wait on
    # A d_cosim image that fails to load once left ngspice asleep on the
    # caller's stdin.
    # Stop a run that hangs
    # hang_guard (s) is only for decks that can leave ngspice asleep, such as
    # a co-simulation whose image is missing; a stopped run is a failure.
    try:
        result = subprocess.run(command(run_deck, log_path),
                                cwd=folder, env=environment, capture_output=True,
                                stdin=subprocess.DEVNULL, text=True, timeout=hang_guard)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice run of {run_deck.name} in {folder} hung: no exit after {hang_guard} s") from None

    log = log_path.read_text() if log_path.is_file() else ""
    return log, _problems(log, result.stdout + result.stderr, result.returncode, log_path, folder, outputs, max_points)


def _problems(log, output, returncode, log_path, folder, outputs, max_points):
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with code {returncode}")
    if not log:
        problems.append(f"no log written to {log_path}")
    problems += log_failures(log) + log_failures(output)
    if re.search(r"simulation interrupted", log, re.IGNORECASE):
        problems.append(f"an analysis reached the limit of {max_points} points")
    for name in outputs:
        if not (folder / name).is_file():
            problems.append(f"output file {name} was not written")
    return problems


def simulate(folder, name, text, max_points, data, required=()):
    """Write text as the deck name.cir in folder, run it and read its wrdata file data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    run_ngspice(deck, folder, max_points, outputs=(data,))
    return read_wrdata(folder / data, required=required)


def _limited_deck(deck, folder, max_points):
    lines = deck.read_text().splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise ValueError(f"{deck}: no .control block to hold the point limit")

    result = []
    for line in lines:
        result.append(_resolve_include(line, deck.parent, folder))
        if line.strip().lower() == ".control":
            result.append("set num_threads=1")
            result.append(f"stop after {max_points}")
    return "\n".join(result) + "\n"


INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^\s'\"]+)(\2)(.*)$",
                     re.IGNORECASE)


def _resolve_include(line, deck_folder, run_folder):
    # Point relative includes at the deck's own folder, because the copy runs
    # elsewhere. Names found only on the kit's sourcepath are left alone.
    match = INCLUDE.match(line)
    if not match or deck_folder == run_folder:
        return line
    prefix, quote, name, _, rest = match.groups()
    target = deck_folder / name
    if Path(name).is_absolute() or not target.exists():
        return line
    return f"{prefix}{quote}{target}{quote}{rest}"
