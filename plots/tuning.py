"""Tuning curves plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from makfrac import vco_bench  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot every band's tuning curve from a vco bench table.")
    parser.add_argument("table", help="vco_table.csv written by the vco bench")
    parser.add_argument("--output", default=str(Path(__file__).with_name("tuning.png")))
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the table's corner, for vlo and vhi")
    parser.add_argument("--label", default="tt, schematic, vco bench")
    arguments = parser.parse_args()

    print(f"reading {arguments.table}")
    table = vco_bench.read_table(arguments.table)
    bands = sorted({band for band, _ in table})
    if bands != list(range(vco_bench.BANDS)):
        raise SystemExit(f"table holds bands {bands}, not 0 to {vco_bench.BANDS - 1}")

    # Draw one curve a band
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis([band / (vco_bench.BANDS - 1) for band in bands])
    for band, colour in zip(bands, colours):
        points = sorted((vctrl, point.frequency / 1e9) for (key, vctrl), point in table.items() if key == band)
        axes.plot([v for v, _ in points], [f for _, f in points], "o-", color=colour, markersize=3,
                  linewidth=1.2, label=f"{band}")

    # Mark the window and the vctrl limits
    low, high = (f / 1e9 for f in vco_bench.WINDOW)
    axes.axhspan(low, high, color="0.85", zorder=0)
    for vctrl in vco_bench.window_limits(arguments.vdd):
        axes.axvline(vctrl, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands ({arguments.label})")
    axes.legend(title="band", ncol=2, fontsize=7, title_fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
