"""Reuse of finished ngspice runs."""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

# Cache location
# MAKFRAC_RUN_CACHE names the folder, or "off" to run every deck. The
# default lies under the user's cache folder, so that the benches of one
# signoff run and the copies that its faults run in share it.
OFF = "off"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(['\"]?)([^\s'\"]+)\2\s*(\S*)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
# Words of a line that may name a file: a path, or a bare name with a dot
FILE_TOKEN = re.compile(r"[\w+-]*[./][\w./+-]*\w")
# Separators around the file names of a deck
WORD_BREAK = re.compile(r"[\s\"'=\[\](),]+")
# The start-up file's search path for decks that name a file without its folder
SOURCEPATH = re.compile(rb"^\s*setcs\s+sourcepath\b.*$", re.IGNORECASE | re.MULTILINE)
LOG = "ngspice.log"
MANIFEST = "files"


def folder():
    """The cache folder, or None when the cache is off."""
    setting = os.environ.get("MAKFRAC_RUN_CACHE", "")
    if setting == OFF:
        return None
    if setting:
        return Path(setting)
    base = os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache"
    return Path(base) / "makfrac" / "ngspice"


# File digests

_DIGESTS = {}


def _file_digest(path):
    path = Path(path)
    status = path.stat()
    stamp = (str(path), status.st_size, status.st_mtime_ns)
    if stamp not in _DIGESTS:
        _DIGESTS[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _DIGESTS[stamp]


def _kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def _in_kit(path):
    return _kit_root() in Path(path).resolve().parents


def _logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instance_cells(lines):
    """Subcircuit names that the X lines among lines instantiate."""
    names = set()
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if plain:
            names.add(plain[-1].lower())
    return names


# Deck key

class _Reader:
    """Walks a deck and its included files into the parts that its result depends on."""

    def __init__(self, run_folder, outputs=()):
        self.run_folder = Path(run_folder)
        self.outputs = set(outputs)
        self.parts = []
        self.cells = {}
        self.top_lines = []
        self.seen = set()
        self.missing = False

    def read(self, text, base):
        body = []
        inside = None
        for line in _logical_lines(text):
            start = SUBCKT.match(line)
            if inside is None and start:
                inside = [start.group(1).lower(), [line]]
                continue
            if inside is not None:
                inside[1].append(line)
                if ENDS.match(line):
                    self.cells.setdefault(inside[0], []).append("\n".join(inside[1]))
                    inside = None
                continue
            include = INCLUDE.match(line)
            if include:
                self.include(include.group(3), include.group(4), base)
                continue
            # Leave comments out, so that netlists of other cell lists match
            if line.strip() and not line.lstrip().startswith("*"):
                body.append(line)
                self.files(line, base)
        self.top_lines += body
        self.parts.append("\n".join(body))

    def include(self, name, section, base):
        path = Path(name) if Path(name).is_absolute() else base / name
        if not path.is_file():
            self.parts.append(f"missing include {name}")
            self.missing = True
            return
        if _in_kit(path):
            self.parts.append(f"kit {path.resolve()} {section} {_file_digest(path)}")
            return
        resolved = path.resolve()
        if resolved in self.seen:
            return
        self.seen.add(resolved)
        self.read(path.read_text(errors="replace"), path.parent)

    def files(self, line, base):
        # Digest every other file that a line names, such as a co-simulation image
        # A bare name is looked up beside the deck and in the run folder, where
        # benches copy the images that d_cosim opens.
        for token in FILE_TOKEN.findall(line):
            if token in self.outputs:
                continue
            if Path(token).is_absolute():
                places = [Path(token)]
            else:
                places = [base / token, self.run_folder / token]
            for path in places:
                if path.is_file():
                    self.parts.append(f"file {token} {_file_digest(path)}")
                    break

    def used_cells(self):
        """Definitions of the subcircuits reachable from the top level, by name."""
        used = {}
        waiting = _instance_cells(self.top_lines)
        while waiting:
            name = waiting.pop()
            if name in used or name not in self.cells:
                continue
            used[name] = self.cells[name]
            for definition in self.cells[name]:
                waiting |= _instance_cells(definition.splitlines())
        return used


_VERSION = []


def _ngspice_version():
    if not _VERSION:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _VERSION.append(result.stdout.strip())
    return _VERSION[0]


def key(text, base, run_folder, outputs=(), env=None):
    """Digest of a deck's text, the files it reads, the subcircuits it uses and the run's settings.

    Subcircuits that the deck never instantiates are left out, so that two
    netlists that differ only in other cells give the same key. Files of the
    kit are taken by their content once per process.
    """
    reader = _Reader(run_folder, outputs)
    reader.read(text, Path(base))
    digest = hashlib.sha256()
    for part in [_ngspice_version(), *reader.parts]:
        digest.update(part.encode() + b"\0")
    for name, definitions in sorted(reader.used_cells().items()):
        digest.update(f"cell {name}\n".encode() + "\n".join(definitions).encode() + b"\0")
    # Key the start-up file that ngspice reads, signoff's own or the run folder's
    for place in (os.environ.get("SPICE_USERINIT_DIR"), run_folder):
        spiceinit = Path(place) / ".spiceinit" if place else None
        if spiceinit is not None and spiceinit.is_file():
            digest.update(b"spiceinit " + start_up(spiceinit.read_bytes(), reader.missing) + b"\0")
    digest.update(f"outputs {sorted(outputs)} env {sorted((env or {}).items())}".encode())
    return digest.hexdigest()


def start_up(text, missing):
    """The start-up file's text as it bears on a deck.

    signoff's start-up file puts the project's root on the search path, and
    a fault's copy of the project lies elsewhere. Where every file that the
    deck includes was found by its own path, the search path finds none of
    them, so it leaves the key; a deck with an include not found keeps it.
    """
    return text if missing else SOURCEPATH.sub(b"", text)


# Entries

@contextlib.contextmanager
def claim(code):
    """Hold the entry of code, so that a second run of the same deck waits for the first."""
    root = folder()
    if root is None:
        yield None
        return
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f"{code}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield root / code
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def fetch(entry, run_folder, log_path):
    """Copy a stored run into run_folder; False when there is none or it is incomplete."""
    if entry is None or not (entry / MANIFEST).is_file():
        return False
    names = (entry / MANIFEST).read_text().split()
    if not (entry / LOG).is_file() or not all((entry / name).is_file() for name in names):
        return False
    for name in names:
        shutil.copyfile(entry / name, Path(run_folder) / name)
    shutil.copyfile(entry / LOG, log_path)
    return True


def snapshot(run_folder):
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(run_folder).iterdir() if path.is_file()}


def store(entry, run_folder, log_path, before, text, skip=()):
    """Keep the log and the files of run_folder that the run's deck text names and the run wrote or changed.

    Benches run decks side by side in one folder, so a file that another
    run wrote meanwhile is left out.
    """
    if entry is None:
        return
    named = set(WORD_BREAK.split(text))
    after = snapshot(run_folder)
    names = sorted(name for name, stamp in after.items()
                   if before.get(name) != stamp and name in named
                   and name not in skip and name != Path(log_path).name)
    partial = entry.with_name(entry.name + ".part")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for name in names:
        shutil.copyfile(Path(run_folder) / name, partial / name)
    shutil.copyfile(log_path, partial / LOG)
    (partial / MANIFEST).write_text("\n".join(names) + "\n")
    shutil.rmtree(entry, ignore_errors=True)
    partial.rename(entry)
