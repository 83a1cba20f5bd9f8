"""Command bench entry"""

import os
import resource
import sys
from pathlib import Path

from makfrac import waveform


def lane_count(default, environment=os.environ):
    """Parallel ngspice runs of this bench: MAKFRAC_LANES, else default."""
    text = environment.get("MAKFRAC_LANES", str(default))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"MAKFRAC_LANES is not a whole number: {text!r}") from None
    if count < 1:
        raise ValueError(f"MAKFRAC_LANES must be 1 or more, not {count}")
    return count


def child_cpu():
    """User and system CPU seconds of the child processes waited for so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(label, measure_corner, failures=()):
    """Measure the corner that signoff sets and print its figures; return the exit status.

    measure_corner(header, netlist, vdd, workdir) returns a dict of figures.
    The status is 2 when the corner's variables are missing or garbled and 1 when a run fails.
    """
    # Read the corner
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"{label} bench: environment variable {missing} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"{label} bench: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 2

    # Run every point
    print(f"{label} bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd:g} V", flush=True)
    try:
        figures = measure_corner(header, netlist, vdd, workdir)
    except (waveform.SimulationError, ValueError, OSError, *failures) as problem:
        print(f"{label} bench failed: {problem}", file=sys.stderr)
        return 1

    # Report
    print(f"{label} bench: ngspice CPU time {child_cpu():.1f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
