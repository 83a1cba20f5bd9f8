"""Loop model bench."""

import concurrent.futures
import contextlib
import functools
import heapq
import importlib
import importlib.util
import itertools
import json
import math
import multiprocessing
import os
import re
import sys
import threading
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from makfrac import bench, blocks, loop, mash, measure, model, restart, sampled, vco_bench, wake, waveform
from makfrac.lock_decks import VCTRL_WIRE

# Channels of the bandwidth rows, each in its own band
CHANNELS = {
    "bottom": blocks.Channel(24, math.ceil(0.96 * mash.MODULUS)),
    "middle": blocks.Channel(25, round(0.60 * mash.MODULUS)),
    "top": blocks.Channel(26, math.floor(0.24 * mash.MODULUS)),
}

# Tuning points
# The bottom and top channels take the ends and two inner points of the vco
# bench's seven, and vmid, where the band search has already run the band.
# On the seven points of the tt run in runs/model_speed.txt, a cubic through
# five of them moved Kvco by under 0.03 % and f at vlo and vhi by under
# 5 kHz, against 1.3 MHz for one trim count. The middle channel keeps all
# seven, as blocks.fit_oscillator does, because the jitter is estimated
# there and the ISF's tail fit moved the estimate by 6.5 % when vlock moved
# by 20 uV.
TUNING_GRID = (0.35, 0.425, 0.725, 0.8)
FULL_TUNING = ("middle",)

# Order of the band searches
# The middle channel goes first, so that the searches at the ends of the
# range start from two measured bands.
SEARCH_ORDER = ("middle", "bottom", "top")

# Fractional spur channels
# Besides the three channels, ratios just above and below the integers 25
# and 26 put the fractional offset at 100 kHz, 400 kHz and 1.6 MHz, inside
# and near the loop bandwidth, where it is filtered least.
SPUR_OFFSETS = (0.0008, 0.0032, 0.0128)

# Pump mismatch of the spur and folded noise
# Besides this corner's nominal mismatch, the pump row's limit of 3 % either
# way, because a random mismatch sample may reach it.
MISMATCH_LIMIT = 0.03

# Bandwidth trim
# The target is 19 times the middle channel's count difference at tt (32),
# so that the typical corner's gain gives code 7.
TRIM = model.Trim(target=608)
BANDWIDTH_GOAL = 1.0e6

# Supply and temperature at which the trim was taken, for bw_wake
EXTREMES = ((1.14, 125.0), (1.26, -40.0))

# Corner of the jitter row
JITTER_CORNER = "tt"

# Detector reset run
RESET_CYCLES = 4

# Largest change of the filter's transimpedance that the input's conductance may make
CONDUCTANCE_LIMIT = 1e-3

# Wake from standby
# vctrl droops at the 1 nA leakage budget over the 0.5 ms between refreshes.
# The oscillator's offsets and the divider's restart error come from this
# corner's transistor runs. A wake is followed long enough that a relock far
# past its limit still gives a figure.
LEAKAGE = 1e-9
STANDBY = 0.5e-3
RELOCK_HORIZON = 30e-6


def say(text):
    print(f"model: {text}", flush=True)


def channel_spurs():
    channels = dict(CHANNELS)
    for integer in (25, 26):
        for offset in SPUR_OFFSETS:
            step = round(offset * mash.MODULUS)
            channels[f"{integer}+{offset:g}"] = blocks.Channel(integer, step)
            if integer - offset >= blocks.N_RANGE[0]:
                channels[f"{integer}-{offset:g}"] = blocks.Channel(integer - 1, mash.MODULUS - step)
    return channels


# Oscillator

@dataclass
class Tuning:
    band: int
    vlock: float
    kvco: float
    f_low: float
    f_high: float
    coefficients: list


def first_guess(measured, target):
    """Band whose frequency at vmid should lie just below target, from {band: frequency} measured so far.

    With fewer than two bands measured it is the logic's first trial, band 8.
    Otherwise it is read off the measured bands, extended beyond them by the
    outer band step.
    """
    if len(measured) < 2:
        return vco_bench.BANDS // 2
    bands = sorted(measured)
    frequencies = np.array([measured[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise blocks.BlockError(f"the bank does not rise with the band code at vmid: bands {bands}")
    if target < frequencies[0]:
        step = (frequencies[1] - frequencies[0]) / (bands[1] - bands[0])
        position = bands[0] - (frequencies[0] - target) / step
    elif target > frequencies[-1]:
        step = (frequencies[-1] - frequencies[-2]) / (bands[-1] - bands[-2])
        position = bands[-1] + (target - frequencies[-1]) / step
    else:
        position = float(np.interp(target, frequencies, bands))
    return int(np.clip(np.floor(position), 0, vco_bench.BANDS - 1))


def search_band(table, sweep, target, vmid):
    """The logic's band search: the last band at or below target at vmid and the next, the nearer first.

    Because the bank rises with the band code, the logic's four binary steps
    end on the highest band at or below target (band 0 when none is). That
    band is found by stepping from a first guess taken from the bands
    measured so far, one run at a time, so a search after the first usually
    costs the two bands that the choice compares.
    """
    def frequency(band):
        if (band, vmid) not in table:
            table.update(sweep([(band, vmid)]))
        return table[band, vmid].frequency

    top = vco_bench.BANDS - 1
    band = first_guess({key: point.frequency for (key, vctrl), point in table.items() if vctrl == vmid}, target)
    while True:
        if frequency(band) > target:
            if band == 0 or frequency(band - 1) <= target:
                band = max(band - 1, 0)
                break
            band -= 1
        else:
            if band == top or frequency(band + 1) > target:
                break
            band += 1
    pair = (band, band + 1) if band < top else (band - 1, band)
    levels = {candidate: frequency(candidate) for candidate in pair}
    return sorted(pair, key=lambda candidate: (abs(levels[candidate] - target), candidate))


def tuning_points(vmid, full=False):
    """The tuning grid with vmid between its inner points, or the vco bench's seven points if full."""
    if full:
        return [float(value) for value in vco_bench.kvco_points()]
    if not TUNING_GRID[1] < vmid < TUNING_GRID[2]:
        raise blocks.BlockError(f"vmid {vmid:g} V lies outside the tuning grid's inner points "
                                f"{TUNING_GRID[1]:g} to {TUNING_GRID[2]:g} V")
    return [*TUNING_GRID[:2], vmid, *TUNING_GRID[2:]]


def tune(table, sweep, bands, target, window, points):
    """Fit f(vctrl) over points in the first of bands that reaches target, as in blocks.fit_oscillator."""
    for band in bands:
        table |= sweep([(band, vctrl) for vctrl in points if (band, vctrl) not in table])
        curve = [table[band, vctrl].frequency for vctrl in points]
        found = blocks.lock_point(points, curve, target)
        if found is None:
            continue
        vlock, coefficients = found
        f_low, f_high = (target + np.polyval(coefficients, edge - vlock) for edge in window)
        return Tuning(band=band, vlock=vlock, kvco=float(np.polyval(np.polyder(coefficients), 0.0)),
                      f_low=float(f_low), f_high=float(f_high), coefficients=coefficients)
    raise blocks.BlockError(f"neither band {bands} reaches {target / 1e9:.6f} GHz over the tuning range")


def report_point(point, result, label=""):
    band, vctrl = point
    print(f"band {band:2d} vctrl {vctrl:.4f} V{label}: {result.frequency / 1e9:.5f} GHz, "
          f"swing {result.swing:.3f} V, drift {result.drift_ppm:+.0f} ppm", flush=True)


def gather(jobs, label=""):
    """Results of {point: future}, reported in order; the rest are cancelled after a failure."""
    results = {}
    try:
        for point, job in jobs.items():
            results[point] = job.result()
            report_point(point, results[point], label)
    except BaseException:
        for job in jobs.values():
            job.cancel()
        raise
    return results


def sweeper(lanes, corner, folder, starts, stage="fit"):
    """A sweep of (band, vctrl) points that runs each point once, side by side in the lanes."""
    done = {}

    def sweep(points):
        missing = [point for point in dict.fromkeys(points) if point not in done]
        done.update(gather({point: lanes.submit(stage, vco_bench.run_point, corner.header, corner.netlist,
                                                *point, folder, (), starts) for point in missing}))
        return {point: done[point] for point in points}
    return sweep


def oscillator(corner, lanes, starts, tuned):
    """Tunings of the three channels and the frequencies at vmid; each tuning also goes to its future in tuned."""
    table = {}
    sweep = sweeper(lanes, corner, corner.folder / "vco", starts)
    vmid = round(corner.vmid, 4)
    tunings = {}
    for name in SEARCH_ORDER:
        channel = CHANNELS[name]
        bands = search_band(table, sweep, channel.frequency, vmid)
        points = tuning_points(vmid, full=name in FULL_TUNING)
        tunings[name] = tune(table, sweep, bands, channel.frequency, corner.window, points)
        tuned[name].set_result(tunings[name])
        tuning = tunings[name]
        say(f"{name} channel: band {tuning.band}, vlock {tuning.vlock:.4f} V, "
            f"Kvco {tuning.kvco / 1e6:.1f} MHz/V")
    at_vmid = {band: table[band, vmid].frequency for band, vctrl in table if vctrl == vmid}
    return {name: tunings[name] for name in CHANNELS}, at_vmid


def absolute_curve(tuning, target):
    """f(vctrl) of a tuning as np.polyval coefficients in vctrl."""
    shifted = np.polynomial.Polynomial(tuning.coefficients[::-1])
    curve = shifted(np.polynomial.Polynomial([-tuning.vlock, 1.0]))
    curve.coef[0] += target
    return curve.coef[::-1]


def bank_curves(tunings, targets, at_vmid, vmid):
    """f(vctrl) of all 16 bands from the tuned bands and the frequencies at vmid.

    A band that was not tuned takes the shape of the tuned band nearest it,
    scaled to its own frequency at vmid, which is interpolated over the band
    code where the search did not measure it and extended beyond the bands it did.
    """
    if len(at_vmid) < 2:
        raise blocks.BlockError("fewer than two bands measured at vmid")
    measured = sorted(at_vmid)
    curves = {tuning.band: absolute_curve(tuning, targets[name]) for name, tuning in tunings.items()}
    bank = []
    for band in range(vco_bench.BANDS):
        nearest = min(curves, key=lambda tuned: (abs(tuned - band), tuned))
        centre = float(np.interp(band, measured, [at_vmid[code] for code in measured]))
        if not measured[0] <= band <= measured[-1]:
            # Extend the outer step beyond the measured bands
            ends = measured[:2] if band < measured[0] else measured[-2:]
            step = (at_vmid[ends[1]] - at_vmid[ends[0]]) / (ends[1] - ends[0])
            nearest_end = ends[0] if band < measured[0] else ends[1]
            centre = at_vmid[nearest_end] + step * (band - nearest_end)
        scale = centre / np.polyval(curves[nearest], vmid)
        bank.append(tuple(float(value) for value in (curves[band] if band in curves else curves[nearest] * scale)))
    return tuple(bank)


# Other supply and temperature

def condition_header(corner, vdd, temperature):
    """This corner's header at another supply and temperature."""
    text = corner.header.read_text()
    text, temps = re.subn(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise blocks.BlockError(f"{corner.header} holds {temps} .temp and {supplies} .param vdd lines, "
                                "one of each expected")
    path = corner.folder / f"header_{vdd:g}v_{temperature:g}c.spice"
    path.write_text(text)
    return path


def opposite_conditions(vdd):
    """The trim's supply and temperature for bw_wake: the other extreme, or both from nominal."""
    if vdd < EXTREMES[1][0] - 0.03 and vdd > EXTREMES[0][0] + 0.03:
        return EXTREMES
    return tuple(extreme for extreme in EXTREMES if abs(extreme[0] - vdd) > 0.03)


def wake_counts(lanes, corner, condition, tuned, targets):
    """Frequencies at the condition's vlo and vhi in each channel's band, or None if its oscillator fails to settle.

    The oscillator runs at that condition only at the ends of the tuning
    range, where the vco bench's start states are taken, and f(vctrl) there
    is this corner's fitted curve scaled and shifted through those two points.
    A start between them failed the bench's settling check at 1.14 V and
    125 C, so the curve's shape is borrowed instead. Each channel's points
    start as soon as its band is tuned.
    """
    vdd, temperature = condition
    header = condition_header(corner, vdd, temperature)
    folder = corner.folder / f"vco_{vdd:g}v_{temperature:g}c"
    label = f" at {vdd:g} V, {temperature:g} C"
    ends = (vco_bench.V_LOW, vco_bench.V_HIGH)
    try:
        # Each anchor is a job of its own, so that a more urgent run can start between them
        starts = LanePool(lanes, "wake").map(
            functools.partial(vco_bench.anchor_state, header, corner.netlist, folder / "anchor", (),
                              vco_bench.ANCHOR_STOP), vco_bench.ANCHORS)
        vco_bench.report_anchors(starts)
        jobs = {}
        for name in SEARCH_ORDER:
            band = tuned[name].result().band
            for end in ends:
                if (band, end) not in jobs:
                    jobs[band, end] = lanes.submit("wake", vco_bench.run_point, header, corner.netlist, band, end,
                                                   folder, (), starts)
        table = gather(jobs, label)
    except vco_bench.BenchError as problem:
        # Leave bw_wake out when the other condition's oscillator does not settle
        # The vco bench's start states can miss at the other supply and
        # temperature. bw_wake_mhz is then not printed, so its row reads
        # as not measured, while the corner's own figures stand.
        print(f"model bench: bw_wake_mhz not measured: {problem}", file=sys.stderr, flush=True)
        return None
    window = vco_bench.window_limits()
    counts = {}
    for name in CHANNELS:
        tuning = tuned[name].result()
        curve = absolute_curve(tuning, targets[name])
        counts[name, vdd, temperature] = tuple(
            through_ends(curve, ends, [table[tuning.band, end].frequency for end in ends], edge)
            for edge in window)
    return counts


def through_ends(curve, ends, frequencies, vctrl):
    """The polynomial curve, scaled and shifted to pass through frequencies at ends, at vctrl."""
    low, high = (np.polyval(curve, end) for end in ends)
    if not high > low:
        raise blocks.BlockError("the fitted curve does not rise over the tuning range")
    scale = (frequencies[1] - frequencies[0]) / (high - low)
    return float(frequencies[0] + scale * (np.polyval(curve, vctrl) - low))


# Detector

def reset_time(corner):
    """Width of the detector's up and dn pulses with ref and div aligned, loaded by the pump."""
    folder = blocks.run_folder(corner, "reset")
    vdd = corner.vdd
    period = blocks.T_REF
    stop = (RESET_CYCLES + 0.5) * period
    div = blocks.reference(vdd, 2e-9).replace("ref", "div")
    text = blocks.deck_head("detector reset time", corner) + f"""
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
{blocks.TIES}

* Reference and divider edges, aligned, through kit buffers
{blocks.reference(vdd, 2e-9)}
{div}

* Detector loaded by the pump and filter
xpfd ref div low up upb dn dnb vdda 0 pfd
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb high high high low high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl high vdda 0 lpf
xwire_up up 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
.ic v(vcp)={corner.vmid:.4f} v(vz)={corner.vmid:.4f} v(vctrl)={corner.vmid:.4f}

.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 10p
wrdata reset.txt v(up) v(dn)
.endc
.end
"""
    data = waveform.simulate(folder, "reset", text, 200_000, "reset.txt", ("v(up)", "v(dn)"))
    return pulse_width(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, stop - 1.5 * period)


def pulse_width(t, up, dn, level, start):
    """Mean width of the first up and dn pulses that rise after start."""
    widths = []
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.crossings(t, wave, level, "rise")
        falls = measure.crossings(t, wave, level, "fall")
        rises = rises[rises > start]
        if rises.size == 0:
            raise blocks.BlockError(f"no {name} pulse after {start:.4g} s")
        after = falls[falls > rises[0]]
        if after.size == 0:
            raise blocks.BlockError(f"{name} does not fall after its rise at {rises[0]:.4g} s")
        widths.append(after[0] - rises[0])
    if not all(50e-12 < width < 2e-9 for width in widths):
        raise blocks.BlockError(f"detector pulses of {widths[0] * 1e12:.0f} and {widths[1] * 1e12:.0f} ps")
    return float(np.mean(widths))


# Loop

def channel_loop(channel, tuning, icp, filter_values, network):
    return loop.Loop(icp=icp, kvco=tuning.kvco, n=channel.n, c1=filter_values["c1"],
                     r2=filter_values["r2"] + filter_values["r_switch"], c2=filter_values["c2"],
                     r3=filter_values["r3"], c3=filter_values["c3"] + VCTRL_WIRE + network.shunt,
                     r_input=network.resistance, c_input=network.capacitance)


def conductance_effect(chosen, conductance, f):
    """Relative change of the pump-to-vctrl transimpedance at f when conductance is added on vctrl."""
    if not (conductance >= 0 and math.isfinite(conductance)):
        raise ValueError(f"conductance {conductance!r} S is not a positive number")
    if not (f > 0 and math.isfinite(f)):
        raise ValueError(f"frequency {f!r} Hz is not a positive number")
    s = 2j * np.pi * f

    # Solve the two filter nodes, vcp and vctrl
    input_branch = s * chosen.c_input / (1 + s * chosen.r_input * chosen.c_input) if chosen.c_input else 0.0
    pump_node = s * chosen.c1 + s * chosen.c2 / (1 + s * chosen.r2 * chosen.c2) + 1 / chosen.r3
    control_node = 1 / chosen.r3 + s * chosen.c3 + input_branch
    determinant = pump_node * control_node - 1 / chosen.r3 ** 2
    return float(abs(conductance * pump_node / (determinant + conductance * pump_node)))


def farthest(values, goal):
    """Entry of a mapping farthest from goal, as (key, value)."""
    key = max(values, key=lambda name: (abs(values[name] - goal), name))
    return key, values[key]


# Spur and folded noise

def spur_and_folding(loops, tunings, reset, mismatches):
    """Worst fractional spur over the channel set and mismatches, and the worst folded time noise."""
    worst = (None, -np.inf, None, None)
    folded = (None, -np.inf, None)
    grid = model.jitter_grid()
    for name, channel in channel_spurs().items():
        nearest = min(CHANNELS, key=lambda bench: abs(CHANNELS[bench].n - channel.n))
        chosen = loops[nearest]
        fvco = channel.frequency
        for mismatch in mismatches:
            total, nonlinear = model.charge_error(channel.k, channel.f, fvco, chosen.icp, mismatch, reset)
            frequency, level = model.worst_spur(chosen, total)
            if level > worst[1]:
                worst = (name, level, frequency, mismatch)
            if name == "middle":
                density = model.folded_psd(nonlinear, grid)
                size = float(np.trapezoid(density, grid))
                if size > folded[1]:
                    folded = (mismatch, size, density)
    return worst, folded


# Noise sources

def on_grid(source, grid):
    """A source's PSD on grid, interpolated on log axes."""
    return np.exp(np.interp(np.log(grid), np.log(source.frequency), np.log(np.maximum(source.psd, 1e-300))))


def loop_sources(sources, grid, fvco, folded):
    """model.Sources from block noise sources, each summed at its entry point.

    Phase at the reference and divider is in radians of the 125 MHz clock,
    at the oscillator in radians of its carrier, and at the output in
    radians of the fabric clock.
    """
    sums = {}
    for source in sources:
        psd = on_grid(source, grid)
        if source.point in ("reference", "divider", "output"):
            psd = psd / (2 * np.pi * source.carrier) ** 2
        elif source.point == "oscillator":
            psd = psd * (fvco / source.carrier) ** 2
        elif source.point != "pump current":
            raise blocks.BlockError(f"noise source {source.name} enters at an unknown point {source.point!r}")
        sums[source.point] = sums.get(source.point, 0.0) + psd
    missing = {"reference", "divider", "pump current", "oscillator", "output"} - set(sums)
    if missing:
        raise blocks.BlockError(f"no noise source at {', '.join(sorted(missing))}")
    return model.Sources(detector_time=sums["reference"], divider_time=sums["divider"],
                         pump_current=sums["pump current"], oscillator=sums["oscillator"],
                         output_time=sums["output"], folded_time=folded)


# Sampled model

def sampled_params(corner, bank, details, filters, inputs, delay, reset):
    """Sampled-model values of the middle channel's loop at this corner."""
    middle, values, network = details["middle"], filters["middle"], inputs["middle"]
    vlo, vhi = corner.window
    return sampled.Params(
        t_ref=blocks.T_REF, div_delay=delay, reset_pulse=reset,
        iunit=middle["icp"] / (sampled.TRIM_OFFSET + middle["code"]), mismatch=middle["mismatch"],
        leak=-LEAKAGE, c1=values["c1"], r2=values["r2"] + values["r_switch"], c2=values["c2"],
        r3=values["r3"], c3=values["c3"] + VCTRL_WIRE + network.shunt,
        r_input=network.resistance, c_input=network.capacitance,
        vlo=vlo, vmid=corner.vmid, vhi=vhi, bands=bank,
        fit_low=vco_bench.V_LOW, fit_high=vco_bench.V_HIGH)


def relock_run(params, droop, channel, code, restart_error, offsets):
    """Worst relock to 10 ppm and the plain wake's lock, as the logic's detector declares it, in microseconds."""
    runs = sampled.relock_runs(params, droop, restart_error, channel=channel, trim=code, horizon=RELOCK_HORIZON,
                               both_signs=False, offsets=offsets)
    plain = runs[False, restart_error]
    return max(run.settle for run in runs.values()) * 1e6, plain.lock_time() * 1e6


def coldstart_run(params, channel):
    return sampled.coldstart_us(params, channel, trim_target=TRIM.target)


def wake_and_start(lanes, params, details, standby, restart_errors):
    """Worst relock, refresh lock and cold start over the three channels, in microseconds, each run in the lanes.

    Every wake starts from the oscillator's state after standby on
    transistors, once with each of the divider's restart errors (the worst
    late and the worst early after the restart trial's correction). A wake
    whose oscillator does not start gives no relock figures.
    """
    droop = LEAKAGE * STANDBY / (params.c1 + params.c2 + params.c3 + params.c_input)
    jobs = {}
    for name, channel in CHANNELS.items():
        word = sampled.Channel(channel.k, channel.f)
        start = lanes.submit("sampled", coldstart_run, params, word)
        again = []
        if standby.oscillates:
            again = [lanes.submit("sampled", relock_run, params, droop, word, details[name]["code"], error,
                                  standby.terms) for error in restart_errors]
        jobs[name] = (start, again)
    relock, lock, coldstart = {}, {}, {}
    for name, (start, again) in jobs.items():
        coldstart[name] = start.result()
        if not again:
            say(f"{name} channel: no relock, because the oscillator does not start after standby; "
                f"cold start {coldstart[name]:.2f} us")
            continue
        results = [job.result() for job in again]
        relock[name] = max(result[0] for result in results)
        lock[name] = max(result[1] for result in results)
        say(f"{name} channel: relock {relock[name]:.2f} us after {droop * 1e3:.2f} mV of droop, "
            f"lock declared {lock[name]:.2f} us after the pump's enable, cold start {coldstart[name]:.2f} us")
    return relock, lock, coldstart


# Bench

class Ledger:
    """ngspice CPU seconds by stage of the bench."""

    def __init__(self):
        self.seconds = {}

    def add(self, seconds):
        for name, value in seconds.items():
            self.seconds[name] = self.seconds.get(name, 0.0) + value

    def figures(self):
        return {f"{name}_cpu_s": seconds for name, seconds in self.seconds.items()}


# Lanes

LANES = 4

# Lanes kept for the urgent stages
# A filler job (urgency above URGENT) leaves RESERVED lanes free, so that the
# fit's and the noise's next run never waits behind a long run of the wake or
# the restart. In the CI run of 0c0e2e8 both lanes of the tt bench were taken
# by the restart's and the wake's anchor chains for an hour while the fit's
# tuning points waited.
RESERVED = 1
URGENT = 1


def lane_count(environment=os.environ):
    """Lanes of this run: MAKFRAC_LANES, so that a shared machine can run two corners within its share, else LANES."""
    try:
        return bench.lane_count(LANES, environment)
    except ValueError as problem:
        raise blocks.BlockError(str(problem)) from None

# Order of the stages' waiting runs
# The fit and then the noise runs form the bench's longest chain. The long
# divider run and the wake's anchors go before the short runs, which then
# fill both lanes at the end.
URGENCY = {"fit": 0, "noise": 1, "delay": 2, "wake": 2, "standby": 2, "restart": 2, "reset": 3, "filter": 3,
           "pump": 3, "sampled": 3}

# Stages that run no ngspice and get no CPU figure
PYTHON_STAGES = {"sampled"}


def _serve(connection):
    while True:
        try:
            job = connection.recv()
        except EOFError:
            break
        if job is None:
            break
        function, arguments = job
        start = bench.child_cpu()
        try:
            outcome = ("done", function(*arguments))
        except Exception as problem:
            outcome = ("error", problem)
        spent = bench.child_cpu() - start
        try:
            connection.send((*outcome, spent))
        except Exception as problem:
            connection.send(("failed", f"the result could not be returned: {type(problem).__name__}: {problem}",
                             spent))
    connection.close()


class Lanes:
    """Jobs run in forked worker processes, the most urgent waiting job first.

    A job makes one ngspice run at a time, or as many as its width, and
    holds that many lanes, so the bench never runs more ngspice processes
    than it has lanes, plus one for each stage that has a worker of its own.
    A job less urgent than URGENT leaves reserve lanes free. Each worker
    counts the CPU of its own children, so every stage's figure stays exact
    while stages overlap. The workers are forked before any thread of the
    bench starts.
    """

    def __init__(self, ledger, count=None, own=(), reserve=0):
        count = lane_count() if count is None else count
        if not 0 <= reserve < count:
            raise ValueError(f"{reserve} reserved lanes do not leave one of {count} for the other stages")
        self.ledger = ledger
        self.count = count
        self.reserve = reserve
        self.busy = 0
        self.waiting = []
        # A stage in own gets a worker and a queue of its own, outside the lanes
        self.own = {stage: [] for stage in own}
        self.order = itertools.count()
        self.lock = threading.Condition()
        self.stopped = False
        context = multiprocessing.get_context("fork")
        self.workers = []
        for queue in [self.waiting] * count + list(self.own.values()):
            connection, end = context.Pipe()
            process = context.Process(target=_serve, args=(end,), daemon=True)
            process.start()
            end.close()
            self.workers.append((process, connection, queue))
        self.alive = len(self.workers)
        self.feeders = [threading.Thread(target=self._feed, args=worker, daemon=True) for worker in self.workers]
        for feeder in self.feeders:
            feeder.start()

    def submit(self, stage, function, *arguments, width=1):
        """A future of function(*arguments) run in a worker, its children's CPU counted to stage."""
        limit = 1 if stage in self.own else self.count
        if not 1 <= width <= limit:
            raise ValueError(f"a job of width {width} does not fit {limit} lanes")
        future = concurrent.futures.Future()
        with self.lock:
            if self.stopped:
                raise blocks.BlockError(f"no {stage} run can start: the bench has stopped")
            heapq.heappush(self.own.get(stage, self.waiting),
                           (URGENCY[stage], next(self.order), width, stage, function, arguments, future))
            self.lock.notify_all()
        return future

    def _startable(self, queue):
        if queue is not self.waiting:
            return bool(queue)
        if not self.waiting:
            return False
        urgency, _, width, *_ = self.waiting[0]
        room = self.count - (self.reserve if urgency > URGENT else 0)
        return self.busy + width <= room

    def _feed(self, process, connection, queue):
        # A worker of its own holds no lane
        lanes = queue is self.waiting
        while True:
            # Wait for the most urgent job to fit, so that a wide job is never passed over
            with self.lock:
                while not self.stopped and not self._startable(queue):
                    self.lock.wait()
                if self.stopped:
                    break
                _, _, width, stage, function, arguments, future = heapq.heappop(queue)
                width = width if lanes else 0
                self.busy += width
            outcome = None
            if future.set_running_or_notify_cancel():
                try:
                    connection.send((function, arguments))
                    outcome = connection.recv()
                except (EOFError, OSError):
                    future.set_exception(blocks.BlockError(f"worker {process.pid} ended without a result"))
                    with self.lock:
                        self.busy -= width
                        self.alive -= 1
                        if not self.alive:
                            self._stop()
                        self.lock.notify_all()
                    return
                except Exception as problem:
                    outcome = ("failed", f"{stage} run: {type(problem).__name__}: {problem}", 0.0)
            with self.lock:
                self.busy -= width
                if outcome and stage not in PYTHON_STAGES:
                    self.ledger.add({stage: outcome[2]})
                self.lock.notify_all()
            if outcome:
                status, value, future.cpu_seconds = outcome
                if status == "done":
                    future.set_result(value)
                elif status == "error":
                    future.set_exception(value)
                else:
                    future.set_exception(blocks.BlockError(value))
        with contextlib.suppress(OSError):
            connection.send(None)

    def _stop(self):
        self.stopped = True
        for queue in (self.waiting, *self.own.values()):
            for *_, future in queue:
                if future.set_running_or_notify_cancel():
                    future.set_exception(blocks.BlockError("the bench stopped before this run"))
            queue.clear()
        self.lock.notify_all()

    def stop(self):
        """Fail every waiting job; running jobs end on their own."""
        with self.lock:
            self._stop()

    def close(self):
        """Wait for the running jobs and end the workers."""
        self.stop()
        for feeder in self.feeders:
            feeder.join()
        for process, connection, _ in self.workers:
            connection.close()
            process.join()


class LanePool:
    """pool.map over the lanes: each item a job of stage, the results in order."""

    def __init__(self, lanes, stage):
        self.lanes = lanes
        self.stage = stage

    def map(self, function, items):
        jobs = [self.lanes.submit(self.stage, function, item) for item in items]
        try:
            return [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise


def filter_runs(corner, tunings, starts):
    """Filter values and the oscillator's control input at each channel's lock point.

    The input's AC run holds the amplitude loop at the level that the
    oscillator runs start from, taken from the anchors.
    """
    filters = {name: blocks.filter_values(corner, round(tuning.vlock, 4)) for name, tuning in tunings.items()}
    inputs = {}
    for name, tuning in tunings.items():
        vlock = round(tuning.vlock, 4)
        level = vco_bench.regulation_level(starts, tuning.band, vlock)
        say(f"{name} channel: oscillator input with vreg held at {level:.4f} V")
        inputs[name] = blocks.vco_input(corner, tuning.band, vlock, regulation=level)
    return filters, inputs


def noise_runs(lanes, noise, corner, tuned, starts):
    """The middle channel's oscillator noise and the in-band noise runs, started once it is tuned.

    Every oscillator deck holds vreg at the level of starts, the anchors' start states.
    """
    tuning = tuned["middle"].result()
    band, vlock = tuning.band, tuning.vlock
    code = TRIM.code(tuning.f_low, tuning.f_high)[0]
    coupled, probes = noise.isf_probes(corner)
    times = noise.kick_times()

    # Take vreg from the anchors here
    # Each lane is a process of its own that knows only the anchors it ran,
    # so a lane left to look them up may start its run from the operating
    # point instead.
    regulation = vco_bench.regulation_level(starts.result(), band, vlock)
    noise.say(f"ISF: {times.size} kicks of {noise.KICK_CHARGE * 1e15:.0f} fC into outp, band {band}, "
              f"vctrl {vlock:.4f} V, vreg held at {regulation:.4f} V")
    kicked = lanes.submit("noise", noise.isf_run, corner, band, vlock, times, "isf_kicked", probes, regulation)
    reference = lanes.submit("noise", noise.isf_run, corner, band, vlock, [], "isf_reference", probes, regulation)
    in_band = [lanes.submit("noise", noise.detector_noise, corner, vlock, code),
               lanes.submit("noise", noise.pump_noise, corner, vlock, code),
               lanes.submit("noise", noise.divider_noise, corner),
               lanes.submit("noise", noise.output_noise, corner, band, vlock, regulation)]
    try:
        runs = kicked.result(), reference.result()
        kicks = noise.read_kicks(*runs, times, coupled, probes, kicked.cpu_seconds + reference.cpu_seconds)
        oscillator = lanes.submit("noise", noise.oscillator_noise, corner, band, vlock, tuning.kvco, kicks,
                                  regulation).result()
        return oscillator, [job.result() for job in in_band]
    except BaseException:
        for job in in_band:
            job.cancel()
        raise


def trimmed_pump(pumps, tuning, code):
    return blocks.pump_figures(pumps, round(tuning.vlock, 4), code)


def run(corner, temperature):
    ledger = Ledger()
    targets = {name: channel.frequency for name, channel in CHANNELS.items()}
    conditions = opposite_conditions(corner.vdd)

    # Estimate the jitter at tt alone, where its row holds, to save the noise runs elsewhere
    # The block noise sources come from makfrac.noise once it is in the
    # package; until then jitter_ps is not printed and its row stays open.
    noise = None
    if corner.name != JITTER_CORNER:
        say(f"jitter is estimated at {JITTER_CORNER} alone, as its row")
    elif importlib.util.find_spec("makfrac.noise") is None:
        say("no block noise sources in this package, so no jitter estimate")
    else:
        noise = importlib.import_module("makfrac.noise")

    # Start the runs that need no tuning
    # The fit's anchors go first. The wake and the noise wait in threads of
    # their own for the channels they need. The standby chain, one run after
    # another for over an hour, gets a worker of its own, so that it holds no
    # lane from the bench's other runs.
    lanes = Lanes(ledger, own=("standby",), reserve=min(RESERVED, lane_count() - 1))
    tuned = {name: concurrent.futures.Future() for name in CHANNELS}
    chains = concurrent.futures.ThreadPoolExecutor(max_workers=len(conditions) + 2)
    try:
        starts = lanes.submit("fit", vco_bench.anchor, corner.header, corner.netlist, corner.folder / "vco", (),
                              lanes.count, width=lanes.count)
        delay = lanes.submit("delay", blocks.divider_delay, corner, CHANNELS["middle"].frequency)
        reset = lanes.submit("reset", reset_time, corner)
        standby = lanes.submit("standby", wake.standby_and_wake, corner.header, corner.netlist, corner.vdd,
                               corner.folder / "standby")
        restarted = chains.submit(restart.trial_errors, corner, restart.PHASES, LanePool(lanes, "restart"))
        wakes = [chains.submit(wake_counts, lanes, corner, condition, tuned, targets) for condition in conditions]
        noisy = chains.submit(noise_runs, lanes, noise, corner, tuned, starts) if noise else None

        # Oscillator at the three channels, then the filter at their lock points
        tunings, at_vmid = oscillator(corner, lanes, starts.result(), tuned)
        filters, inputs = lanes.submit("filter", filter_runs, corner, tunings, starts.result()).result()
        delay, reset = delay.result(), reset.result()
        say(f"divider delay {delay * 1e12:.1f} ps, detector pulses {reset * 1e12:.1f} ps")
        counts = [job.result() for job in wakes]
        others = {} if None in counts else {key: value for count in counts for key, value in count.items()}

        # Pump at each trim code that a channel or a wake asks for
        codes = {name: TRIM.code(tuning.f_low, tuning.f_high)[0] for name, tuning in tunings.items()}
        wanted = [(round(tunings[name].vlock, 4), code) for name, code in codes.items()]
        wanted += [(round(tunings[name].vlock, 4), TRIM.code(f_low, f_high)[0])
                   for (name, *_), (f_low, f_high) in others.items()]
        pumps = lanes.submit("pump", blocks.pump_points, corner, wanted).result()
        noisy = noisy.result() if noisy else None
        standby, restarted = standby.result(), restarted.result()
    except BaseException:
        for future in tuned.values():
            if not future.done():
                future.set_exception(blocks.BlockError("the oscillator fit failed"))
        lanes.stop()
        raise
    finally:
        chains.shutdown(wait=True)
        lanes.close()
    for stage, seconds in ledger.seconds.items():
        say(f"{stage}: {seconds:.1f} s ngspice CPU")

    # Trim and loop of each channel
    sampling = model.sampling_delay(delay)
    loops, bandwidths, margins, details = {}, {}, {}, {}
    for name, channel in CHANNELS.items():
        tuning = tunings[name]
        code, clamped = TRIM.code(tuning.f_low, tuning.f_high)
        icp, mismatch = trimmed_pump(pumps, tuning, code)
        loops[name] = channel_loop(channel, tuning, icp, filters[name], inputs[name])
        bandwidths[name], margins[name] = model.loop_figures(loops[name], sampling)

        # Check that the input's conductance may stay out of the loop
        # The linear and sampled loops have no element for it, and its share
        # of the filter's admittance is largest at the lower of crossover and
        # bandwidth.
        low = min(loop.crossover_hz(loops[name]), bandwidths[name])
        effect = conductance_effect(loops[name], inputs[name].conductance, low)
        say(f"{name} channel: input conductance {inputs[name].conductance * 1e9:.2f} nS changes the filter "
            f"by {effect * 100:.4f} % at {low / 1e6:.3f} MHz")
        if effect > CONDUCTANCE_LIMIT:
            raise blocks.BlockError(f"{name} channel: the oscillator input's conductance of "
                                    f"{inputs[name].conductance * 1e9:.2f} nS changes the filter by "
                                    f"{effect * 100:.3f} % at {low / 1e6:.3f} MHz, more than "
                                    f"{CONDUCTANCE_LIMIT * 100:g} %")
        details[name] = {"band": tuning.band, "vlock": tuning.vlock, "kvco": tuning.kvco,
                         "delta_count": TRIM.delta(tuning.f_low, tuning.f_high), "code": code,
                         "clamped": clamped, "icp": icp, "mismatch": mismatch,
                         "bandwidth": bandwidths[name], "margin": margins[name],
                         "filter": filters[name], "input": asdict(inputs[name])}
        say(f"{name} channel: count difference {details[name]['delta_count']}, trim {code}"
            f"{' (clamped)' if clamped else ''}, Icp {icp * 1e6:.2f} uA, mismatch {mismatch * 100:.2f} %, "
            f"bandwidth {bandwidths[name] / 1e6:.3f} MHz, margin {margins[name]:.1f} deg")

    # Bandwidth with the other condition's trim
    retrimmed = {}
    for (name, vdd, other_temperature), (f_low, f_high) in others.items():
        code, _ = TRIM.code(f_low, f_high)
        icp, _ = trimmed_pump(pumps, tunings[name], code)
        retrimmed[name, vdd, other_temperature] = model.loop_figures(replace(loops[name], icp=icp), sampling)[0]
        say(f"{name} channel trimmed at {vdd:g} V, {other_temperature:g} C: trim {code}, "
            f"bandwidth here {retrimmed[name, vdd, other_temperature] / 1e6:.3f} MHz")

    # Relock and cold start
    params = sampled_params(corner, bank_curves(tunings, targets, at_vmid, round(corner.vmid, 4)),
                            details, filters, inputs, delay, reset)
    for line in wake.report(standby):
        say(line)
    low, high = restarted["corrections"]
    say(f"divider restart error {restarted['late'] * 1e9:+.3f} and {restarted['early'] * 1e9:+.3f} ns after the "
        f"trial's correction of {low} to {high} cycles, the worst late and early over the release phase, "
        f"from {max(restarted['held'].values()) * 1e9:.3f} ns uncorrected")
    lanes = Lanes(ledger)
    try:
        relock, lock, coldstart = wake_and_start(lanes, params, details, standby,
                                                 (restarted["late"], restarted["early"]))
    finally:
        lanes.close()

    # Fractional spur and folded noise
    nominal = float(np.mean([details[name]["mismatch"] for name in CHANNELS]))
    (spur_channel, spur, spur_offset, spur_mismatch), (folded_mismatch, _, folded) = spur_and_folding(
        loops, tunings, reset, (nominal, MISMATCH_LIMIT, -MISMATCH_LIMIT))
    say(f"worst fractional spur {spur:.1f} dBc at {spur_offset / 1e3:.1f} kHz, channel {spur_channel}, "
        f"mismatch {spur_mismatch * 100:.2f} % (estimate)")

    # Jitter of the middle channel
    figures, spectra, jitter = {}, {}, None
    if noisy:
        oscillator_source, in_band = noisy
        middle = CHANNELS["middle"]
        sources = [oscillator_source] + noise.in_band_sources(*in_band, details["middle"]["icp"])
        noise.say(f"oscillator: L(1 MHz) {oscillator_source.figures['l1m_dbc_hz']:.1f} dBc/Hz")
        grid = model.jitter_grid()
        spectra = model.output_phase(loops["middle"], loop_sources(sources, grid, middle.frequency, folded),
                                     grid, temperature + 273.15)
        jitter = model.rms_jitter(grid, sum(spectra.values()), middle.frequency / model.OUTPUT_DIVIDE)
        for name, psd in spectra.items():
            say(f"jitter from {name}: "
                f"{model.rms_jitter(grid, psd, middle.frequency / model.OUTPUT_DIVIDE) * 1e15:.1f} fs (estimate)")

    bw_key, bw = farthest(bandwidths, BANDWIDTH_GOAL)
    wake_key, bw_wake = farthest(retrimmed, BANDWIDTH_GOAL) if retrimmed else ((), None)
    figures["bw_mhz"] = bw / 1e6
    figures["pm_deg"] = min(margins.values())
    if jitter is not None:
        figures["jitter_ps"] = jitter * 1e12
    if relock:
        figures["relock_us"] = max(relock.values())
        figures["refresh_lock_us"] = max(lock.values())
    figures["coldstart_us"] = max(coldstart.values())
    figures["frac_spur_dbc"] = spur
    if bw_wake is not None:
        figures["bw_wake_mhz"] = bw_wake / 1e6
    record = {"channels": details, "tunings": {name: asdict(tuning) for name, tuning in tunings.items()}, "divider_delay": delay, "reset": reset,
              "wake": {f"{name} {vdd:g} V {other:g} C": value for (name, vdd, other), value in retrimmed.items()},
              "spur": {"channel": spur_channel, "dbc": spur, "offset": spur_offset, "mismatch": spur_mismatch},
              "folded": {"mismatch": folded_mismatch, "grid": model.jitter_grid().tolist(),
                         "psd": folded.tolist()},
              "spectra": {name: psd.tolist() for name, psd in spectra.items()},
              "relock": relock, "lock": lock, "coldstart": coldstart, "sampled": asdict(params),
              "standby": asdict(standby), "restart": restarted,
              "temperature": temperature, "figures": figures,
              "worst": {"bandwidth": bw_key, "wake": list(wake_key)}}
    record["cpu"] = ledger.seconds
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return figures | ledger.figures()


def main():
    try:
        corner = blocks.corner_from_environment()
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError:
            raise blocks.BlockError("environment variable SIGNOFF_TEMP is not set") from None
        except ValueError:
            raise blocks.BlockError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
        say(f"corner {corner.name}, vdd {corner.vdd:g} V, {temperature:g} C")
        figures = run(corner, temperature)
    except (blocks.BlockError, wake.WakeError, sampled.PlantError, waveform.SimulationError, vco_bench.BenchError,
            ValueError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # Add the stages, because the workers' own Python time, the sampled model's above all, is no ngspice time
    spent = sum(value for name, value in figures.items() if name.endswith("_cpu_s"))
    say(f"ngspice CPU time {spent:.1f} s, with the workers' own {bench.child_cpu() - spent:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
