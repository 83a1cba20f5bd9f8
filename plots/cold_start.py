"""Cold start plot."""

import argparse
import resource
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from makfrac import sampled  # noqa: E402


def window_errors(record, f_target, window=sampled.SETTLE_WINDOW):
    """Frequency error in ppm over each window of reference periods, at its last edge."""
    times, phases = record[:, 0], record[:, 1]
    gained = phases[window:] - phases[:-window]
    return times[window:], (gained / ((times[window:] - times[:-window]) * f_target) - 1) * 1e6


def main():
    parser = argparse.ArgumentParser(description="Plot a cold start of the sampled model at its nominal values.")
    parser.add_argument("--out", default=ROOT / "plots" / "cold_start.png", type=Path)
    args = parser.parse_args()

    # Run the cold start
    params = sampled.Params()
    print("cold start of the sampled model, nominal values", flush=True)
    result = sampled.cold_start(params)
    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"coldstart_us = {result.time * 1e6:.4g}, band {result.band}, trim {result.trim}, "
          f"preset {result.preset}, CPU {used.ru_utime + used.ru_stime:.1f} s", flush=True)
    for name, start, stop in result.steps:
        print(f"  {name}: {start * 1e6:.3f} to {stop * 1e6:.3f} us")

    # Draw vctrl with the steps, and the frequency error
    record = result.record
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(record[:, 0] * 1e6, record[:, 3], linewidth=0.8, label="vctrl")
    top.plot(record[:, 0] * 1e6, record[:, 2], linewidth=0.6, alpha=0.6, label="vcp")
    for index, (name, start, stop) in enumerate(result.steps):
        top.axvspan(start * 1e6, stop * 1e6, color=f"C{index + 2}", alpha=0.12, linewidth=0)
        top.text(0.5 * (start + stop) * 1e6, 0.92 - 0.1 * (index % 2), name, ha="center", fontsize=7,
                 transform=top.get_xaxis_transform())
    top.set_ylabel("voltage (V)")
    top.set_title(f"Cold start, sampled model, nominal values: {result.time * 1e6:.1f} us to 10 ppm",
                  fontsize=10)
    top.legend(fontsize=8, loc="lower left")

    times, errors = window_errors(record, sampled.CHANNEL.frequency(params))
    running = times >= result.steps[-1][1]
    bottom.semilogy(times[running] * 1e6, np.abs(errors[running]), linewidth=0.8)
    bottom.axhline(sampled.SETTLE_PPM, color="0.4", linestyle="--", linewidth=0.8)
    bottom.set_ylabel(f"|error| over {sampled.SETTLE_WINDOW} periods (ppm)")
    bottom.set_xlabel("time from enable (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
