"""Oscillator bench."""

import concurrent.futures
import csv
import functools
import os
import re
import shutil
import sys
import threading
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
ANCHORS = ((0, V_LOW), (0, V_HIGH), (BANDS - 1, V_LOW), (BANDS - 1, V_HIGH))
WINDOW = (3.12e9, 3.28e9)

# Levels of the bias's ladder on its bandgap reference Vr
LADDER = {"vlo": 0.40, "vmid": 0.575, "vhi": 0.75}
F_KVCO = 3.2e9

STEP = 6e-12
SETTLE = 3e-9
MAX_POINTS = 40000
MIN_CYCLES = 6
MIN_SWING = 0.05
WORKERS = 2

# Settled start
# Each point starts from the state that the anchor run shows, so the coupling
# networks (10 kOhm into a few pF, about 30 ns) need not settle in every run.
LEAD = 1.5e-9
WINDOW_LENGTH = 2.35e-9
DRIFT_LIMIT_PPM = 100
WINDOW_CYCLES = 5
ANCHOR_STOP = 12e-9
ANCHOR_FIT = 3e-9

# Long anchors
# A point that fails its drift check is run again from anchors of 150 ns,
# whose coupled nodes are taken from their means. At slow-cold the varactor
# gate replica is off, so the coupling nodes relax for about 100 ns and
# their means stay far from the operating point.
LONG_ANCHOR_STOP = 150e-9
GROWN = 0.95

# Cold start
START_STEP = 2e-9
START_STOP = 4e-6
ENABLE_AT = 10e-9
BYPASS = 1e-6
TAIL_TOLERANCE = 0.005
TAIL_OFFSET = 0.02
TAIL_HOLD = 1e-6

DATA = "tank.txt"
START_DATA = "start.txt"


class BenchError(RuntimeError):
    pass


class Unsettled(ValueError):
    pass


@dataclass(frozen=True)
class Oscillation:
    frequency: float
    swing: float
    drift_ppm: float = 0.0


@dataclass(frozen=True)
class StartState:
    """Settled tank and coupling-node levels at one band and vctrl, from its anchor run."""
    band: int
    vctrl: float
    common: float
    swing: float
    levels: dict
    deviations: dict
    plates: dict
    states: dict
    growth: float
    length: float = ANCHOR_STOP


def kvco_points():
    return np.round(np.linspace(V_LOW, V_HIGH, KVCO_POINTS), 4)


def window_limits():
    """The vctrl window of the vwin comparators, from the bias's ladder on Vr."""
    return LADDER["vlo"], LADDER["vhi"]


def stdcell_library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise FileNotFoundError(f"standard-cell netlist {path} does not exist")
    return path


# Measurement

def window_frequency(t, vdiff, start, stop, cycles=MIN_CYCLES):
    """Frequency from the rising zero crossings of vdiff between start and stop, over at least cycles periods."""
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < cycles + 1:
        raise ValueError(f"only {edges.size} rising zero crossings between {start:.4g} and {stop:.4g} s, "
                         f"at least {cycles + 1} needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _tank(t, vdiff):
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if t.size != vdiff.size or t.size < 2:
        raise ValueError(f"waveform has {t.size} times and {vdiff.size} values")
    return t, vdiff


def _swing(t, vdiff, start, stop):
    inside = (t >= start) & (t <= stop)
    swing = 0.5 * float(np.ptp(vdiff[inside])) if inside.any() else 0.0
    if swing < MIN_SWING:
        raise ValueError(f"no oscillation: differential swing {swing:.3g} V after {start:.3g} s")
    return swing


def oscillation(t, vdiff, start):
    """Frequency from rising zero crossings of outp - outn after start, and half its peak-to-peak."""
    t, vdiff = _tank(t, vdiff)
    if not t[-1] > start:
        raise ValueError(f"waveform ends at {t[-1]:.4g} s, before the measurement starts at {start:.4g} s")
    swing = _swing(t, vdiff, start, t[-1])
    return Oscillation(window_frequency(t, vdiff, start, t[-1]), swing)


def settled_oscillation(t, vdiff, start, length=WINDOW_LENGTH, limit_ppm=DRIFT_LIMIT_PPM):
    """Frequency and swing of the later of two adjacent windows.

    A point whose windows differ by more than limit_ppm has not settled and fails.
    """
    t, vdiff = _tank(t, vdiff)
    middle = start + length
    stop = middle + length
    if t[0] > start or t[-1] < stop - STEP:
        raise ValueError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the windows {start:.4g} to {stop:.4g} s")
    first = window_frequency(t, vdiff, start, middle, WINDOW_CYCLES)
    second = window_frequency(t, vdiff, middle, stop, WINDOW_CYCLES)
    drift = 1e6 * (second - first) / first
    if abs(drift) > limit_ppm:
        raise Unsettled(f"frequency moves by {drift:+.0f} ppm between two windows of {length * 1e9:g} ns, "
                        f"more than {limit_ppm:g} ppm, so the point has not settled")
    return Oscillation(second, _swing(t, vdiff, middle, stop), drift)


def read_tank(path, start=SETTLE):
    columns = waveform.read_wrdata(path, required=("v(outp)", "v(outn)"))
    return oscillation(columns["time"], columns["v(outp)"] - columns["v(outn)"], start)


def read_settled_tank(path, start=LEAD):
    columns = waveform.read_wrdata(path, required=("v(outp)", "v(outn)"))
    return settled_oscillation(columns["time"], columns["v(outp)"] - columns["v(outn)"], start)


def growth_time(t, vdiff, swing, fraction=GROWN):
    """Time of the zero crossing after which every half-cycle peak reaches fraction of swing."""
    t, vdiff = _tank(t, vdiff)
    rising = measure.crossings(t, vdiff, 0.0, "rise")
    falling = measure.crossings(t, vdiff, 0.0, "fall")
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 3:
        raise ValueError(f"{edges.size} zero crossings, too few to follow the growth")
    peaks = np.array([np.max(np.abs(vdiff[(t >= a) & (t <= b)]), initial=0.0)
                      for a, b in zip(edges[:-1], edges[1:])])
    short = np.flatnonzero(peaks < fraction * swing)
    if short.size == 0:
        return float(edges[0])
    if short[-1] == peaks.size - 1:
        raise ValueError(f"the last half-cycle peaks at {peaks[-1]:.3g} V, "
                         f"under {fraction:g} of the {swing:.3g} V swing")
    return float(edges[short[-1] + 1])


def settle_time(t, v, final, tolerance):
    """First time after which v stays within tolerance (a fraction) of final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise ValueError(f"waveform has {t.size} times and {v.size} values")
    if not final > 0:
        raise ValueError(f"final level {final!r} V must be positive")
    outside = np.flatnonzero(np.abs(v - final) > tolerance * final)
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        raise ValueError(f"still {v[-1] - final:+.3g} V from its final {final:.4g} V at {t[-1]:.4g} s")
    return float(t[outside[-1] + 1])


# Deck

STAND_INS = {
    "bias": """* Stand-in bias: a diode-connected tail unit on an rppd
xbias ibias ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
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


TANK_NODES = ("outp", "outn")
VCTRL_NODES = ("vctrl", "xvco.sp", "xvco.sn")
BIAS_NODES = ("xvco.gp", "xvco.gn", "xvco.vg", "xvco.vr", "xvco.gn1", "xvco.gn2", "xvco.vbn", "xvco.tg",
              "xvco.dp", "xvco.dn", "xvco.vb", "xvco.vreg")
FAST_NODES = ("xvco.tail", "xvco.pkh", "xvco.pkm", "xvco.pkl", "xvco.scm")
RECEIVER_NODES = {"div2_cml": ("xdiv.ckp", "xdiv.ckn"), "mmd_cml23": ("xmmd.ckp", "xmmd.ckn")}
STATE_NODES = {"div2_cml": ("ip", "in", "qp", "qn")}
PLATE_SIDES = ("p", "n")
COIL_NODE = "xcoil.mid"
COIL_CURRENT = "i(l.xcoil.l1)"
KICK_AT = 100e-12

# Amplitude regulation
# The loop's integrator settles over microseconds, far beyond one run, so an
# anchor holds vreg with an .ic and searches for the level at which the peak
# detector balances its reference. The amplifier rests at its highest output
# when the tank is still, so the loop can never drive vreg above that level.
# The amplifier integrates on the hold node, and a mirror copies it onto vd,
# which drives vreg through the regulation filter. Both are started at the
# level of vreg; the mirror's offset, under 3 mV, moves vreg by well under
# 0.1 mV over a 12 ns anchor.
REGULATION = "xvco.vreg"
HOLD = "xvco.vhold"
BUFFER = "xvco.vd"
MEMORY = (HOLD, BUFFER)
DETECTOR = ("xvco.pkl", "xvco.scm")
REGULATION_TOLERANCE = 0.5e-3
REGULATION_STEP = 0.18
# Detector error in V per V of vreg, for the search's second level
# The searches of the CI run of 0c0e2e8 gave 0.8 to 1.15 near the balance
# at tt and fast and 0.56 at slow, flattening to 0.26 near rest. A step
# at 1 V/V from the first level lands within a few mV of the balance at tt
# and fast; the old second level, 0.18 V lower or at rest, bracketed it
# from far away and took one to four more runs.
REGULATION_SLOPE = 1.0
REGULATION_RUNS = 8
NUDGE = 5e-3
REST_DATA = "rest.txt"


def plate(side, bit):
    return f"xvco.a{side}{bit}"


def coupled_nodes(stand_ins=()):
    """Nodes held by a resistor behind a coupling capacitor, whose mean is their operating point."""
    nodes = list(BIAS_NODES)
    for cell, names in RECEIVER_NODES.items():
        if cell not in stand_ins:
            nodes += names
    return nodes


def state_nodes(stand_ins=()):
    """Latch outputs of the receivers, which start from a balanced operating point unless set."""
    return [node for cell, names in STATE_NODES.items() if cell not in stand_ins for node in names]


def anchor_nodes(stand_ins=()):
    return [*TANK_NODES, COIL_NODE, *FAST_NODES, *VCTRL_NODES, *coupled_nodes(stand_ins), *MEMORY,
            *state_nodes(stand_ins), *(plate(side, bit) for bit in range(4) for side in PLATE_SIDES)]


def _bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def _preamble(header, netlist, band):
    # Tie each band bit with a kit cell
    ties = "\n".join(f"xtie{bit} b{bit} vdd 0 sg13g2_{'tiehi' if level else 'tielo'}"
                     for bit, level in enumerate(_bits(band)))
    return f""".include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{stdcell_library()}"
.include "{COIL}"
.option method=trap
* The default reltol moved a fast-corner frequency by 550 ppm against
* 1e-4 and let the step collapse where the varactor channels swing below
* ground.
.option reltol=1e-4

vdd vdd 0 {{vdd}}
{ties}"""


def _control_input(vctrl):
    return f"""* Control voltage through the filter's last pole
vctl vset 0 {vctrl}
xr3 vset vctrl 0 rppd w=0.5e-6 l=15e-6 m=1 b=0
xc3 vctrl 0 cap_cmim w=30e-6 l=30e-6 m=1"""


def _circuit(header, netlist, band, vctrl, stand_ins, enable=None):
    """The bench's oscillator and its neighbours; enable, when given, defines the oscillator's own en_osc."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    unknown = set(stand_ins) - set(STAND_INS)
    if unknown:
        raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}")

    supply = "\n\n".join(STAND_INS[cell] if cell in stand_ins else CELLS[cell] for cell in CELLS)
    osc = "en" if enable is None else "en_osc"
    return f"""{_preamble(header, netlist, band)}
xen en vdd 0 sg13g2_tiehi
{enable or ""}
xfast fast vdd 0 sg13g2_tielo
xlo lo vdd 0 sg13g2_tielo

{_control_input(vctrl)}

{supply}

* Oscillator and coil
xvco outp outn vctrl b0 b1 b2 b3 {osc} fast ibias vdd 0 vco
xcoil outp outn 0 coil
"""


def initial_conditions(anchors, band, vctrl, stand_ins=()):
    """Node voltages of the settled oscillation at band and vctrl, just after a rising zero crossing.

    Levels and deviations are interpolated over the band code and vctrl
    between the anchors at the corners of that plane, and each bank plate is
    taken from the anchors whose bit has the same state. The receivers'
    latches take the state of the nearest anchor, because a mean of two
    states would leave them balanced.
    """
    grid = {(anchor.band, anchor.vctrl): anchor for anchor in anchors}
    bands = sorted({key[0] for key in grid})
    levels_v = sorted({key[1] for key in grid})
    if len(bands) != 2 or len(levels_v) != 2 or len(grid) != 4:
        raise ValueError(f"anchors must sit at two bands and two vctrl levels, not at {sorted(grid)}")
    band_weight = (band - bands[0]) / (bands[1] - bands[0])
    vctrl_weight = (vctrl - levels_v[0]) / (levels_v[1] - levels_v[0])
    weights = {(bands[0], levels_v[0]): (1 - band_weight) * (1 - vctrl_weight),
               (bands[0], levels_v[1]): (1 - band_weight) * vctrl_weight,
               (bands[1], levels_v[0]): band_weight * (1 - vctrl_weight),
               (bands[1], levels_v[1]): band_weight * vctrl_weight}

    def mix(value):
        return sum(weight * value(grid[key]) for key, weight in weights.items())

    levels = {node: mix(lambda anchor: anchor.common + anchor.deviations[node]) for node in TANK_NODES}
    for node in (*FAST_NODES, *coupled_nodes(stand_ins), *MEMORY):
        levels[node] = mix(lambda anchor: anchor.levels[node] + anchor.deviations[node])
    for node in VCTRL_NODES:
        levels[node] = vctrl + mix(lambda anchor: anchor.deviations[node])
    nearest = grid[max(weights, key=weights.get)]
    for node in state_nodes(stand_ins):
        levels[node] = nearest.states[node]
    for bit, state in enumerate(_bits(band)):
        source = next((key for key in bands if _bits(key)[bit] == state), None)
        if source is None:
            raise ValueError(f"no anchor has bit {bit} at {state}")
        for side in PLATE_SIDES:
            level = sum((1 - vctrl_weight if key == levels_v[0] else vctrl_weight) * sum(grid[source, key].plates[side, bit])
                        for key in levels_v)
            levels[plate(side, bit)] = level
    return levels


def deck_text(header, netlist, band, vctrl, stand_ins=(), start=None, regulation="settled", stop=ANCHOR_STOP):
    """A transient of bias, vco, coil and the two receiving cells at one band and vctrl.

    Without start the tank is kicked from its operating point and every node
    that the start state needs is written, which is the anchor run. With start
    the run begins at a zero crossing of the settled oscillation.

    Each cell named in stand_ins is replaced: the bias by a diode-connected
    unit device on an rppd, a receiver by 10 fF on each tank node. Only hand
    runs use them, before those cells exist.

    A kicked run holds the regulation loop at regulation: a level in volts,
    None for the operating point, or "settled" for the level that this
    header's anchors found, if they have run. stop is the kicked run's length.
    """
    circuit = _circuit(header, netlist, band, vctrl, stand_ins)
    if start is None:
        begin = 0.0
        excite = f"* Start-up kick\nikick 0 outp pulse(0 300u {KICK_AT:g} 20p 20p 60p 1)"
        if regulation == "settled":
            regulation = settled_regulation(header, netlist, band, vctrl)
        if regulation is not None:
            held = " ".join(f"v({node})={value:.6f}"
                            for node, value in memory_conditions(regulation).items())
            excite = f"* Regulation held at its settled level\n.ic {held}\n{excite}"
        saved = " ".join([*(f"v({node})" for node in anchor_nodes(stand_ins)), COIL_CURRENT])
    else:
        stop = LEAD + 2 * WINDOW_LENGTH
        begin = LEAD - 0.2e-9
        levels = initial_conditions(start, band, vctrl, stand_ins)
        excite = "* Settled start\n.ic " + "\n+ ".join(f"v({node})={value:.6f}" for node, value in levels.items())
        saved = "v(outp) v(outn)"
    return f"""vco bench band {band} vctrl {vctrl:g}
{circuit}
{excite}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} {begin:g} {STEP:g}
wrdata {DATA} {saved}
.endc
.end
"""


def start_state(columns, band, vctrl, stand_ins=()):
    """Settled start state from the anchor run's waveforms.

    Each node's deviation from its mean at the last rising zero crossing of
    the tank is taken from the anchor. In a short anchor the mean of a node
    held by a resistor is taken as its operating point, because no DC current
    flows in it once settled. A long anchor has run past the relaxation of
    those nodes, so they and the control input's nodes take their own means.
    """
    t = np.asarray(columns["time"], dtype=float)
    if t[0] != 0:
        raise ValueError(f"anchor waveform starts at {t[0]:.4g} s, not at the operating point")
    outp = np.asarray(columns["v(outp)"], dtype=float)
    outn = np.asarray(columns["v(outn)"], dtype=float)
    vdiff = outp - outn
    tank = oscillation(t, vdiff, t[-1] - ANCHOR_FIT)

    # Find whole cycles in the fit window
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[edges >= t[-1] - ANCHOR_FIT]
    cycles = (t >= edges[0]) & (t < edges[-1])

    def at(time, values):
        return float(np.interp(time, t, np.asarray(values, dtype=float)))

    # Take the coil's current and series resistance at a rising zero crossing
    current = at(edges[-2], columns[COIL_CURRENT])
    if abs(current) < 1e-6:
        raise ValueError(f"coil current {current:.3g} A at the tank's zero crossing")
    resistance = (at(edges[-2], columns[f"v({COIL_NODE})"]) - at(edges[-2], outn)) / current
    if not resistance > 0:
        raise ValueError(f"coil resistance {resistance:.3g} ohm is not positive")

    # Move to where the tank has risen to that current times that resistance
    # There the operating point already carries the coil current, so the run
    # starts without a step. Every value is interpolated to that instant,
    # because half a time step of phase moves a coupled node by tens of mV.
    later = measure.crossings(t, vdiff, current * resistance, "rise")
    start = float(later[later >= edges[-2]][0])

    def deviation(name):
        values = np.asarray(columns[f"v({name})"], dtype=float)
        return at(start, values) - float(np.mean(values[cycles]))

    levels = {node: float(np.mean(np.asarray(columns[f"v({node})"])[cycles])) for node in FAST_NODES}
    length = float(t[-1])
    settled = length >= LONG_ANCHOR_STOP - STEP
    levels |= {node: float(np.mean(np.asarray(columns[f"v({node})"])[cycles]) if settled else columns[f"v({node})"][0])
               for node in coupled_nodes(stand_ins)}
    levels |= {node: float(columns[f"v({node})"][0]) for node in MEMORY}
    deviations = {node: deviation(node) for node in (*TANK_NODES, *FAST_NODES, *VCTRL_NODES,
                                                     *coupled_nodes(stand_ins), *MEMORY)}

    # Carry the control input's offset from vctrl in a long anchor
    if settled:
        for node in VCTRL_NODES:
            deviations[node] += float(np.mean(np.asarray(columns[f"v({node})"])[cycles])) - vctrl
    plates = {(side, bit): (float(columns[f"v({plate(side, bit)})"][0]), deviation(plate(side, bit)))
              for side in PLATE_SIDES for bit in range(4)}
    states = {node: at(start, columns[f"v({node})"]) for node in state_nodes(stand_ins)}
    growth = growth_time(t, vdiff, tank.swing)
    if growth > t[-1] - ANCHOR_FIT:
        raise ValueError(f"the tank grows until {growth * 1e9:.2f} ns, into the last {ANCHOR_FIT * 1e9:g} ns "
                         "that the start state is taken from")
    return StartState(band=band, vctrl=vctrl, common=float(np.mean((outp[cycles] + outn[cycles]) / 2)), swing=tank.swing,
                      levels=levels, deviations=deviations, plates=plates, states=states,
                      growth=growth - KICK_AT, length=length)


def _simulate(deck, folder, outputs=(DATA,), max_points=MAX_POINTS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "vco.cir"
    path.write_text(deck)
    waveform.run_ngspice(path, folder, max_points, outputs=outputs)


_ANCHORS = {}
_ANCHOR_LOCK = threading.Lock()
_SLOW_SETTLING = set()


def detector_error(columns):
    """Mean of the peak detector's output less its reference over the whole cycles of the fit window, in V."""
    t = np.asarray(columns["time"], dtype=float)
    vdiff = np.asarray(columns["v(outp)"], dtype=float) - np.asarray(columns["v(outn)"], dtype=float)
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[edges >= t[-1] - ANCHOR_FIT]
    if edges.size < 2:
        raise ValueError(f"only {edges.size} rising zero crossings in the last {ANCHOR_FIT * 1e9:g} ns")
    cycles = (t >= edges[0]) & (t < edges[-1])
    output, reference = (np.asarray(columns[f"v({node})"], dtype=float) for node in DETECTOR)
    return float(np.mean(output[cycles] - reference[cycles]))


def next_level(tried, rest):
    """Next vreg to try from the (level, error) pairs so far: a secant step, kept inside any bracket and at or below rest.

    The error flattens where the tank's swing meets the supply, so a plain
    secant from two points there overshoots, and an unbracketed step goes at
    most twice the last one. Once the pairs bracket zero,
    the step is taken between the closest pair of opposite signs, and
    halfway when the secant lands outside it.
    """
    (low, low_error), (high, high_error) = tried[-2:]
    if high_error == low_error:
        raise ValueError(f"the detector error stays at {high_error * 1e3:.2f} mV from vreg {low:.4f} to {high:.4f} V")
    level = high - high_error * (high - low) / (high_error - low_error)
    level = min(max(level, high - 2 * abs(high - low)), high + 2 * abs(high - low))
    above = [pair for pair in tried if pair[1] > 0]
    below = [pair for pair in tried if pair[1] < 0]
    if above and below:
        top = min(above, key=lambda pair: pair[1])
        bottom = max(below, key=lambda pair: pair[1])
        level = top[0] - top[1] * (top[0] - bottom[0]) / (top[1] - bottom[1])
        inside = sorted((top[0], bottom[0]))
        if not inside[0] < level < inside[1] or level in (high, low):
            level = 0.5 * (top[0] + bottom[0])
    return min(rest, max(0.0, level))


def second_level(level, error, rest):
    """vreg of the search's second run: a step at REGULATION_SLOPE, at most REGULATION_STEP down and at most to rest."""
    return min(rest, max(level - REGULATION_STEP, level - error / REGULATION_SLOPE))


def read_rest(text):
    """vreg from the operating point's printout."""
    match = re.search(r"^v\(xvco\.vreg\)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if match is None:
        raise ValueError(f"no v(xvco.vreg) in the operating point's printout: {text[:80]!r}")
    return float(match.group(1))


def rest_level(header, netlist, band, vctrl, folder, stand_ins=()):
    """vreg at the operating point, where the still tank leaves the amplifier at its highest output."""
    deck = deck_text(header, netlist, band, vctrl, stand_ins, regulation=None)
    deck = deck[:deck.index(".control")] + (".control\nset num_threads=1\nop\n"
                                            f"print v({REGULATION}) > {REST_DATA}\n") + deck[deck.index(".endc"):]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rest.cir"
    path.write_text(deck)
    waveform.run_ngspice(path, folder, MAX_POINTS, outputs=(REST_DATA,))
    return read_rest((folder / REST_DATA).read_text())


def regulated_run(header, netlist, band, vctrl, run, stand_ins=(), stop=ANCHOR_STOP):
    """Columns of the kicked run with vreg where the detector balances, or at rest if the swing stays below target.

    The search runs short kicks. A longer stop reruns the balanced level for that long.
    """
    def attempt(level, index):
        folder = run / f"level{index}"
        try:
            _simulate(deck_text(header, netlist, band, vctrl, stand_ins, regulation=level), folder)
        except waveform.SimulationError as problem:
            # Step past a level where the integrator stalls
            # At the largest swings the varactor channels fall below ground
            # and a kicked run can stop with "Timestep too small"; 5 mV of
            # vreg lower changes the swing by well under 1 %.
            if "Timestep too small" not in str(problem):
                raise
            level -= NUDGE
            print(f"anchor band {band} vctrl {vctrl:g} V: vreg {level + NUDGE:.4f} V stopped the run, "
                  f"trying {level:.4f} V", flush=True)
            _simulate(deck_text(header, netlist, band, vctrl, stand_ins, regulation=level), folder)
        columns = waveform.read_wrdata(folder / DATA)
        return level, columns, detector_error(columns), folder

    # Search below the resting level, where the amplifier drives the tail hardest
    rest = rest_level(header, netlist, band, vctrl, run / "rest", stand_ins)
    tried = []
    level = rest - REGULATION_STEP
    for index in range(1, REGULATION_RUNS + 1):
        level, columns, error, settled = attempt(level, index)
        tried.append((level, error))
        if abs(error) <= REGULATION_TOLERANCE or (level >= rest and error < 0):
            break
        if len(tried) == 1:
            level = second_level(level, error, rest)
        else:
            level = next_level(tried, rest)
    else:
        raise ValueError(f"no vreg level within {REGULATION_RUNS} runs balances the detector "
                         f"(last {tried[-1][0]:.4f} V, {tried[-1][1] * 1e3:.2f} mV)")
    print(f"anchor band {band} vctrl {vctrl:g} V: vreg {tried[-1][0]:.4f} V (rest {rest:.4f} V), "
          f"detector error {error * 1e3:+.2f} mV after {len(tried)} runs", flush=True)

    # Run the balanced level for the whole length
    if stop > ANCHOR_STOP:
        settled = run / "long"
        _simulate(deck_text(header, netlist, band, vctrl, stand_ins, regulation=tried[-1][0], stop=stop), settled,
                  max_points=round(MAX_POINTS * stop / ANCHOR_STOP))
        columns = waveform.read_wrdata(settled / DATA)
        print(f"anchor band {band} vctrl {vctrl:g} V: ran vreg {tried[-1][0]:.4f} V for {stop * 1e9:g} ns",
              flush=True)

    # Leave the balanced run's waveform where the anchor's readers look for it
    shutil.copyfile(settled / DATA, run / DATA)
    return columns


def memory_conditions(level, hold=None):
    """Initial levels of the amplitude loop's memory that put vreg at level.

    The hold node, where the cell has one, starts at hold, or at level when
    that is not known.
    """
    levels = {REGULATION: level}
    if MEMORY:
        levels |= {BUFFER: level, HOLD: level if hold is None else hold}
    return levels


def regulation_level(anchors, band, vctrl, stand_ins=()):
    """vreg at band and vctrl as the settled start from these anchors holds it."""
    return initial_conditions(anchors, band, vctrl, stand_ins)[REGULATION]


def settled_regulation(header, netlist, band, vctrl):
    """vreg at band and vctrl, interpolated over the anchors already run on this header and netlist, or None."""
    for (anchor_header, anchor_netlist, _, stand_ins, _), states in _ANCHORS.items():
        if (anchor_header, anchor_netlist) == (str(Path(header).resolve()), str(Path(netlist).resolve())):
            return regulation_level(states, band, vctrl, stand_ins)
    return None


def anchor_state(header, netlist, folder, stand_ins, stop, point):
    """Start state of one anchor point (band, vctrl) from its regulated kicked run in folder."""
    band, vctrl = point
    run = Path(folder) / f"band{band:02d}_v{round(vctrl * 1000):04d}"
    try:
        columns = regulated_run(header, netlist, band, vctrl, run, stand_ins, stop)
        return start_state(columns, band, vctrl, stand_ins)
    except ValueError as problem:
        raise BenchError(f"anchor run, band {band} at vctrl {vctrl:g} V: {problem}") from None


def report_anchors(states):
    for state in states:
        print(f"anchor band {state.band} vctrl {state.vctrl:g} V: common mode {state.common:.4f} V, "
              f"swing {state.swing:.3f} V, grown {state.growth * 1e9:.2f} ns after the kick", flush=True)


def _anchor(header, netlist, folder, stand_ins, stop, workers):
    one = functools.partial(anchor_state, header, netlist, folder, stand_ins, stop)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        states = tuple(pool.map(one, ANCHORS))
    report_anchors(states)
    return states


def slow_settling(header, netlist, stand_ins=()):
    """Whether a point of this header and netlist has failed to settle from short anchors."""
    return (str(Path(header).resolve()), str(Path(netlist).resolve()), tuple(sorted(stand_ins))) in _SLOW_SETTLING


def anchor(header, netlist, workdir, stand_ins=(), workers=WORKERS, stop=ANCHOR_STOP):
    """Start states of this corner, from one kicked run at each anchor (run once a folder and length).

    Once a point of this header and netlist has failed to settle, every call gets long anchors.
    """
    if slow_settling(header, netlist, stand_ins):
        stop = max(stop, LONG_ANCHOR_STOP)
    name = "anchor" if stop <= ANCHOR_STOP else "anchor_long"
    key = (str(Path(header).resolve()), str(Path(netlist).resolve()),
           str((Path(workdir) / name).resolve()), tuple(sorted(stand_ins)), stop)
    with _ANCHOR_LOCK:
        if key not in _ANCHORS:
            _ANCHORS[key] = _anchor(*key, workers)
    return _ANCHORS[key]


def run_point(header, netlist, band, vctrl, workdir, stand_ins=(), start=None):
    """One transient at band and vctrl from the settled start, in its own folder under workdir.

    A point that has not settled from short anchors is run once more from long ones.
    """
    if start is None:
        start = anchor(header, netlist, workdir, stand_ins)
    long = min(state.length for state in start) >= LONG_ANCHOR_STOP - STEP
    folder = Path(workdir) / f"band{band:02d}_v{round(vctrl * 1000):04d}{'_long' if long else ''}"
    _simulate(deck_text(header, netlist, band, vctrl, stand_ins, start), folder)
    try:
        return read_settled_tank(folder / DATA)
    except Unsettled as problem:
        if long:
            raise BenchError(f"band {band} at vctrl {vctrl:g} V from anchors of {LONG_ANCHOR_STOP * 1e9:g} ns: "
                             f"{problem}") from None
        print(f"band {band} at vctrl {vctrl:g} V: {problem}; running it, and every later point, from anchors of "
              f"{LONG_ANCHOR_STOP * 1e9:g} ns", flush=True)
        with _ANCHOR_LOCK:
            _SLOW_SETTLING.add((str(Path(header).resolve()), str(Path(netlist).resolve()), tuple(sorted(stand_ins))))
        longer = anchor(header, netlist, workdir, stand_ins, stop=LONG_ANCHOR_STOP)
        return run_point(header, netlist, band, vctrl, workdir, stand_ins, longer)
    except ValueError as problem:
        raise BenchError(f"band {band} at vctrl {vctrl:g} V: {problem}") from None


def start_deck(header, netlist, vdd, band=8, vctrl=0.575):
    """Bias enable with the tail filter bypass, as the logic drives them at a cold start.

    The pairs are held off, because en acts on them alone and an oscillating
    tank would need a 6 ps step over the whole run.
    """
    rise = 100e-12
    bypass_end = ENABLE_AT + BYPASS
    return f"""vco bench cold start
{_preamble(header, netlist, band)}
xen_osc en_osc vdd 0 sg13g2_tielo
xlo lo vdd 0 sg13g2_tielo

* Bias enable and bypass from the logic's cells
venable enable_in 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + rise:g} {vdd:g})
vfast fast_in 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + rise:g} {vdd:g} {bypass_end:g} {vdd:g} {bypass_end + rise:g} 0)
xbuf_en en enable_in vdd 0 sg13g2_buf_2
xbuf_fast fast fast_in vdd 0 sg13g2_buf_2

{_control_input(vctrl)}

{CELLS["bias"]}

xvco outp outn vctrl b0 b1 b2 b3 en_osc fast ibias vdd 0 vco
xcoil outp outn 0 coil

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {START_STEP:g} {START_STOP:g} 0 {START_STEP:g}
wrdata {START_DATA} v(xvco.tg) v(ibias) v(fast)
.endc
.end
"""


def tail_ready(columns):
    """Time from the bias enable until the tail gate stays within TAIL_TOLERANCE of its own final level.

    The tail devices' gate leakage leaves the gate a few tenths of a percent
    below ibias at fast-hot through the filter's resistor, so the gate is
    held to the level it ends at in the same run. A gate that ends more than
    TAIL_OFFSET from ibias does not follow the bias at all, and one that
    settles within the last TAIL_HOLD has no final level to be held to.
    """
    t = np.asarray(columns["time"], dtype=float)
    gate = np.asarray(columns["v(xvco.tg)"], dtype=float)
    bias = float(columns["v(ibias)"][-1])
    final = float(gate[-1])
    if not np.all(np.isfinite(gate)) or not np.isfinite(bias):
        raise ValueError("waveform holds values that are not numbers")
    if not bias > 0 or abs(final - bias) > TAIL_OFFSET * bias:
        raise ValueError(f"ends at {final:.4g} V against ibias {bias:.4g} V, more than {100 * TAIL_OFFSET:g} % apart")
    ready = settle_time(t, gate, final, TAIL_TOLERANCE)
    if ready > t[-1] - TAIL_HOLD:
        raise ValueError(f"still moving at {ready:.4g} s, within {TAIL_HOLD:g} s of the run's end")
    return ready - ENABLE_AT


def cold_start(header, netlist, vdd, workdir, anchors):
    """Enable to full swing in seconds: the tail gate's settling plus the tank's growth."""
    folder = Path(workdir) / "start"
    _simulate(start_deck(header, netlist, vdd), folder, outputs=(START_DATA,))
    try:
        columns = waveform.read_wrdata(folder / START_DATA, required=("v(xvco.tg)", "v(ibias)"))
        ready = tail_ready(columns)
        offset = float(columns["v(xvco.tg)"][-1] - columns["v(ibias)"][-1])
    except ValueError as problem:
        raise BenchError(f"cold start: tail gate {problem}") from None
    growth = max(anchor.growth for anchor in anchors)
    print(f"cold start: tail gate settled {ready * 1e6:.3f} us after enable, {1e3 * offset:+.2f} mV from ibias "
          f"at the end, tank grown in {growth * 1e9:.2f} ns", flush=True)
    return ready + growth


def sweep(header, netlist, points, workdir, stand_ins=(), workers=WORKERS):
    """Run (band, vctrl) points, at most `workers` at a time, into a dict of Oscillation."""
    points = list(dict.fromkeys(points))
    start = anchor(header, netlist, workdir, stand_ins, workers)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_point, header, netlist, band, vctrl, workdir, stand_ins, start): (band, vctrl)
                for band, vctrl in points}
        for job in concurrent.futures.as_completed(jobs):
            band, vctrl = jobs[job]

            # Stop queued points after the first failure
            try:
                results[band, vctrl] = job.result()
            except Exception:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
            point = results[band, vctrl]
            print(f"band {band:2d} vctrl {vctrl:.4f} V: {point.frequency / 1e9:.5f} GHz, "
                  f"swing {point.swing:.3f} V, drift {point.drift_ppm:+.0f} ppm", flush=True)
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


def kvco_bands(low, high, window=WINDOW, target=F_KVCO):
    """Window bands tuned over the whole Kvco grid: the lowest, the highest and each whose ends bracket target.

    Only a band whose ends bracket target can hold the Kvco figure, since the
    frequency rises with vctrl. The spread changes little from one window band
    to the next, so it is taken on these bands alone.
    """
    if len(low) != len(high):
        raise ValueError(f"{len(low)} bands at the low vctrl and {len(high)} at the high one")
    bands = window_bands(low, high, window)
    if not bands:
        raise ValueError(f"no band reaches {window[0] / 1e9:g} to {window[1] / 1e9:g} GHz")
    bracketing = [band for band in bands if low[band] <= target <= high[band]]
    return sorted({bands[0], bands[-1], *bracketing})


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
        "drift_max_ppm": max(abs(point.drift_ppm) for point in table.values()),
    }

    # Measure the cover of the window between vlo and vhi
    vlo, vhi = window_limits()
    bands = window_bands(low, high)
    ranges = [(table[band, vlo].frequency, table[band, vhi].frequency) for band in bands]
    result["window_margin_mhz"] = window_margin(ranges) / 1e6

    # Take the gain at 3.2 GHz from the band that reaches it nearest vmid
    points = kvco_points()
    middle = LADDER["vmid"]
    tuned = kvco_bands(low, high)
    best = None
    for band in tuned:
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
                                          for band in tuned)
    result["window_bands"] = len(bands)
    return result


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "swing_v", "drift_ppm"])
        for (band, vctrl), point in sorted(table.items()):
            writer.writerow([band, f"{vctrl:.4f}", f"{point.frequency / 1e9:.6f}", f"{point.swing:.4f}",
                             f"{point.drift_ppm:.1f}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"tuning table {path} does not exist")
    table = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                table[int(row["band"]), float(row["vctrl_v"])] = Oscillation(
                    float(row["frequency_ghz"]) * 1e9, float(row["swing_v"]), float(row["drift_ppm"]))
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: unreadable row {row}") from None
    if not table:
        raise ValueError(f"{path} holds no rows")
    return table


# Bench

def _spent(stage, runs, since):
    now = bench.child_cpu()
    print(f"{stage}: {runs} run{'s' if runs != 1 else ''}, {now - since:.1f} s of ngspice CPU", flush=True)
    return now


def characterise(header, netlist, vdd, workdir, stand_ins=(), workers=WORKERS, anchor_workers=None):
    """Every band at both ends, then vlo and vhi in the bands that reach the window and the Kvco grid in kvco_bands."""
    used = bench.child_cpu()
    anchor(header, netlist, workdir, stand_ins, anchor_workers or workers)
    used = _spent("anchors", len(ANCHORS), used)

    # Run both ends of every band
    ends = [(band, vctrl) for band in range(BANDS) for vctrl in (V_LOW, V_HIGH)]
    table = sweep(header, netlist, ends, workdir, stand_ins, workers)
    used = _spent("band ends", len(ends), used)

    # Fill in the bands that reach the window
    low = [table[band, V_LOW].frequency for band in range(BANDS)]
    high = [table[band, V_HIGH].frequency for band in range(BANDS)]
    bands = window_bands(low, high)
    if not bands:
        raise BenchError("no band reaches 3.12 to 3.28 GHz between 0.35 and 0.8 V")
    inner = [vctrl for vctrl in kvco_points() if vctrl not in (V_LOW, V_HIGH)]
    tuned = kvco_bands(low, high)
    print(f"window bands {bands}, Kvco grid in bands {tuned}", flush=True)
    extra = [(band, vctrl) for band in bands for vctrl in window_limits()]
    extra += [(band, vctrl) for band in tuned for vctrl in inner]
    table |= sweep(header, netlist, extra, workdir, stand_ins, workers)
    used = _spent("window and Kvco points", len(extra), used)

    # Take every point from long anchors once one needed them
    # Points that passed from short anchors at such a corner still carry the
    # start's offset, so the table is run again from one set of start states.
    if slow_settling(header, netlist, stand_ins):
        print(f"running all {len(table)} points again from anchors of {LONG_ANCHOR_STOP * 1e9:g} ns", flush=True)
        table = sweep(header, netlist, list(table), workdir, stand_ins, workers)
        _spent("points from long anchors", len(table), used)
    return table


def measure_corner(header, netlist, vdd, workdir):
    # Cap the parallel runs
    # MAKFRAC_LANES lets the bench share a busy machine with another bench.
    # Unless it is set, the anchors all run at once, because every bench of
    # the corner waits for them through the run cache.
    workers = bench.lane_count(WORKERS)
    anchor_workers = bench.lane_count(len(ANCHORS))
    print(f"{workers} parallel runs, {anchor_workers} for the anchors", flush=True)

    # Run the standby and wake beside the tuning points
    from makfrac import wake
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        standby = pool.submit(wake.standby_and_wake, header, netlist, vdd, workdir / "standby")
        table = characterise(header, netlist, vdd, workdir / "runs", workers=workers, anchor_workers=anchor_workers)
        write_table(table, workdir / "vco_table.csv")
        result = figures(table, vdd)
        used = bench.child_cpu()
        result["start_us"] = cold_start(header, netlist, vdd, workdir,
                                        anchor(header, netlist, workdir / "runs", (), workers)) / 1e-6
        _spent("cold start", 1, used)
        try:
            state = standby.result()
        except (wake.WakeError, ValueError) as problem:
            raise BenchError(f"standby and wake: {problem}") from None
    for line in wake.report(state):
        print(line, flush=True)
    result |= wake_figures(state)
    return result


def wake_figures(state):
    """Figures of a standby and wake: vreg's largest move in standby, the wake's swing and frequency error."""
    result = {"standby_vreg_mv": 1e3 * max(abs(value - state.balance)
                                           for value in state.standby[REGULATION].values()),
              "wake_swing_pct": 100 * (state.wake_swing / state.swing - 1)}
    if state.oscillates:
        result["wake_shift_ppm"] = 1e6 * state.shift
    return result


def main():
    return bench.run("vco", measure_corner, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
