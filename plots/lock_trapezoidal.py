"""Settling run, trapezoidal against Gear."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from makfrac import measure, waveform  # noqa: E402


def run(text):
    corner, gear, trap = text.split(",")
    return corner, Path(gear), Path(trap)


def read_run(folder):
    """Time, vctrl, reference edges and phase errors of one settle folder, complete or not."""
    data = waveform.read_wrdata(Path(folder) / "settle.txt", required=("v(vctrl)", "v(ref)", "v(div)"))
    t = data["time"]
    level = 0.5 * float(np.max(data["v(ref)"]))
    ref_edges = measure.crossings(t, data["v(ref)"], level, "rise")
    div_edges = measure.crossings(t, data["v(div)"], level, "rise")
    ref_edges = ref_edges[ref_edges < div_edges[-1]]
    return t, data["v(vctrl)"], ref_edges, measure.phase_errors(ref_edges, div_edges)


def main():
    parser = argparse.ArgumentParser(description="Plot how far trapezoidal settling runs lie from Gear's.")
    parser.add_argument("runs", nargs="+", type=run, metavar="CORNER,GEAR,TRAP",
                        help="corner and the settle folders of its Gear and trapezoidal runs")
    parser.add_argument("--out", default=ROOT / "plots" / "lock_trapezoidal.png", type=Path)
    args = parser.parse_args()

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    for corner, gear_folder, trap_folder in args.runs:
        # Read both runs
        print(f"reading {corner}: {gear_folder} and {trap_folder}", flush=True)
        gear_t, gear_vctrl, gear_refs, gear_errors = read_run(gear_folder)
        trap_t, trap_vctrl, trap_refs, trap_errors = read_run(trap_folder)
        count = min(gear_refs.size, trap_refs.size)
        if np.max(np.abs(gear_refs[:count] - trap_refs[:count])) > 100e-12:
            raise ValueError(f"{corner}: the two runs' reference edges differ")

        # Draw the differences over the trapezoidal run's span
        top.plot(gear_refs[:count] * 1e6, (trap_errors[:count] - gear_errors[:count]) * 1e12,
                 linewidth=0.8, label=corner)
        span = gear_t <= trap_t[-1]
        vctrl = np.interp(gear_t[span], trap_t, trap_vctrl)
        bottom.plot(gear_t[span] * 1e6, (vctrl - gear_vctrl[span]) * 1e3, linewidth=0.8, label=corner)

    top.set_ylabel("phase error,\ntrap - Gear (ps)")
    top.set_title("Settling run, trapezoidal against Gear's rule, schematic", fontsize=10)
    bottom.set_ylabel("vctrl, trap - Gear (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
    figure.savefig(args.out, bbox_inches="tight")
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
