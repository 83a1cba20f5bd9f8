"""Block noise on transistors."""

import concurrent.futures
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from makfrac import bench, blocks, measure, vco_bench, waveform
from makfrac.bench import child_cpu
from makfrac.blocks import Corner, run_folder

# Offsets of every returned spectrum, and where a floor is read
OFFSETS = np.logspace(3, 8, 26)
FLOOR = 10e6

# Entry points of the loop model
POINTS = ("reference", "pump current", "oscillator", "divider", "output")


class NoiseError(RuntimeError):
    pass


@dataclass
class NoiseSource:
    """One noise source of the loop, as a one-sided PSD against offset frequency.

    name: the block or path that makes it.
    frequency: offset frequencies in Hz.
    psd: one-sided PSD at each offset. For the point "pump current" it is the
    pump's output current noise averaged over the reference cycle, in A^2/Hz.
    For every other point it is phase noise S_phi in rad^2/Hz, in radians of
    the signal at that point: the 125 MHz reference for "reference" and
    "divider", the 3.2 GHz tank for "oscillator" and the fabric clock for
    "output". L(f) is S_phi / 2.
    point: where the source enters the loop, one of POINTS.
    unit: the PSD's unit, "A^2/Hz" or "rad^2/Hz".
    carrier: the frequency in Hz of the signal the phase is counted in, 0 for a current.
    figures: scalar results behind the spectrum (jitter, floors, ISF figures).
    All of it is an estimate from .noise at bias points, never a noise transient.
    """
    name: str
    frequency: np.ndarray
    psd: np.ndarray
    point: str
    unit: str
    carrier: float = 0.0
    figures: dict = field(default_factory=dict)

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.psd = np.asarray(self.psd, dtype=float)
        if self.point not in POINTS:
            raise ValueError(f"{self.name}: point {self.point!r} is not one of {', '.join(POINTS)}")
        expected = "A^2/Hz" if self.point == "pump current" else "rad^2/Hz"
        if self.unit != expected:
            raise ValueError(f"{self.name}: a source at {self.point} has unit {expected}, not {self.unit}")
        if self.frequency.shape != self.psd.shape or self.frequency.ndim != 1 or self.frequency.size < 2:
            raise ValueError(f"{self.name}: {self.frequency.size} frequencies and {self.psd.size} PSD values")
        if not (np.all(np.isfinite(self.psd)) and np.all(self.psd >= 0)):
            raise ValueError(f"{self.name}: PSD holds negative or non-finite values")
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ValueError(f"{self.name}: frequencies must be positive and increase")

    def at(self, frequency):
        """PSD at frequency, interpolated on log axes."""
        return float(np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.psd))))


def say(text):
    print(f"noise: {text}", flush=True)


# Conversions

def dbc_hz(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD in rad^2/Hz."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(~np.isfinite(phase_psd)) or np.any(phase_psd <= 0):
        raise ValueError("phase PSD must be positive and finite")
    return 10 * np.log10(phase_psd / 2)


def jitter_phase_psd(sigma, rate, carrier):
    """One-sided phase PSD in rad^2/Hz of independent edge errors of sigma seconds at rate edges a second.

    The edges sample white timing noise, so its variance spreads evenly from
    0 to rate/2.
    """
    if not (sigma >= 0 and rate > 0 and carrier > 0):
        raise ValueError(f"jitter {sigma!r} s, rate {rate!r} Hz and carrier {carrier!r} Hz out of range")
    return (2 * np.pi * carrier) ** 2 * 2 * sigma ** 2 / rate


def integrated_jitter(frequency, phase_psd, carrier, low, high):
    """RMS time jitter in seconds of a phase PSD integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = np.logspace(np.log10(low), np.log10(high), 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(phase_psd)))
    return float(np.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * carrier))


# Netlist reading

def subckt_lines(netlist_text, name):
    """Element lines of .subckt name, with continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    if not found:
        raise NoiseError(f"netlist has no .subckt {name}")
    return lines


def instances(lines):
    """(name, nodes, model, parameters) of each subcircuit instance line."""
    result = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(plain) < 2:
            raise NoiseError(f"unreadable instance line: {line}")
        result.append((words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters))
    return result


def coupled_nodes(lines, tank=("outp", "outn"), supplies=("vdd", "vss", "0")):
    """Nodes tied to a tank node by a capacitor, as {node: tank node}."""
    coupled = {}
    for name, nodes, model, _ in instances(lines):
        if not model.startswith("cap_") or len(nodes) < 2:
            continue
        first, second = nodes[:2]
        for node, other in ((first, second), (second, first)):
            if other in tank and node not in tank and node not in supplies:
                if coupled.get(node, other) != other:
                    raise NoiseError(f"node {node} is coupled to both tank nodes")
                coupled[node] = other
    if not coupled:
        raise NoiseError("no node is coupled to the tank by a capacitor")
    return coupled


def varactors(lines):
    """(source and drain node, gate node) of each MOS varactor (rfmode=1)."""
    found = []
    for name, nodes, model, parameters in instances(lines):
        if parameters.get("rfmode") == "1":
            if len(nodes) != 4 or nodes[0] != nodes[2]:
                raise NoiseError(f"varactor {name} does not tie source to drain")
            found.append((nodes[0], nodes[1]))
    if not found:
        raise NoiseError("the oscillator has no MOS varactor (rfmode=1)")
    return found


# Oscillator ISF

F_OSC = blocks.DEFAULT_CHANNEL.frequency
KICKS = 20
KICK_SPACING = 6
KICK_SETTLE = 4
KICK_CURRENT = 2e-3
KICK_EDGE = 10e-12
KICK_FLAT = 10e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
KICK_START = 6e-9
TAIL_WAIT = 12e-9
ISF_STEP = 3e-12
ISF_POINTS = 200_000
ISF_HARMONICS = 4
BIAS_PHASES = 12
GOLDEN = (np.sqrt(5) - 1) / 2

# Offsets of the tank's low-frequency currents, two a decade over OFFSETS
LOW_GRID = np.logspace(3, 8, 11)


def kick_times(count=KICKS, spacing=KICK_SPACING, start=KICK_START, frequency=F_OSC):
    """Kick instants, spacing cycles and a golden-ratio fraction of a cycle apart.

    The fraction spreads the kicks over the cycle even when the oscillator
    runs a little off frequency.
    """
    period = 1 / frequency
    return start + np.arange(count) * (spacing + GOLDEN) * period


def kick_source(times, current=KICK_CURRENT, edge=KICK_EDGE, flat=KICK_FLAT):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {current:g}",
                   f"{time + edge + flat:.6e} {current:g}", f"{time + 2 * edge + flat:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def phase_difference(reference_t, reference_v, kicked_t, kicked_v, frequency=F_OSC):
    """Rising crossings of the reference run and the phase advance (rad) of the kicked run at each.

    Both runs start alike, so their crossings pair one to one. A pair more
    than a quarter cycle apart means a lost cycle, and fails.
    """
    reference = measure.crossings(reference_t, reference_v, 0.0, "rise")
    kicked = measure.crossings(kicked_t, kicked_v, 0.0, "rise")
    count = min(reference.size, kicked.size)
    if count < 10 or abs(reference.size - kicked.size) > 1:
        raise ValueError(f"{reference.size} reference and {kicked.size} kicked crossings do not pair")
    lag = kicked[:count] - reference[:count]
    if np.max(np.abs(lag)) > 0.25 / frequency:
        raise ValueError(f"the kicked run drifts {np.max(np.abs(lag)) * 1e12:.1f} ps from the reference, "
                         "over a quarter cycle")
    return reference[:count], -2 * np.pi * frequency * lag


def step_tail_fit(edges, advance, times, tau, settle):
    """Least-squares step and slow tail of each kick for one tail time constant.

    The advance after kick k is its step plus its tail times (1 - exp(-(t - t_k) / tau)),
    summed over the kicks. Crossings within settle seconds after a kick are
    left out, because the amplitude is still settling there.
    """
    use = np.ones(edges.size, dtype=bool)
    for time in times:
        use &= ~((edges >= time) & (edges < time + settle))
    after = edges[use, None] - times[None, :]
    started = after > 0
    design = np.concatenate([started, started * (1 - np.exp(-np.clip(after, 0, None) / tau))], axis=1)
    solution, *_ = np.linalg.lstsq(design.astype(float), advance[use], rcond=None)
    residual = advance[use] - design @ solution
    return solution[:times.size], solution[times.size:], float(np.sqrt(np.mean(residual ** 2)))


TAIL_TAUS = np.geomspace(2e-9, 200e-9, 41)


def kick_responses(edges, advance, times, settle=KICK_SETTLE, frequency=F_OSC):
    """Phase (rad, from a rising crossing) at which each kick lands, its step and its slow tail (rad).

    edges and advance come from phase_difference. The tail time constant is the
    one of TAIL_TAUS that fits best. Returns (phases, steps, tails, tau,
    residual in rad).
    """
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    advance = np.asarray(advance, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("kick times must be two or more and increase")
    if edges.size != advance.size or edges.size < 3 * times.size:
        raise ValueError(f"{edges.size} crossings for {times.size} kicks")
    period = 1 / frequency
    if times[0] - edges[0] < 2 * period or edges[-1] - times[-1] < (settle + 2) * period:
        raise ValueError("the crossings do not reach two cycles before the first kick and past the last")

    # Choose the tail time constant
    fits = [step_tail_fit(edges, advance, times, tau, settle * period) for tau in TAIL_TAUS]
    best = int(np.argmin([fit[2] for fit in fits]))
    steps, tails, residual = fits[best]

    # Read each kick's phase on the kicked run
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0) or np.any(index + 1 >= edges.size):
        raise ValueError("a kick lies outside the crossings")
    fraction = (times - edges[index]) / (edges[index + 1] - edges[index])
    phases = np.mod(2 * np.pi * fraction + advance[index], 2 * np.pi)
    return phases, steps, tails, float(TAIL_TAUS[best]), residual


@dataclass
class ISF:
    """Impulse sensitivity of phase to charge into outp, in rad/C, as a Fourier series in the phase."""
    phases: np.ndarray
    samples: np.ndarray
    coefficients: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        return _fourier_basis(phase, (self.coefficients.size - 1) // 2) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def _fourier_basis(phase, harmonics):
    phase = np.atleast_1d(phase)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.stack(columns, axis=-1)


def fit_isf(phases, shifts, charge, harmonics=ISF_HARMONICS):
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size != shifts.size or phases.size < 2 * harmonics + 3:
        raise ValueError(f"{phases.size} phases and {shifts.size} shifts, "
                         f"at least {2 * harmonics + 3} needed for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise ValueError("phases or shifts hold NaN or infinite values")
    if not charge > 0:
        raise ValueError(f"kick charge {charge!r} must be positive")
    if np.ptp(np.sort(phases)) < np.pi:
        raise ValueError("kicks cover less than half the cycle")
    samples = shifts / charge
    coefficients, *_ = np.linalg.lstsq(_fourier_basis(phases, harmonics), samples, rcond=None)
    return ISF(phases, samples, coefficients)


def isf_deck(header, netlist, band, vctrl, times, probes, stop, data, regulation):
    """The vco bench's deck with charge kicks into outp, none if times is empty, and a longer transient."""
    body = held_body(header, netlist, band, vctrl, regulation)
    saved = " ".join(f"v({node})" for node in probes)
    kicks = f"ikick_isf 0 outp {kick_source(times)}" if len(times) else "* None in the reference run"
    return f"""{body}
* Charge kicks into outp
{kicks}

.control
set wr_singlescale
set wr_vecnames
tran {ISF_STEP:g} {stop:.6e} {KICK_START - KICK_SPACING / F_OSC:.6e} {ISF_STEP:g}
rusage all
wrdata {data} {saved}
.endc
.end
"""


def split_control(deck):
    """Deck text before its .control block, and the block."""
    match = re.search(r"^\.control\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseError("deck has no .control block")
    return deck[:match.start()], deck[match.start():]


def held_body(header, netlist, band, vctrl, regulation):
    """The vco bench's kicked deck before its .control block, with the amplitude loop held at regulation volts.

    Hold vreg with a source at the level that the vco bench's anchors found.
    Its integrator settles over microseconds, beyond every run here, and an
    operating point with the tank forced to one instant of the cycle would
    drive it to a rail.
    """
    if regulation is None or not (np.isfinite(regulation) and regulation > 0):
        raise NoiseError(f"amplitude loop level {regulation!r} V is not a positive voltage")
    body, _ = split_control(vco_bench.deck_text(header, netlist, band, vctrl, regulation=None))
    return f"""{body}
* Amplitude loop held at the anchors' level
vhold_reg {vco_bench.REGULATION} 0 dc {regulation:.6f}
"""


def bias_samples(t, columns, edges, phases=BIAS_PHASES):
    """Node voltages at phases spread over the last whole cycle, as {node: array}."""
    if edges.size < 2:
        raise ValueError("fewer than two rising crossings to take a bias cycle from")
    start, stop = edges[-2], edges[-1]
    times = start + (stop - start) * np.arange(phases) / phases
    return 2 * np.pi * np.arange(phases) / phases, {name: np.interp(times, t, values)
                                                    for name, values in columns.items()}


# Oscillator bias-point noise

def noise_analysis(index, probe, frequencies, name):
    """Control lines of the index-th noise analysis of a deck (from 1) writing the output PSD to name.

    Every analysis has two points or more, so that ngspice makes a spectrum
    and a summary plot each time and the spectrum of the index-th one is
    noise(2 index - 1).
    """
    frequencies = np.atleast_1d(frequencies)
    if frequencies.size < 2:
        raise ValueError("a noise analysis needs two frequencies or more")
    decade = np.log10(frequencies[-1] / frequencies[0])
    if frequencies.size == 2 and decade < 0.01:
        sweep = f"lin 2 {frequencies[0]:.6e} {frequencies[-1]:.6e}"
    else:
        per_decade = round((frequencies.size - 1) / decade)
        sweep = f"dec {per_decade} {frequencies[0]:.6e} {frequencies[-1]:.6e}"
    plot = f"noise{2 * index - 1}"
    return [f"noise v({probe}) vnoise_in {sweep}", f"wrdata {name} {plot}.onoise_spectrum"]


NOISE_INPUT = """* Noise analysis input, unused by the circuit
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0"""


def read_psd(path, plot):
    columns = waveform.read_wrdata(path, required=("frequency", f"{plot}.onoise_spectrum"))
    return columns["frequency"].real, np.abs(columns[f"{plot}.onoise_spectrum"]) ** 2


def without_bench_noise(body):
    """Drive vctrl through a noiseless resistor in place of the bench's rppd.

    The loop filter's own noise is a source of the loop model, so the
    oscillator's figure is taken with a quiet control input.
    """
    pattern = re.compile(r"^xr3 vset vctrl .*$", re.MULTILINE | re.IGNORECASE)
    if not pattern.search(body):
        raise NoiseError("the vco deck has no xr3 from vset to vctrl to replace")
    return pattern.sub("rvctl_quiet vset vctrl 1k noisy=0", body)


def tank_noise_deck(header, netlist, band, vctrl, bias, coupled, phase_count, frequency, regulation):
    """.op and .noise at each bias point, with the tank and the nodes coupled to it forced.

    Each node coupled to the tank is tied to its tank node by a DC source at
    the difference of their voltages, so that at RF its noise current reaches
    the tank node as it does through the coupling capacitor.
    """
    body = without_bench_noise(held_body(header, netlist, band, vctrl, regulation))
    ties = "\n".join(f"vtie_{node} xvco.{node} {tank} dc 0" for node, tank in sorted(coupled.items()))
    control = ["set wr_singlescale", "set wr_vecnames"]
    analysis = 0
    for phase in range(phase_count):
        control.append(f"alter vforce_p dc = {bias['outp'][phase]:.6f}")
        control.append(f"alter vforce_n dc = {bias['outn'][phase]:.6f}")
        for node, tank in sorted(coupled.items()):
            control.append(f"alter vtie_{node} dc = {bias[node][phase] - bias[tank][phase]:.6f}")
        control.append("op")
        for probe in ("pp", "pn", "ps"):
            analysis += 1
            control += noise_analysis(analysis, probe, [frequency, frequency * 1.001], f"rf_{probe}_{phase:02d}.txt")
        for probe in ("pp", "pn", "ps"):
            analysis += 1
            control += noise_analysis(analysis, probe, LOW_GRID, f"lf_{probe}_{phase:02d}.txt")
    lines = "\n".join(control)
    return f"""{body}
* Bias point
vforce_p outp 0 dc 0
vforce_n outn 0 dc 0
{ties}

* Short-circuit noise currents into outp, outn and both
hpp pp 0 vforce_p 1
hpn pn 0 vforce_n 1
hps ps 0 poly(2) vforce_p vforce_n 0 1 1

{NOISE_INPUT}

.control
{lines}
.endc
.end
"""


def varactor_noise_deck(header, netlist, band, vctrl, mean, pairs, regulation):
    """.noise of the mean varactor control voltage, with the tank held at its mean."""
    body = without_bench_noise(held_body(header, netlist, band, vctrl, regulation))
    chain, node = [], "0"
    for index, (channel, gate) in enumerate(pairs):
        top = "pvar" if index == len(pairs) - 1 else f"pvar{index}"
        chain.append(f"evar{index} {top} {node} xvco.{channel} xvco.{gate} {1 / len(pairs):.6g}")
        node = top
    control = ["set wr_singlescale", "set wr_vecnames", "op"]
    control += noise_analysis(1, "pvar", OFFSETS, "var.txt")
    chain_text = "\n".join(chain)
    lines = "\n".join(control)
    return f"""{body}
* Tank held at its mean
vforce_p outp 0 dc {mean['outp']:.6f}
vforce_n outn 0 dc {mean['outn']:.6f}

* Mean varactor control voltage, channel less gate
{chain_text}

{NOISE_INPUT}

.control
{lines}
.endc
.end
"""


def flicker_fit(frequency, psd):
    """White floor and 1/f coefficient of psd = white + coefficient / f, by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 3 or frequency.size != psd.size:
        raise ValueError(f"{frequency.size} frequencies and {psd.size} values, at least 3 pairs needed")
    if np.any(psd <= 0) or np.any(~np.isfinite(psd)):
        raise ValueError("PSD must be positive and finite")
    weights = 1 / psd
    design = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) * weights[:, None]
    (white, coefficient), *_ = np.linalg.lstsq(design, psd * weights, rcond=None)
    return max(float(white), 0.0), max(float(coefficient), 0.0)


def low_frequency_excess(offsets, grid, pp, nn, summed):
    """Low-frequency noise of the outp, outn and summed currents above their floor, at offsets.

    Each PSD (A^2/Hz, on grid) less its value at the top of grid, the floor
    of thermal noise that the ISF's white part already counts, is interpolated
    on log axes. Returns an array of three rows, one a current.
    """
    rows = []
    for psd in (pp, nn, summed):
        psd = np.asarray(psd, dtype=float)
        if psd.size != np.size(grid) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError("low-frequency PSDs must be finite, not negative and one a grid point")
        excess = np.clip(psd - psd[-1], 1e-300, None)
        rows.append(np.exp(np.interp(np.log(offsets), np.log(grid), np.log(excess))))
    return np.array(rows)


def flicker_rate(weight_p, weight_n, flicker):
    """Phase-rate PSD, (rad/s)^2/Hz, at each offset from the low-frequency currents into outp and outn.

    weight_p and weight_n are the ISF of each side at the bias phases, a row a
    phase and a column an offset. flicker holds, for each phase, the PSDs
    (A^2/Hz) of the outp, outn and summed currents at each offset. The result
    is the larger of two readings. In one, the current is a single slow
    source, such as the tail with its bias, which reaches whichever side
    conducts and keeps its sign over the cycle, with the sign of outn against
    outp at each phase taken from their correlation. In the other, each side's
    current comes from that side's own devices, each keeping its sign. The
    first cancels a current that is differential at every phase, which the
    second, right for the pair devices, does not.
    """
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 3 or flicker.shape[1] != 3:
        raise ValueError("flicker needs a phase, current and offset axis, with three currents")
    pp, nn, summed = flicker[:, 0], flicker[:, 1], flicker[:, 2]
    if np.any(pp < 0) or np.any(nn < 0):
        raise ValueError("low-frequency PSDs must not be negative")
    sign = np.where(summed - pp - nn >= 0, 1.0, -1.0)
    weight_p = np.broadcast_to(np.asarray(weight_p), pp.shape)
    weight_n = np.broadcast_to(np.asarray(weight_n), nn.shape)
    shared = np.abs(np.mean(weight_p * np.sqrt(pp) + sign * weight_n * np.sqrt(nn), axis=0)) ** 2
    own = np.abs(np.mean(weight_p * np.sqrt(pp), axis=0)) ** 2 + np.abs(np.mean(weight_n * np.sqrt(nn), axis=0)) ** 2
    return np.maximum(shared, own)


def oscillator_phase_noise(offsets, isf, phases, s_pp, s_nn, s_sum, flicker, var_psd, kvco, tail=None, tau=0.0):
    """S_phi in rad^2/Hz of the oscillator at offsets, and its three parts.

    isf is the prompt phase step of a kick into outp and tail, if given, the
    part that follows through a first-order lag of time constant tau. s_pp,
    s_nn and s_sum are the white short-circuit noise PSDs (A^2/Hz) into outp,
    outn and both at each bias phase. flicker holds, for each phase, the
    low-frequency PSDs (A^2/Hz) of the same three currents at offsets, above
    their floor. var_psd is the varactor
    control voltage PSD (V^2/Hz) at offsets and kvco the gain in Hz/V.
    """
    offsets = np.asarray(offsets, dtype=float)
    phases = np.asarray(phases, dtype=float)
    s_pp, s_nn, s_sum, flicker = (np.asarray(values, dtype=float) for values in (s_pp, s_nn, s_sum, flicker))
    if (not all(values.size == phases.size for values in (s_pp, s_nn, s_sum))
            or flicker.shape != (phases.size, 3, offsets.size)):
        raise ValueError("one PSD value a bias phase is needed")

    # Weight each side by its ISF at every offset
    # By symmetry the ISF of outn is that of outp half a cycle later.
    lag = 1 / (1 + 2j * np.pi * offsets * tau)
    weight_p = isf(phases)[:, None] + (0 if tail is None else tail(phases)[:, None] * lag[None, :])
    weight_n = isf(phases + np.pi)[:, None] + (0 if tail is None else tail(phases + np.pi)[:, None] * lag[None, :])

    # White noise through the ISF of both tank nodes
    cross = 0.5 * (s_sum - s_pp - s_nn)
    rate = np.mean(np.abs(weight_p) ** 2 * s_pp[:, None] + np.abs(weight_n) ** 2 * s_nn[:, None]
                   + 2 * np.real(weight_p * np.conj(weight_n)) * cross[:, None], axis=0)
    white = rate / (2 * np.pi * offsets) ** 2

    # Low-frequency noise through the mean of the effective ISF
    flicker_part = flicker_rate(weight_p, weight_n, flicker) / (2 * np.pi * offsets) ** 2

    # Varactor control noise through the gain
    fm = kvco ** 2 * np.asarray(var_psd, dtype=float) / offsets ** 2
    return white + flicker_part + fm, {"white": white, "flicker": flicker_part, "varactor": fm}


@dataclass
class Kicks:
    """The prompt and lagging ISF and what the kick runs leave for the bias points."""
    isf: ISF
    tail: ISF
    tau: float
    frequency: float
    time: np.ndarray
    nodes: dict
    edges: np.ndarray
    coupled: dict
    figures: dict


def isf_run(corner, band, vctrl, times, name, probes, regulation):
    folder = run_folder(corner, "noise_vco")
    stop = KICK_START + KICKS * (KICK_SPACING + GOLDEN) / F_OSC + TAIL_WAIT
    deck = isf_deck(corner.header, corner.netlist, band, vctrl, times, probes, stop, f"{name}.txt", regulation)
    return waveform.simulate(folder, name, deck, ISF_POINTS, f"{name}.txt", required=[f"v({node})" for node in probes])


def isf_probes(corner):
    """The tank's coupled nodes and the probes that the ISF runs save."""
    coupled = coupled_nodes(subckt_lines(corner.netlist.read_text(), "vco"))
    return coupled, ["outp", "outn"] + [f"xvco.{node}" for node in sorted(coupled)]


def oscillator_isf(corner, band, vctrl, regulation):
    """ISF of outp from a kicked run against an unkicked one, run side by side with vreg held at regulation."""
    coupled, probes = isf_probes(corner)
    times = kick_times()
    say(f"ISF: {times.size} kicks of {KICK_CHARGE * 1e15:.0f} fC into outp, band {band}, vctrl {vctrl:.4f} V, "
        f"vreg held at {regulation:.4f} V")
    start = child_cpu()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kicked = pool.submit(isf_run, corner, band, vctrl, times, "isf_kicked", probes, regulation)
        reference = pool.submit(isf_run, corner, band, vctrl, [], "isf_reference", probes, regulation)
        kicked, reference = kicked.result(), reference.result()
    return read_kicks(kicked, reference, times, coupled, probes, child_cpu() - start)


def read_kicks(kicked, reference, times, coupled, probes, cpu):
    """Kicks from the kicked and reference runs' columns."""
    # Read each kick's step and tail against the reference
    edges, advance = phase_difference(reference["time"], reference["v(outp)"] - reference["v(outn)"],
                                   kicked["time"], kicked["v(outp)"] - kicked["v(outn)"])
    phases, steps, tails, tau, residual = kick_responses(edges, advance, times)
    isf = fit_isf(phases, steps + tails, KICK_CHARGE)
    prompt = fit_isf(phases, steps, KICK_CHARGE)
    lagging = fit_isf(phases, tails, KICK_CHARGE)
    frequency = float((edges.size - 1) / (edges[-1] - edges[0]))
    say(f"ISF: rms {isf.rms:.4g} rad/C, dc {isf.dc:.4g} rad/C (prompt steps alone {prompt.dc:.4g}), tail time "
        f"constant {tau * 1e9:.1f} ns, fit residual {residual * 1e3:.3f} mrad, oscillator at "
        f"{frequency / 1e9:.5f} GHz, {cpu:.0f} s CPU")
    nodes = {name: reference[f"v({probe})"] for name, probe in zip(["outp", "outn"] + sorted(coupled), probes)}
    figures = {"isf_rms_rad_per_pc": isf.rms * 1e-12, "isf_dc_rad_per_pc": isf.dc * 1e-12,
               "isf_step_dc_rad_per_pc": prompt.dc * 1e-12, "isf_tail_ns": tau * 1e9,
               "isf_residual_mrad": residual * 1e3, "f_osc_ghz": frequency / 1e9, "isf_cpu_s": cpu}
    return Kicks(prompt, lagging, tau, frequency, reference["time"], nodes, edges, coupled, figures)


def oscillator_noise(corner, band, vctrl, kvco, kicks, regulation):
    """Oscillator phase noise at band and vctrl, as a NoiseSource at the point "oscillator"."""
    folder = run_folder(corner, "noise_vco")
    pairs = varactors(subckt_lines(corner.netlist.read_text(), "vco"))
    isf, frequency, coupled = kicks.isf, kicks.frequency, kicks.coupled

    # Take bias points over the last cycle of the reference run
    bias_phases, bias = bias_samples(kicks.time, kicks.nodes, kicks.edges)
    say(f"tank noise at {bias_phases.size} bias points")
    deck = tank_noise_deck(corner.header, corner.netlist, band, vctrl, bias, coupled, bias_phases.size, frequency,
                           regulation)
    path = folder / "tank_noise.cir"
    path.write_text(deck)
    waveform.run_ngspice(path, folder, 10_000)
    analysis, s_pp, s_nn, s_sum, flicker = 0, [], [], [], []
    for phase in range(bias_phases.size):
        values = {}
        for probe in ("pp", "pn", "ps"):
            analysis += 1
            _, psd = read_psd(folder / f"rf_{probe}_{phase:02d}.txt", f"noise{2 * analysis - 1}")
            values[probe] = psd[0]
        low = []
        for probe in ("pp", "pn", "ps"):
            analysis += 1
            grid, psd = read_psd(folder / f"lf_{probe}_{phase:02d}.txt", f"noise{2 * analysis - 1}")
            if grid.size != LOW_GRID.size or not np.allclose(grid, LOW_GRID, rtol=1e-3):
                raise NoiseError(f"lf_{probe}_{phase:02d}.txt holds {grid.size} frequencies, not {LOW_GRID.size}")
            low.append(psd)
        flicker.append(low_frequency_excess(OFFSETS, LOW_GRID, *low))
        s_pp.append(values["pp"])
        s_nn.append(values["pn"])
        s_sum.append(values["ps"])

    # Varactor control noise with the tank at its mean
    mean = {name: float(np.mean(values)) for name, values in bias.items()}
    path = folder / "var_noise.cir"
    path.write_text(varactor_noise_deck(corner.header, corner.netlist, band, vctrl, mean, pairs, regulation))
    waveform.run_ngspice(path, folder, 10_000, outputs=("var.txt",))
    grid, var_psd = read_psd(folder / "var.txt", "noise1")
    if grid.size != OFFSETS.size or not np.allclose(grid, OFFSETS, rtol=1e-3):
        raise NoiseError(f"var.txt holds {grid.size} frequencies, not the {OFFSETS.size} offsets")

    psd, parts = oscillator_phase_noise(OFFSETS, isf, bias_phases, s_pp, s_nn, s_sum, flicker, var_psd, kvco,
                                        kicks.tail, kicks.tau)
    source = NoiseSource("oscillator", OFFSETS, psd, "oscillator", "rad^2/Hz", carrier=frequency)
    source.figures = dict(kicks.figures)
    source.figures |= {
        "l1m_dbc_hz": float(dbc_hz(source.at(1e6))),
        "l1m_white_dbc_hz": float(dbc_hz(np.interp(1e6, OFFSETS, parts["white"]))),
        "l1m_flicker_dbc_hz": float(dbc_hz(max(np.interp(1e6, OFFSETS, parts["flicker"]), 1e-300))),
        "l1m_varactor_dbc_hz": float(dbc_hz(np.interp(1e6, OFFSETS, parts["varactor"]))),
    }
    return source


# Edge jitter from bias points over a switching event

EDGE_BIAS_POINTS = 3
EDGE_START = 0.1
EDGE_GRID = np.logspace(3, 9, 7)


@dataclass(frozen=True)
class Stage:
    """A node that switches in turn along an edge's path, or a differential pair of them."""
    node: str
    negative: str = ""

    @property
    def label(self):
        return f"{self.node}-{self.negative}" if self.negative else self.node

    def voltage(self, columns):
        value = columns[f"v({self.node})"]
        return value - columns[f"v({self.negative})"] if self.negative else value

    def nodes(self):
        return (self.node, self.negative) if self.negative else (self.node,)


def edge_times(t, columns, chain, final, level):
    """Crossing time of each stage of chain, the last one at final and each other the last before the next.

    A single node is read at level, a differential pair at zero. Returns
    (crossing, start) arrays, where start is the last time before the crossing
    at which the stage was EDGE_START of its swing from where it began.
    """
    crossings, starts = [], []
    limit = final
    for stage in reversed(chain):
        value = stage.voltage(columns)
        threshold = 0.0 if stage.negative else level
        found = [edges[edges <= limit] for edges in (measure.crossings(t, value, threshold, "rise"),
                                                    measure.crossings(t, value, threshold, "fall"))]
        candidates = [edges[-1] for edges in found if edges.size]
        if not candidates:
            raise ValueError(f"stage {stage.label} does not cross {threshold:g} V before {limit:.6g} s")
        crossing = max(candidates)
        rising = bool(found[0].size) and crossing == found[0][-1]

        # Find where the transition began
        low, high = float(np.min(value)), float(np.max(value))
        if stage.negative:
            low, high = -max(abs(low), abs(high)), max(abs(low), abs(high))
        mark = low + EDGE_START * (high - low) if rising else high - EDGE_START * (high - low)
        marks = measure.crossings(t, value, mark, "rise" if rising else "fall")
        marks = marks[marks < crossing]
        if not marks.size:
            raise ValueError(f"stage {stage.label} has no start of its transition before {crossing:.6g} s")
        crossings.append(crossing)
        starts.append(marks[-1])
        limit = crossing
    return np.array(crossings[::-1]), np.array(starts[::-1])


def edge_noise_deck(body, forced, chain, samples):
    """Bias points over each stage's transition, each with .op, its drive current and .noise of it.

    forced lists every node held by a source; samples holds, for each stage,
    a list of {node: voltage} at its bias points.
    """
    sources = "\n".join(f"vforce{index} {node} 0 dc 0" for index, node in enumerate(forced))
    index_of = {node: index for index, node in enumerate(forced)}
    probes = []
    for number, stage in enumerate(chain):
        if stage.negative:
            probes.append(f"hstage{number} stage{number} 0 poly(2) vforce{index_of[stage.node]} "
                          f"vforce{index_of[stage.negative]} 0 1 -1")
        else:
            probes.append(f"hstage{number} stage{number} 0 vforce{index_of[stage.node]} 1")
    control = ["set wr_singlescale", "set wr_vecnames"]
    analysis = 0
    for number, points in enumerate(samples):
        for point, values in enumerate(points):
            control += [f"alter vforce{index_of[node]} dc = {values[node]:.6f}" for node in forced]
            # The drive current is needed at the crossing only, the last point.
            if point == len(points) - 1:
                control += ["op", f"print v(stage{number})"]
            analysis += 1
            control += noise_analysis(analysis, f"stage{number}", EDGE_GRID, f"edge_{number:02d}_{point}.txt")
    return f"""{body}
* Bias point
{sources}

* Drive current of each stage
{chr(10).join(probes)}

{NOISE_INPUT}

.control
{chr(10).join(control)}
.endc
.end
"""


def printed_values(log, name, count):
    """The count values that ngspice printed for name, in order."""
    values = [float(value) for value in
              re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE | re.IGNORECASE)]
    if len(values) != count:
        raise NoiseError(f"ngspice printed {len(values)} values of {name}, {count} expected")
    return values


def stage_jitter(times, white, flicker, current):
    """White edge variance (s^2) and flicker coefficient (s^2, of S_x = coefficient / f) of one stage.

    white and flicker are the short-circuit noise PSD (A^2/Hz) and 1/f
    coefficient (A^2) at the bias times, and current the drive current at the
    crossing. The noise charge that builds up over the transition, divided by
    the current, is the shift of the crossing.
    """
    times = np.asarray(times, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("bias times must be two or more and increase")
    if white.size != times.size or flicker.size != times.size:
        raise ValueError("one PSD value a bias time is needed")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise PSDs must not be negative")
    if not abs(current) > 0:
        raise ValueError("the stage carries no drive current at its crossing")
    variance = np.trapezoid(white / 2, times) / current ** 2
    coefficient = np.trapezoid(np.sqrt(flicker), times) ** 2 / current ** 2
    return float(variance), float(coefficient)


def edge_phase_psd(offsets, variance, coefficient, rate, carrier):
    """S_phi (rad^2/Hz) at offsets from white edge variance and flicker coefficient of timing noise."""
    offsets = np.asarray(offsets, dtype=float)
    return jitter_phase_psd(np.sqrt(variance), rate, carrier) + (2 * np.pi * carrier) ** 2 * coefficient / offsets


def edge_noise(folder, name, body, deck_columns, chain, extras, final, vdd):
    """Edge variance and flicker coefficient of timing along chain, and the figures of each stage."""
    t = deck_columns["time"]
    crossings, starts = edge_times(t, deck_columns, chain, final, vdd / 2)
    forced = list(dict.fromkeys([node for stage in chain for node in stage.nodes()] + list(extras)))
    samples, times = [], []
    for crossing, start in zip(crossings, starts):
        instants = np.linspace(start, crossing, EDGE_BIAS_POINTS)
        times.append(instants)
        samples.append([{node: float(np.interp(instant, t, deck_columns[f"v({node})"])) for node in forced}
                        for instant in instants])
    path = folder / f"{name}_noise.cir"
    path.write_text(edge_noise_deck(body, forced, chain, samples))
    log = waveform.run_ngspice(path, folder, 10_000)

    variance, coefficient, stages = 0.0, 0.0, []
    analysis = 0
    for number, stage in enumerate(chain):
        currents = printed_values(log, f"v(stage{number})", 1)
        white, flicker = [], []
        for point in range(EDGE_BIAS_POINTS):
            analysis += 1
            grid, psd = read_psd(folder / f"edge_{number:02d}_{point}.txt", f"noise{2 * analysis - 1}")
            fit = flicker_fit(grid, psd)
            white.append(fit[0])
            flicker.append(fit[1])
        current = currents[-1]
        part = stage_jitter(times[number], white, flicker, current)
        variance += part[0]
        coefficient += part[1]
        stages.append((stage.label, np.sqrt(part[0]), current, crossings[number] - starts[number]))
    return variance, coefficient, stages


# In-band sources

FREF = blocks.FREF
EDGE_TIME = blocks.EDGE_TIME
FIRST_EDGE = 3e-9
EDGE_STEP = 2e-12
EDGE_POINTS = 100_000
CLOCK3 = F_OSC / 4
DIVIDER_STOP = 9e-9
DIVIDER_SETTLE = 5e-9
OUTPUT_STOP = 9e-9

REFERENCE_CHAIN = [Stage("xref_buf.net1"), Stage("ref"), Stage("xpfd.uc"), Stage("xpfd.uq"), Stage("xpfd.un1"),
                   Stage("xpfd.un2"), Stage("xpfd.ui"), Stage("xpfd.uy"), Stage("up")]
REFERENCE_HELD = ["ref_in", "xpfd.ua", "xpfd.ux", "upb", "rst"]
DETECTOR_DIV_CHAIN = [Stage("xpfd.dc"), Stage("xpfd.dq"), Stage("xpfd.dn1"), Stage("xpfd.dn2"), Stage("xpfd.di"),
                      Stage("xpfd.dy"), Stage("dn")]
DETECTOR_DIV_HELD = ["div_in", "xdiv_buf.net1", "div", "xpfd.da", "xpfd.dx", "dnb", "rst"]

DIVIDER_CHAIN = [Stage("xcmos3.l2b"), Stage("xcmos3.q2"), Stage("xcmos3.q2b"), Stage("out3"), Stage("xcmos4.l2b"),
                 Stage("xcmos4.q2"), Stage("xcmos4.q2b"), Stage("out4"), Stage("xbuf.net1"), Stage("div")]
DIVIDER_HELD = ["clk3", "xcmos3.ckb", "xcmos4.ckb"]

# The converter's input nodes a0 and b0 follow ip and in through their
# coupling capacitors, which carry no DC current, so they are held rather
# than read as a stage.
OUTPUT_CHAIN = [Stage("ip", "in"), Stage("xout_i.b1"), Stage("xout_i.b2"), Stage("xout_i.b3"), Stage("xout_i.y"),
                Stage("fclk")]
OUTPUT_HELD = ["outp", "outn", "xdiv.ckp", "xdiv.ckn", "qp", "qn", "xout_i.a0", "xout_i.b0", "xout_i.a1",
               "xout_i.a2", "xout_i.a3"]


def saved(chain, extras):
    nodes = [node for stage in chain for node in stage.nodes()] + list(extras)
    return list(dict.fromkeys(nodes))


def edge_control(nodes, stop, data):
    vectors = " ".join(f"v({node})" for node in nodes)
    return f""".control
set wr_singlescale
set wr_vecnames
tran {EDGE_STEP:g} {stop:.6e} 0 {EDGE_STEP:g}
rusage all
wrdata {data} {vectors}
.endc
.end
"""


def clock_source(name, vdd, first, period, edge=EDGE_TIME):
    """A bench clock through 50 ohm into a kit buffer. The 50 ohm is the source's and adds no noise here."""
    return (f"v{name}_src {name}_src 0 pulse(0 {vdd} {first - edge / 2:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})\n"
            f"r{name}_src {name}_src {name}_in 50 noisy=0\n"
            f"x{name}_buf {name} {name}_in vbench 0 sg13g2_buf_2\n"
            f"x{name}_wire {name} 0 cparasitic c=5f")


def detector_body(corner, vlock, code, pump=True):
    """Reference buffer and detector with reference and divider edges aligned, and the pump, filter and bias.

    The detector leaves reset 1.5 ns before the first edge pair. The
    bias-point decks leave out the pump, because the sources that hold up,
    upb, dn and dnb cut it off from the detector.
    """
    vdd = corner.vdd
    load = f"""
* Pump, filter and bias
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb {blocks.bit_nets(code)} high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl high vdda 0 lpf
.ic v(vcp)={vlock:.6f} v(vz)={vlock:.6f} v(vctrl)={vlock:.6f}
""" if pump else ""
    release = FIRST_EDGE - 1.5e-9
    return blocks.deck_head(f"detector edges at lock, corner {corner.name}", corner) + f"""
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
{blocks.TIES}
{blocks.driven("rst", f"pwl(0 {vdd} {release:.4e} {vdd} {release + 0.1e-9:.4e} 0)")}

* Reference and divider edges, aligned
{clock_source("ref", vdd, FIRST_EDGE, 1 / FREF)}
{clock_source("div", vdd, FIRST_EDGE, 1 / FREF)}

* Detector
xpfd ref div rst up upb dn dnb vdda 0 pfd
xwire_up up 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f
{load}"""


def overlap(t, first, second, level, start, stop):
    """Time in start to stop during which both waveforms are above level."""
    both = (first > level) & (second > level)
    inside = (t >= start) & (t <= stop)
    mask = both & inside
    steps = np.diff(t)
    return float(np.sum(steps[mask[:-1] & mask[1:]]))


def detector_noise(corner, vlock, code):
    """Reference buffer and detector edge jitter, and the time that up and dn overlap at lock."""
    folder = run_folder(corner, "noise_detector")
    nodes = saved(REFERENCE_CHAIN + DETECTOR_DIV_CHAIN, REFERENCE_HELD + DETECTOR_DIV_HELD)
    stop = FIRST_EDGE + 1.5e-9
    columns = waveform.simulate(folder, "detector", detector_body(corner, vlock, code) +
                                edge_control(nodes, stop, "detector.txt"),
                                EDGE_POINTS, "detector.txt", required=[f"v({node})" for node in nodes])
    t = columns["time"]
    half = corner.vdd / 2

    # Take the first edge pair after reset
    width = overlap(t, columns["v(up)"], columns["v(dn)"], half, FIRST_EDGE - 0.5e-9, stop)
    if not 20e-12 < width < 2e-9:
        raise NoiseError(f"up and dn overlap for {width * 1e12:.1f} ps at lock")
    finals = {}
    for name in ("up", "dn"):
        rises = measure.crossings(t, columns[f"v({name})"], half, "rise")
        rises = rises[(rises > FIRST_EDGE) & (rises < FIRST_EDGE + 1e-9)]
        if rises.size != 1:
            raise NoiseError(f"{rises.size} rising edges of {name} within 1 ns of the reference edge")
        finals[name] = rises[0]
    body = detector_body(corner, vlock, code, pump=False)
    up = edge_noise(folder, "reference", body, columns, REFERENCE_CHAIN,
                    REFERENCE_HELD + saved(DETECTOR_DIV_CHAIN, []), finals["up"], corner.vdd)
    dn = edge_noise(folder, "detector_div", body, columns, DETECTOR_DIV_CHAIN,
                    DETECTOR_DIV_HELD + saved(REFERENCE_CHAIN, []), finals["dn"], corner.vdd)
    return up, dn, width


def pump_noise_deck(corner, vlock, code):
    """.noise of the pump's output current with up and dn both on and vcp held at the lock voltage."""
    vdd = corner.vdd
    return blocks.deck_head(f"pump noise with up and dn on, trim {code}", corner) + f"""
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
vvcp vcp 0 {vlock:.6f}

* Both switches on, from kit cells
vup_sel up_sel 0 {vdd}
vdn_sel dn_sel 0 {vdd}
xup up up_sel vbench 0 sg13g2_buf_2
xupb upb up_sel vbench 0 sg13g2_inv_2
xdn dn dn_sel vbench 0 sg13g2_buf_2
xdnb dnb dn_sel vbench 0 sg13g2_inv_2
{blocks.TIES}

* Bias, pump and filter
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb {blocks.bit_nets(code)} high low vpre iunit vcp vz vdda 0 cp
xlpf vcp vz vctrl high vdda 0 lpf

* Output current
hpump pump 0 vvcp 1

{NOISE_INPUT}

.control
set wr_singlescale
set wr_vecnames
op
print v(pump)
{chr(10).join(noise_analysis(1, "pump", EDGE_GRID, "pump.txt"))}
.endc
.end
"""


def pump_noise(corner, vlock, code):
    """White PSD (A^2/Hz), 1/f coefficient (A^2) and net DC current of the pump with both switches on."""
    folder = run_folder(corner, "noise_pump")
    path = folder / "pump_noise.cir"
    path.write_text(pump_noise_deck(corner, vlock, code))
    log = waveform.run_ngspice(path, folder, 10_000, outputs=("pump.txt",))
    net = printed_values(log, "v(pump)", 1)[0]
    grid, psd = read_psd(folder / "pump.txt", "noise1")
    white, coefficient = flicker_fit(grid, psd)
    return white, coefficient, net


def switched_current_psd(offsets, white, coefficient, duty):
    """Cycle-average PSD (A^2/Hz) of a current noise that is on for duty of each cycle.

    White noise is gated, so its PSD scales with duty. 1/f noise changes little
    within a cycle, so its mean over the cycle scales with duty squared.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty!r} must lie in (0, 1]")
    offsets = np.asarray(offsets, dtype=float)
    return duty * white + duty ** 2 * coefficient / offsets


def current_to_reference_phase(current_psd, icp):
    """Pump current PSD (A^2/Hz) as reference phase PSD (rad^2/Hz), through the detector gain Icp / 2 pi."""
    if not icp > 0:
        raise ValueError(f"pump current {icp!r} must be positive")
    return np.asarray(current_psd, dtype=float) / (icp / (2 * np.pi)) ** 2


def divider_body(corner):
    """The divider's two CMOS cells and output buffer, clocked at a quarter of the oscillator, into the detector."""
    vdd = corner.vdd
    return blocks.deck_head(f"divider output edges, corner {corner.name}", corner) + f"""
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
{blocks.TIES}

* Third cell's clock, as the converter delivers it
{clock_source("clk3", vdd, 1e-9, 1 / CLOCK3, edge=50e-12)}

* Last two cells at P = 9 and the output buffer, as in the divider
xcmos3 clk3 low mod4 low out3 mod3 vdd 0 mmd_cmos23
xcmos4 out3 high 0 low out4 mod4 vdd 0 mmd_cmos23
xwire_mod3 mod3 0 cparasitic c=3f
xbuf div out4 vdd 0 sg13g2_buf_4
xwire_div div 0 cparasitic c=10f

* Detector input as the load
xpfd ref_idle div high up upb dn dnb vdd 0 pfd
xref_idle ref_idle vbench 0 sg13g2_tielo
"""


def divider_noise(corner):
    folder = run_folder(corner, "noise_divider")
    body = divider_body(corner)
    nodes = saved(DIVIDER_CHAIN, DIVIDER_HELD)
    columns = waveform.simulate(folder, "divider", body + edge_control(nodes, DIVIDER_STOP, "divider.txt"),
                                EDGE_POINTS, "divider.txt", required=[f"v({node})" for node in nodes])
    rises = measure.crossings(columns["time"], columns["v(div)"], corner.vdd / 2, "rise")
    rises = rises[rises > DIVIDER_SETTLE]
    if not rises.size:
        raise NoiseError(f"no rising divider edge after {DIVIDER_SETTLE * 1e9:.0f} ns")
    return edge_noise(folder, "divider", body, columns, DIVIDER_CHAIN, DIVIDER_HELD, rises[0], corner.vdd)


def output_body(corner, band, vctrl, regulation):
    """The vco bench's deck with the converters and the clock spine's input on the divide-by-2."""
    return held_body(corner.header, corner.netlist, band, vctrl, regulation) + """
* Converters and the clock spine's input
xout_i ip in en fclk vdd 0 cml2cmos
xout_q qp qn en qdummy vdd 0 cml2cmos
xwire_qdummy qdummy 0 cparasitic c=5f
xwire_fclk fclk 0 cparasitic c=50f
xspine spine fclk vdd 0 sg13g2_buf_16
xspine_load spine 0 cparasitic c=500f
"""


def output_noise(corner, band, vctrl, regulation):
    folder = run_folder(corner, "noise_output")
    body = output_body(corner, band, vctrl, regulation)
    nodes = saved(OUTPUT_CHAIN, OUTPUT_HELD)
    columns = waveform.simulate(folder, "output", body + edge_control(nodes, OUTPUT_STOP, "output.txt"),
                                EDGE_POINTS, "output.txt", required=[f"v({node})" for node in nodes])
    rises = measure.crossings(columns["time"], columns["v(fclk)"], corner.vdd / 2, "rise")
    rises = rises[rises < OUTPUT_STOP - 0.3e-9]
    if rises.size < 4:
        raise NoiseError(f"{rises.size} rising fabric clock edges, the divide-by-2 is not running")
    return edge_noise(folder, "output", body, columns, OUTPUT_CHAIN, OUTPUT_HELD, rises[-1], corner.vdd)


# Every source at one corner

def edge_source(name, point, parts, rate, carrier):
    variance = sum(part[0] for part in parts)
    coefficient = sum(part[1] for part in parts)
    psd = edge_phase_psd(OFFSETS, variance, coefficient, rate, carrier)
    source = NoiseSource(name, OFFSETS, psd, point, "rad^2/Hz", carrier=carrier)
    source.figures = {"jitter_fs": np.sqrt(variance) * 1e15,
                      "stages": [stage for part in parts for stage in part[2]]}
    return source


def characterise(corner, band, vlock, kvco, code, icp, regulation):
    """Every noise source of the loop at this corner, as a list of NoiseSource.

    band, vlock and kvco (Hz/V) come from the oscillator's lock fit at the
    middle channel, code and icp (A) are the pump trim and current there,
    and regulation (V) is the amplitude loop's level from the anchors.
    """
    # Run the oscillator's bias points beside the in-band sources, two ngspice runs at a time
    kicks = oscillator_isf(corner, band, vlock, regulation)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        oscillator = pool.submit(oscillator_noise, corner, band, vlock, kvco, kicks, regulation)
        in_band = pool.submit(in_band_noise, corner, band, vlock, code, icp, regulation)
        sources = [oscillator.result()] + in_band.result()
    say(f"oscillator: L(1 MHz) {sources[0].figures['l1m_dbc_hz']:.1f} dBc/Hz")
    return sources


def in_band_noise(corner, band, vlock, code, icp, regulation):
    return in_band_sources(detector_noise(corner, vlock, code), pump_noise(corner, vlock, code),
                           divider_noise(corner), output_noise(corner, band, vlock, regulation), icp)


def in_band_sources(detector, pump, divider, output, icp):
    """Sources at the reference, pump, divider and output from their runs' results."""
    sources = []

    # Reference buffer and detector
    up, dn, width = detector
    sources.append(edge_source("reference buffer and detector", "reference", [up, dn], FREF, FREF))
    say(f"detector: edge jitter {sources[-1].figures['jitter_fs']:.1f} fs rms, up and dn overlap "
        f"{width * 1e12:.1f} ps")

    # Pump current while up and dn overlap
    white, coefficient, net = pump
    duty = width * FREF
    pump = NoiseSource("charge pump", OFFSETS, switched_current_psd(OFFSETS, white, coefficient, duty),
                       "pump current", "A^2/Hz")
    pump.figures = {"on_white_a2_hz": white, "on_flicker_a2": coefficient, "duty": duty, "icp_a": icp,
                    "net_on_current_a": net}
    sources.append(pump)
    say(f"pump: {np.sqrt(white) * 1e12:.2f} pA/rtHz white while on, duty {duty:.4f}")

    # Divider output and fabric clock
    sources.append(edge_source("divider output", "divider", [divider], FREF, FREF))
    say(f"divider: edge jitter {sources[-1].figures['jitter_fs']:.1f} fs rms")
    fabric = F_OSC / 2
    sources.append(edge_source("divide-by-2 and converter", "output", [output], fabric, fabric))
    say(f"output: edge jitter {sources[-1].figures['jitter_fs']:.1f} fs rms")
    return sources


def figures(sources):
    """Printed figures: L(1 MHz), each in-band source's floor at 10 MHz at its own point, and jitter."""
    by_point = {source.point: source for source in sources}
    missing = set(POINTS) - set(by_point)
    if missing:
        raise NoiseError(f"no source at {', '.join(sorted(missing))}")
    oscillator = by_point["oscillator"]
    pump = by_point["pump current"]
    result = {
        "l1m_dbc_hz": oscillator.figures["l1m_dbc_hz"],
        "l1m_white_dbc_hz": oscillator.figures["l1m_white_dbc_hz"],
        "l1m_flicker_dbc_hz": oscillator.figures["l1m_flicker_dbc_hz"],
        "l1m_varactor_dbc_hz": oscillator.figures["l1m_varactor_dbc_hz"],
        "isf_rms_rad_per_pc": oscillator.figures["isf_rms_rad_per_pc"],
        "isf_dc_rad_per_pc": oscillator.figures["isf_dc_rad_per_pc"],
        "isf_step_dc_rad_per_pc": oscillator.figures["isf_step_dc_rad_per_pc"],
        "isf_tail_ns": oscillator.figures["isf_tail_ns"],
        "reference_floor_dbc_hz": float(dbc_hz(by_point["reference"].at(FLOOR))),
        "reference_jitter_fs": by_point["reference"].figures["jitter_fs"],
        "pump_floor_pa_rthz": float(np.sqrt(pump.at(FLOOR)) * 1e12),
        "pump_floor_ref_dbc_hz": float(dbc_hz(current_to_reference_phase(pump.at(FLOOR), pump.figures["icp_a"]))),
        "pump_duty": pump.figures["duty"],
        "divider_floor_dbc_hz": float(dbc_hz(by_point["divider"].at(FLOOR))),
        "divider_jitter_fs": by_point["divider"].figures["jitter_fs"],
        "output_floor_dbc_hz": float(dbc_hz(by_point["output"].at(FLOOR))),
        "output_jitter_fs": by_point["output"].figures["jitter_fs"],
    }
    return result


def measure_corner(header, netlist, vdd, workdir):
    corner = Corner(os.environ.get("SIGNOFF_CORNER", "hand"), vdd, Path(header), Path(netlist), Path(workdir))

    # Find the lock point as the lock bench does
    start = child_cpu()
    say("fitting the oscillator at the middle channel")
    fit = blocks.fit_oscillator(corner, F_OSC)
    code = blocks.trim_code(fit.kvco_window, vdd)
    icp, _ = blocks.pump_current(corner, code, fit.vlock)
    fit_cpu = child_cpu() - start
    say(f"band {fit.band}, vctrl {fit.vlock:.4f} V, Kvco {fit.kvco_lock / 1e6:.1f} MHz/V, trim {code}, "
        f"Icp {icp * 1e6:.2f} uA, {fit_cpu:.0f} s CPU")

    regulation = vco_bench.regulation_level(vco_bench.anchor(header, netlist, corner.folder / "vco"), fit.band,
                                            fit.vlock)

    start = child_cpu()
    sources = characterise(corner, fit.band, fit.vlock, fit.kvco_lock, code, icp, regulation)
    result = figures(sources)
    result["fit_cpu_s"] = fit_cpu
    result["noise_cpu_s"] = child_cpu() - start
    write_spectra(sources, corner.folder / "noise_sources.csv")
    return result


def write_spectra(sources, path):
    header = "frequency_hz," + ",".join(f"{source.name} ({source.point}, {source.unit})" for source in sources)
    rows = [",".join([f"{frequency:.6g}"] + [f"{source.psd[index]:.6e}" for source in sources])
            for index, frequency in enumerate(OFFSETS)]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


def main():
    return bench.run("noise", measure_corner, (NoiseError, blocks.BlockError))


if __name__ == "__main__":
    sys.exit(main())
