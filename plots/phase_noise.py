"""Phase noise by source."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from makfrac import model  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "makfrac.sim.model" / "spec" / "model" / "tt" / "model.json"


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run the model bench first")
    record = json.loads(path.read_text())
    spectra = record.get("spectra") or {}
    if not spectra:
        raise ValueError(f"{path} holds no phase noise spectra (the bench had no noise sources)")
    grid = np.asarray(record["folded"]["grid"], dtype=float)
    return record, grid, {name: np.asarray(psd, dtype=float) for name, psd in spectra.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot the fabric clock's phase noise by source.")
    parser.add_argument("record", nargs="?", default=DEFAULT_RUN, type=Path, help="model.json of a model bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=ROOT / "plots" / "phase_noise.png", type=Path)
    parser.add_argument("--label", default="model on schematic blocks", help="blocks and run named in the title")
    args = parser.parse_args()

    # Read the spectra
    print(f"reading {args.record}", flush=True)
    record, grid, spectra = read_record(args.record)
    total = sum(spectra.values())

    # Draw each source and the sum
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for name, psd in sorted(spectra.items(), key=lambda item: -np.max(item[1])):
        axis.semilogx(grid, model.phase_noise_dbc(np.maximum(psd, 1e-30)), linewidth=0.9, label=name)
    axis.semilogx(grid, model.phase_noise_dbc(total), color="black", linewidth=1.6, label="total")
    jitter = record["figures"].get("jitter_ps")
    axis.set_title(f"Fabric clock phase noise at {args.corner}, middle channel, estimate "
                   f"({args.label}), {jitter:.2f} ps rms", fontsize=10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-180, -80)
    axis.axvspan(*model.JITTER_BAND, color="0.93", zorder=0)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
