"""Block characterisation at one corner."""

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import mash, vco_bench, waveform

# Frequency plan
FREF = 125e6
T_REF = 1 / FREF
N_RANGE = (24.96, 26.24)

# Oscillator fit
FIT_DEGREE = 3
FIT_RESIDUAL = 2e-3

# Pump trim
# The trim holds (12 + code) x Kvco x VDD, with code 7 at 125 MHz/V and 1.2 V.
TRIM_PRODUCT = 19 * 125e6 * 1.2

# Edges of the bench's clock sources
EDGE_TIME = 100e-12


class BlockError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


# Channel

@dataclass(frozen=True)
class Channel:
    """Integer part k and 24-bit fraction f of the division ratio."""

    k: int
    f: int

    def __post_init__(self):
        mash.check_word("K", self.k, 5)
        mash.check_word("F", self.f, mash.WIDTH)
        if not N_RANGE[0] <= self.n <= N_RANGE[1]:
            raise ValueError(f"ratio {self.n:.6f} (K {self.k}, F {self.f}) lies outside "
                             f"{N_RANGE[0]} to {N_RANGE[1]}")

    @property
    def n(self):
        return self.k + self.f / mash.MODULUS

    @property
    def frequency(self):
        return self.n * FREF


DEFAULT_CHANNEL = Channel(25, round(0.6 * mash.MODULUS))


# Corner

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
        raise BlockError(f"environment variable {missing} is not set") from None
    except ValueError:
        raise BlockError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    return corner


def run_folder(corner, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the kit's start-up file
    # signoff names its own in SPICE_USERINIT_DIR. Hand runs need the kit's,
    # which loads the PSP models from the folder ngspice runs in.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        source = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not source.is_file():
            raise BlockError(f"kit start-up file {source} does not exist")
        shutil.copy(source, folder / ".spiceinit")
    return folder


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
            f".include \"{vco_bench.stdcell_library()}\"\n"
            f".option method={method}\n")


def read_log_values(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BlockError(f"ngspice log has no value for {name}")
        values[name] = float(match.group(1))
    return values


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


def lock_point(vctrl, frequency, target, degree=FIT_DEGREE):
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
        raise ValueError(f"no band of {sorted(locks)} reaches the target")
    return min(usable, key=lambda band: (abs(usable[band] - vmid), band))


def fit_oscillator(corner, target):
    """Band, lock vctrl and fitted f(vctrl) for an oscillator at target Hz."""
    workdir = corner.folder / "vco"
    vmid = round(corner.vmid, 4)

    # Find the two bands about the target at vmid
    # The bank rises with the band code, as the vco bench requires.
    say(f"searching the bands for {target / 1e9:.6f} GHz at vmid = {vmid:.4f} V")
    last = vco_bench.BANDS - 1
    table = vco_bench.sweep(corner.header, corner.netlist, [(0, vmid), (last, vmid)], workdir)
    low, high = 0, last
    if not table[low, vmid].frequency <= target < table[high, vmid].frequency:
        raise BlockError(f"bands 0 to {last} span {table[low, vmid].frequency / 1e9:.4f} to "
                         f"{table[high, vmid].frequency / 1e9:.4f} GHz at vmid, not the target")
    while high - low > 1:
        middle = (low + high) // 2
        table |= vco_bench.sweep(corner.header, corner.netlist, [(middle, vmid)], workdir)
        if table[middle, vmid].frequency <= target:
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
        found = lock_point(points, curve, target)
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

def divider_delay(corner, target):
    """Tank edge to div rising edge at ratio 25 and target Hz, from the divider bench."""
    try:
        from makfrac import divider_bench
    except ImportError as problem:
        raise BlockError(f"the divider bench cannot be imported: {problem}") from None
    try:
        delay = float(divider_bench.div_delay(corner.header, corner.netlist, corner.vdd,
                                              corner.folder / "divider", target))
    except divider_bench.BenchError as problem:
        raise BlockError(f"divider delay: {problem}") from None
    if not 0 < delay < 2e-9:
        raise BlockError(f"divider delay {delay * 1e12:.1f} ps is out of range")
    return delay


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
xlpf vcp vz vctrl high vdda 0 lpf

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
        raise BlockError(f"pump currents up {values['iup'] * 1e6:.3g} uA and down "
                         f"{values['idn'] * 1e6:.3g} uA: the pump is not running")
    return 0.5 * (values["iup"] + values["idn"]), values


# Filter values

def filter_values(corner, vz=0.6):
    """C1, R2, R3 and C2 of the lpf at this corner, and its C2 switch with vz at vz volts.

    R2, R3 and C1 come from an operating point and one AC point, the switch
    and C2 from the admittance of the C2 branch at vz, with vcp held.
    """
    folder = run_folder(corner, "filter")
    deck = folder / "filter.cir"
    frequency = 10e6
    branch = 100e3
    deck.write_text(deck_head("filter values", corner) + f"""
vdda vdda 0 {corner.vdd}
vbench vbench 0 {corner.vdd}
{TIES}
vvcp vcp 0 0.6 ac 1
vvz vz 0 0.5
vvctrl vctrl 0 0.5
xlpf vcp vz vctrl high vdda 0 lpf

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
alter vvcp ac = 0
alter vvcp dc = {vz}
alter vvz dc = {vz}
alter vvz ac = 1
alter vvctrl dc = {vz}
ac lin 1 {branch} {branch}
let zb = 1 / (-i(vvz) - 1 / (0.1 / op1.ir2))
let r_switch = real(zb)
let c2 = -1 / (2 * pi * {branch} * imag(zb))
print r_switch
print c2
.endc
.end
""")
    log = waveform.run_ngspice(deck, folder, 1000)
    values = read_log_values(log, ("ir2", "ir3", "c1", "r_switch", "c2"))
    if min(values.values()) <= 0:
        raise BlockError(f"filter values out of range: {values}")
    return {"c1": values["c1"], "r2": 0.1 / values["ir2"], "r3": 0.1 / values["ir3"],
            "c2": values["c2"], "r_switch": values["r_switch"]}
