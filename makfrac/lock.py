"""Loop lock bench."""

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from makfrac import blocks, loop, mash, measure, sampled, vco_bench, waveform
from makfrac.blocks import EDGE_TIME, FREF, T_REF, TIES, bit_nets, deck_head, driven, reference, run_folder

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
RTL_BUILD = ROOT / "build" / "rtl"

# Settling run
# The linear model's frequency error stays under 1 ppm from about 6 us on,
# and the frequency error is taken over the last microsecond.
SETTLE_STOP = 7e-6
SETTLE_WINDOW = 1e-6
FIRST_EDGE = 5e-9
START_ERROR = 0.5e-9
SETTLE_MAX_STEP = 1e-9
GRID_STEP = 100e-12
GRID_MARGIN = 150e-12
GRID_TAIL = 350e-12
SETTLE_POINTS = 3_000_000

# Integration methods of the settling deck
# Gear's rule of order 2 damps the stiff buffer outputs. Full trapezoidal
# runs rang on them at every corner and stopped at fast (note "Settling run:
# the trapezoidal rule rings at every corner").
SETTLE_METHODS = {"gear": "gear maxord=2", "trap": "trap"}
SETTLE_METHOD = "gear"

# Wire load on vctrl in the settling deck
VCTRL_WIRE = 10e-15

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
# OSC_START on, once the tank has grown to its full swing. The tank is still
# speeding up, so a 28 ns probe placed the reference 8 ps later and moved the
# correction ratio at slow by 3.7 % (note "Lock bench too long for CI").
TEN_PROBE = 40e-9
OSC_START = 12e-9
MASH_WARMUP = 20

# Divider periods from the rising edge on which the modulator computes P to
# the period that P sets. The sync's first rank loads P on the falling edge of
# the same period and its second rank on the next rising edge, so P sets the
# period after the one it was computed in.
SYNC_LATENCY = 1


class LockError(blocks.BlockError):
    pass


@dataclass
class Characterisation:
    fit: blocks.OscillatorFit
    code: int
    delay: float
    icp: float
    filter: dict
    network: blocks.InputNetwork
    realised: blocks.RealisedInput


def load_characterisation(path):
    """Characterisation and channel from a fit.json that characterise wrote."""
    try:
        record = json.loads(Path(path).read_text())
        parts = Characterisation(fit=blocks.OscillatorFit(**record["fit"]), code=int(record["code"]),
                                 delay=float(record["delay"]), icp=float(record["icp"]),
                                 filter={key: float(value) for key, value in record["filter"].items()},
                                 network=blocks.InputNetwork(**record["network"]),
                                 realised=blocks.RealisedInput(**record["realised"]))
        channel = blocks.Channel(int(record["k"]), int(record["f"]))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as problem:
        raise LockError(f"{path}: no characterisation ({type(problem).__name__}: {problem})") from None
    missing = {"c1", "r2", "c2", "r3", "c3", "r_switch"} - set(parts.filter)
    if missing:
        raise LockError(f"{path}: filter values {', '.join(sorted(missing))} are missing")
    numbers = [parts.delay, parts.icp, *parts.filter.values(), *asdict(parts.network).values(),
               *asdict(parts.realised).values(), parts.fit.vlock, *parts.fit.coefficients]
    if not all(np.isfinite(value) for value in numbers):
        raise LockError(f"{path}: a characterisation value is not finite")
    return parts, channel


def say(text):
    blocks.say(f"lock: {text}")


def channel_from_environment():
    """Channel from MAKFRAC_K and MAKFRAC_F, each defaulting to the bench's own."""
    words = {}
    for name, default in (("MAKFRAC_K", blocks.DEFAULT_CHANNEL.k), ("MAKFRAC_F", blocks.DEFAULT_CHANNEL.f)):
        text = os.environ.get(name, "").strip()
        try:
            words[name] = int(text) if text else default
        except ValueError:
            raise LockError(f"{name} is not an integer: {text!r}") from None
    try:
        return blocks.Channel(words["MAKFRAC_K"], words["MAKFRAC_F"])
    except (TypeError, ValueError) as problem:
        raise LockError(f"channel: {problem}") from None


# Phase-domain source

def ratio_sequence(channel, count):
    return mash.ratios(channel.k, channel.f, count)


def ideal_edges(ratios, first_edge, f_target):
    """Divider edge times of an oscillator exactly at f_target.

    The mean quantisation offset is removed, so that the edges lie about the
    reference edges first_edge + k T_REF on average.
    """
    ratios = np.asarray(ratios, dtype=float)
    cycles = np.concatenate(([0.0], np.cumsum(ratios)))
    mean_ratio = f_target / FREF
    offset = np.mean(cycles - mean_ratio * np.arange(cycles.size))
    return first_edge + (cycles - offset) / f_target


def phase_source(fit, delay, edges, vdd, f_target):
    """Oscillator and divider as one behavioural source of divider edges.

    psi is the oscillator's lag behind an ideal oscillator at f_target, in ns,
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
bpsi 0 psi i = -({frequency_error})/{f_target:.12e}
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

def settling_model(parts, n):
    """Linear model of the settling run's loop, with the same load on vctrl."""
    values, network = parts.filter, parts.network
    return loop.Loop(icp=parts.icp, kvco=parts.fit.kvco_lock, n=n,
                     c1=values["c1"], r2=values["r2"] + values["r_switch"], c2=values["c2"], r3=values["r3"],
                     c3=values["c3"] + VCTRL_WIRE + network.shunt,
                     r_input=network.resistance, c_input=network.capacitance)


def linear_phase_errors(model, periods):
    """Phase error t_div - t_ref of the linear model at each of periods reference edges."""
    return loop.predicted_errors(model, START_ERROR, T_REF * np.arange(periods))


def sampled_params(parts, channel):
    """Sampled-model values of the settling run's loop, tuned at vctrl as its source is."""
    fit, values, network = parts.fit, parts.filter, parts.network
    bands = [None] * sampled.BANDS
    bands[fit.band] = sampled.shifted_fit(fit.coefficients, fit.vlock, channel.frequency)
    return sampled.Params(bands=tuple(bands), fit_low=fit.vctrl[0], fit_high=fit.vctrl[-1],
                          tuning_node="vctrl", iunit=parts.icp / (sampled.TRIM_OFFSET + parts.code),
                          div_delay=parts.delay, leak=0.0,
                          c1=values["c1"], r2=values["r2"], c2=values["c2"], r3=values["r3"],
                          c3=values["c3"] + VCTRL_WIRE + network.shunt,
                          r_input=network.resistance, c_input=network.capacitance)


def model_phase_errors(parts, channel, ratios, periods):
    """Phase error t_div - t_ref of the sampled model at each of periods reference edges.

    Like the settling run's edge train, it carries the modulator's quantisation.
    """
    return sampled.phase_step(sampled_params(parts, channel), START_ERROR, periods,
                              ratios=ratios, n=channel.n, band=parts.fit.band, trim=parts.code)


def model_error_pct(measured, predicted, step=START_ERROR):
    """Largest gap between measured and modelled phase errors, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.size != predicted.size:
        raise ValueError(f"{measured.size} measured and {predicted.size} modelled phase errors")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("phase errors hold NaN or infinite values")
    if not step > 0:
        raise ValueError(f"step {step!r} must be positive")
    return float(np.max(np.abs(measured - predicted)) / step * 100)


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


def settling_deck(corner, parts, edges, grid, f_target, method=SETTLE_METHOD):
    if method not in SETTLE_METHODS:
        raise ValueError(f"integration method {method!r} is none of {', '.join(SETTLE_METHODS)}")
    fit, delay, code = parts.fit, parts.delay, parts.code
    vlock = fit.vlock
    psi0 = (START_ERROR - delay) * 1e9
    return deck_head(f"lock settling run, corner {corner.name}", corner, SETTLE_METHODS[method]) + f"""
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
xlpf vcp vz vctrl high vdda 0 lpf
xwire_up up 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f
xwire_vctrl vctrl 0 cparasitic c={VCTRL_WIRE:.3e}
xwire_vlo vlo 0 cparasitic c=10f
xwire_vpre vpre 0 cparasitic c=10f
xwire_iunit iunit 0 cparasitic c=5f
xwire_vhi vhi 0 cparasitic c=10f

* Oscillator's control input, fitted at this corner
{parts.realised.netlist("vctrl")}

* Oscillator and divider, behavioural
{phase_source(fit, delay, edges, corner.vdd, f_target)}

{grid_source(grid)}

.ic v(vcp)={vlock:.6f} v(vz)={vlock:.6f} v(vctrl)={vlock:.6f} v(vin_c)={vlock:.6f} v(psi)={psi0:.6f}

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


def quantisation(edges, first_edge):
    """Offset of each ideal divider edge from its reference edge, the modulator's own phase error."""
    edges = np.asarray(edges, dtype=float)
    return edges - (first_edge + T_REF * np.arange(edges.size))


def settle_time(model, limit=1e-6, stop=2 * SETTLE_STOP):
    """Time after which the model's frequency error stays under limit (a fraction)."""
    t, errors = loop.step_response(model, START_ERROR, stop, 20001)
    above = np.flatnonzero(np.abs(np.gradient(errors, t)) >= limit)
    if above.size and above[-1] == t.size - 1:
        raise ValueError(f"the model's frequency error is still {limit * 1e6:g} ppm or more "
                         f"at {stop * 1e6:g} us")
    return float(t[above[-1] + 1]) if above.size else 0.0


def edge_cycles(ratios, count):
    """Oscillator cycles before each of the first count divider edges."""
    if count > len(ratios) + 1:
        raise ValueError(f"{count} divider edges but only {len(ratios)} ratios")
    return np.concatenate(([0], np.cumsum(ratios)))[:count]


def frequency_error_ppm(edges, cycles, start, target):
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


def settling_run(corner, channel, parts, method=SETTLE_METHOD, name="settle"):
    fit, delay, code = parts.fit, parts.delay, parts.code
    folder = run_folder(corner, name)
    count = int(np.ceil((SETTLE_STOP - FIRST_EDGE) / T_REF)) + 8
    ratios = ratio_sequence(channel, count)
    edges = ideal_edges(ratios, FIRST_EDGE, channel.frequency)

    # Place the time grid on the predicted edges
    references = FIRST_EDGE + T_REF * np.arange(int((SETTLE_STOP - FIRST_EDGE) / T_REF) + 1)
    model = settling_model(parts, channel.n)
    predicted = edges[:references.size] + loop.predicted_errors(model, START_ERROR, references - FIRST_EDGE)
    grid, windows = time_grid(predicted)
    grid = clear_of(grid, reference_corners(references), 10e-12)
    deck = folder / "settle.cir"
    deck.write_text(settling_deck(corner, parts, edges, grid, channel.frequency, method))

    say(f"settling run: {SETTLE_STOP * 1e6:g} us, {method}, band {fit.band}, trim {code}, "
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
    error_ppm = frequency_error_ppm(div_edges, cycles, SETTLE_STOP - SETTLE_WINDOW, channel.frequency)
    inside = t >= SETTLE_STOP - SETTLE_WINDOW
    psi_ppm = abs(np.polyfit(t[inside], data["v(psi)"][inside] * 1e-9, 1)[0]) * 1e6
    errors = measure.phase_errors(ref_edges, div_edges)
    check_on_grid(div_edges, windows)

    # Compare with the models at each reference edge
    # The linear model has no modulator, so its quantisation is taken out of
    # the run's errors for that comparison.
    offsets = quantisation(edges, FIRST_EDGE)[:errors.size]
    loop_errors = errors - offsets
    modelled = model_phase_errors(parts, channel, ratios, errors.size)
    linear = linear_phase_errors(model, errors.size)
    model_error = model_error_pct(errors, modelled)
    linear_error = model_error_pct(loop_errors, linear)
    vctrl = data["v(vctrl)"]
    if vctrl.min() < fit.vctrl[0] or vctrl.max() > fit.vctrl[-1]:
        raise LockError(f"vctrl left the fitted range: {vctrl.min():.4f} to {vctrl.max():.4f} V")

    # Save traces for the plot
    step = max(1, t.size // 4000)
    np.savetxt(folder / "settle_trace.csv",
               np.column_stack((t[::step], vctrl[::step], data["v(psi)"][::step] + delay * 1e9)),
               delimiter=",", header="time_s,vctrl_v,lag_ns", comments="")
    np.savetxt(folder / "settle_phase.csv",
               np.column_stack((ref_edges[:errors.size], errors, loop_errors, modelled - offsets, linear)),
               delimiter=",", header="ref_edge_s,phase_error_s,loop_error_s,model_error_s,linear_error_s",
               comments="")
    return {
        "freq_error_ppm": error_ppm,
        "model_error_pct": model_error,
        "linear_error_pct": linear_error,
        "model_settle_us": settle_time(model) * 1e6,
        "freq_error_state_ppm": psi_ppm,
        "settle_cpu_s": cpu["seconds"],
        "settle_points": cpu["points"],
        "last_phase_error_ps": float(np.mean(errors[-int(SETTLE_WINDOW / T_REF):]) * 1e12),
    }


# Ten-cycle run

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


def modulator_reference(channel, count):
    """P after each of the first count divider edges, as the d_cosim shell gives them."""
    model = mash.Mash111()
    model.warm_up(channel.k, channel.f, MASH_WARMUP)
    return [model.clock(channel.k, channel.f) for _ in range(count)]


def ten_cycle_deck(corner, channel, fit, code, first_ref, stop, pump_on):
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
+ high high high low high low high low low rst_div rst_pfd vctrl vlo vhi below above high vdda vdd 0 makfrac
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
.model mash d_cosim simulation="ivlng" sim_args=["mash111.vvp" "+k={channel.k}" "+f={channel.f}" "+warmup={MASH_WARMUP}"] delay=10p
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


def run_ten(corner, channel, fit, code, first_ref, stop, pump_on, name):
    folder = run_folder(corner, name)
    vvp = RTL_BUILD / "mash111.vvp"
    if not vvp.is_file():
        raise LockError(f"{vvp} does not exist (make rtl)")
    shutil.copy(vvp, folder / "mash111.vvp")
    deck = folder / "ten.cir"
    deck.write_text(ten_cycle_deck(corner, channel, fit, code, first_ref, stop, pump_on))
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


def ten_cycle_run(corner, channel, fit, code):
    """Probe and ten-cycle run, which need the band, the trim code and the lock vctrl alone."""
    level = corner.vdd / 2

    # Probe the divider and the oscillator with the pump off
    # The probe ends soon after the anchor edge, and the remaining edges are
    # predicted from the oscillator's period and the modulator's ratios.
    say(f"ten-cycle run, probe: pump off, {TEN_PROBE * 1e9:.0f} ns")
    free, probe_cpu = run_ten(corner, channel, fit, code, TEN_RELEASE, TEN_PROBE, False, "ten_free")
    edges = measure.crossings(free["time"], free["v(div)"], level, "rise")
    if edges.size < TEN_SKIP + 1:
        raise LockError(f"{edges.size} divider edges in the probe, {TEN_SKIP + 1} needed")
    tank = vco_bench.oscillation(free["time"], free["v(xip.outp)"] - free["v(xip.outn)"], OSC_START)
    ratios = window_moduli(modulator_reference(channel, TEN_SKIP + TEN_CYCLES))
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
    data, cpu = run_ten(corner, channel, fit, code, first_ref, stop, True, "ten")
    return data, {
        "probe_cpu_s": probe_cpu["seconds"],
        "probe_points": probe_cpu["points"],
        "ten_cpu_s": cpu["seconds"],
        "ten_points": cpu["points"],
        "ten_span_s": float(data["time"][-1]),
    }


def analyse_ten(data, corner, channel, icp, values):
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
    expected = modulator_reference(channel, codes.size)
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
    """Step time of the whole transistor loop and the CPU time of a settling run at that rate."""
    per_step = ten["ten_cpu_s"] / ten["ten_points"]
    full = ten["ten_cpu_s"] * SETTLE_STOP / ten["ten_span_s"]
    return per_step, full


def fit_channel(corner, channel, pool):
    """Band, fitted f(vctrl) and pump trim code for the channel.

    The band search starts at the band that the anchor runs point to, and
    its oscillator runs go two at a time through pool.
    """
    fit = blocks.fit_oscillator(corner, channel.frequency, pool, width=2, predict=True)
    code = blocks.trim_code(fit.kvco_window, corner.vdd)
    say(f"band {fit.band}, lock vctrl {fit.vlock:.4f} V, Kvco {fit.kvco_lock / 1e6:.1f} MHz/V "
        f"at lock and {fit.kvco_window / 1e6:.1f} MHz/V over the window, trim {code}, "
        f"fit within {fit.residual_ppm:.0f} ppm")
    return fit, code


def characterise(corner, channel, fit, code, delay):
    """Pump, filter and control input at the fitted lock point, and record them with the fit.

    delay is the future of the divider delay, which runs beside the fit.
    """
    icp, currents = blocks.pump_current(corner, code, fit.vlock)

    # Fit the oscillator's control input and size its stand-in
    network = blocks.vco_input(corner, fit.band, fit.vlock)
    realised = blocks.realise_input(corner, network, fit.vlock)
    values = blocks.filter_values(corner)
    delay = delay.result()
    say(f"divider delay {delay * 1e12:.1f} ps, Icp {icp * 1e6:.2f} uA "
        f"(up {currents['iup'] * 1e6:.2f}, down {currents['idn'] * 1e6:.2f})")
    say(f"oscillator input {network.capacitance * 1e12:.3f} pF behind {network.resistance / 1e3:.3f} kohm, "
        f"shunt {network.shunt * 1e15:.1f} fF (rppd {realised.length * 1e6:.2f} um, "
        f"cmim {realised.side * 1e6:.2f} um square)")
    parts = Characterisation(fit, code, delay, icp, values, network, realised)
    (corner.folder / "fit.json").write_text(json.dumps(
        asdict(parts) | {"k": channel.k, "f": channel.f}, indent=1))
    return parts


def run_bench(corner, channel, characterise_only=False, method=SETTLE_METHOD):
    """Characterisation and both arms, at most three ngspice at a time.

    Returns the characterisation and, unless characterise_only, the settling
    run's and the ten-cycle run's figures.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        # Take the divider delay beside the fit
        # The fit's runs share the pool with the divider bench, so they go
        # two at a time until it ends and three at a time after it.
        delay = pool.submit(blocks.divider_delay, corner, channel.frequency)
        fit, code = fit_channel(corner, channel, pool)

        # Start the ten-cycle arm as soon as the band and trim are known
        # Its decks need nothing else, so it runs beside the rest of the
        # characterisation and then beside the settling run.
        cycles = None if characterise_only else pool.submit(ten_cycle_run, corner, channel, fit, code)
        parts = characterise(corner, channel, fit, code, delay)
        model = settling_model(parts, channel.n)
        say(f"settling model: phase margin {loop.phase_margin_deg(model):.1f} deg, "
            f"bandwidth {loop.bandwidth_hz(model) / 1e6:.3f} MHz, under 1 ppm after "
            f"{settle_time(model) * 1e6:.2f} us")
        if characterise_only:
            return parts, None, None

        settle = settling_run(corner, channel, parts, method)
        data, cpu = cycles.result()
    return parts, settle, analyse_ten(data, corner, channel, parts.icp, parts.filter) | cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock bench at the corner that signoff sets.")
    parser.add_argument("--characterise-only", action="store_true",
                        help="fit the blocks for the channel and stop before the loop runs")
    args = parser.parse_args(argv)
    try:
        corner = blocks.corner_from_environment()
        channel = channel_from_environment()
        say(f"corner {corner.name}, vdd {corner.vdd:g} V, target {channel.frequency / 1e9:.9f} GHz "
            f"(K {channel.k}, F {channel.f})")
        parts, settle, ten = run_bench(corner, channel, args.characterise_only)
        if args.characterise_only:
            return 0
        say(f"settling run: {settle['settle_points']:.0f} points, {settle['settle_cpu_s']:.0f} s CPU")
        say(f"probe: {ten['probe_points']:.0f} points, {ten['probe_cpu_s']:.0f} s CPU")
        say(f"ten-cycle run: counts {ten['counts']}, moduli {ten['moduli']}")
        say(f"ten-cycle run: phase errors {', '.join(f'{value:.0f}' for value in ten['phase_errors_ps'])} ps, "
            f"charge {ten['charge_fc']:.2f} fC, {ten['ten_points']:.0f} points, {ten['ten_cpu_s']:.0f} s CPU")
        per_step, full = step_time(ten)
        (corner.folder / "lock.json").write_text(json.dumps(settle | ten, indent=1, default=float))
    except (blocks.BlockError, waveform.SimulationError, vco_bench.BenchError, ValueError, OSError) as problem:
        print(f"lock bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"freq_error_ppm = {settle['freq_error_ppm']:.6g}")
    print(f"count_error = {ten['count_error']:d}")
    print(f"correction_ratio = {ten['correction_ratio']:.6g}")
    print(f"model_error_pct = {settle['model_error_pct']:.6g}")
    print(f"power_mw = {ten['power_mw']:.6g}")
    print(f"lock_vctrl_v = {parts.fit.vlock:.6g}")
    print(f"kvco_lock_mhz_per_v = {parts.fit.kvco_lock / 1e6:.6g}")
    print(f"icp_ua = {parts.icp * 1e6:.6g}")
    print(f"linear_error_pct = {settle['linear_error_pct']:.6g}")
    print(f"model_settle_us = {settle['model_settle_us']:.6g}")
    print(f"settle_cpu_s = {settle['settle_cpu_s']:.6g}")
    print(f"probe_cpu_s = {ten['probe_cpu_s']:.6g}")
    print(f"ten_cpu_s = {ten['ten_cpu_s']:.6g}")
    print(f"step_time_ms = {per_step * 1e3:.6g}")
    print(f"full_settle_cpu_h = {full / 3600:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
