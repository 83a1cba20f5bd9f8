"""Divider restart after standby."""

import functools
import math
import numbers
import shutil
from pathlib import Path

import numpy as np

from makfrac import blocks, divider_bench, measure, waveform

# Channel: ratio 25 with the oscillator exactly on it
RATIO = 25
FREQUENCY = RATIO / blocks.T_REF
STEPS_PER_CYCLE = 50

# Wake timing in s
# The operating point holds the registers cleared and every block at rest,
# and only the tank drive starts at t = 0. At tt ib_cml was within its
# ripple 0.4 ns later, and edge k put 20 input cycles later (same tank
# phase) moved the restart error by under 0.1 ps, so edge k is the
# reference's first edge. D of the reset registers changes 0.75 ns before it.
CLEAR = 0.5e-9
EDGE_K = 2.0e-9
WAKE = 1.25e-9
PERIODS_AFTER = 2.5
MAX_POINTS_MARGIN = 1.5

# Tank phases of the sweep in degrees
# A phase advances the drive by that fraction of the input cycle, which moves
# the release within the cycle as a later edge k would, with the reference
# and register timing left alone. The divider's first edge steps by whole
# input cycles with the phase at the release, so the worst error over the
# sweep is kept. Four phases catch every mode wider than a quarter cycle.
# Within a mode the error falls by 1 ps for each ps that the release comes
# later in the cycle, so the worst of four can lie up to 80 ps under the
# worst over every phase.
#
# The drive is started late by up to one input cycle instead of being given
# a phase argument. With a phase argument the operating point takes the
# sine's value at t = 0, so the two sides start up to 0.6 V apart, and the
# first edge moved by 1 to 3 input cycles at tt, most likely through the
# divider's AC-coupled input.
PHASES = (0.0, 90.0, 180.0, 270.0)

# Accepted restart error in s
LIMITS = (0.0, 4e-9)

DATA = "restart.txt"
COLUMNS = ("v(ref)", "v(div)", "v(rst_div)", "v(rst_pfd)", "v(en)", "v(up)", "v(dn)",
           "v(inp)", "v(inn)", "v(ib_cml)", "v(xmmd.out1p)", "v(xmmd.out1n)", "v(vcp)")

# Restart correction in oscillator cycles
# The plan takes up to CORRECTION_STEP cycles off each of the periods that
# divider edges 1 to 3 set, and loads the held code again from edge 4 on.
HELD_CODE = RATIO - 16
CORRECTION_STEP = 5
CORRECTED_EDGES = 3
MAX_CORRECTION = CORRECTION_STEP * CORRECTED_EDGES
PLAN_IMAGE = Path(divider_bench.ROOT, "build", "rtl", "restart_plan.vvp")

# Corrected run
# The detector's first comparison is edge k + 4 against the divider's fifth
# edge, so the run goes on for half a period after edge k + 4.
CORRECTED_PERIODS_AFTER = 4.5
CORRECTED_DATA = "corrected.txt"
CORRECTED_COLUMNS = COLUMNS + ("v(d0)", "v(d1)", "v(d2)", "v(d3)")

# A d bit within this fraction of vdd of a rail counts as settled
SETTLED = 0.1


def stop_time(periods=PERIODS_AFTER):
    return EDGE_K + periods * blocks.T_REF


def check_phase(phase):
    """A tank phase in degrees as a float, from 0 up to 360."""
    if isinstance(phase, bool) or not isinstance(phase, numbers.Real):
        raise ValueError(f"tank phase {phase!r} is not a number")
    phase = float(phase)
    if not 0 <= phase < 360:
        raise ValueError(f"tank phase {phase:g} lies outside 0 to 360 degrees")
    return phase


def phase_folder(phase):
    return f"phase_{phase:g}"


def check_phases(phases):
    """The sweep's tank phases as floats, each with its own run folder."""
    if isinstance(phases, (str, bytes)) or not hasattr(phases, "__iter__"):
        raise ValueError(f"tank phases {phases!r} are not a list of numbers")
    phases = tuple(check_phase(phase) for phase in phases)
    if not phases:
        raise ValueError("no tank phase given")
    folders = [phase_folder(phase) for phase in phases]
    if len(set(folders)) != len(folders):
        raise ValueError(f"tank phases {', '.join(f'{phase:g}' for phase in phases)} repeat")
    return phases


def check_correction(correction):
    """A restart correction in oscillator cycles as an int, from 0 up to MAX_CORRECTION."""
    if isinstance(correction, bool) or not isinstance(correction, numbers.Integral):
        raise ValueError(f"restart correction {correction!r} is not a whole number of cycles")
    correction = int(correction)
    if not 0 <= correction <= MAX_CORRECTION:
        raise ValueError(f"restart correction {correction} lies outside 0 to {MAX_CORRECTION} cycles")
    return correction


def correction_shifts(correction):
    """Cycles taken off the periods that divider edges 1 to 3 set."""
    correction = check_correction(correction)
    return tuple(min(max(correction - CORRECTION_STEP * edge, 0), CORRECTION_STEP)
                 for edge in range(CORRECTED_EDGES))


def plan_codes(correction):
    """P loaded on divider edges 1 to 4 after the release."""
    return tuple(HELD_CODE - shift for shift in correction_shifts(correction)) + (HELD_CODE,)


HELD_REGISTERS = """\
* Reset and enable registers
* The resets are the inverted outputs, so that the clear holds both in reset
* from the operating point on. The enable register takes the reset register's
* output, so the pump is enabled one reference edge after the release.
{clear}
{wake}
xrst_div_reg run_div rst_div ref wake clear vdd 0 sg13g2_dfrbp_1
xrst_pfd_reg run_pfd rst_pfd ref wake clear vdd 0 sg13g2_dfrbp_1
xen_reg en en_n ref run_pfd clear vdd 0 sg13g2_dfrbp_1
"""

CORRECTED_REGISTERS = """\
* Reset and enable registers
* The resets are the inverted outputs, so that the clear holds both in reset
* from the operating point on. rst_div is released on edge k and the pump is
* enabled on edge k + 3. rst_pfd is released on the falling reference edge
* after that, so that the detector first compares edge k + 4 with the
* divider's fifth edge, the first after the whole correction.
{clear}
{wake}
xrst_div_reg run_div rst_div ref wake clear vdd 0 sg13g2_dfrbp_1
xrun_k1_reg run_k1 run_k1_n ref run_div clear vdd 0 sg13g2_dfrbp_1
xrun_k2_reg run_k2 run_k2_n ref run_k1 clear vdd 0 sg13g2_dfrbp_1
xen_reg en en_n ref run_k2 clear vdd 0 sg13g2_dfrbp_1
xref_inv ref_n ref vdd 0 sg13g2_inv_1
xrst_pfd_reg run_pfd rst_pfd ref_n en clear vdd 0 sg13g2_dfrbp_1
"""


def plan_stand_in(correction, vdd):
    """P from the restart plan in Icarus, clocked by the modulator's clock input."""
    lines = [f"* Modulus code from the restart plan, both ranks holding P = {HELD_CODE}",
             "* The plan is clocked from the modulator's clock buffer, so div keeps the",
             "* load it has with held sources. Each bit reaches the sync through 50 ohm",
             "* and a kit buffer, as the held sources did."]
    return "\n".join(lines) + "\n" + divider_bench.plan_cosim(
        "rst_div", "mod_in", [PLAN_IMAGE.name, f"+correction={correction}"], vdd, "sg13g2_buf_2")


def deck_text(corner, phase=0.0, correction=None):
    """The restart deck for one corner and tank phase in degrees, and its point limit.

    With a correction in oscillator cycles, P comes from the restart plan and
    the detector is released after reference edge k + 3.
    """
    phase = check_phase(phase)
    corrected = correction is not None
    if corrected:
        correction = check_correction(correction)
    vdd = corner.vdd
    step = 1 / (STEPS_PER_CYCLE * FREQUENCY)
    stop = stop_time(CORRECTED_PERIODS_AFTER if corrected else PERIODS_AFTER)
    points = int(MAX_POINTS_MARGIN * stop / step)
    held = divider_bench.Run("restart", FREQUENCY, RATIO)
    clear = f"pwl(0 0 {CLEAR:.4e} 0 {CLEAR + blocks.EDGE_TIME:.4e} {vdd:g})"
    wake = f"pwl(0 0 {WAKE:.4e} 0 {WAKE + blocks.EDGE_TIME:.4e} {vdd:g})"
    delay = (360 - phase) % 360 / 360 / FREQUENCY
    amplitude = divider_bench.AMPLITUDE
    ohms = divider_bench.SOURCE_OHMS
    title = f"divider restart at {FREQUENCY / 1e9:.4f} GHz"
    registers = (CORRECTED_REGISTERS if corrected else HELD_REGISTERS).format(
        clear=blocks.driven("clear", clear), wake=blocks.driven("wake", wake))
    if corrected:
        title = f"corrected {title}, correction {correction} cycles"
        code = plan_stand_in(correction, vdd)
        data, columns = CORRECTED_DATA, CORRECTED_COLUMNS

        # Keep the analog truncation tolerance
        # ngspice lowers trtol to 1 once an XSPICE device is in the deck, which
        # would shorten the step against the held deck. xtrtol keeps the default.
        options = ".option xtrtol=7\n"
    else:
        code = "* Modulus code, both ranks holding it\n" + divider_bench.stand_in(held, vdd)
        data, columns = DATA, COLUMNS
        options = ""
    text = blocks.deck_head(title, corner) + f"""\
.include "{divider_bench.MMD}"
{options}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
{blocks.TIES}

* Reference through a kit buffer, edge k first
{blocks.reference(vdd, EDGE_K)}

* Tank-level drive exactly on the channel, started late to set its phase
vtp sp 0 sin({vdd / 2:.6g} {amplitude:g} {FREQUENCY:.6g} {delay:.6g} 0 0)
vtn sn 0 sin({vdd / 2:.6g} {amplitude:g} {FREQUENCY:.6g} {delay:.6g} 0 180)
rtp sp inp {ohms}
rtn sn inn {ohms}

{registers}
* Bias, pump and filter
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb high high high low en low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl high vdda 0 lpf
xwire_ib_cml ib_cml 0 cparasitic c=10f
xwire_ib_vco ib_vco 0 cparasitic c=5f
.ic v(vcp)={corner.vmid:.4f} v(vz)={corner.vmid:.4f} v(vctrl)={corner.vmid:.4f}

* Detector
xpfd ref div rst_pfd up upb dn dnb vdda 0 pfd
xwire_up up 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f

{code}
* Divider and sync
xmmd inp inn p0 p1 p2 p3 rst_div ib_cml div vdd 0 mmd
xsync div rst_div d0 d1 d2 d3 p0 p1 p2 p3 vdd 0 sync
xcp0 p0 0 cparasitic c=10f
xcp1 p1 0 cparasitic c=10f
xcp2 p2 0 cparasitic c=10f
xcp3 p3 0 cparasitic c=10f
{divider_bench.held_state(RATIO, vdd)}

* Modulator clock input and wire on div
xmod mod_in div vdd 0 sg13g2_buf_2
xcdiv div 0 cparasitic c=30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g}
rusage all
wrdata {data} {' '.join(columns)}
.endc
.end
"""
    return text, points


def restart_figures(t, ref, div, release, level):
    """Latency of the divider's first rising edge after release, and the restart error, in s.

    Edge k is the last rising edge of ref before release and edge k + 1 the
    next. The detector clears the first divider edge before the pump is
    enabled, so the restart error is the divider's second rising edge after
    release minus edge k + 1.
    """
    references = measure.crossings(t, ref, level, "rise")
    dividers = measure.crossings(t, div, level, "rise")
    release = float(release)
    if not np.isfinite(release):
        raise ValueError("the release time is not finite")

    # Reference edges k and k + 1
    before = references[references <= release]
    after = references[references > release]
    if before.size == 0:
        raise ValueError(f"no reference edge before the release at {release:.6g} s")
    if after.size == 0:
        raise ValueError(f"no reference edge after the release at {release:.6g} s")
    edge, following = before[-1], after[0]
    period = following - edge
    if release - edge > period / 2:
        raise ValueError(f"the release comes {(release - edge) * 1e12:.0f} ps after its reference edge, "
                         "more than half a period")

    # Divider edges after the release
    early = dividers[dividers < release]
    if early.size:
        raise ValueError(f"the divider rises at {early[0]:.6g} s, before the release at {release:.6g} s")
    if dividers.size < 2:
        raise ValueError(f"{dividers.size} divider rising edge(s) after the release, 2 needed")
    first, second = dividers[:2]
    if first >= following:
        raise ValueError(f"the divider's first edge at {first:.6g} s comes after reference edge k + 1 "
                         f"at {following:.6g} s")
    if abs(second - following) > period / 2:
        raise ValueError(f"the divider's second edge at {second:.6g} s is more than half a period "
                         f"from reference edge k + 1 at {following:.6g} s")
    return float(first - release), float(second - following)


def corrected_figures(t, ref, div, release, level):
    """Latency, uncorrected and corrected restart errors in s.

    The first two are those of restart_figures. The correction acts on the
    periods after divider edges 2 to 4, and the detector first compares
    reference edge k + 4 with the divider's fifth edge, so the corrected
    error is the fifth rising edge after release minus edge k + 4.
    """
    latency, uncorrected = restart_figures(t, ref, div, release, level)
    references = measure.crossings(t, ref, level, "rise")
    dividers = measure.crossings(t, div, level, "rise")
    release = float(release)

    # Reference edge k + 4 and divider edge 5
    after = references[references > release]
    if after.size < 4:
        raise ValueError(f"{after.size} reference edge(s) after the release, 4 needed")
    if dividers.size < 5:
        raise ValueError(f"{dividers.size} divider rising edge(s) after the release, 5 needed")
    target, fifth = after[3], dividers[4]
    period = after[3] - after[2]
    if abs(fifth - target) > period / 2:
        raise ValueError(f"the divider's fifth edge at {fifth:.6g} s is more than half a period "
                         f"from reference edge k + 4 at {target:.6g} s")
    return latency, uncorrected, float(fifth - target)


def loaded_codes(t, div, bits, release, vdd, count=4):
    """P on d0 to d3 at the falling edge of div after each of its first count rising edges after release.

    The sync's first rank takes d on that falling edge, so these are the
    codes that the edges load. A bit that is not settled fails.
    """
    t = np.asarray(t, dtype=float)
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} d bits where 4 are needed")
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    for number, bit in enumerate(bits):
        if bit.shape != t.shape:
            raise ValueError(f"t has {t.size} samples but d{number} has {bit.size}")
        if not np.all(np.isfinite(bit)):
            raise ValueError(f"d{number} holds NaN or infinite values")
    level = vdd / 2
    rises = measure.crossings(t, div, level, "rise")
    falls = measure.crossings(t, div, level, "fall")
    rises = rises[rises > release]
    if rises.size < count:
        raise ValueError(f"{rises.size} divider rising edge(s) after the release, {count} needed")

    # Read P at each falling edge
    codes = []
    for number, rise in enumerate(rises[:count], start=1):
        following = rises[number] if number < rises.size else np.inf
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size == 0:
            raise ValueError(f"divider edge {number} at {rise:.6g} s has no falling edge after it")
        code = 0
        for weight, bit in enumerate(bits):
            value = float(np.interp(fall[0], t, bit))
            if SETTLED * vdd < value < (1 - SETTLED) * vdd:
                raise ValueError(f"d{weight} is at {value:.3f} V at the falling edge after divider edge "
                                 f"{number}, not settled")
            code |= int(value > level) << weight
        codes.append(code)
    return tuple(codes)


def detector_release(t, ref, en, rst_pfd, release, level):
    """Pump enable and detector release in s after reference edge k + 3.

    The enable must rise once, between edges k + 3 and k + 4. rst_pfd must
    fall once, after the enable and the falling reference edge between them,
    and before edge k + 4.
    """
    references = measure.crossings(t, ref, level, "rise")
    after = references[references > release]
    if after.size < 4:
        raise ValueError(f"{after.size} reference edge(s) after the release, 4 needed")
    third, fourth = after[2], after[3]
    enables = measure.crossings(t, en, level, "rise")
    detectors = measure.crossings(t, rst_pfd, level, "fall")
    if enables.size != 1:
        raise ValueError(f"en rises {enables.size} times, once expected")
    if detectors.size != 1:
        raise ValueError(f"rst_pfd falls {detectors.size} times, once expected")
    enable, detector = enables[0], detectors[0]
    if not third < enable < fourth:
        raise ValueError(f"en rises at {enable:.6g} s, not between reference edges k + 3 and k + 4 "
                         f"at {third:.6g} and {fourth:.6g} s")
    falls = measure.crossings(t, ref, level, "fall")
    middle = falls[(falls > third) & (falls < fourth)]
    if middle.size != 1:
        raise ValueError(f"{middle.size} falling reference edges between edges k + 3 and k + 4, 1 expected")
    if not max(enable, middle[0]) < detector < fourth:
        raise ValueError(f"rst_pfd falls at {detector:.6g} s, not between the falling reference edge "
                         f"at {middle[0]:.6g} s and edge k + 4 at {fourth:.6g} s")
    return float(enable - third), float(detector - third)


def release_time(t, rst_div, rst_pfd, level):
    """Fall of rst_div, once both resets have fallen exactly once."""
    falls = {}
    for name, wave in (("rst_div", rst_div), ("rst_pfd", rst_pfd)):
        falls[name] = measure.crossings(t, wave, level, "fall")
        if falls[name].size != 1:
            raise ValueError(f"{name} falls {falls[name].size} times, once expected")
    return float(falls["rst_div"][0])


def phase_error(corner, phase):
    """Restart error in s from one run at this corner and tank phase."""
    phase = check_phase(phase)
    label = f"restart at {corner.name}, tank phase {phase:g} deg"
    folder = blocks.run_folder(corner, f"restart/{phase_folder(phase)}")
    text, points = deck_text(corner, phase)
    level = corner.vdd / 2
    try:
        data = waveform.simulate(folder, "restart", text, points, DATA, COLUMNS)
        t = data["time"]
        release = release_time(t, data["v(rst_div)"], data["v(rst_pfd)"], level)
        latency, error = restart_figures(t, data["v(ref)"], data["v(div)"], release, level)
    except (waveform.SimulationError, ValueError, OSError) as problem:
        raise blocks.BlockError(f"{label}: {problem}") from None
    if not LIMITS[0] < error < LIMITS[1]:
        raise blocks.BlockError(f"{label}: error {error * 1e12:.1f} ps lies outside "
                                f"{LIMITS[0] * 1e9:g} to {LIMITS[1] * 1e9:g} ns")
    blocks.say(f"{label}: first divider edge {latency * 1e12:.1f} ps after the release, "
               f"restart error {error * 1e12:.1f} ps")
    return error


def restart_errors(corner, phases=PHASES, pool=None):
    """Restart error in s at each tank phase, keyed by the phase in degrees.

    The runs go through pool.map, or one after another without a pool. Any
    failed phase fails the sweep.
    """
    phases = check_phases(phases)
    run = functools.partial(phase_error, corner)
    runs = map(run, phases) if pool is None else pool.map(run, phases)
    return dict(zip(phases, runs))


def restart_error(corner, phases=PHASES, pool=None):
    """Worst restart error in s over the tank phases, the latest divider edge."""
    errors = restart_errors(corner, phases, pool)
    worst = max(errors, key=errors.get)
    low = min(errors.values())
    blocks.say(f"restart at {corner.name}: worst error {errors[worst] * 1e12:.1f} ps at tank phase "
               f"{worst:g} deg, {low * 1e12:.1f} ps at best, over {len(errors)} phases")
    return errors[worst]


def place_plan_image(folder):
    """Copy the restart plan's Icarus image into the run folder, before ngspice starts."""
    image = Path(PLAN_IMAGE)
    if not image.is_file():
        raise FileNotFoundError(f"restart plan image {image} does not exist (make rtl)")
    shutil.copy(image, Path(folder) / image.name)


def check_plan_log(log):
    """Fail on Icarus's report of a missing image, after which ngspice still exits with 0."""
    if "unable to open" in log.lower():
        raise ValueError(f"d_cosim could not open {Path(PLAN_IMAGE).name}")


def corrected_error(corner, phase, correction):
    """Latency, uncorrected and corrected restart errors in s from one corrected run."""
    phase = check_phase(phase)
    correction = check_correction(correction)
    label = f"corrected restart at {corner.name}, tank phase {phase:g} deg, correction {correction}"
    folder = blocks.run_folder(corner, f"restart/correction_{correction}/{phase_folder(phase)}")
    text, points = deck_text(corner, phase, correction)
    level = corner.vdd / 2
    try:
        place_plan_image(folder)
        data = waveform.simulate(folder, "restart", text, points, CORRECTED_DATA, CORRECTED_COLUMNS)
        check_plan_log((folder / "restart.log").read_text())
        t = data["time"]
        release = release_time(t, data["v(rst_div)"], data["v(rst_pfd)"], level)
        latency, uncorrected, corrected = corrected_figures(t, data["v(ref)"], data["v(div)"], release, level)

        # Check the codes and the detector release
        bits = [data[f"v(d{k})"] for k in range(4)]
        codes = loaded_codes(t, data["v(div)"], bits, release, corner.vdd)
        if codes != plan_codes(correction):
            raise ValueError(f"divider edges 1 to 4 loaded P = {', '.join(map(str, codes))}, "
                             f"the plan gives {', '.join(map(str, plan_codes(correction)))}")
        enable, detector = detector_release(t, data["v(ref)"], data["v(en)"], data["v(rst_pfd)"], release, level)
    except (waveform.SimulationError, ValueError, OSError) as problem:
        raise blocks.BlockError(f"{label}: {problem}") from None
    blocks.say(f"{label}: first divider edge {latency * 1e12:.1f} ps after the release, error "
               f"{uncorrected * 1e12:.1f} ps uncorrected and {corrected * 1e12:.1f} ps corrected, "
               f"en and rst_pfd {enable * 1e12:.0f} and {detector * 1e12:.0f} ps after edge k + 3")
    return latency, uncorrected, corrected


def corrected_errors(corner, correction, phases=PHASES, pool=None):
    """Latency, uncorrected and corrected restart errors in s at each tank phase, keyed by the phase.

    The runs go through pool.map, or one after another without a pool. Any
    failed phase fails the sweep.
    """
    phases = check_phases(phases)
    correction = check_correction(correction)
    run = functools.partial(corrected_error, corner, correction=correction)
    runs = map(run, phases) if pool is None else pool.map(run, phases)
    return dict(zip(phases, runs))


def corrected_case(corner, case):
    """corrected_error at one (phase, correction) pair."""
    phase, correction = case
    return corrected_error(corner, phase, correction)


def trial_range(errors, cycle=1 / FREQUENCY):
    """Lowest and highest restart correction that the logic's restart trial can set, in cycles.

    Each approximation of the trial keeps floor(error / cycle) at the tank
    phase where its restarts land, and the trial sets the floor of the
    average of four approximations plus one. Any mix of phases therefore
    gives a code from the lowest approximation plus one to the highest plus
    one. The low end is taken one lower still, because a phase between the
    swept ones can be up to 80 ps earlier and cross into the next cycle.
    """
    if not errors:
        raise ValueError("no restart error given")
    approximations = []
    for phase, error in errors.items():
        if isinstance(error, bool) or not isinstance(error, numbers.Real) or not np.isfinite(error):
            raise ValueError(f"restart error {error!r} at tank phase {phase} is not a number")
        approximations.append(math.floor(error / cycle))
    low = min(max(min(approximations), 0), MAX_CORRECTION)
    high = min(max(max(approximations) + 1, 0), MAX_CORRECTION)
    return low, high


def trial_errors(corner, phases=PHASES, pool=None):
    """Worst late and worst early restart errors in s after any correction that the trial can set.

    The held sweep gives the uncorrected error at each phase. The latest
    phase is then run with the lowest correction and the earliest phase with
    the highest, because a correction moves every phase alike. The runs of
    each step go through pool.map, or one after another without a pool.
    Returns the held errors, the corrections and the two corrected runs'
    figures.
    """
    errors = restart_errors(corner, phases, pool)
    low, high = trial_range(errors)
    late = max(errors, key=errors.get)
    early = min(errors, key=errors.get)
    cases = ((late, low), (early, high))
    correct = functools.partial(corrected_case, corner)
    runs = list(map(correct, cases) if pool is None else pool.map(correct, cases))
    worst = {"late": runs[0][2], "early": runs[1][2]}
    blocks.say(f"restart at {corner.name}: the trial sets {low} to {high} cycles; corrected error "
               f"{worst['late'] * 1e12:+.1f} ps at {late:g} deg with {low} and "
               f"{worst['early'] * 1e12:+.1f} ps at {early:g} deg with {high}")
    return {"held": errors, "corrections": (low, high),
            "cases": [{"phase": phase, "correction": correction, "latency": run[0], "uncorrected": run[1],
                       "corrected": run[2]} for (phase, correction), run in zip(cases, runs)],
            "late": worst["late"], "early": worst["early"]}
