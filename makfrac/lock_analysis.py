"""Lock bench measurements."""

import numpy as np

from makfrac import loop, mash, measure, sampled
from makfrac.blocks import EDGE_TIME, T_REF
from makfrac.lock_decks import (FIRST_EDGE, MASH_WARMUP, SETTLE_STOP, SETTLE_WINDOW, START_ERROR, SYNC_LATENCY,
                                TEN_CYCLES, TEN_SKIP, VCTRL_WIRE, LockError)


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


def settling_figures(corner, channel, parts, data, cpu, ratios, edges, windows, folder):
    """Figures of the settling run from its waveforms, and the traces for the plot in folder."""
    fit, delay = parts.fit, parts.delay
    model = settling_model(parts, channel.n)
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
        "settle_analysis_s": cpu["analysis_s"],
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


def window_moduli(codes):
    """Moduli of the ten counted divider periods, from the modulator's codes."""
    first = TEN_SKIP - SYNC_LATENCY
    if len(codes) < first + TEN_CYCLES:
        raise ValueError(f"{len(codes)} modulator codes, {first + TEN_CYCLES} needed")
    return 16 + np.asarray(codes[first:first + TEN_CYCLES])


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
