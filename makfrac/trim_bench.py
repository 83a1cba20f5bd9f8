"""Pump trim bench."""

import os
import sys
from pathlib import Path

import numpy as np

from makfrac import bench, blocks

CODES = range(16)


def step_errors(currents):
    """Step error of each code in units, and the fixed part in units.

    The unit is the end-point slope, (I15 - I0) / 15, so a step that adds
    exactly one unit has an error of zero.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(CODES),):
        raise ValueError(f"{currents.size} currents given, one for each of codes 0 to 15 needed")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"currents must be finite and positive: {currents}")

    # Take the unit from the end points
    unit = (currents[-1] - currents[0]) / (len(CODES) - 1)
    if unit <= 0:
        raise ValueError(f"current falls with the trim code ({unit:.3g} A a code)")

    return np.diff(currents) / unit - 1, currents[0] / unit


def worst_step(ladders):
    """Largest step error over every ladder, with its label and code."""
    worst = None
    for label, currents in ladders.items():
        errors, _ = step_errors(currents)
        index = int(np.argmax(np.abs(errors)))
        if worst is None or abs(errors[index]) > abs(worst[0]):
            worst = (float(errors[index]), label, index + 1)
    if worst is None:
        raise ValueError("no current ladder given")
    return worst


def characterise(header, netlist, vdd, workdir):
    corner = blocks.Corner(name=os.environ.get("SIGNOFF_CORNER", "hand"), vdd=vdd, header=Path(header), netlist=Path(netlist),
                           folder=Path(workdir))

    # Run every code at both window levels and between
    vlo, vhi = corner.window
    levels = (vlo, corner.vmid, vhi)
    try:
        table = blocks.pump_table(corner, levels, CODES)
    except blocks.BlockError as problem:
        raise ValueError(str(problem)) from None

    # Collect each direction's ladder
    ladders = {}
    for vcp in levels:
        for direction, column in (("up", 0), ("down", 1)):
            ladders[f"{direction} at {vcp:.3f} V"] = [table[round(vcp * 1e4), code][column] for code in CODES]
    for label, currents in ladders.items():
        errors, fixed = step_errors(currents)
        print(f"{label}: fixed part {fixed:.3f} units, steps "
              + " ".join(f"{error:+.3f}" for error in errors), flush=True)

    # Report the worst step
    error, label, code = worst_step(ladders)
    print(f"worst step: {error:+.3f} units, {label}, code {code - 1} to {code}", flush=True)
    fixed_parts = [step_errors(currents)[1] for currents in ladders.values()]
    return {"step_error_units": abs(error), "fixed_units_min": min(fixed_parts),
            "fixed_units_max": max(fixed_parts)}


def main():
    return bench.run("trim", characterise)


if __name__ == "__main__":
    sys.exit(main())
