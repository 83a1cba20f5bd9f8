"""Oscillator bench."""

import concurrent.futures
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, measure, waveform

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "spice" / "coil.spice"

BANDS = 16
V_LOW = 0.35
V_HIGH = 0.8
KVCO_POINTS = 7
WINDOW = (3.12e9, 3.28e9)
F_KVCO = 3.2e9

STEP = 6e-12
SETTLE = 3e-9
MEASURE = 3.5e-9
MAX_POINTS = 40000
MIN_CYCLES = 6
MIN_SWING = 0.05
WORKERS = 2

DATA = "tank.txt"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Oscillation:
    frequency: float
    swing: float


def kvco_points():
    return np.round(np.linspace(V_LOW, V_HIGH, KVCO_POINTS), 4)


def window_limits(vdd):
    """The vctrl window of the vwin comparators, from the ladder on VDD."""
    return round(vdd / 3, 4), round(0.625 * vdd, 4)


def stdcell_library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise FileNotFoundError(f"standard-cell netlist {path} does not exist")
    return path


# Measurement

def oscillation(t, vdiff, start):
    """Frequency from rising zero crossings of outp - outn after start, and half its peak-to-peak."""
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if t.size != vdiff.size or t.size < 2:
        raise ValueError(f"waveform has {t.size} times and {vdiff.size} values")
    if not t[-1] > start:
        raise ValueError(f"waveform ends at {t[-1]:.4g} s, before the measurement starts at {start:.4g} s")
    inside = t >= start
    swing = 0.5 * float(np.ptp(vdiff[inside]))
    if swing < MIN_SWING:
        raise ValueError(f"no oscillation: differential swing {swing:.3g} V after {start:.3g} s")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise ValueError(f"only {edges.size} rising zero crossings after {start:.3g} s, "
                         f"at least {MIN_CYCLES + 1} needed")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return Oscillation(float(frequency), swing)


def read_tank(path, start=SETTLE):
    columns = waveform.read_wrdata(path, required=("v(outp)", "v(outn)"))
    return oscillation(columns["time"], columns["v(outp)"] - columns["v(outn)"], start)


# Deck

STAND_INS = {
    "bias": """* Stand-in bias: a diode-connected unit device on an rppd
xbias ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xrbias vdd ibias 0 rppd w=0.5e-6 l=69e-6 m=1 b=0
xbiascml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xrbiascml vdd ib_cml 0 rppd w=0.5e-6 l=69e-6 m=1 b=0""",
    "mmd_cml23": """* Stand-in for the first divider cell's input
xmmdp outp 0 cparasitic c=10f
xmmdn outn 0 cparasitic c=10f""",
    "div2_cml": """* Stand-in for the output divider's input
xdivp outp 0 cparasitic c=10f
xdivn outn 0 cparasitic c=10f""",
}

CELLS = {
    "bias": """* Bias
xbias en lo lo iunit ib_cml ibias vpre vlo vhi vdd 0 bias
xiunit iunit iunit vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xcvpre vpre 0 cparasitic c=20f
xcvlo vlo 0 cparasitic c=20f
xcvhi vhi 0 cparasitic c=20f""",
    "mmd_cml23": """* First divider cell on the tank
xmmd outp outn lo lo mp mn mmod ib_cml lo vdd 0 mmd_cml23
xcmp mp 0 cparasitic c=10f
xcmn mn 0 cparasitic c=10f
xcmm mmod 0 cparasitic c=5f""",
    "div2_cml": """* Output divider on the tank
xdiv outp outn ip in qp qn ib_cml en vdd 0 div2_cml
xcip ip 0 cparasitic c=10f
xcin in 0 cparasitic c=10f
xcqp qp 0 cparasitic c=10f
xcqn qn 0 cparasitic c=10f""",
}


def deck_text(header, netlist, band, vctrl, stand_ins=()):
    """A transient of bias, vco, coil and the two receiving cells at one band and vctrl.

    Each cell named in stand_ins is replaced: the bias by a diode-connected
    unit device on an rppd, a receiver by 10 fF on each tank node. Only hand
    runs use them, before those cells exist.
    """
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    unknown = set(stand_ins) - set(STAND_INS)
    if unknown:
        raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}")
    # Tie each band bit with a kit cell
    bits = [(band >> bit) & 1 for bit in range(4)]
    ties = "\n".join(f"xtie{bit} b{bit} vdd 0 sg13g2_{'tiehi' if level else 'tielo'}"
                     for bit, level in enumerate(bits))
    supply = "\n\n".join(STAND_INS[cell] if cell in stand_ins else CELLS[cell] for cell in CELLS)
    stop = SETTLE + MEASURE
    return f"""vco bench band {band} vctrl {vctrl:g}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{stdcell_library()}"
.include "{COIL}"
.option method=trap

vdd vdd 0 {{vdd}}
{ties}
xen en vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo

* Control voltage through the filter's last pole
vctl vset 0 {vctrl}
xr3 vset vctrl 0 rppd w=0.5e-6 l=15e-6 m=1 b=0
xc3 vctrl 0 cap_cmim w=30e-6 l=30e-6 m=1

{supply}

* Oscillator and coil
xvco outp outn vctrl b0 b1 b2 b3 en ibias vdd 0 vco
xcoil outp outn 0 coil

* Start-up kick
ikick 0 outp pulse(0 300u 100p 20p 20p 60p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} {SETTLE - 1e-9:g} {STEP:g}
wrdata {DATA} v(outp) v(outn)
.endc
.end
"""


def run_point(header, netlist, band, vctrl, workdir, stand_ins=()):
    """One transient at band and vctrl, in its own folder under workdir."""
    folder = Path(workdir) / f"band{band:02d}_v{round(vctrl * 1000):04d}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vco.cir"
    deck.write_text(deck_text(header, netlist, band, vctrl, stand_ins))
    waveform.run_ngspice(deck, folder, MAX_POINTS, outputs=(DATA,))
    try:
        return read_tank(folder / DATA)
    except ValueError as problem:
        raise BenchError(f"band {band} at vctrl {vctrl:g} V: {problem}") from None


def band_frequency(header, netlist, band, vctrl, workdir):
    """Oscillation frequency in Hz at one band and vctrl."""
    return run_point(header, netlist, band, vctrl, workdir).frequency


def top_frequency(header, netlist, vdd, workdir):
    """Highest oscillator frequency in Hz at this corner: the top band at vctrl 0.8 V."""
    return band_frequency(header, netlist, BANDS - 1, V_HIGH, workdir)


def sweep(header, netlist, points, workdir, stand_ins=(), workers=WORKERS):
    """Run (band, vctrl) points, at most `workers` at a time, into a dict of Oscillation."""
    points = list(dict.fromkeys(points))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_point, header, netlist, band, vctrl, workdir, stand_ins): (band, vctrl)
                for band, vctrl in points}
        for job in concurrent.futures.as_completed(jobs):
            band, vctrl = jobs[job]

            # Stop queued points after the first failure
            try:
                results[band, vctrl] = job.result()
            except Exception:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            print(f"band {band:2d} vctrl {vctrl:.4f} V: {results[band, vctrl].frequency / 1e9:.4f} GHz, "
                  f"swing {results[band, vctrl].swing:.3f} V", flush=True)
    return results


# Figures

def overlap_min(low, high):
    """Smallest (f(k, high) - f(k+1, low)) / (f(k+1, low) - f(k, low)) over adjacent bands."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size != high.size or low.size < 2:
        raise ValueError(f"need two or more bands at both ends, got {low.size} and {high.size}")
    step = np.diff(low)
    if np.any(step <= 0):
        band = int(np.argmax(step <= 0))
        raise ValueError(f"band {band + 1} is not above band {band} at the low vctrl")
    return float(np.min((high[:-1] - low[1:]) / step))


def window_bands(low, high, window=WINDOW):
    return [band for band, (f_low, f_high) in enumerate(zip(low, high))
            if f_low <= window[1] and f_high >= window[0]]


def window_margin(ranges, window=WINDOW, resolution=0.1e6):
    """Smallest depth by which the ranges cover window, negative where no range reaches.

    The depth at a frequency is the larger, over ranges, of its distance inside
    the nearer edge of a range.
    """
    if not ranges:
        return -(window[1] - window[0])
    grid = np.linspace(window[0], window[1], int(round((window[1] - window[0]) / resolution)) + 1)
    depth = np.full(grid.size, -np.inf)
    for f_low, f_high in ranges:
        if f_high <= f_low:
            raise ValueError(f"range {f_low:.6g} to {f_high:.6g} Hz does not rise with vctrl")
        depth = np.maximum(depth, np.minimum(grid - f_low, f_high - grid))
    return float(np.min(depth))


def kvco_at(vctrl, frequency, target=F_KVCO):
    """Slope df/dvctrl of the segment that holds target, or None if the curve misses it."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    for index in range(vctrl.size - 1):
        if frequency[index] <= target <= frequency[index + 1]:
            return float((frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index]))
    return None


def kvco_spread(vctrl, frequency):
    """Largest deviation of the segment slopes from their mean, as a fraction."""
    slopes = np.diff(np.asarray(frequency, dtype=float)) / np.diff(np.asarray(vctrl, dtype=float))
    mean = np.mean(slopes)
    if mean <= 0:
        raise ValueError("frequency falls with vctrl")
    return float(np.max(np.abs(slopes / mean - 1)))


def figures(table, vdd):
    """Bench figures from a dict {(band, vctrl): Oscillation}."""
    low = [table[band, V_LOW].frequency for band in range(BANDS)]
    high = [table[band, V_HIGH].frequency for band in range(BANDS)]
    result = {
        "fmin_ghz": low[0] / 1e9,
        "fmax_ghz": high[-1] / 1e9,
        "overlap_min": overlap_min(low, high),
        "swing_min_v": min(point.swing for point in table.values()),
    }

    # Measure the cover of the window between vlo and vhi
    vlo, vhi = window_limits(vdd)
    bands = window_bands(low, high)
    ranges = [(table[band, vlo].frequency, table[band, vhi].frequency) for band in bands]
    result["window_margin_mhz"] = window_margin(ranges) / 1e6

    # Take the gain at 3.2 GHz from the band that reaches it nearest vmid
    points = kvco_points()
    middle = 0.48 * vdd
    best = None
    for band in bands:
        curve = [table[band, vctrl].frequency for vctrl in points]
        slope = kvco_at(points, curve)
        if slope is not None:
            where = np.interp(F_KVCO, curve, points)
            if best is None or abs(where - middle) < best[0]:
                best = (abs(where - middle), slope)
    if best is None:
        raise ValueError("no band reaches 3.2 GHz between 0.35 and 0.8 V")
    result["kvco_mhz_per_v"] = best[1] / 1e6
    result["kvco_spread_pct"] = 100 * max(kvco_spread(points, [table[band, vctrl].frequency for vctrl in points])
                                          for band in bands)
    result["window_bands"] = len(bands)
    return result


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "swing_v"])
        for (band, vctrl), point in sorted(table.items()):
            writer.writerow([band, f"{vctrl:.4f}", f"{point.frequency / 1e9:.6f}", f"{point.swing:.4f}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"tuning table {path} does not exist")
    table = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                table[int(row["band"]), float(row["vctrl_v"])] = Oscillation(
                    float(row["frequency_ghz"]) * 1e9, float(row["swing_v"]))
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: unreadable row {row}") from None
    if not table:
        raise ValueError(f"{path} holds no rows")
    return table


# Bench

def characterise(header, netlist, vdd, workdir, stand_ins=()):
    """Every band at both ends, then the Kvco table and vlo, vhi for the bands that reach the window."""
    table = sweep(header, netlist, [(band, vctrl) for band in range(BANDS) for vctrl in (V_LOW, V_HIGH)],
                  workdir, stand_ins)

    # Fill in the bands that reach the window
    low = [table[band, V_LOW].frequency for band in range(BANDS)]
    high = [table[band, V_HIGH].frequency for band in range(BANDS)]
    bands = window_bands(low, high)
    if not bands:
        raise BenchError("no band reaches 3.12 to 3.28 GHz between 0.35 and 0.8 V")
    inner = [vctrl for vctrl in kvco_points() if vctrl not in (V_LOW, V_HIGH)]
    extra = [(band, vctrl) for band in bands for vctrl in (*inner, *window_limits(vdd))]
    table |= sweep(header, netlist, extra, workdir, stand_ins)
    return table


def measure_corner(header, netlist, vdd, workdir):
    table = characterise(header, netlist, vdd, workdir / "runs")
    write_table(table, workdir / "vco_table.csv")
    return figures(table, vdd)


def main():
    return bench.run("vco", measure_corner, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
