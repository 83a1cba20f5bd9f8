"""Lock bench arms again from a recorded characterisation."""

import argparse
import json
import sys
from pathlib import Path

from makfrac import blocks, lock, lock_analysis, lock_decks, vco_bench, waveform


def rerun(corner, arm, parts, channel, method):
    """Figures of one arm of the lock bench, and the name of its record."""
    if arm == "settle":
        return lock.settling_run(corner, channel, parts, method, f"settle_{method}"), f"settle_{method}"
    data, cpu = lock.ten_cycle_run(corner, channel, parts.fit, parts.code)
    return lock_analysis.analyse_ten(data, corner, channel, parts.icp, parts.filter) | cpu, "ten"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run one arm of the lock bench at the corner that signoff sets, "
                    "from the fit.json of an earlier lock run.")
    parser.add_argument("arm", choices=("settle", "ten"))
    parser.add_argument("fit", type=Path, help="fit.json written by the lock bench at this corner")
    parser.add_argument("--method", choices=sorted(lock_decks.SETTLE_METHODS), default=lock_decks.SETTLE_METHOD,
                        help="integration method of the settling run")
    args = parser.parse_args(argv)
    try:
        corner = blocks.corner_from_environment()
        parts, channel = lock.load_characterisation(args.fit)
        lock.say(f"corner {corner.name}, {args.arm} arm, characterisation from {args.fit}")
        figures, name = rerun(corner, args.arm, parts, channel, args.method)
    except (blocks.BlockError, waveform.SimulationError, vco_bench.BenchError, ValueError, OSError) as problem:
        print(f"lock rerun failed: {problem}", file=sys.stderr)
        return 1
    (corner.folder / f"{name}.json").write_text(json.dumps(figures, indent=1, default=float))
    for key, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
