"""Block characterisation at one corner."""

import concurrent.futures
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from makfrac import mash, vco_bench, waveform

# Frequency plan
FREF = 125e6
T_REF = 1 / FREF
N_RANGE = (24.96, 26.24)

# Oscillator fit
# A fitted point may move by up to the vco bench's own limit between its two
# measurement windows, and the fit may miss it by as much.
FIT_DEGREE = 3
REPEATABILITY = vco_bench.DRIFT_LIMIT_PPM * 1e-6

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
        return vco_bench.LADDER["vmid"]

    @property
    def window(self):
        return vco_bench.window_limits()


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
    residual_ppm: float = 0.0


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
    residual = np.max(np.abs(np.polyval(polynomial, vctrl) - frequency) / frequency)
    if residual > REPEATABILITY:
        raise ValueError(f"degree-{degree} fit misses a point by {residual * 1e6:.0f} ppm, "
                         f"more than the measurement's {REPEATABILITY * 1e6:.0f} ppm")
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


def tuning_table(corner, points, pool=None):
    """Settled oscillation at each (band, vctrl) from the vco bench's decks.

    The runs go through pool, or two at a time without one.
    """
    workdir = corner.folder / "vco"

    def one(point):
        band, vctrl = point
        try:
            return vco_bench.run_point(corner.header, corner.netlist, band, vctrl, workdir)
        except vco_bench.BenchError as problem:
            raise BlockError(str(problem)) from None

    points = list(dict.fromkeys(points))
    if pool is None:
        with concurrent.futures.ThreadPoolExecutor(max_workers=vco_bench.WORKERS) as own:
            table = dict(zip(points, own.map(one, points)))
    else:
        table = dict(zip(points, pool.map(one, points)))
    for (band, vctrl), point in table.items():
        say(f"band {band:2d} vctrl {vctrl:.4f} V: {point.frequency / 1e9:.5f} GHz, "
            f"swing {point.swing:.3f} V, windows {point.drift_ppm:+.0f} ppm apart")
    return table


def anchor_frequencies(corner):
    """Tank frequency at the end of each anchor run of this corner's oscillator fit."""
    anchors = corner.folder / "vco" / "anchor"
    frequencies = {}
    for band, vctrl in vco_bench.ANCHORS:
        path = anchors / f"band{band:02d}_v{round(vctrl * 1000):04d}" / vco_bench.DATA
        try:
            data = waveform.read_wrdata(path)
            t = data["time"]
            tank = vco_bench.oscillation(t, data["v(outp)"] - data["v(outn)"], t[-1] - vco_bench.ANCHOR_FIT)
        except (OSError, KeyError, ValueError) as problem:
            raise BlockError(f"anchor run band {band} at vctrl {vctrl:g} V: {problem}") from None
        frequencies[band, vctrl] = tank.frequency
    return frequencies


def predicted_band(frequencies, vctrl, target):
    """Band position (a real number) at which the oscillator reaches target at vctrl.

    frequencies holds the end bands at the two anchor voltages. Each end band
    is interpolated linearly in vctrl, and 1/f^2 is taken as linear in the
    band code, as for a bank of equal capacitance steps.
    """
    (low_band, high_band) = sorted({band for band, _ in frequencies})
    (v_low, v_high) = sorted({value for _, value in frequencies})
    share = (vctrl - v_low) / (v_high - v_low)

    def inverse_square(band):
        low, high = frequencies[band, v_low], frequencies[band, v_high]
        return (low + share * (high - low)) ** -2.0

    lowest, highest = inverse_square(low_band), inverse_square(high_band)
    if not (np.isfinite(lowest) and np.isfinite(highest)) or highest >= lowest:
        raise ValueError("the anchor frequencies do not rise with the band code")
    return low_band + (high_band - low_band) * (lowest - target ** -2.0) / (lowest - highest)


def band_probes(low, high, width, guess=None):
    """Up to width bands strictly between low and high for the next search step.

    Around guess they are the band pair that should bracket the target, and
    otherwise they split the interval evenly. With width 1 and no guess this
    is the middle band of a binary search.
    """
    inside = range(low + 1, high)
    if not inside:
        return []
    if guess is not None:
        first = int(np.clip(np.floor(guess), low + 1, high - 1))
        return sorted({int(np.clip(first + step, low + 1, high - 1)) for step in range(width)})
    count = min(width, len(inside))
    return sorted({low + (high - low) * (index + 1) // (count + 1) for index in range(count)})


def search_bands(frequency_at, target, width=1, guess=None):
    """Adjacent band pair about target, from frequency_at(list of bands) -> {band: frequency}.

    Each step runs the bands of band_probes side by side. The bank rises with
    the band code, so the pair is the one a binary search would find.
    """
    low, high = 0, vco_bench.BANDS - 1
    while high - low > 1:
        probes = band_probes(low, high, width, guess)
        guess = None
        measured = frequency_at(probes)
        below = [band for band in probes if measured[band] <= target]
        above = [band for band in probes if measured[band] > target]
        low = max([low, *below])
        high = min([high, *above])
        if low >= high:
            raise BlockError(f"band frequencies {measured} do not rise with the band code")
    return [low, high]


def fit_oscillator(corner, target, pool=None, width=1, predict=False):
    """Band, lock vctrl and fitted f(vctrl) for an oscillator at target Hz.

    pool and width set how many oscillator runs go side by side, and predict
    starts the band search at the band that the anchor runs point to.
    """
    points = [float(value) for value in vco_bench.kvco_points()]
    search = min(points, key=lambda vctrl: abs(vctrl - corner.vmid))

    # Find the two bands about the target
    # The search runs at the tuning point nearest vmid, which the fit reuses.
    # The bank rises with the band code, as the vco bench requires, and the
    # tuning below checks that a candidate reaches the target.
    say(f"searching the bands for {target / 1e9:.6f} GHz at vctrl {search:.4f} V")
    long_start = vco_bench.slow_settling(corner.header, corner.netlist)
    table = {}
    guess = None
    if predict:
        vco_bench.anchor(corner.header, corner.netlist, corner.folder / "vco")
        try:
            guess = predicted_band(anchor_frequencies(corner), search, target)
        except ValueError as problem:
            raise BlockError(f"band prediction: {problem}") from None
        say(f"anchor runs put {target / 1e9:.6f} GHz at band {guess:.2f}")

    def frequency_at(bands):
        nonlocal table
        table |= tuning_table(corner, [(band, search) for band in bands], pool)
        return {band: table[band, search].frequency for band in bands}

    candidates = search_bands(frequency_at, target, width, guess)

    # Tune the candidates
    say(f"tuning bands {candidates} at {len(points)} points")
    table |= tuning_table(corner, [(band, vctrl) for band in candidates for vctrl in points
                                   if (band, vctrl) not in table], pool)

    # Search again from long anchors once a point needed them
    # The points from short anchors then carry the start's offset.
    if not long_start and vco_bench.slow_settling(corner.header, corner.netlist):
        say("a point needed long anchors, so the search and tuning run again from them")
        return fit_oscillator(corner, target, pool, width, predict)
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
    fitted = np.polyval(coefficients, np.asarray(points) - vlock) + target
    residual = float(np.max(np.abs(fitted / np.asarray(curve) - 1)))
    return OscillatorFit(band=band, vctrl=points, frequency=curve, coefficients=coefficients,
                         vlock=vlock, kvco_lock=float(np.polyval(derivative, 0.0)),
                         kvco_window=float(window_gain), residual_ppm=residual * 1e6)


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

def pump_table(corner, vcps, codes=range(16)):
    """Up and down currents into vcp for each trim code at each vcp, in one run."""
    return pump_points(corner, [(vcp, code) for vcp in vcps for code in codes])


def pump_points(corner, points):
    """Up and down currents into vcp at each (vcp, trim code) of points, in one run."""
    folder = run_folder(corner, "pump_table")
    points = list(dict.fromkeys((round(vcp * 1e4), code) for vcp, code in points))
    if not points:
        raise BlockError("no pump points to run")
    lines = []
    for key, code in points:
        lines.append(f"alter vvcp dc = {key / 1e4:.6f}")
        lines += [f"alter vt{bit}_sel dc = {corner.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"alter vup_sel dc = {corner.vdd}", "alter vdn_sel dc = 0", "op",
                  f"let iup_{key}_{code} = i(vvcp)",
                  "alter vup_sel dc = 0", f"alter vdn_sel dc = {corner.vdd}", "op",
                  f"let idn_{key}_{code} = -i(vvcp)"]
    names = [f"{kind}_{key}_{code}" for key, code in points for kind in ("iup", "idn")]
    body = "\n".join(line if not line.startswith("let ") else
                     f"let value = {line.split(' = ', 1)[1]}\necho {line.split()[1]} = $&value"
                     for line in lines)
    trims = "\n".join(f"vt{bit}_sel t{bit}_sel 0 0\nxt{bit} trim{bit} t{bit}_sel vbench 0 sg13g2_buf_2"
                      for bit in range(4))
    deck = folder / "pump_table.cir"
    deck.write_text(deck_head("pump current at trim codes", corner) + f"""
vbench vbench 0 {corner.vdd}
vdda vdda 0 {corner.vdd}
vvcp vcp 0 0.6

* Controls from kit cells
vup_sel up_sel 0 {corner.vdd}
vdn_sel dn_sel 0 0
xup up up_sel vbench 0 sg13g2_buf_2
xupb upb up_sel vbench 0 sg13g2_inv_2
xdn dn dn_sel vbench 0 sg13g2_buf_2
xdnb dnb dn_sel vbench 0 sg13g2_inv_2
{trims}
{TIES}

* Bias, pump and filter
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl high vdda 0 lpf

.control
{body}
.endc
.end
""")
    log = waveform.run_ngspice(deck, folder, 1000)
    values = read_log_values(log, names)
    table = {}
    for key, code in points:
        up = values[f"iup_{key}_{code}"]
        down = values[f"idn_{key}_{code}"]
        if min(up, down) < 5e-6:
            raise BlockError(f"pump currents up {up * 1e6:.3g} uA and down {down * 1e6:.3g} uA "
                             f"at trim {code}: the pump is not running")
        table[key, code] = (up, down)
    return table


def pump_figures(table, vcp, code):
    """Mean current and (up - down) / mean at vcp and code."""
    up, down = table[round(vcp * 1e4), code]
    mean = 0.5 * (up + down)
    return mean, (up - down) / mean


def pump_current(corner, code, vcp):
    """Mean of the up and down currents into vcp held at vcp volts."""
    up, down = pump_table(corner, [vcp], [code])[round(vcp * 1e4), code]
    return 0.5 * (up + down), {"iup": up, "idn": down}


# Filter values

def filter_values(corner, vz=0.6):
    """C1, R2, C2, R3, the load on vctrl and the C2 switch of the lpf at this corner.

    R2, R3 and C1 come from an operating point and one AC point, the switch
    and C2 from the admittance of the C2 branch with vz, vcp and vctrl at vz
    volts, and the load on vctrl from a second copy with vcp and vz held.
    """
    folder = run_folder(corner, "filter")
    deck = folder / "filter.cir"
    frequency = 10e6
    branch = 100e3
    deck.write_text(deck_head("filter values", corner) + f"""
vdda vdda 0 {corner.vdd}
vbench vbench 0 {corner.vdd}
{TIES}

* R2, R3, C1 and the C2 branch
vvcp vcp 0 0.6 ac 1
vvz vz 0 0.5
vvctrl vctrl 0 0.5
xlpf vcp vz vctrl high vdda 0 lpf

* Load at vctrl
vccp ccp 0 0.6
vcz cz 0 0.6
vcctrl cctrl 0 0.6
xlpf_ctrl ccp cz cctrl high vdda 0 lpf

.control
op
let ir2 = i(vvz)
let ir3 = i(vvctrl)
print ir2
print ir3
alter vvz dc = 0.6
alter vvctrl dc = 0.6
alter vcctrl ac = 1
ac lin 1 {frequency} {frequency}
let c1 = -imag(i(vvcp)) / (2 * pi * {frequency})
let c3 = -imag(i(vcctrl)) / (2 * pi * {frequency})
print c1
print c3
alter vvcp ac = 0
alter vcctrl ac = 0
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
    values = read_log_values(log, ("ir2", "ir3", "c1", "c2", "c3", "r_switch"))
    if min(values.values()) <= 0:
        raise BlockError(f"filter values out of range: {values}")
    return {"c1": values["c1"], "r2": 0.1 / values["ir2"], "c2": values["c2"],
            "r3": 0.1 / values["ir3"], "c3": values["c3"], "r_switch": values["r_switch"]}


# Oscillator control input

# AC sweep of the control input, across the loop's bandwidth and well above
INPUT_START = 10e3
INPUT_STOP = 100e6
INPUT_POINTS_PER_DECADE = 10
INPUT_RESIDUAL = 0.03

# Check of the tuning transfer, up to a few times the input pole
TUNING_REACH = 3.0
TUNING_RESIDUAL = 0.05

# Reference passives for sizing the realised network at this corner
PROBE_WIDTH = 0.5e-6
PROBE_LENGTHS = (10e-6, 40e-6)
PROBE_SIDES = (10e-6, 40e-6)


@dataclass(frozen=True)
class InputNetwork:
    """Admittance on vctrl: shunt and conductance on vctrl, and capacitance behind a series resistance.

    Y(s) = conductance + s shunt + s capacitance / (1 + s resistance capacitance)

    The conductance is the slope of the varactors' gate current, which
    grows with their gate-to-channel voltage.
    """

    resistance: float
    capacitance: float
    shunt: float
    conductance: float = 0.0

    def admittance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.conductance + s * self.shunt + s * self.capacitance / (1 + s * self.resistance * self.capacitance)


def fit_input_network(f, admittance):
    """Series R and C plus a shunt C and a conductance fitted to an admittance Y(f)."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.size != admittance.size or f.size < 4:
        raise ValueError(f"{f.size} frequencies and {admittance.size} admittances, at least 4 needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must increase and every value must be finite")
    omega = 2 * np.pi * f
    capacitance = admittance.imag / omega
    if np.any(capacitance <= 0) or np.any(admittance.real < 0):
        raise ValueError("the admittance is not capacitive with a positive loss")

    # Start from the low and high ends
    # Below the branch's corner the whole capacitance shows, above it only the
    # shunt, and the loss peaks at the corner frequency.
    total, shunt = capacitance[0], capacitance[-1]
    branch = max(total - shunt, 1e-3 * total)
    peak = int(np.argmax(admittance.real / omega))
    resistance = 1 / (omega[peak] * branch)

    # Start the conductance from the loss at the lowest frequency
    # The branch's own loss there is below a percent of it once the
    # conductance shows at all, and a floor far below any gate current keeps
    # the logarithm finite for a lossless input.
    conductance = max(admittance.real[0], 1e-6 * omega[0] * total)

    def residual(logs):
        miss = (InputNetwork(*np.exp(logs)).admittance(f) - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    start = np.log([resistance, branch, max(shunt, 1e-3 * total), conductance])
    solution = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    network = InputNetwork(*(float(value) for value in np.exp(solution.x)))
    error = np.max(np.abs(network.admittance(f) - admittance) / np.abs(admittance))
    if error > INPUT_RESIDUAL:
        raise ValueError(f"series R, C, shunt C and conductance miss the admittance by {100 * error:.1f} %")
    return network


def vco_input(corner, band, vctrl, regulation=None):
    """Control-input network of the oscillator at band and vctrl, from an AC run at this corner.

    The oscillator runs its operating point with its bias, coil and both
    receiving cells, as in the vco bench, and vctrl is driven directly.
    With regulation in volts the amplitude loop's control node is held
    there, else it takes its operating point.
    """
    folder = run_folder(corner, f"vco_input_b{band:02d}_v{round(vctrl * 1000):04d}")
    cells = "\n\n".join(vco_bench.CELLS.values())
    ties = "\n".join(f"xtie{bit} b{bit} vdd 0 sg13g2_{'tiehi' if (band >> bit) & 1 else 'tielo'}"
                     for bit in range(4))

    # Hold the amplitude loop where the oscillation settles
    # The still tank of the operating point leaves the loop's amplifier at
    # its highest output, so the tail would carry more current than in
    # operation.
    hold = ""
    if regulation is not None:
        hold = f"\n* Amplitude loop held at its settled level\nvhold {vco_bench.REGULATION} 0 dc {regulation:.6f}\n"
    text = deck_head(f"vco control input, band {band}, vctrl {vctrl:g}", corner) + f"""\
.include "{vco_bench.COIL}"

vdd vdd 0 {corner.vdd}
{ties}
xen en vdd 0 sg13g2_tiehi
xfast fast vdd 0 sg13g2_tielo
xlo lo vdd 0 sg13g2_tielo

{cells}

* Oscillator and coil
vctl vctrl 0 dc {vctrl} ac 1
xvco outp outn vctrl b0 b1 b2 b3 en fast ibias vdd 0 vco
xcoil outp outn 0 coil
{hold}
.control
set wr_singlescale
set wr_vecnames
op
ac dec {INPUT_POINTS_PER_DECADE} {INPUT_START:g} {INPUT_STOP:g}
let yin = -i(vctl)
let tune = (v(xvco.sp) + v(xvco.sn)) / 2
wrdata vco_input.txt yin tune
.endc
.end
"""
    data = waveform.simulate(folder, "vco_input", text, 1000, "vco_input.txt", ("yin", "tune"))
    try:
        network = fit_input_network(data["frequency"], data["yin"])
        check_tuning(network, data["frequency"], data["tune"])
    except ValueError as problem:
        raise BlockError(f"oscillator input at band {band}, vctrl {vctrl:g} V: {problem}") from None
    return network


def check_tuning(network, f, transfer, reach=TUNING_REACH, tolerance=TUNING_RESIDUAL):
    """Hold the varactor node's measured transfer from vctrl to the network's 1 / (1 + s R C).

    The loop model tunes the oscillator through that transfer, so it is
    compared up to reach times the input pole, where it has fallen well
    below the loop's crossover.
    """
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.size != transfer.size or f.size < 2 or not np.all(np.isfinite(transfer)):
        raise ValueError(f"{f.size} frequencies and {transfer.size} finite tuning transfers needed")
    pole = 1 / (2 * np.pi * network.resistance * network.capacitance)
    used = f <= reach * pole
    if used.sum() < 2:
        raise ValueError(f"the AC run has no points below {reach:g} times the input pole at {pole / 1e6:.3g} MHz")
    model = 1 / (1 + 2j * np.pi * f[used] * network.resistance * network.capacitance)
    miss = np.max(np.abs(model - transfer[used]) / np.abs(transfer[used]))
    if miss > tolerance:
        raise ValueError(f"the varactor node's transfer misses 1 / (1 + s R C) by {100 * miss:.1f} %")
    return float(miss)


@dataclass(frozen=True)
class RealisedInput:
    """An InputNetwork drawn as one rppd, one square cap_cmim and a wire load."""

    length: float
    side: float
    shunt: float

    def netlist(self, node, name="vin"):
        return (f"x{name}_r {node} {name}_c 0 rppd w={PROBE_WIDTH:.3e} l={self.length:.4e} m=1 b=0\n"
                f"x{name}_c {name}_c 0 cap_cmim w={self.side:.4e} l={self.side:.4e} m=1\n"
                f"x{name}_shunt {node} 0 cparasitic c={self.shunt:.4e}")


def rppd_length(lengths, resistances, target):
    """Length of an rppd of the probes' width that gives target ohms, from two probe lengths."""
    (l1, l2), (r1, r2) = lengths, resistances
    slope = (r2 - r1) / (l2 - l1)
    if not slope > 0:
        raise ValueError(f"probe resistances {r1:.4g} and {r2:.4g} ohm do not rise with length")
    length = l1 + (target - r1) / slope
    if not length > 0:
        raise ValueError(f"{target:.4g} ohm is below the shortest rppd")
    return float(length)


def cmim_side(sides, capacitances, target):
    """Side of a square cap_cmim of target farads, from area and perimeter terms of two probes."""
    (s1, s2), (c1, c2) = sides, capacitances
    area, perimeter = np.linalg.solve([[s1 ** 2, 4 * s1], [s2 ** 2, 4 * s2]], [c1, c2])
    if not (area > 0 and perimeter >= 0 and target > 0):
        raise ValueError(f"probe capacitances {c1:.4g} and {c2:.4g} F give no square for {target:.4g} F")
    return float((-4 * perimeter + np.sqrt(16 * perimeter ** 2 + 4 * area * target)) / (2 * area))


def realise_input(corner, network, vctrl):
    """Size an rppd and a cap_cmim at this corner so that they give the network's R and C."""
    folder = run_folder(corner, "vco_input_probe")
    frequency = 1e6
    bias = round(vctrl, 4)
    probes = "\n".join(
        [f"vrp{index} rp{index} 0 {bias}\n"
         f"xrp{index} rp{index} rq{index} 0 rppd w={PROBE_WIDTH:.3e} l={length:.3e} m=1 b=0\n"
         f"vrq{index} rq{index} 0 {bias - 0.05:.4f}" for index, length in enumerate(PROBE_LENGTHS)]
        + [f"vcp{index} cp{index} 0 dc {bias} ac 1\n"
           f"xcp{index} cp{index} 0 cap_cmim w={side:.3e} l={side:.3e} m=1"
           for index, side in enumerate(PROBE_SIDES)])
    text = deck_head("rppd and cap_cmim probes", corner) + f"""
{probes}

.control
op
let r0 = 0.05 / i(vrq0)
let r1 = 0.05 / i(vrq1)
print r0
print r1
ac lin 1 {frequency:g} {frequency:g}
let c0 = -imag(i(vcp0)) / (2 * pi * {frequency:g})
let c1 = -imag(i(vcp1)) / (2 * pi * {frequency:g})
print c0
print c1
.endc
.end
"""
    deck = folder / "probe.cir"
    deck.write_text(text)
    values = read_log_values(waveform.run_ngspice(deck, folder, 1000), ("r0", "r1", "c0", "c1"))
    try:
        return RealisedInput(
            length=rppd_length(PROBE_LENGTHS, (values["r0"], values["r1"]), network.resistance),
            side=cmim_side(PROBE_SIDES, (values["c0"], values["c1"]), network.capacitance),
            shunt=network.shunt)
    except ValueError as problem:
        raise BlockError(f"oscillator input realisation: {problem}") from None
