"""Shortest detector pulse with aligned inputs."""

import os
import sys
from pathlib import Path

import numpy as np

from makfrac.measure import crossings
from makfrac.waveform import read_wrdata

DATA = "pfd_pulse.txt"
START = 16e-9
PULSES = 4


def pulse_widths(t, v, level, start, name="v"):
    """Widths of the pulses of v that rise after start, each ended by its next fall."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises > start]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise ValueError(f"{name} does not fall after its rise at {rise:.6g} s")
        widths.append(after[0] - rise)
    return np.array(widths)


def min_pulse(t, up, dn, level, start=START, count=PULSES):
    """Shortest up and dn pulses after start, as (up, dn), each over at least count pulses."""
    shortest = []
    for name, wave in (("up", up), ("dn", dn)):
        widths = pulse_widths(t, wave, level, start, name)
        if widths.size < count:
            raise ValueError(f"{name} has {widths.size} pulses after {start:.3g} s, {count} needed")
        shortest.append(float(widths.min()))
    return tuple(shortest)


def main(folder):
    data = read_wrdata(Path(folder) / DATA, ("v(up)", "v(dn)", "v(vdd)"))
    level = float(np.mean(data["v(vdd)"])) / 2
    up, dn = min_pulse(data["time"], data["v(up)"], data["v(dn)"], level)
    print(f"pfd: shortest up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps")
    print(f"up_min_ps = {up * 1e12:.3f}")
    print(f"dn_min_ps = {dn * 1e12:.3f}")
    print(f"min_pulse_ps = {min(up, dn) * 1e12:.3f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pfd_pulse: SIGNOFF_DIR is not set")
    try:
        main(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"pfd_pulse: {error}")
