"""Loop lock bench."""

import argparse
import concurrent.futures
import json
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, blocks, lock_analysis, loop, measure, vco_bench, waveform
from makfrac.blocks import T_REF, run_folder
from makfrac.lock_decks import (FIRST_EDGE, OSC_START, SETTLE_METHOD, SETTLE_POINTS, SETTLE_STOP, START_ERROR,
                                TEN_CYCLES, TEN_LATE, TEN_PROBE, TEN_RELEASE, TEN_SKIP, TEN_TAIL, LockError,
                                clear_of, ideal_edges, ratio_sequence, reference_corners, run_ten, rusage_figures,
                                settling_deck, time_grid)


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


# Settling run

@waveform.foreground
def settling_run(corner, channel, parts, method=SETTLE_METHOD, name="settle"):
    fit, delay, code = parts.fit, parts.delay, parts.code
    folder = run_folder(corner, name)
    count = int(np.ceil((SETTLE_STOP - FIRST_EDGE) / T_REF)) + 8
    ratios = ratio_sequence(channel, count)
    edges = ideal_edges(ratios, FIRST_EDGE, channel.frequency)

    # Place the time grid on the predicted edges
    references = FIRST_EDGE + T_REF * np.arange(int((SETTLE_STOP - FIRST_EDGE) / T_REF) + 1)
    model = lock_analysis.settling_model(parts, channel.n)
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
    return lock_analysis.settling_figures(corner, channel, parts, data, cpu, ratios, edges, windows, folder)


# Ten-cycle run

def settled_level(corner, fit):
    """vreg at the lock band and vctrl, interpolated between the vco bench's anchors of this corner.

    The fit has run the anchors already, and a rerun from a record runs them.
    """
    states = vco_bench.anchor(corner.header, corner.netlist, corner.folder / "vco")
    return vco_bench.regulation_level(states, fit.band, fit.vlock)


@waveform.foreground
def ten_cycle_run(corner, channel, fit, code):
    """Probe and ten-cycle run, which need the band, the trim code and the lock vctrl alone."""
    level = corner.vdd / 2
    regulation = settled_level(corner, fit)
    say(f"ten-cycle run: vreg starts at {regulation:.4f} V")

    # Probe the divider and the oscillator with the pump off
    # The probe ends soon after the anchor edge, and the remaining edges are
    # predicted from the oscillator's period and the modulator's ratios.
    say(f"ten-cycle run, probe: pump off, {TEN_PROBE * 1e9:.0f} ns")
    free, probe_cpu = run_ten(corner, channel, fit, code, TEN_RELEASE, TEN_PROBE, False, "ten_free",
                              regulation)
    edges = measure.crossings(free["time"], free["v(div)"], level, "rise")
    if edges.size < TEN_SKIP + 1:
        raise LockError(f"{edges.size} divider edges in the probe, {TEN_SKIP + 1} needed")
    tank = vco_bench.oscillation(free["time"], free["v(xip.outp)"] - free["v(xip.outn)"], OSC_START)
    ratios = lock_analysis.window_moduli(lock_analysis.modulator_reference(channel, TEN_SKIP + TEN_CYCLES))
    window = edges[TEN_SKIP] + lock_analysis.edge_cycles(ratios, TEN_CYCLES + 1) / tank.frequency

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
    data, cpu = run_ten(corner, channel, fit, code, first_ref, stop, True, "ten", regulation)
    return data, {
        "probe_analysis_s": probe_cpu["analysis_s"],
        "probe_points": probe_cpu["points"],
        "ten_analysis_s": cpu["analysis_s"],
        "ten_points": cpu["points"],
        "ten_span_s": float(data["time"][-1]),
    }


# Bench

def step_time(ten):
    """Analysis time a step of the whole transistor loop, and of a settling run at that rate."""
    per_step = ten["ten_analysis_s"] / ten["ten_points"]
    full = ten["ten_analysis_s"] * SETTLE_STOP / ten["ten_span_s"]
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
        model = lock_analysis.settling_model(parts, channel.n)
        say(f"settling model: phase margin {loop.phase_margin_deg(model):.1f} deg, "
            f"bandwidth {loop.bandwidth_hz(model) / 1e6:.3f} MHz, under 1 ppm after "
            f"{lock_analysis.settle_time(model) * 1e6:.2f} us")
        if characterise_only:
            return parts, None, None

        settle = settling_run(corner, channel, parts, method)
        data, cpu = cycles.result()
    return parts, settle, lock_analysis.analyse_ten(data, corner, channel, parts.icp, parts.filter) | cpu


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
        say(f"settling run: {settle['settle_points']:.0f} points, {settle['settle_analysis_s']:.0f} s of analysis")
        say(f"probe: {ten['probe_points']:.0f} points, {ten['probe_analysis_s']:.0f} s of analysis")
        say(f"ten-cycle run: counts {ten['counts']}, moduli {ten['moduli']}")
        say(f"ten-cycle run: phase errors {', '.join(f'{value:.0f}' for value in ten['phase_errors_ps'])} ps, "
            f"charge {ten['charge_fc']:.2f} fC, {ten['ten_points']:.0f} points, {ten['ten_analysis_s']:.0f} s of analysis")
        per_step, full = step_time(ten)
        (corner.folder / "lock.json").write_text(json.dumps(settle | ten, indent=1, default=float))
        say(f"ngspice CPU time {bench.child_cpu():.1f} s")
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
    print(f"settle_analysis_s = {settle['settle_analysis_s']:.6g}")
    print(f"probe_analysis_s = {ten['probe_analysis_s']:.6g}")
    print(f"ten_analysis_s = {ten['ten_analysis_s']:.6g}")
    print(f"step_time_ms = {per_step * 1e3:.6g}")
    print(f"full_settle_analysis_h = {full / 3600:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
