"""Check records of the logic bench."""

import json
import os
from pathlib import Path

ENVIRONMENT = "LOGIC_CHECKS"


class Checks:
    """Failed and passed checks of one case, appended to the bench's record file."""

    def __init__(self, case, path=None):
        path = path or os.environ.get(ENVIRONMENT)
        if not path:
            raise RuntimeError(f"{ENVIRONMENT} is not set, so the checks of {case} have nowhere to go")
        self.path = Path(path)
        self.case = case
        self.count = 0
        self.failed = 0

    def _write(self, row):
        with self.path.open("a") as record:
            record.write(json.dumps(row) + "\n")

    def expect(self, condition, text):
        passed = bool(condition)
        self.count += 1
        self.failed += not passed
        self._write({"case": self.case, "check": text, "ok": passed})
        print(f"{'PASS' if passed else 'FAIL'} {self.case}: {text}", flush=True)
        return passed

    def finish(self):
        """Mark the case complete; raise AssertionError if any check failed."""
        self._write({"case": self.case, "done": self.count})
        assert self.count > 0, f"{self.case} made no check"
        assert self.failed == 0, f"{self.case}: {self.failed} of {self.count} checks failed"


def tally(path, cases):
    """Failed checks in a record, plus one for each case that is missing, unfinished or checked nothing.

    Returns (failures, misses), misses being the text of each failure.
    Raises ValueError on a line that is not a check record.
    """
    checks = {case: [] for case in cases}
    finished = {}
    text = Path(path).read_text() if Path(path).exists() else ""
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            row = json.loads(line)
            case = row["case"]
            if "done" in row:
                finished[case] = int(row["done"])
            else:
                checks.setdefault(case, []).append((str(row["check"]), bool(row["ok"])))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            raise ValueError(f"{path}, line {number}: not a check record: {line!r}") from None

    misses = []
    for case, rows in checks.items():
        misses += [f"{case}: {check}" for check, passed in rows if not passed]
        if case not in finished:
            misses.append(f"{case}: did not finish")
        elif not rows:
            misses.append(f"{case}: made no check")
    return len(misses), misses
