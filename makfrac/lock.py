"""Loop lock bench."""

import concurrent.futures
import json
import os
import re
import shutil
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from makfrac import loop, mash, measure, vco_bench, waveform

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
RTL_BUILD = ROOT / "build" / "rtl"

# Frequency plan
FREF = 125e6
T_REF = 1 / FREF
K_WORD = 25
F_WORD = round(0.6 * 2**24)
N_TARGET = K_WORD + F_WORD / 2**24
F_TARGET = N_TARGET * FREF

# Oscillator fit
FIT_DEGREE = 3
FIT_RESIDUAL = 2e-3

# Pump trim
# The trim holds (12 + code) x Kvco x VDD, with code 7 at 125 MHz/V and 1.2 V.
TRIM_PRODUCT = 19 * 125e6 * 1.2

# Settling run
SETTLE_STOP = 12e-6
SETTLE_WINDOW = 1e-6
FIRST_EDGE = 5e-9
START_ERROR = 0.5e-9
EDGE_TIME = 100e-12
SETTLE_MAX_STEP = 1e-9
GRID_STEP = 100e-12
GRID_MARGIN = 150e-12
GRID_TAIL = 350e-12
SETTLE_POINTS = 3_000_000

# Side of a 0.3 pF cmim square, the varactors' load on vctrl
VARACTOR_LOAD_SIDE = 14.12e-6

# Ten-cycle run
TEN_CYCLES = 10
TEN_LATE = 100e-12
OSC_STEP = 6e-12
TEN_POINTS = 400_000
TEN_RELEASE = 5e-9
TEN_SKIP = 2
TEN_TAIL = 1e-9
# The pump-off probe runs until the anchor edge TEN_SKIP and some 50
# oscillator cycles past it, and the oscillator frequency is taken from
# OSC_START on, once the tank has grown to its full swing.
TEN_PROBE = 40e-9
OSC_START = 12e-9
MASH_WARMUP = 20

# Divider periods from the rising edge on which the modulator computes P to
# the period that P sets. The sync's first rank loads P on the falling edge of
# the same period and its second rank on the next rising edge, so P sets the
# period after the one it was computed in.
SYNC_LATENCY = 1


class LockError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def vmid(self):
        return 0.48 * self.vdd

    @property
    def window(self):
        return vco_bench.window_limits(self.vdd)


def corner_from_environment():
    try:
        corner = Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise LockError(f"environment variable {missing} is not set") from None
    except ValueError:
        raise LockError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise LockError(f"{path} does not exist")
    return corner


def stdcells():
    return vco_bench.stdcell_library()


def run_folder(corner, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the kit's start-up file
    # signoff names its own in SPICE_USERINIT_DIR. Hand runs need the kit's,
    # which loads the PSP models from the folder ngspice runs in.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        source = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not source.is_file():
            raise LockError(f"kit start-up file {source} does not exist")
        shutil.copy(source, folder / ".spiceinit")
    return folder


def say(text):
    print(f"lock: {text}", flush=True)


# Oscillator fit

@dataclass
class OscillatorFit:
    band: int
    vctrl: list
    frequency: list
    coefficients: list
    vlock: float
    kvco_lock: float
    kvco_window: float


def lock_point(vctrl, frequency, target=F_TARGET, degree=FIT_DEGREE):
    """Fit f(vctrl) and solve f = target inside the fitted range.

    Returns (vlock, coefficients of f - target in powers of vctrl - vlock,
    highest first), or None when the curve does not reach target.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size != frequency.size or vctrl.size < degree + 2:
        raise ValueError(f"{vctrl.size} vctrl points and {frequency.size} frequencies, "
                         f"at least {degree + 2} pairs needed")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("vctrl or frequency holds NaN or infinite values")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points must increase")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise with vctrl")

    # Check the fit
    polynomial = np.polyfit(vctrl, frequency, degree)
    residual = np.max(np.abs(np.polyval(polynomial, vctrl) - frequency))
    if residual > FIT_RESIDUAL * (frequency[-1] - frequency[0]):
        raise ValueError(f"degree-{degree} fit misses a point by {residual / 1e6:.3g} MHz")
    if not frequency[0] <= target <= frequency[-1]:
        return None

    # Solve on the fitted curve
    roots = np.roots(polynomial - np.eye(degree + 1)[-1] * target)
    real = [root.real for root in roots
            if abs(root.imag) < 1e-9 and vctrl[0] - 1e-9 <= root.real <= vctrl[-1] + 1e-9]
    if len(real) != 1:
        raise ValueError(f"{len(real)} solutions of f = {target / 1e9:.6f} GHz on the fitted curve")
    vlock = real[0]

    # Shift to powers of vctrl - vlock
    curve = np.polynomial.Polynomial(polynomial[::-1])
    shifted = curve(np.polynomial.Polynomial([vlock, 1.0])).coef.copy()
    shifted[0] -= target
    coefficients = [float(value) for value in shifted[::-1]]
    return float(vlock), coefficients


def choose_band(locks, vmid):
    """Band whose lock vctrl is nearest vmid, from {band: vlock or None}."""
    usable = {band: vlock for band, vlock in locks.items() if vlock is not None}
    if not usable:
        raise ValueError(f"no band of {sorted(locks)} reaches {F_TARGET / 1e9:.6f} GHz")
    return min(usable, key=lambda band: (abs(usable[band] - vmid), band))


def fit_oscillator(corner):
    workdir = corner.folder / "vco"
    vmid = round(corner.vmid, 4)

    # Find the two bands about the target at vmid
    # The bank rises with the band code, as the vco bench requires.
    say(f"searching the bands at vmid = {vmid:.4f} V")
    last = vco_bench.BANDS - 1
    table = vco_bench.sweep(corner.header, corner.netlist, [(0, vmid), (last, vmid)], workdir)
    low, high = 0, last
    if not table[low, vmid].frequency <= F_TARGET < table[high, vmid].frequency:
        raise LockError(f"bands 0 to {last} span {table[low, vmid].frequency / 1e9:.4f} to "
                        f"{table[high, vmid].frequency / 1e9:.4f} GHz at vmid, not the target")
    while high - low > 1:
        middle = (low + high) // 2
        table |= vco_bench.sweep(corner.header, corner.netlist, [(middle, vmid)], workdir)
        if table[middle, vmid].frequency <= F_TARGET:
            low = middle
        else:
            high = middle
    candidates = [low, high]

    # Tune the candidates
    points = [float(value) for value in vco_bench.kvco_points()]
    say(f"tuning bands {candidates} at {len(points)} points")
    table |= vco_bench.sweep(corner.header, corner.netlist,
                             [(band, vctrl) for band in candidates for vctrl in points], workdir)
    locks, fits = {}, {}
    for band in candidates:
        curve = [table[band, vctrl].frequency for vctrl in points]
        found = lock_point(points, curve)
        fits[band] = (curve, found)
        locks[band] = None if found is None else found[0]
    band = choose_band(locks, corner.vmid)
    curve, (vlock, coefficients) = fits[band]

    # Derive the gains
    derivative = np.polyder(coefficients)
    vlo, vhi = corner.window
    shifted = np.array([vlo, vhi]) - vlock
    window_gain = (np.polyval(coefficients, shifted[1]) - np.polyval(coefficients, shifted[0])) / (vhi - vlo)
    return OscillatorFit(band=band, vctrl=points, frequency=curve, coefficients=coefficients,
                         vlock=vlock, kvco_lock=float(np.polyval(derivative, 0.0)),
                         kvco_window=float(window_gain))


def trim_code(kvco_window, vdd):
    """Pump trim code that the bandwidth trim settles on for this gain and supply."""
    if not (kvco_window > 0 and vdd > 0):
        raise ValueError(f"gain {kvco_window!r} and supply {vdd!r} must be positive")
    return int(np.clip(round(TRIM_PRODUCT / (kvco_window * vdd)) - 12, 0, 15))


# Divider delay

def divider_delay(corner):
    """Tank edge to div rising edge at ratio 25 and the target frequency, from the divider bench."""
    try:
        from makfrac import divider_bench
    except ImportError as problem:
        raise LockError(f"the divider bench cannot be imported: {problem}") from None
    try:
        delay = float(divider_bench.div_delay(corner.header, corner.netlist, corner.vdd,
                                              corner.folder / "divider", F_TARGET))
    except divider_bench.BenchError as problem:
        raise LockError(f"divider delay: {problem}") from None
    if not 0 < delay < 2e-9:
        raise LockError(f"divider delay {delay * 1e12:.1f} ps is out of range")
    return delay


# Shared deck parts

TIES = ("xtie_high high vbench 0 sg13g2_tiehi\n"
        "xtie_low low vbench 0 sg13g2_tielo")


def bit_nets(word, bits=4):
    """Tie-cell nets for the bits of word, least significant first."""
    return " ".join("high" if (word >> bit) & 1 else "low" for bit in range(bits))


def driven(name, source):
    """A control line from a bench source through 50 ohm and a kit buffer."""
    return (f"v{name}_src {name}_src 0 {source}\n"
            f"r{name}_src {name}_src {name}_in 50\n"
            f"x{name}_buf {name} {name}_in vbench 0 sg13g2_buf_1")


def reference(vdd, first_edge):
    rise = first_edge - EDGE_TIME / 2
    width = T_REF / 2 - EDGE_TIME
    return (f"vref_src ref_src 0 pulse(0 {vdd} {rise:.6e} {EDGE_TIME:.3e} {EDGE_TIME:.3e} "
            f"{width:.6e} {T_REF:.6e})\n"
            "rref_src ref_src ref_in 50\n"
            "xref_buf ref ref_in vbench 0 sg13g2_buf_2\n"
            "xref_wire ref 0 cparasitic c=5f")


def deck_head(title, corner, method="trap"):
    return (f"{title}\n"
            f".include \"{corner.header.resolve()}\"\n"
            f".include \"{corner.netlist.resolve()}\"\n"
            f".include \"{stdcells()}\"\n"
            f".option method={method}\n")


def read_log_values(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise LockError(f"ngspice log has no value for {name}")
        values[name] = float(match.group(1))
    return values


# Pump current

def pump_current(corner, code, vcp):
    """Mean of the up and down currents into vcp held at vcp volts."""
    folder = run_folder(corner, "pump")
    deck = folder / "pump.cir"
    deck.write_text(deck_head(f"pump current at trim {code}", corner) + f"""
vbench vbench 0 {corner.vdd}
vdda vdda 0 {corner.vdd}
vvcp vcp 0 {vcp}

* Controls from kit cells
vup_sel up_sel 0 {corner.vdd}
vdn_sel dn_sel 0 0
xup up up_sel vbench 0 sg13g2_buf_2
xupb upb up_sel vbench 0 sg13g2_inv_2
xdn dn dn_sel vbench 0 sg13g2_buf_2
xdnb dnb dn_sel vbench 0 sg13g2_inv_2
{TIES}

* Bias, pump and filter
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb {bit_nets(code)} high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl 0 lpf

.control
op
let iup = i(vvcp)
alter vup_sel dc = 0
alter vdn_sel dc = {corner.vdd}
op
let idn = -i(vvcp)
let iup = op1.iup
print iup
print idn
.endc
.end
""")
    log = waveform.run_ngspice(deck, folder, 1000)
    values = read_log_values(log, ("iup", "idn"))
    if min(values.values()) < 5e-6:
        raise LockError(f"pump currents up {values['iup'] * 1e6:.3g} uA and down "
                        f"{values['idn'] * 1e6:.3g} uA: the pump is not running")
    return 0.5 * (values["iup"] + values["idn"]), values


# Phase-domain source

def ratio_sequence(count):
    return mash.ratios(K_WORD, F_WORD, count)


def ideal_edges(ratios, first_edge, f_target=F_TARGET):
    """Divider edge times of an oscillator exactly at f_target.

    The mean quantisation offset is removed, so that the edges lie about the
    reference edges first_edge + k T_REF on average.
    """
    ratios = np.asarray(ratios, dtype=float)
    cycles = np.concatenate(([0.0], np.cumsum(ratios)))
    mean_ratio = f_target / FREF
    offset = np.mean(cycles - mean_ratio * np.arange(cycles.size))
    return first_edge + (cycles - offset) / f_target


def phase_source(fit, delay, edges, vdd):
    """Oscillator and divider as one behavioural source of divider edges.

    psi is the oscillator's lag behind an ideal oscillator at F_TARGET, in ns,
    so it stays near zero over the run. The divider output is the ideal edge
    train seen through that lag and the divider delay.
    """
    # Horner form in x = vctrl - vlock
    x = f"(v(vctrl)-{fit.vlock:.9f})"
    frequency_error = f"{fit.coefficients[0]:.9e}"
    for coefficient in fit.coefficients[1:]:
        frequency_error = f"({frequency_error})*{x} + {coefficient:.9e}"

    half = EDGE_TIME / 2
    points = []
    for start, stop in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (start + stop)
        points += [(start - half, 0.0), (start + half, vdd), (middle - half, vdd), (middle + half, 0.0)]
    table = "\n".join(f"+ ,{t:.12e},{v:g}" for t, v in points)
    return f"""* Oscillator lag
bpsi 0 psi i = -({frequency_error})/{F_TARGET:.12e}
cpsi psi 0 1e-9
rpsi psi 0 1e15

* Divider edges
bdiv div_src 0 v = pwl(time - (v(psi) + {delay * 1e9:.6f})*1e-9
+ ,{-1e-6:.6e},0
{table}
+ )
rdiv_src div_src div_in 50
xdiv_buf div div_in vbench 0 sg13g2_buf_2
xdiv_wire div 0 cparasitic c=5f"""


# Settling run

FILTER = {"c1": 2.7e-12, "r2": 14.3e3, "c2": 110e-12, "r3": 8e3, "c3": 3.1e-12}


def predicted_errors(icp, kvco, times):
    """Phase error t_div - t_ref that the linear model gives after the start error."""
    model = loop.Loop(icp=icp, kvco=kvco, n=N_TARGET, **FILTER)
    times = np.asarray(times, dtype=float)
    return np.interp(times, *_step_response(model, times[-1]))


def _step_response(model, stop):
    grid = np.linspace(0.0, stop, 4001)
    return grid, loop.phase_error_step(model, START_ERROR, grid)


def time_grid(div_edges, step=GRID_STEP, margin=GRID_MARGIN, tail=GRID_TAIL):
    """Breakpoints every step around each predicted divider edge, and their windows.

    ngspice applies no useful truncation-error control to the behavioural
    divider edge, so a large step can jump across it. The grid forces short
    steps from before the predicted edge until the detector has reset. The
    reference needs no grid, because its pulse source sets breakpoints.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0 or np.any(np.diff(div_edges) <= 0):
        raise ValueError("predicted divider edges must be given in increasing order")
    windows = []
    for start, stop in zip(div_edges - margin - step, div_edges + margin + tail):
        if windows and start <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], stop)
        else:
            windows.append([start, stop])
    points = np.concatenate([np.arange(start, stop, step) for start, stop in windows])
    return points, np.array(windows)


def reference_corners(ref_edges):
    """Breakpoints of the reference pulse source around each of its rising edges."""
    offsets = np.array([-0.5, 0.5, 0.5 * T_REF / EDGE_TIME - 0.5, 0.5 * T_REF / EDGE_TIME + 0.5]) * EDGE_TIME
    return np.sort((np.asarray(ref_edges)[:, None] + offsets).ravel())


def clear_of(points, corners, distance):
    """Drop grid points within distance of another source's breakpoints.

    Two breakpoints a few femtoseconds apart stop ngspice with a time step
    that is too small.
    """
    corners = np.sort(np.asarray(corners, dtype=float))
    index = np.clip(np.searchsorted(corners, points), 1, corners.size - 1)
    nearest = np.minimum(np.abs(points - corners[index - 1]), np.abs(points - corners[index]))
    return points[nearest > distance]


def grid_source(points):
    values = np.arange(points.size) % 2 * 1e-3
    table = "\n".join(f"+ {t:.12e} {v:g}" for t, v in zip(points, values))
    return f"""* Time grid
vgrid grid 0 pwl(
{table}
+ )
rgrid grid 0 1k"""


def settling_deck(corner, fit, delay, code, edges, grid):
    vlock = fit.vlock
    psi0 = (START_ERROR - delay) * 1e9
    varactor = f"xvaractor vctrl 0 cap_cmim w={VARACTOR_LOAD_SIDE:.4e} l={VARACTOR_LOAD_SIDE:.4e} m=1"
    # Integrate with Gear's rule
    # The buffer outputs are stiff, and with steps of 100 ps or more between
    # the edges the trapezoidal rule rings on them until the step collapses.
    return deck_head(f"lock settling run, corner {corner.name}", corner, "gear maxord=2") + f"""
vdda vdda 0 {corner.vdd}
vbench vbench 0 {corner.vdd}

* Reference through the reference buffer
{reference(corner.vdd, FIRST_EDGE)}

* Controls from kit cells
{driven("rst", f"pwl(0 {corner.vdd} {FIRST_EDGE - 3e-9:.4e} {corner.vdd} {FIRST_EDGE - 2.9e-9:.4e} 0)")}
{TIES}

* Detector, pump, filter and bias on transistors
xpfd ref div rst up upb dn dnb vdda 0 pfd
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb {bit_nets(code)} high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl 0 lpf
xwire_up up 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f
xwire_vctrl vctrl 0 cparasitic c=10f
xwire_vlo vlo 0 cparasitic c=10f
xwire_vpre vpre 0 cparasitic c=10f
xwire_iunit iunit 0 cparasitic c=5f
xwire_vhi vhi 0 cparasitic c=10f

* Varactor load of the oscillator on vctrl
{varactor}

* Oscillator and divider, behavioural
{phase_source(fit, delay, edges, corner.vdd)}

{grid_source(grid)}

.ic v(vcp)={vlock:.6f} v(vz)={vlock:.6f} v(vctrl)={vlock:.6f} v(psi)={psi0:.6f}

.control
set wr_singlescale
set wr_vecnames
tran 10p {SETTLE_STOP:.4e} 0 {SETTLE_MAX_STEP:.3e}
rusage all
wrdata settle.txt v(vctrl) v(psi) v(ref) v(div)
.endc
.end
"""


def rusage_figures(log):
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, log)
        if not match:
            raise LockError(f"ngspice log has no '{key}' line of rusage")
        figures[key] = float(match.group(1))
    return figures


def edge_cycles(ratios, count):
    """Oscillator cycles before each of the first count divider edges."""
    if count > len(ratios) + 1:
        raise ValueError(f"{count} divider edges but only {len(ratios)} ratios")
    return np.concatenate(([0], np.cumsum(ratios)))[:count]


def frequency_error_ppm(edges, cycles, start, target=F_TARGET):
    """|mean oscillator frequency / target - 1| in ppm over the edges from start on.

    edges are divider edge times and cycles the oscillator cycles counted up
    to each, so the mean frequency is exact over whole divider periods.
    """
    edges = np.asarray(edges, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if edges.size != cycles.size:
        raise ValueError(f"{edges.size} edges but {cycles.size} cycle counts")
    if edges.size and not np.all(np.isfinite(edges)):
        raise ValueError("edge times hold NaN or infinite values")
    inside = np.flatnonzero(edges >= start)
    if inside.size < 2:
        raise ValueError(f"{inside.size} divider edge(s) after {start:.6g} s, at least 2 needed")
    first, last = inside[0], inside[-1]
    duration = edges[last] - edges[first]
    if duration <= 0:
        raise ValueError("divider edges do not increase")
    frequency = (cycles[last] - cycles[first]) / duration
    return abs(frequency / target - 1) * 1e6


def check_on_grid(edges, windows, guard=50e-12):
    """Fail when an edge fell outside the fine-step windows."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(windows[:, 0], edges) - 1
    inside = (index >= 0) & (edges >= windows[np.maximum(index, 0), 0] + guard) \
        & (edges <= windows[np.maximum(index, 0), 1] - guard)
    if not np.all(inside):
        miss = edges[~inside][0]
        raise LockError(f"divider edge at {miss:.6g} s fell outside the fine time grid")


def settling_run(corner, fit, delay, code, icp):
    folder = run_folder(corner, "settle")
    count = int(np.ceil((SETTLE_STOP - FIRST_EDGE) / T_REF)) + 8
    ratios = ratio_sequence(count)
    edges = ideal_edges(ratios, FIRST_EDGE)

    # Place the time grid on the predicted edges
    references = FIRST_EDGE + T_REF * np.arange(int((SETTLE_STOP - FIRST_EDGE) / T_REF) + 1)
    predicted = edges[:references.size] + predicted_errors(icp, fit.kvco_lock, references - FIRST_EDGE)
    grid, windows = time_grid(predicted)
    grid = clear_of(grid, reference_corners(references), 10e-12)
    deck = folder / "settle.cir"
    deck.write_text(settling_deck(corner, fit, delay, code, edges, grid))

    say(f"settling run: {SETTLE_STOP * 1e6:g} us, band {fit.band}, trim {code}, "
        f"vctrl {fit.vlock:.4f} V, divider delay {delay * 1e12:.1f} ps")
    log = waveform.run_ngspice(deck, folder, SETTLE_POINTS, outputs=("settle.txt",))
    cpu = rusage_figures(log)
    data = waveform.read_wrdata(folder / "settle.txt",
                                required=("v(vctrl)", "v(psi)", "v(ref)", "v(div)"))
    t = data["time"]
    if t[-1] < SETTLE_STOP * (1 - 1e-6):
        raise LockError(f"settling run stopped at {t[-1]:.4g} s")

    # Pair divider edges with the source's edge train
    level = corner.vdd / 2
    ref_edges = measure.crossings(t, data["v(ref)"], level, "rise")
    div_edges = measure.crossings(t, data["v(div)"], level, "rise")
    expected = np.count_nonzero(edges + (data["v(psi)"][-1] * 1e-9 + delay) < t[-1] - EDGE_TIME)
    if abs(div_edges.size - expected) > 1 or div_edges.size > len(ratios):
        raise LockError(f"{div_edges.size} divider edges where the source emits about {expected}")
    first_error = div_edges[0] - ref_edges[0]
    if abs(first_error - (START_ERROR + edges[0] - FIRST_EDGE)) > 50e-12:
        raise LockError(f"first divider edge {first_error * 1e12:.1f} ps after the reference, "
                        f"{START_ERROR * 1e12:.0f} ps expected")

    # Measure the frequency over the last microsecond
    cycles = edge_cycles(ratios, div_edges.size)
    error_ppm = frequency_error_ppm(div_edges, cycles, SETTLE_STOP - SETTLE_WINDOW)
    inside = t >= SETTLE_STOP - SETTLE_WINDOW
    psi_ppm = abs(np.polyfit(t[inside], data["v(psi)"][inside] * 1e-9, 1)[0]) * 1e6
    errors = measure.phase_errors(ref_edges, div_edges)
    check_on_grid(div_edges, windows)
    vctrl = data["v(vctrl)"]
    if vctrl.min() < fit.vctrl[0] or vctrl.max() > fit.vctrl[-1]:
        raise LockError(f"vctrl left the fitted range: {vctrl.min():.4f} to {vctrl.max():.4f} V")

    # Save traces for the plot
    step = max(1, t.size // 4000)
    np.savetxt(folder / "settle_trace.csv",
               np.column_stack((t[::step], vctrl[::step], data["v(psi)"][::step] + delay * 1e9)),
               delimiter=",", header="time_s,vctrl_v,lag_ns", comments="")
    np.savetxt(folder / "settle_phase.csv", np.column_stack((ref_edges[:errors.size], errors)),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    return {
        "freq_error_ppm": error_ppm,
        "freq_error_state_ppm": psi_ppm,
        "settle_cpu_s": cpu["seconds"],
        "settle_points": cpu["points"],
        "last_phase_error_ps": float(np.mean(errors[-int(SETTLE_WINDOW / T_REF):]) * 1e12),
    }


# Ten-cycle run

def filter_values(corner):
    """C1, R2 and R3 of the lpf at this corner, from an operating point and one AC point."""
    folder = run_folder(corner, "filter")
    deck = folder / "filter.cir"
    frequency = 10e6
    deck.write_text(deck_head("filter values", corner) + f"""
vvcp vcp 0 0.6 ac 1
vvz vz 0 0.5
vvctrl vctrl 0 0.5
xlpf vcp vz vctrl 0 lpf

.control
op
let ir2 = i(vvz)
let ir3 = i(vvctrl)
print ir2
print ir3
alter vvz dc = 0.6
alter vvctrl dc = 0.6
ac lin 1 {frequency} {frequency}
let c1 = -imag(i(vvcp)) / (2 * pi * {frequency})
print c1
.endc
.end
""")
    log = waveform.run_ngspice(deck, folder, 1000)
    values = read_log_values(log, ("ir2", "ir3", "c1"))
    if min(values.values()) <= 0:
        raise LockError(f"filter values out of range: {values}")
    return {"c1": values["c1"], "r2": 0.1 / values["ir2"], "r3": 0.1 / values["ir3"]}


def filter_charge(t, vcp, vz, vctrl, values, start, stop):
    """Net charge into vcp from start to stop, from the filter's node voltages.

    The charge is that stored on C1 plus the integrals of the currents
    through R2 and R3, all of which leave the vcp node.
    """
    t = np.asarray(t, dtype=float)
    vcp = np.asarray(vcp, dtype=float)
    current = (vcp - np.asarray(vz, dtype=float)) / values["r2"] \
        + (vcp - np.asarray(vctrl, dtype=float)) / values["r3"]
    stored = values["c1"] * (np.interp(stop, t, vcp) - np.interp(start, t, vcp))
    return stored + measure.charge(t, current, start, stop)


def correction_ratio(charge, icp, errors):
    """Net pump charge over Icp times the sum of the phase errors t_div - t_ref."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors are missing or not finite")
    if not (np.isfinite(charge) and icp > 0):
        raise ValueError(f"charge {charge!r} and pump current {icp!r} must be finite, the current positive")
    total = float(np.sum(errors))
    if abs(total) < 1e-15:
        raise ValueError("the phase errors sum to zero, so the ratio has no meaning")
    return charge / (icp * total)


def cycle_counts(osc_edges, div_edges):
    """Oscillator edges in each divider period (t_k, t_k+1]."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise ValueError(f"{div_edges.size} divider edges, at least 2 needed")
    if osc_edges.size == 0:
        raise ValueError("no oscillator edges")
    if osc_edges[0] > div_edges[0] or osc_edges[-1] < div_edges[-1]:
        raise ValueError("the oscillator edges do not span the divider periods")
    positions = np.searchsorted(osc_edges, div_edges, side="right")
    return np.diff(positions)


def count_error(counts, moduli):
    """Sum of |cycles counted - modulus| over the periods."""
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.size != moduli.size or counts.size == 0:
        raise ValueError(f"{counts.size} counts and {moduli.size} moduli")
    return int(np.sum(np.abs(counts - moduli)))


def sample_code(t, bits, times, level):
    """Modulus code P from the four bit waveforms (P[0] first) at each time."""
    code = np.zeros(len(times), dtype=int)
    for weight, bit in enumerate(bits):
        values = np.interp(times, t, bit)
        if np.any(np.abs(values - level) < 0.25 * level):
            raise ValueError(f"P[{weight}] is between levels at a sampling time")
        code += (values > level).astype(int) << weight
    return code


def modulator_reference(count):
    """P after each of the first count divider edges, as the d_cosim shell gives them."""
    model = mash.Mash111()
    model.warm_up(K_WORD, F_WORD, MASH_WARMUP)
    return [model.clock(K_WORD, F_WORD) for _ in range(count)]


def ten_cycle_deck(corner, fit, code, first_ref, stop, pump_on):
    vdd = corner.vdd
    ref_source = reference(vdd, first_ref)
    if pump_on:
        release = first_ref - 3e-9
        rst_pfd = driven("rst_pfd", f"pwl(0 {vdd} {release:.6e} {vdd} {release + 0.1e-9:.6e} 0)")
    else:
        rst_pfd = driven("rst_pfd", f"dc {vdd}")
    # Keep the analog truncation tolerance
    # ngspice lowers trtol to 1 for every device once an XSPICE device is in
    # the deck, which halved the mean step here; xtrtol keeps the default.
    return deck_head(f"lock ten-cycle run, corner {corner.name}", corner) + f"""\
.option xtrtol=7
.include "{SPICE / 'coil.spice'}"
.include "{SPICE / 'mmd.spice'}"
.include "{SPICE / 'makfrac.spice'}"

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Reference through the reference buffer
{ref_source}

* Controls from kit cells
{TIES}
{driven("rst_div", f"pwl(0 {vdd} {TEN_RELEASE:.4e} {vdd} {TEN_RELEASE + 0.1e-9:.4e} 0)")}
{rst_pfd}

* Synthesizer
xip ref fclk div d0 d1 d2 d3 {bit_nets(code)} {bit_nets(fit.band)}
+ high high high low high low low low rst_div rst_pfd vctrl vlo vhi below above high vdda vdd 0 makfrac
xwire_vlo vlo 0 cparasitic c=10f
xwire_vhi vhi 0 cparasitic c=10f

* Clock spine input
xwire_fclk fclk 0 cparasitic c=50f
xspine spine fclk vbench 0 sg13g2_buf_16
xspine_load spine 0 cparasitic c=500f

* Modulator clocked by div
aadc [low low low div] [m_rst m_hold m_force m_clk] cosim_in
.model cosim_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
amash [m_rst m_hold m_force m_clk] [m_p3 m_p2 m_p1 m_p0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash111.vvp" "+k={K_WORD}" "+f={F_WORD}" "+warmup={MASH_WARMUP}"] delay=10p
adac [m_p3 m_p2 m_p1 m_p0] [p3 p2 p1 p0] cosim_out
.model cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
xp0 d0 p0 vbench 0 sg13g2_buf_1
xp1 d1 p1 vbench 0 sg13g2_buf_1
xp2 d2 p2 vbench 0 sg13g2_buf_1
xp3 d3 p3 vbench 0 sg13g2_buf_1

* Oscillator start-up kick
ikick 0 xip.outp pulse(0 300u 100p 20p 20p 60p 1)

.ic v(xip.vcp)={fit.vlock:.6f} v(xip.vz)={fit.vlock:.6f} v(vctrl)={fit.vlock:.6f}

.control
set wr_singlescale
set wr_vecnames
tran {OSC_STEP:.3e} {stop:.6e} 0 {OSC_STEP:.3e}
rusage all
wrdata ten.txt v(xip.outp) v(xip.outn) v(div) v(ref) v(d0) v(d1) v(d2) v(d3)
+ v(xip.vcp) v(xip.vz) v(vctrl) i(vdda) i(vdd)
.endc
.end
"""


def run_ten(corner, fit, code, first_ref, stop, pump_on, name):
    folder = run_folder(corner, name)
    vvp = RTL_BUILD / "mash111.vvp"
    if not vvp.is_file():
        raise LockError(f"{vvp} does not exist (make rtl)")
    shutil.copy(vvp, folder / "mash111.vvp")
    deck = folder / "ten.cir"
    deck.write_text(ten_cycle_deck(corner, fit, code, first_ref, stop, pump_on))
    log = waveform.run_ngspice(deck, folder, TEN_POINTS, outputs=("ten.txt",))
    if "unable to open" in log.lower():
        raise LockError("d_cosim could not open mash111.vvp")
    data = waveform.read_wrdata(folder / "ten.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise LockError(f"{name} stopped at {data['time'][-1]:.4g} s")
    return data, rusage_figures(log)


def window_moduli(codes):
    """Moduli of the ten counted divider periods, from the modulator's codes."""
    first = TEN_SKIP - SYNC_LATENCY
    if len(codes) < first + TEN_CYCLES:
        raise ValueError(f"{len(codes)} modulator codes, {first + TEN_CYCLES} needed")
    return 16 + np.asarray(codes[first:first + TEN_CYCLES])


def ten_cycle_run(corner, fit, code, icp):
    level = corner.vdd / 2

    # Probe the divider and the oscillator with the pump off
    # The probe ends soon after the anchor edge, and the remaining edges are
    # predicted from the oscillator's period and the modulator's ratios.
    say(f"ten-cycle run, probe: pump off, {TEN_PROBE * 1e9:.0f} ns")
    free, _ = run_ten(corner, fit, code, TEN_RELEASE, TEN_PROBE, False, "ten_free")
    edges = measure.crossings(free["time"], free["v(div)"], level, "rise")
    if edges.size < TEN_SKIP + 1:
        raise LockError(f"{edges.size} divider edges in the probe, {TEN_SKIP + 1} needed")
    tank = vco_bench.oscillation(free["time"], free["v(xip.outp)"] - free["v(xip.outn)"], OSC_START)
    ratios = window_moduli(modulator_reference(TEN_SKIP + TEN_CYCLES))
    window = edges[TEN_SKIP] + edge_cycles(ratios, TEN_CYCLES + 1) / tank.frequency

    # Place the reference source so that its buffered edges lead by TEN_LATE on average
    buffered = measure.crossings(free["time"], free["v(ref)"], level, "rise")
    if buffered.size == 0:
        raise LockError("no reference edge in the probe")
    buffer_delay = float(buffered[0] - TEN_RELEASE)
    first_ref = float(np.mean(window[:TEN_CYCLES] - T_REF * np.arange(TEN_CYCLES))) \
        - TEN_LATE - buffer_delay

    # Run the ten cycles with the pump on
    stop = float(window[-1]) + TEN_TAIL
    say(f"ten-cycle run: first reference edge at {first_ref * 1e9:.3f} ns, stop at {stop * 1e9:.1f} ns")
    data, cpu = run_ten(corner, fit, code, first_ref, stop, True, "ten")
    return analyse_ten(data, corner, icp, filter_values(corner)) | {
        "ten_cpu_s": cpu["seconds"],
        "ten_points": cpu["points"],
        "ten_span_s": float(data["time"][-1]),
    }


def analyse_ten(data, corner, icp, values):
    level = corner.vdd / 2
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], level, "rise")
    div_edges = measure.crossings(t, data["v(div)"], level, "rise")
    ref_edges = ref_edges[:TEN_CYCLES]
    if ref_edges.size < TEN_CYCLES:
        raise LockError(f"{ref_edges.size} reference edges in the ten-cycle run")
    errors = measure.phase_errors(ref_edges, div_edges)

    # Count oscillator cycles in each divider period
    periods = div_edges[TEN_SKIP:TEN_SKIP + TEN_CYCLES + 1]
    osc_edges = measure.crossings(t, data["v(xip.outp)"] - data["v(xip.outn)"], 0.0, "rise")
    counts = cycle_counts(osc_edges, periods)

    # Read the modulator's codes and check them against the reference
    samples = div_edges[1:TEN_SKIP + TEN_CYCLES + 1] - 0.5 * T_REF
    codes = sample_code(t, [data[f"v(d{bit})"] for bit in range(4)], samples, level)
    expected = modulator_reference(codes.size)
    if list(codes) != expected:
        raise LockError(f"modulator codes {list(codes)} differ from the reference {expected}")
    moduli = window_moduli(codes)
    cycles_error = count_error(counts, moduli)

    # Charge into vcp over the ten cycles
    start = ref_edges[0] - 0.5 * T_REF
    end = min(ref_edges[-1] + 0.5 * T_REF, t[-1])
    charge = filter_charge(t, data["v(xip.vcp)"], data["v(xip.vz)"], data["v(vctrl)"], values, start, end)
    ratio = correction_ratio(charge, icp, errors)

    # Power of the synthesizer's supplies
    power_stop = min(ref_edges[0] + TEN_CYCLES * T_REF, t[-1])
    power = sum(measure.average_power(t, data[f"i({name})"], corner.vdd, ref_edges[0], power_stop)
                for name in ("vdda", "vdd"))
    return {
        "count_error": cycles_error,
        "correction_ratio": ratio,
        "power_mw": power * 1e3,
        "counts": [int(value) for value in counts],
        "moduli": [int(value) for value in moduli],
        "phase_errors_ps": [float(value) * 1e12 for value in errors],
        "charge_fc": charge * 1e15,
        "filter": values,
    }


# Bench

def step_time(ten):
    """Step time of the whole transistor loop and the CPU time of 12 us at that rate."""
    per_step = ten["ten_cpu_s"] / ten["ten_points"]
    full = ten["ten_cpu_s"] * SETTLE_STOP / ten["ten_span_s"]
    return per_step, full


def main():
    try:
        corner = corner_from_environment()
        say(f"corner {corner.name}, vdd {corner.vdd:g} V, target {F_TARGET / 1e9:.9f} GHz "
            f"(K {K_WORD}, F {F_WORD})")

        # Fit the oscillator, divider and pump
        fit = fit_oscillator(corner)
        code = trim_code(fit.kvco_window, corner.vdd)
        say(f"band {fit.band}, lock vctrl {fit.vlock:.4f} V, Kvco {fit.kvco_lock / 1e6:.1f} MHz/V "
            f"at lock and {fit.kvco_window / 1e6:.1f} MHz/V over the window, trim {code}")
        delay = divider_delay(corner)
        icp, currents = pump_current(corner, code, fit.vlock)
        say(f"divider delay {delay * 1e12:.1f} ps, Icp {icp * 1e6:.2f} uA "
            f"(up {currents['iup'] * 1e6:.2f}, down {currents['idn'] * 1e6:.2f})")
        (corner.folder / "fit.json").write_text(json.dumps(
            asdict(fit) | {"trim": code, "divider_delay_s": delay, "icp_a": icp}, indent=1))

        # Settle on the behavioural oscillator and run ten cycles on transistors
        # The two runs share nothing, so they go side by side, one ngspice each.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settling_run, corner, fit, delay, code, icp)
            cycles = pool.submit(ten_cycle_run, corner, fit, code, icp)
            settle, ten = settling.result(), cycles.result()
        say(f"settling run: {settle['settle_points']:.0f} points, {settle['settle_cpu_s']:.0f} s CPU")
        say(f"ten-cycle run: counts {ten['counts']}, moduli {ten['moduli']}")
        say(f"ten-cycle run: phase errors {', '.join(f'{value:.0f}' for value in ten['phase_errors_ps'])} ps, "
            f"charge {ten['charge_fc']:.2f} fC, {ten['ten_points']:.0f} points, {ten['ten_cpu_s']:.0f} s CPU")
        per_step, full = step_time(ten)
        (corner.folder / "lock.json").write_text(json.dumps(settle | ten, indent=1, default=float))
    except (LockError, waveform.SimulationError, vco_bench.BenchError, ValueError, OSError) as problem:
        print(f"lock bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"freq_error_ppm = {settle['freq_error_ppm']:.6g}")
    print(f"count_error = {ten['count_error']:d}")
    print(f"correction_ratio = {ten['correction_ratio']:.6g}")
    print(f"power_mw = {ten['power_mw']:.6g}")
    print(f"lock_vctrl_v = {fit.vlock:.6g}")
    print(f"kvco_lock_mhz_per_v = {fit.kvco_lock / 1e6:.6g}")
    print(f"icp_ua = {icp * 1e6:.6g}")
    print(f"settle_cpu_s = {settle['settle_cpu_s']:.6g}")
    print(f"ten_cpu_s = {ten['ten_cpu_s']:.6g}")
    print(f"step_time_ms = {per_step * 1e3:.6g}")
    print(f"full_settle_cpu_h = {full / 3600:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
