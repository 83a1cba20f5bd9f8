"""Settling run again from a recorded characterisation."""

import argparse
import json
import sys
from pathlib import Path

from makfrac import blocks, lock, waveform


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the lock bench's settling run at the corner that signoff sets, "
                    "from the fit.json of an earlier lock run.")
    parser.add_argument("fit", type=Path, help="fit.json written by the lock bench at this corner")
    parser.add_argument("--method", choices=sorted(lock.SETTLE_METHODS), default=lock.SETTLE_METHOD)
    args = parser.parse_args(argv)
    try:
        corner = blocks.corner_from_environment()
        parts, channel = lock.load_characterisation(args.fit)
        lock.say(f"corner {corner.name}, {args.method}, characterisation from {args.fit}")
        settle = lock.settling_run(corner, channel, parts, args.method, f"settle_{args.method}")
    except (blocks.BlockError, waveform.SimulationError, ValueError, OSError) as problem:
        print(f"settling rerun failed: {problem}", file=sys.stderr)
        return 1
    (corner.folder / f"settle_{args.method}.json").write_text(json.dumps(settle, indent=1))
    for name, value in settle.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
