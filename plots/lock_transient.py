"""Settling run plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "makfrac.sim.lock" / "spec" / "lock" / "tt" / "settle"


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run the lock bench first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    missing = [name for name in columns if name not in (data.dtype.names or ())]
    if missing or data.size < 2:
        raise ValueError(f"{path}: missing columns {missing} or too few rows")
    return data


def main():
    parser = argparse.ArgumentParser(description="Plot vctrl and the phase error of the settling run.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, type=Path,
                        help="settle folder of a lock bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=ROOT / "plots" / "lock_transient.png", type=Path)
    parser.add_argument("--label", default="schematic", help="netlists and run named in the title")
    args = parser.parse_args()

    # Read the traces
    print(f"reading {args.run}", flush=True)
    trace = read_csv(args.run / "settle_trace.csv", ("time_s", "vctrl_v", "lag_ns"))
    phase = read_csv(args.run / "settle_phase.csv",
                     ("ref_edge_s", "phase_error_s", "loop_error_s", "model_error_s", "linear_error_s"))

    # Draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(trace["time_s"] * 1e6, trace["vctrl_v"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Settling run at {args.corner}, {args.label}, behavioural oscillator and divider",
                  fontsize=10)
    bottom.plot(phase["ref_edge_s"] * 1e6, phase["phase_error_s"] * 1e9, ".", markersize=1.5,
                color="0.6", label="t_div - t_ref each cycle")
    bottom.plot(phase["ref_edge_s"] * 1e6, phase["loop_error_s"] * 1e9, linewidth=1.0,
                label="t_div - t_ref less the modulator's own")
    bottom.plot(phase["ref_edge_s"] * 1e6, phase["model_error_s"] * 1e9, "--", linewidth=1.0,
                label="sampled model")
    bottom.plot(phase["ref_edge_s"] * 1e6, phase["linear_error_s"] * 1e9, ":", linewidth=1.0,
                label="linear model")
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="upper right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
