"""Oscillator standby and wake."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from makfrac import measure, vco_bench, waveform

# Point and standby
# The refresh restarts the oscillator every 62,500 reference cycles, so no
# standby between refreshes lasts longer than 0.5 ms.
BAND = 8
STANDBY = 0.5e-3
SAMPLES = (5e-6, STANDBY)

# Entry from a running tank
# en falls while the tank runs, as the logic stops it from lock. The pairs
# keep going for tens of nanoseconds while the ladder discharges, so the
# snapshot is taken once the tank has stopped. A snapshot taken 120 ns after
# en fell at fast left the standby run stopped with "Timestep too small" on
# outp. The entry needs no accurate frequency, so it runs at three times the
# bench's step.
ENTRY_AT = 6e-9
ENTRY_STOP = 250e-9
ENTRY_STEP = 3 * vco_bench.STEP
EDGE = 100e-12

# Standby relaxes over microseconds and needs no fine step
STANDBY_STEP = 0.5e-6

# Wake
# The kick comes after en has risen, and the run follows the tank well past
# its growth and the cell's own wake sequence.
WAKE_AT = 1e-9
KICK_AT = 2e-9
WAKE_STOP = 400e-9
TAIL = 40e-9
SPAN = 150e-9
# The wake run gives levels, slopes and the swing, never a frequency: the
# held runs give that. At the truncation tolerance of 30 against ngspice's
# 7 it took 37 % fewer points at tt, and moved vreg and tg at 400 ns by 4
# and 9 uV, their slopes by 1.5 % and the swing by 0.025 % (runs/wake.txt).
WAKE_TRTOL = 30

# Bias nodes that carry the oscillator's state across standby
PROBES = (vco_bench.REGULATION, "xvco.tg")

# A level whose drift over SPAN stays under this is taken as settled
SETTLED_DRIFT = 20e-6

# The hold node is set this close to the level that balances vreg
HOLD_TOLERANCE = 10e-6

HELD_DATA = "held.txt"
SNAPSHOT = "snapshot.txt"
TANK = ("v(outp)", "v(outn)")


class WakeError(RuntimeError):
    pass


@dataclass
class WakeState:
    """The oscillator at band and vctrl after a standby of STANDBY from its balanced amplitude loop."""

    band: int
    vctrl: float
    balance: float
    reference: dict
    frequency: float
    swing: float
    standby: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    slopes: dict = field(default_factory=dict)
    wake_swing: float = 0.0
    offsets: dict = field(default_factory=dict)

    @property
    def oscillates(self):
        return bool(self.offsets)

    @property
    def oscillates_after_wake(self):
        return self.wake_swing >= vco_bench.MIN_SWING

    @property
    def shift(self):
        """Fractional frequency error at the end of the wake run, the sum of every probe's share."""
        return sum(fraction for fraction, _ in self.offsets.values())

    @property
    def terms(self):
        """(fraction, time constant) pairs for the sampled model, one a probe."""
        return tuple(self.offsets.values())


# Decks

def enable(vdd, levels):
    """The oscillator's en_osc from a kit buffer, its input stepping through (time, level) pairs.

    The bias and the output divider keep their own en, because the bias stays
    on in standby.
    """
    points = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in levels)
    return f"ven_osc en_osc_in 0 pwl({points})\nxen_osc en_osc en_osc_in vdd 0 sg13g2_buf_2"


def _control(step, stop, maximum, saved, data, snapshot):
    keep = "linearize\nwrdata {0} all\n".format(SNAPSHOT) if snapshot else ""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {maximum:.4e}
wrdata {data} {' '.join(saved)}
{keep}.endc
.end
"""


def _conditions(levels):
    return ".ic " + "\n+ ".join(f"v({node})={value:.9g}" for node, value in levels.items())


def _saved():
    return [*TANK, *(f"v({node})" for node in (*PROBES, *vco_bench.MEMORY))]


def entry_deck(header, netlist, vdd, vctrl, memory, band=BAND):
    """The tank kicked at its balanced amplitude loop, then en falls and the tank stops."""
    rise = ENTRY_AT + EDGE
    circuit = vco_bench._circuit(header, netlist, band, vctrl, (), enable(vdd, ((0, 1), (ENTRY_AT, 1), (rise, 0))))
    return f"""oscillator standby entry, band {band} vctrl {vctrl:g}
{circuit}
* Amplitude loop at its balance
{_conditions(memory)}
ikick 0 outp pulse(0 300u {vco_bench.KICK_AT:g} 20p 20p 60p 1)

{_control(ENTRY_STOP / 5, ENTRY_STOP, ENTRY_STEP, _saved(), "entry.txt", True)}"""


def standby_deck(header, netlist, vdd, vctrl, snapshot, band=BAND):
    """Standby from the entry's end state: bias on, oscillator and its enable off."""
    circuit = vco_bench._circuit(header, netlist, band, vctrl, (), enable(vdd, ((0, 0),)))
    return f"""oscillator standby, band {band} vctrl {vctrl:g}
{circuit}
* State at the end of the entry
{_conditions(snapshot)}

{_control(STANDBY / 10, STANDBY, STANDBY_STEP, [f"v({node})" for node in PROBES], "standby.txt", True)}"""


def wake_deck(header, netlist, vdd, vctrl, snapshot, band=BAND):
    """en rises from the standby's end state and the tank is kicked."""
    circuit = vco_bench._circuit(header, netlist, band, vctrl, (),
                                 enable(vdd, ((0, 0), (WAKE_AT, 0), (WAKE_AT + EDGE, 1))))
    return f"""oscillator wake, band {band} vctrl {vctrl:g}
{circuit}
.option trtol={WAKE_TRTOL}
* State at the end of the standby
{_conditions(snapshot)}
ikick 0 outp pulse(0 300u {KICK_AT:g} 20p 20p 60p 1)

{_control(vco_bench.STEP, WAKE_STOP, vco_bench.STEP, _saved(), "wake.txt", False)}"""


def hold_deck(header, netlist, vctrl, hold, band=BAND):
    """Standby operating point with the hold node fixed by a source."""
    circuit = vco_bench._circuit(header, netlist, band, vctrl, (), "xen_osc en_osc vdd 0 sg13g2_tielo")
    return f"""oscillator hold level, band {band} vctrl {vctrl:g}
{circuit}
vhold_src {vco_bench.HOLD} 0 dc {hold:.9f}

.control
set num_threads=1
op
print v({vco_bench.REGULATION}) > hold.txt
.endc
.end
"""


def held_deck(header, netlist, vctrl, holds, band=BAND):
    """A kicked run with each node of holds held at its level by a source."""
    body = vco_bench.deck_text(header, netlist, band, vctrl, regulation=None)
    body = body[:body.index(".control")]
    sources = "\n".join(f"vhold{index} {node} 0 dc {level:.6f}" for index, (node, level) in enumerate(holds.items()))
    saved = [*TANK, *(f"v({node})" for node in PROBES)]
    return f"""{body}
* Nodes held at their wake levels
{sources}

{_control(vco_bench.STEP, vco_bench.ANCHOR_STOP, vco_bench.STEP, saved, HELD_DATA, False)}"""


# Reading

def read_snapshot(path):
    """Node voltages at the last row of a `wrdata ... all` file written after linearize.

    Branch currents and device-internal nodes are left out. The scale appears
    twice in such a file, once as the scale and once as a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"snapshot {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header, last = lines[0], lines[-1]
    if len(last) != len(header):
        raise ValueError(f"{path}: last row has {len(last)} fields where the header has {len(header)}")
    try:
        values = [float(text) for text in last]
    except ValueError:
        raise ValueError(f"{path}: last row is not numeric") from None
    nodes = {}
    for name, value in zip(header, values):
        if name == "time" or "#" in name or ":" in name:
            continue
        if not math.isfinite(value):
            raise ValueError(f"{path}: node {name} is {value}")
        nodes[name] = value
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def cycle_means(t, vdiff, values, start, stop):
    """Mid times and means of values over each whole tank cycle between start and stop."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size != values.size or t.size != np.size(vdiff):
        raise ValueError(f"{t.size} times for {values.size} values and {np.size(vdiff)} tank samples")
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising tank crossings between {start:.4g} and {stop:.4g} s, too few")
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 65)
        means.append(np.trapezoid(np.interp(grid, t, values), grid) / (last - first))
    return 0.5 * (edges[:-1] + edges[1:]), np.array(means)


def level_and_slope(t, vdiff, values, stop, tail=TAIL, span=SPAN):
    """Mean over the whole cycles of the last `tail`, and the slope of the cycle means over the last `span`."""
    middles, means = cycle_means(t, vdiff, values, stop - span, stop)
    late = middles >= stop - tail
    if np.count_nonzero(late) < 2:
        raise ValueError(f"too few whole cycles in the last {tail * 1e9:g} ns")
    slope = float(np.polyfit(middles, means, 1)[0])
    return float(np.mean(means[late])), slope


def decay_time(deviation, slope, span=SPAN, settled=SETTLED_DRIFT):
    """Time constant with which a deviation shrinks at the given slope; inf if it holds or grows.

    A deviation that moves by less than `settled` over the span is taken as
    held, because the cycle means scatter by that much.
    """
    for name, value in (("deviation", deviation), ("slope", slope)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if abs(slope) * span < settled or deviation * slope >= 0:
        return math.inf
    return -deviation / slope


def cell_state(snapshot, cell="xvco"):
    """The oscillator cell's own nets from a snapshot, to start the next run from.

    The tank, the coil and the nodes inside the cell's devices are left to
    the operating point. Forcing both ends of the coil's inductor, or a
    capacitor's plate and its internal node, to values rounded in the file
    sets a current through a short at the start and stalls the first step.
    """
    state = {name: value for name, value in snapshot.items()
             if name.startswith(f"{cell}.") and name.count(".") == 1}
    if not state:
        raise ValueError(f"the snapshot holds no node of {cell}")
    return state


def read_printed(text, node):
    match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if match is None:
        raise ValueError(f"no v({node}) in the printout: {text[:80]!r}")
    return float(match.group(1))


def hold_level(header, netlist, vctrl, level, folder, band=BAND, tolerance=HOLD_TOLERANCE, tries=5):
    """The hold node's level at which the buffer puts vreg at level in standby, by secant steps."""
    def vreg(hold, index):
        run = Path(folder) / f"hold{index}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "hold.cir").write_text(hold_deck(header, netlist, vctrl, hold, band))
        waveform.run_ngspice(run / "hold.cir", run, 100, outputs=("hold.txt",))
        return read_printed((run / "hold.txt").read_text(), vco_bench.REGULATION)

    tried = [(level, vreg(level, 0))]
    hold = level - (tried[0][1] - level)
    for index in range(1, tries + 1):
        tried.append((hold, vreg(hold, index)))
        (low, v_low), (high, v_high) = tried[-2:]
        if abs(v_high - level) <= tolerance:
            return hold
        if v_high == v_low:
            raise WakeError(f"vreg stays at {v_high:.5f} V for hold levels {low:.5f} and {high:.5f} V")
        hold = high + (level - v_high) * (high - low) / (v_high - v_low)
    raise WakeError(f"no hold level within {tries} steps puts vreg at {level:.5f} V "
                    f"(last {tried[-1][0]:.5f} V gave {tried[-1][1]:.5f} V)")


def oscillation_of(columns):
    t = columns["time"]
    vdiff = columns["v(outp)"] - columns["v(outn)"]
    return vco_bench.oscillation(t, vdiff, t[-1] - vco_bench.ANCHOR_FIT)


# Runs

def _run(folder, name, text, data, points):
    return waveform.simulate(folder, name, text, points, data)


@waveform.foreground
def held_run(header, netlist, vctrl, holds, folder, band=BAND):
    """Frequency, swing and columns of a kicked run with holds fixed by sources."""
    columns = _run(folder, "held", held_deck(header, netlist, vctrl, holds, band), HELD_DATA, vco_bench.MAX_POINTS)
    try:
        return oscillation_of(columns), columns
    except ValueError as problem:
        raise WakeError(f"held run {', '.join(f'{node} {level:.4f} V' for node, level in holds.items())}: "
                        f"{problem}") from None


@waveform.foreground
def standby_and_wake(header, netlist, vdd, workdir, band=BAND, vctrl=None):
    """Balance the amplitude loop, enter standby from the running tank, hold STANDBY, wake, and compare."""
    vctrl = vco_bench.LADDER["vmid"] if vctrl is None else vctrl
    workdir = Path(workdir)

    # Balance the amplitude loop at the point
    # Every held run holds each probe, because a free tail gate is kicked
    # when the tank starts and is restored only over microseconds. The
    # reference of each probe other than vreg is its operating point, where
    # its filter's resistor carries no current.
    columns = vco_bench.regulated_run(header, netlist, band, vctrl, workdir / "balance")
    level = float(columns[f"v({vco_bench.REGULATION})"][0])
    hold = hold_level(header, netlist, vctrl, level, workdir / "hold", band) if vco_bench.MEMORY else None
    memory = vco_bench.memory_conditions(level, hold)
    balanced = {node: float(columns[f"v({node})"][0]) for node in PROBES} | {vco_bench.REGULATION: level}
    with ThreadPoolExecutor(max_workers=len(PROBES)) as pool:
        # The balanced reference runs beside the standby
        referenced = pool.submit(held_run, header, netlist, vctrl, balanced, workdir / "held_balance", band)
        state = _standby_and_wake(header, netlist, vdd, workdir, band, vctrl, memory, balanced)
        reference, _ = referenced.result()
        state.frequency, state.swing = reference.frequency, reference.swing
        if not state.oscillates_after_wake:
            return state

        # Take each probe's share of the frequency error from a run held at its wake level
        helds = {node: pool.submit(held_run, header, netlist, vctrl, balanced | {node: state.levels[node]},
                                   workdir / f"held_{node.replace('.', '_')}", band) for node in PROBES}
        for node, job in helds.items():
            held, _ = job.result()
            deviation = state.levels[node] - state.reference[node]
            state.offsets[node] = (held.frequency / reference.frequency - 1,
                                   decay_time(deviation, state.slopes[node]))
    return state


def _standby_and_wake(header, netlist, vdd, workdir, band, vctrl, memory, balanced):
    """Entry, standby and wake runs from the balanced loop, with the levels the wake settles to."""
    state = WakeState(band=band, vctrl=vctrl, balance=balanced[vco_bench.REGULATION], frequency=math.nan,
                      swing=math.nan, reference=balanced)

    # Enter standby from the running tank
    entry = workdir / "entry"
    _run(entry, "entry", entry_deck(header, netlist, vdd, vctrl, memory, band), "entry.txt",
         round(3 * ENTRY_STOP / vco_bench.STEP))
    snapshot = cell_state(read_snapshot(entry / SNAPSHOT))

    # Hold standby
    folder = workdir / "standby"
    columns = _run(folder, "standby", standby_deck(header, netlist, vdd, vctrl, snapshot, band), "standby.txt",
                   round(20 * STANDBY / STANDBY_STEP))
    for node in PROBES:
        state.standby[node] = {time: float(np.interp(time, columns["time"], columns[f"v({node})"]))
                               for time in SAMPLES}
    snapshot = cell_state(read_snapshot(folder / SNAPSHOT))

    # Wake and read the state the tank settles in
    folder = workdir / "wake"
    columns = _run(folder, "wake", wake_deck(header, netlist, vdd, vctrl, snapshot, band), "wake.txt",
                   round(3 * WAKE_STOP / vco_bench.STEP))
    t = columns["time"]
    vdiff = columns["v(outp)"] - columns["v(outn)"]
    last = t >= t[-1] - TAIL
    state.wake_swing = 0.5 * float(np.ptp(vdiff[last]))
    if not state.oscillates_after_wake:
        print(f"wake: no oscillation, differential swing {state.wake_swing:.3g} V in the last "
              f"{TAIL * 1e9:g} ns", flush=True)
        return state
    for node in PROBES:
        state.levels[node], state.slopes[node] = level_and_slope(t, vdiff, columns[f"v({node})"], t[-1])
    return state


def report(state):
    """Progress lines of a standby and wake."""
    lines = [f"standby at band {state.band}, vctrl {state.vctrl:g} V: amplitude loop balanced at vreg "
             f"{state.balance:.4f} V, {state.frequency / 1e9:.6f} GHz, swing {state.swing:.3f} V"]
    for node, samples in state.standby.items():
        lines.append(f"standby: {node} " + ", ".join(f"{value:.4f} V after {time * 1e6:g} us"
                                                     for time, value in samples.items()))
    if not state.oscillates:
        lines.append(f"wake: the tank does not oscillate (swing {state.wake_swing:.3g} V)")
        return lines
    for node, (fraction, tau) in state.offsets.items():
        lines.append(f"wake: {node} {state.levels[node]:.4f} V against {state.reference[node]:.4f} V, "
                     f"drifting {state.slopes[node] * 1e-3:+.3f} mV/us, {fraction * 1e6:+.0f} ppm, "
                     f"decay {'none' if math.isinf(tau) else f'{tau * 1e6:.2f} us'}")
    lines.append(f"wake: swing {state.wake_swing:.3f} V, frequency off by {state.shift * 1e6:+.0f} ppm "
                 f"{WAKE_STOP * 1e9:g} ns after en")
    return lines
