"""Window comparator bench."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, measure, vco_bench, waveform

# Slow ramps across each level, 1 mV/us
SPAN = 0.025
RATE = 1e3
RAMP = 2 * SPAN / RATE
SWEEP_SPAN = 0.05
EDGE = 100e-12

STEP = 50e-9
MAX_STEP = 20e-9
MAX_POINTS = 40000
LEAK_SWEEP = (0.35, 0.85, 0.01)
LEVEL_TOLERANCE = 0.02
SETTLE = 1e-6

DATA = "vwin.txt"
LEAK_ON = "leak_on.txt"
LEAK_OFF = "leak_off.txt"
COLUMNS = ("v(vctrl)", "v(vlo)", "v(vhi)", "v(win_en)", "v(above)", "v(below)", "i(vdut)")
FLAGS = ("above", "below")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    duration: float
    level: str
    offset: float
    enabled: bool


# vctrl moves linearly to level + offset over each segment. The disabled
# sweep crosses both levels, the sleep segment drops en while below is asserted.
SEGMENTS = (
    Segment("start", 2e-6, "vmid", 0.0, False),
    Segment("off_up", 10e-6, "vhi", SWEEP_SPAN, False),
    Segment("off_down", 20e-6, "vlo", -SWEEP_SPAN, False),
    Segment("off_mid", 10e-6, "vmid", 0.0, False),
    Segment("wake", 8e-6, "vmid", 0.0, True),
    Segment("to_vhi", 5e-6, "vhi", -SPAN, True),
    Segment("above_on", RAMP, "vhi", SPAN, True),
    Segment("above_off", RAMP, "vhi", -SPAN, True),
    Segment("to_vlo", 10e-6, "vlo", SPAN, True),
    Segment("below_on", RAMP, "vlo", -SPAN, True),
    Segment("hold", 5e-6, "vlo", -SPAN, True),
    Segment("sleep", 10e-6, "vlo", -SPAN, False),
    Segment("rewake", 10e-6, "vlo", -SPAN, True),
    Segment("below_off", RAMP, "vlo", SPAN, True),
    Segment("end", 5e-6, "vlo", SPAN, True),
)

# Every edge that each flag must make, in order, with its segment
EXPECTED = {
    "above": (("rise", "above_on"), ("fall", "above_off")),
    "below": (("rise", "below_on"), ("fall", "sleep"), ("rise", "rewake"), ("fall", "below_off")),
}

# Comparator of each flag: level, asserting segment, releasing segment, and
# the sign that makes hysteresis positive when the release lies inside the window
COMPARATORS = {
    "above": ("v(vhi)", "above_on", "above_off", 1),
    "below": ("v(vlo)", "below_on", "below_off", -1),
}


# Schedule

def bounds(segments=SEGMENTS):
    """Start and stop time of each segment by name."""
    result, time = {}, 0.0
    for segment in segments:
        result[segment.name] = (time, time + segment.duration)
        time += segment.duration
    return result


def levels(vdd):
    low, high = vco_bench.window_limits()
    return {"vlo": low, "vhi": high, "vmid": vco_bench.LADDER["vmid"]}


def vctrl_points(vdd, segments=SEGMENTS):
    targets = levels(vdd)
    points = [(0.0, targets[segments[0].level] + segments[0].offset)]
    for segment, (_, stop) in zip(segments, bounds(segments).values()):
        points.append((stop, targets[segment.level] + segment.offset))
    return points


def enable_points(vdd, segments=SEGMENTS):
    """Input of the enable buffer, with EDGE-long steps at segment starts."""
    state = segments[0].enabled
    points = [(0.0, vdd * state)]
    for segment, (start, _) in zip(segments, bounds(segments).values()):
        if segment.enabled != state:
            points += [(start, vdd * state), (start + EDGE, vdd * segment.enabled)]
            state = segment.enabled
    points.append((bounds(segments)[segments[-1].name][1], vdd * state))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


# Measurement

def flag_edges(t, flag, vdd):
    """(time, 'rise' or 'fall') of every crossing of vdd / 2, in time order."""
    rises = measure.crossings(t, flag, vdd / 2, "rise")
    falls = measure.crossings(t, flag, vdd / 2, "fall")
    edges = [(time, "rise") for time in rises] + [(time, "fall") for time in falls]
    return sorted(edges)


def match_edges(name, edges, expected, windows):
    """Times of the edges, which must be exactly the expected ones, each in its segment."""
    if len(edges) != len(expected):
        found = ", ".join(f"{kind} at {time * 1e6:.2f} us" for time, kind in edges) or "none"
        raise ValueError(f"{name}: {len(edges)} edges where {len(expected)} are expected ({found})")
    times = {}
    for (time, kind), (want, segment) in zip(edges, expected):
        start, stop = windows[segment]
        if kind != want or not start <= time <= stop:
            raise ValueError(f"{name}: {kind} at {time * 1e6:.2f} us where a {want} "
                             f"in {segment} ({start * 1e6:.2f} to {stop * 1e6:.2f} us) is expected")
        times[segment] = time
    return times


def stays_low(name, t, flag, vdd, start, stop):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise ValueError(f"{name}: no samples between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    if np.max(flag[inside]) >= vdd / 2:
        raise ValueError(f"{name}: high while en is low ({start * 1e6:.2f} to {stop * 1e6:.2f} us)")


def trips(columns, vdd, segments=SEGMENTS):
    """vctrl and its level at each asserting and releasing edge, by flag."""
    t = columns["time"]
    windows = bounds(segments)
    enabled = {segment.name: segment.enabled for segment in segments}

    # Check the levels from the bias
    for node, target in (("v(vlo)", levels(vdd)["vlo"]), ("v(vhi)", levels(vdd)["vhi"])):
        value = float(np.median(columns[node]))
        if abs(value - target) > LEVEL_TOLERANCE:
            raise ValueError(f"{node} sits at {value:.4f} V, not near {target:.4f} V")

    result = {}
    for name in FLAGS:
        flag = columns[f"v({name})"]

        # Hold low while en is low
        for segment, (start, stop) in windows.items():
            if not enabled[segment]:
                stays_low(name, t, flag, vdd, start + SETTLE, stop)

        # Match every edge
        times = match_edges(name, flag_edges(t, flag, vdd), EXPECTED[name], windows)
        node, on, off, _ = COMPARATORS[name]
        result[name] = {segment: (float(np.interp(times[segment], t, columns["v(vctrl)"])),
                                  float(np.interp(times[segment], t, columns[node])))
                        for segment in (on, off)}
    return result


def threshold_errors(found):
    """Asserting trip less its level, in V, by flag."""
    return {name: found[name][COMPARATORS[name][1]][0] - found[name][COMPARATORS[name][1]][1]
            for name in FLAGS}


def hystereses(found):
    """Asserting trip less releasing trip, positive when the release lies inside the window."""
    result = {}
    for name in FLAGS:
        _, on, off, sign = COMPARATORS[name]
        result[name] = sign * (found[name][on][0] - found[name][off][0])
    return result


def supply_current(columns, start, stop):
    """Mean current drawn from the block's supply source over the window."""
    return -measure.charge(columns["time"], columns["i(vdut)"], start, stop) / (stop - start)


def leakage(sweeps):
    """Largest |current| into vctrl over the sweeps, each a (vctrl, current) pair."""
    if not sweeps:
        raise ValueError("no leakage sweeps")
    start, stop, step = LEAK_SWEEP
    for vctrl, current in sweeps:
        vctrl = np.asarray(vctrl, dtype=float)
        if vctrl.size < 2 or vctrl[0] > start + step / 2 or vctrl[-1] < stop - step / 2:
            raise ValueError(f"leakage sweep covers {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, "
                             f"not {start} to {stop} V")
    return max(measure.largest_abs(current) for _, current in sweeps)


def figures(columns, sweeps, vdd, segments=SEGMENTS):
    found = trips(columns, vdd, segments)
    errors = threshold_errors(found)
    widths = hystereses(found)
    for name in FLAGS:
        print(f"vwin bench: {name} trip error {errors[name] * 1e3:+.2f} mV, "
              f"hysteresis {widths[name] * 1e3:.2f} mV", flush=True)
    windows = bounds(segments)
    wake, off = windows["wake"], windows["start"]
    return {
        "threshold_error_mv": 1e3 * measure.worst_of({name: abs(value) for name, value in errors.items()})[1],
        "hysteresis_mv": 1e3 * measure.worst_of(widths, higher_is_worse=False)[1],
        "supply_ua": 1e6 * supply_current(columns, (wake[0] + wake[1]) / 2, wake[1]),
        "off_supply_na": 1e9 * supply_current(columns, off[0] + SETTLE / 2, off[1]),
        "vctrl_leak_pa": 1e12 * leakage(sweeps),
    }


# Decks

FIXTURE = """.include "{header}"
.include "{netlist}"
.include "{stdcells}"

* Supplies, the block's own measured
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}

* Window levels from the bias, as in the vco bench
xen en vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
{bias}

* Enable from a kit cell
xwin_en win_en en_in vdd 0 sg13g2_buf_2
xcwin_en win_en 0 cparasitic c=10f

* Block, each flag into one cell input behind its wire
xvwin vctrl vlo vhi win_en below above vdut 0 vwin
xcabove above 0 cparasitic c=10f
xcbelow below 0 cparasitic c=10f
xlabove above_b above vdd 0 sg13g2_inv_1
xlbelow below_b below vdd 0 sg13g2_inv_1
"""


def fixture(header, netlist, vdd):
    return FIXTURE.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                          stdcells=vco_bench.stdcell_library(), vdd=vdd, bias=vco_bench.CELLS["bias"])


def ramp_deck(header, netlist, vdd):
    stop = bounds()[SEGMENTS[-1].name][1]
    return f"""vwin bench ramps
{fixture(header, netlist, vdd)}
* Control voltage through the filter's last pole
vset vset 0 {pwl(vctrl_points(vdd))}
xr3 vset vctrl 0 rppd w=0.5e-6 l=15e-6 m=1 b=0
xc3 vctrl 0 cap_cmim w=30e-6 l=30e-6 m=1

ven en_in 0 {pwl(enable_points(vdd))}

* Tighten reltol, because at the default a flag's chatter at a snap went
* unresolved. The 1 TOhm shunts and the 20 ns maximum step keep the step
* from collapsing at a snap.
.option reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}
wrdata {DATA} {' '.join(COLUMNS)}
.endc
.end
"""


def leak_deck(header, netlist, vdd):
    start, stop, step = LEAK_SWEEP
    return f"""vwin bench vctrl leakage
{fixture(header, netlist, vdd)}
vctl vctrl 0 {(start + stop) / 2}
ven en_in 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vctl {start} {stop} {step}
wrdata {LEAK_ON} i(vctl)
alter ven dc = 0
dc vctl {start} {stop} {step}
wrdata {LEAK_OFF} i(vctl)
.endc
.end
"""


def read_sweep(path):
    columns = waveform.read_wrdata(path, required=("v-sweep", "i(vctl)"))
    return columns["v-sweep"], columns["i(vctl)"]


def characterise(header, netlist, vdd, workdir):
    workdir = Path(workdir)
    columns = waveform.simulate(workdir / "ramps", "vwin", ramp_deck(header, netlist, vdd),
                                MAX_POINTS, DATA, COLUMNS)
    print("vwin bench: ramps done", flush=True)

    folder = workdir / "leak"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "leak.cir"
    deck.write_text(leak_deck(header, netlist, vdd))
    waveform.run_ngspice(deck, folder, MAX_POINTS, outputs=(LEAK_ON, LEAK_OFF))
    sweeps = [read_sweep(folder / name) for name in (LEAK_ON, LEAK_OFF)]
    print("vwin bench: leakage sweeps done", flush=True)

    try:
        return figures(columns, sweeps, vdd)
    except ValueError as problem:
        raise BenchError(str(problem)) from None


def main():
    return bench.run("vwin", characterise, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
