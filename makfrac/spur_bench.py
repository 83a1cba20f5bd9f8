"""Reference spur bench."""

import concurrent.futures
import itertools
import sys

import numpy as np

from makfrac import bench, blocks, lock_analysis, measure, vco_bench, waveform
from makfrac.blocks import FREF, T_REF, TIES, deck_head, driven, reference, run_folder
from makfrac.lock_decks import FIRST_EDGE, SETTLE_METHODS, loop_blocks, rusage_figures
from makfrac.model import OUTPUT_DIVIDE

# Transient in lock
# The first cycles carry the pump's own start from its operating point, and
# the two halves of the counted cycles must give the same ripple.
SKIP_CYCLES = 3
COUNT_CYCLES = 6
MAX_STEP = 200e-12
RELTOL = 1e-5
MAX_POINTS = 100_000
PERIODIC_TOLERANCE = 0.05

# A flat node reads as rounding noise, so a ripple under 1 pV counts as none.
RIPPLE_FLOOR = 1e-12

# Static offset search
# The first two runs go side by side, at aligned edges and at a divider
# PROBE_OFFSET early. The search ends on the size of the next step, not on
# the charge, because runs a fraction of a picosecond apart scatter by a few
# hundredths of a femtocoulomb. The last step of 0.3 ps or less moved the
# ripple by 1 % or less.
PROBE_OFFSET = -50e-12
OFFSET_TOLERANCE = 0.3e-12
SEARCH_RUNS = 6

# Oscillator gain
# Beside vlo and vhi one point runs at the lock vctrl that the anchor runs
# predict, held this far inside the window.
INNER_MARGIN = 0.03
BAND_TRIES = 2
NARROW_BAND = 0.2
WORKERS = 2


class SpurError(blocks.BlockError):
    pass


def say(text):
    blocks.say(f"spur: {text}")


# Measurement

def sideband_dbc(kvco, amplitude, fref=FREF, divide=OUTPUT_DIVIDE):
    """Each reference sideband on the divided clock, for a ripple of amplitude volts at fref.

    The ripple is a narrow-band FM of peak deviation kvco x amplitude, so each
    sideband on the oscillator lies at half the modulation index, and a
    divider by divide lowers it by 20 log10(divide).
    """
    kvco, amplitude = float(kvco), float(amplitude)
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"Kvco must be positive, not {kvco!r} Hz/V")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"ripple amplitude must be positive, not {amplitude!r} V")
    index = kvco * amplitude / fref
    if index > NARROW_BAND:
        raise ValueError(f"modulation index {index:.3g} is not narrow-band")
    return float(20 * np.log10(index / 2) - 20 * np.log10(divide))


def secant_pair(history):
    """The two offsets of history that the next secant step starts from, the one nearer zero charge first.

    Once the charges have both signs these are the nearest offset on each
    side of zero, so that every further step stays inside the bracket.
    """
    order = sorted(history, key=lambda offset: (abs(history[offset]), offset))
    nearest = order[0]
    other = [offset for offset in order[1:] if np.sign(history[offset]) != np.sign(history[nearest])]
    return nearest, (other or order[1:])[0]


def static_offset(charge_at, first, second, tolerance, runs=SEARCH_RUNS):
    """Divider offset t_div - t_ref at which charge_at gives no net charge a cycle.

    charge_at takes a list of offsets and returns their charges. A late
    divider lengthens the up pulse, so the charge must rise with the offset.
    The search ends once the next secant step is within tolerance (s), and
    returns the offset nearest zero charge and every (offset, charge) tried.
    """
    if not tolerance > 0 or first == second:
        raise ValueError("the tolerance must be positive and the first two offsets must differ")
    history = dict(zip((first, second), charge_at([first, second])))
    count = 2
    while True:
        if not all(np.isfinite(value) for value in history.values()):
            raise SpurError(f"a net charge is not finite: {history}")
        nearest, other = secant_pair(history)
        slope = (history[other] - history[nearest]) / (other - nearest)
        if not slope > 0:
            raise SpurError(f"the net charge does not rise with the divider's lag "
                            f"({history[nearest] * 1e15:+.3f} fC at {nearest * 1e12:.2f} ps, "
                            f"{history[other] * 1e15:+.3f} fC at {other * 1e12:.2f} ps)")
        step = -history[nearest] / slope
        if abs(step) <= tolerance:
            return nearest, history
        if count >= runs:
            raise SpurError(f"no offset within {tolerance * 1e12:.3g} ps of zero net charge after {runs} runs: "
                            + ", ".join(f"{offset * 1e12:.2f} ps {charge * 1e15:+.3f} fC"
                                        for offset, charge in sorted(history.items())))
        history[nearest + step] = charge_at([nearest + step])[0]
        count += 1


def lock_gain(vctrl, frequency, target):
    """Lock vctrl, Kvco there and over the ends, from three points through one parabola.

    Returns None when target lies outside the ends' frequencies.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.shape != (3,) or frequency.shape != (3,):
        raise ValueError(f"{vctrl.size} vctrl points and {frequency.size} frequencies, 3 of each needed")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("vctrl or frequency holds NaN or infinite values")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequency must rise with vctrl at three distinct points")
    if not frequency[0] <= target <= frequency[-1]:
        return None
    curve = np.polyfit(vctrl, frequency, 2)
    roots = np.roots(curve - [0, 0, target])
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and vctrl[0] - 1e-9 <= root.real <= vctrl[-1] + 1e-9]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} solutions of f = {target / 1e9:.6f} GHz between the points")
    vlock = float(inside[0])
    kvco = float(np.polyval(np.polyder(curve), vlock))
    window = float((frequency[-1] - frequency[0]) / (vctrl[-1] - vctrl[0]))
    return vlock, kvco, window


def input_transfer(network, frequency):
    """Gain from vctrl to the varactor node, behind the series resistance of the input network."""
    return float(abs(1 / (1 + 2j * np.pi * frequency * network.resistance * network.capacitance)))


def anchor_vctrl(frequencies, band, target, window):
    """vctrl inside window at which the anchor runs put target on band."""
    vlo, vhi = window
    grid = np.linspace(vlo + INNER_MARGIN, vhi - INNER_MARGIN, 41)
    positions = np.array([blocks.predicted_band(frequencies, value, target) for value in grid])
    if np.any(np.diff(positions) >= 0):
        raise ValueError("the predicted band does not fall as vctrl rises")
    return float(np.interp(band, positions[::-1], grid[::-1]))


def cycle_figures(data, level, values, first_edge=FIRST_EDGE):
    """Offset, net charge a cycle and ripple of one run in lock.

    The counted cycles start and end half a reference period before a
    reference edge, where the pump is idle.
    """
    t = data["time"]
    start = first_edge + (SKIP_CYCLES - 0.5) * T_REF
    stop = start + COUNT_CYCLES * T_REF
    if t[-1] < stop:
        raise SpurError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the counted cycles end at {stop * 1e9:.3f} ns")

    # Measure the offset at the detector's inputs
    ref_edges = measure.crossings(t, data["v(ref)"], level, "rise")
    div_edges = measure.crossings(t, data["v(div)"], level, "rise")
    counted = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if counted.size != COUNT_CYCLES:
        raise SpurError(f"{counted.size} reference edges in the counted cycles, {COUNT_CYCLES} expected")
    offsets = measure.phase_errors(counted, div_edges)

    # Take the net charge into vcp
    charge = lock_analysis.filter_charge(t, data["v(vcp)"], data["v(vz)"], data["v(vctrl)"], values, start, stop)

    # Take the ripple on the varactor node and check that it repeats
    half = COUNT_CYCLES // 2
    ripple = measure.tone_amplitude(t, data["v(vin_c)"], FREF, start, COUNT_CYCLES)
    halves = [measure.tone_amplitude(t, data["v(vin_c)"], FREF, start + index * half * T_REF, half)
              for index in range(2)]
    if not min(halves) > RIPPLE_FLOOR:
        raise SpurError(f"no 125 MHz ripple on the varactor node ({min(halves):.3g} V)")
    spread = abs(halves[1] - halves[0]) / max(halves)
    if spread > PERIODIC_TOLERANCE:
        raise SpurError(f"the ripple is not periodic yet: {halves[0] * 1e6:.4g} and {halves[1] * 1e6:.4g} uV "
                        f"over the two halves of the counted cycles")
    return {
        "offset": float(np.mean(offsets)),
        "charge": float(charge / COUNT_CYCLES),
        "ripple": ripple,
        "ripple_vctrl": measure.tone_amplitude(t, data["v(vctrl)"], FREF, start, COUNT_CYCLES),
        "spread": spread,
    }


# Oscillator gain

def oscillator_gain(corner, target, pool):
    """Band, lock vctrl, Kvco at lock and over the window, from short runs at the lock band."""
    vco_bench.anchor(corner.header, corner.netlist, corner.folder / "vco")
    try:
        frequencies = blocks.anchor_frequencies(corner)
        band = int(np.clip(round(blocks.predicted_band(frequencies, corner.vmid, target)), 0, vco_bench.BANDS - 1))
    except ValueError as problem:
        raise SpurError(f"band prediction: {problem}") from None
    vlo, vhi = corner.window
    for _ in range(BAND_TRIES):
        try:
            guess = round(anchor_vctrl(frequencies, band, target, corner.window), 4)
        except ValueError as problem:
            raise SpurError(f"lock vctrl prediction: {problem}") from None
        points = [vlo, guess, vhi]
        say(f"band {band}: tuning at {', '.join(f'{value:.4f}' for value in points)} V")
        table = blocks.tuning_table(corner, [(band, value) for value in points], pool)

        # Take all three from long anchors once one needed them
        if vco_bench.slow_settling(corner.header, corner.netlist):
            table = blocks.tuning_table(corner, [(band, value) for value in points], pool)
        curve = [table[band, value].frequency for value in points]
        try:
            found = lock_gain(points, curve, target)
        except ValueError as problem:
            raise SpurError(f"band {band}: {problem}") from None
        if found is not None:
            return band, *found
        band += 1 if target > curve[-1] else -1
        if not 0 <= band < vco_bench.BANDS:
            break
    raise SpurError(f"no band reaches {target / 1e9:.6f} GHz between vlo and vhi after {BAND_TRIES} tries")


# Transient in lock

def spur_deck(corner, code, vlock, realised, offset):
    vdd = corner.vdd
    stop = FIRST_EDGE + (SKIP_CYCLES + COUNT_CYCLES + 0.5) * T_REF + max(offset, 0.0)
    divider = reference(vdd, FIRST_EDGE + offset).replace("ref", "div")
    # Tighten the relative tolerance
    # At the default of 1e-3 the net charge a cycle at fast moved by 0.2 to
    # 0.4 fC against 1e-4, and fell as the divider came later. At 1e-4 it
    # still sat 0.08 fC low at slow against 1e-5 and stayed flat over a
    # 0.3 ps step of the divider, so the offset search could not converge.
    return deck_head(f"spur run, corner {corner.name}, divider offset {offset * 1e12:.3f} ps", corner,
                     SETTLE_METHODS["gear"]) + f""".option reltol={RELTOL:g}

vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* Reference and divider through kit buffers
{reference(vdd, FIRST_EDGE)}
{divider}

* Controls from kit cells
{driven("rst", f"pwl(0 {vdd} {FIRST_EDGE - 3e-9:.4e} {vdd} {FIRST_EDGE - 2.9e-9:.4e} 0)")}
{TIES}

{loop_blocks(code, realised)}

.ic v(vcp)={vlock:.6f} v(vz)={vlock:.6f} v(vctrl)={vlock:.6f} v(vin_c)={vlock:.6f}

.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6e} 0 {MAX_STEP:.3e}
rusage all
wrdata spur.txt v(ref) v(div) v(vcp) v(vz) v(vctrl) v(vin_c)
.endc
.end
"""


def run_offset(corner, code, vlock, realised, values, offset, name):
    folder = run_folder(corner, name)
    deck = folder / "spur.cir"
    deck.write_text(spur_deck(corner, code, vlock, realised, offset))
    log = waveform.run_ngspice(deck, folder, MAX_POINTS, outputs=("spur.txt",))
    data = waveform.read_wrdata(folder / "spur.txt",
                                required=("v(ref)", "v(div)", "v(vcp)", "v(vz)", "v(vctrl)", "v(vin_c)"))
    figures = cycle_figures(data, corner.vdd / 2, values) | rusage_figures(log)
    say(f"{name}: source offset {offset * 1e12:+.2f} ps, at the detector {figures['offset'] * 1e12:+.2f} ps, "
        f"net {figures['charge'] * 1e15:+.4f} fC a cycle, ripple {figures['ripple'] * 1e6:.4g} uV, "
        f"{figures['points']:.0f} points, {figures['analysis_s']:.1f} s of analysis")
    return figures


# Bench

def measure_corner(corner):
    target = blocks.DEFAULT_CHANNEL.frequency
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Measure the oscillator's gain at the lock band
        band, vlock, kvco, kvco_window = oscillator_gain(corner, target, pool)
        code = blocks.trim_code(kvco_window, corner.vdd)
        oscillator_cpu = bench.child_cpu()
        say(f"band {band}, lock vctrl {vlock:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V at lock and "
            f"{kvco_window / 1e6:.2f} MHz/V over the window, trim {code}, {oscillator_cpu:.0f} s CPU")

        # Characterise the pump, the filter and the oscillator's control input
        # Every run goes through the pool, so that no more than two ngspice run at once.
        pump = pool.submit(blocks.pump_current, corner, code, vlock)
        network = pool.submit(blocks.vco_input, corner, band, vlock).result()
        realised = pool.submit(blocks.realise_input, corner, network, vlock)
        values = pool.submit(blocks.filter_values, corner).result()
        icp, currents = pump.result()
        realised = realised.result()
        say(f"Icp {icp * 1e6:.2f} uA (up {currents['iup'] * 1e6:.2f}, down {currents['idn'] * 1e6:.2f}), "
            f"oscillator input {network.capacitance * 1e12:.3f} pF behind {network.resistance / 1e3:.3f} kohm")

        # Find the static offset
        runs = {}
        names = (f"lock{index}" for index in itertools.count())

        def charge_at(offsets):
            jobs = [(offset, pool.submit(run_offset, corner, code, vlock, realised, values, offset, next(names)))
                    for offset in offsets]
            for offset, job in jobs:
                runs[offset] = job.result()
            return [runs[offset]["charge"] for offset in offsets]

        offset, _ = static_offset(charge_at, 0.0, PROBE_OFFSET, OFFSET_TOLERANCE)

    # Spur from the run at the static offset
    locked = runs[offset]
    spur = sideband_dbc(kvco, locked["ripple"])
    return {
        "ref_spur_dbc": spur,
        "static_offset_ps": locked["offset"] * 1e12,
        "source_offset_ps": offset * 1e12,
        "aligned_charge_fc": runs[0.0]["charge"] * 1e15,
        "aligned_offset_ps": runs[0.0]["offset"] * 1e12,
        "residual_charge_fc": locked["charge"] * 1e15,
        "ripple_uv": locked["ripple"] * 1e6,
        "ripple_vctrl_uv": locked["ripple_vctrl"] * 1e6,
        "ripple_network_uv": locked["ripple_vctrl"] * input_transfer(network, FREF) * 1e6,
        "ripple_spread_pct": locked["spread"] * 100,
        "kvco_lock_mhz_per_v": kvco / 1e6,
        "kvco_window_mhz_per_v": kvco_window / 1e6,
        "lock_vctrl_v": vlock,
        "band": band,
        "trim_code": code,
        "icp_ua": icp * 1e6,
        "search_runs": len(runs),
        "oscillator_cpu_s": oscillator_cpu,
        "transient_analysis_s": sum(run["analysis_s"] for run in runs.values()),
    }


def main():
    try:
        corner = blocks.corner_from_environment()
        say(f"corner {corner.name}, vdd {corner.vdd:g} V, oscillator at {blocks.DEFAULT_CHANNEL.frequency / 1e9:.6f} GHz")
        figures = measure_corner(corner)
    except (blocks.BlockError, vco_bench.BenchError, waveform.SimulationError, ValueError, OSError) as problem:
        print(f"spur bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"spur: ngspice CPU time {bench.child_cpu():.1f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
