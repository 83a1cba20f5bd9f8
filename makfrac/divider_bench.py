"""Multi-modulus divider bench."""

import concurrent.futures
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, measure, vco_bench, waveform

ROOT = Path(__file__).resolve().parent.parent
MMD = ROOT / "spice" / "mmd.spice"

# Fast corner's top band at vctrl 0.8 V. It stands in for every corner until
# the vco bench gives a top frequency of its own at each corner.
TOP_FREQUENCY = 3.67e9
MARGIN = 1.1

# Smallest tank swing, 0.3 V on each side
AMPLITUDE = 0.3
SOURCE_OHMS = 50
EDGE = 80e-12

RATIOS = range(16, 32)
SEQUENCE = (21, 30, 22, 29)
DELAY_RATIO = 25
COUNTED_PERIODS = 4
SEQUENCE_PERIODS = 8
RESET_RELEASE = 1e-9
STEPS_PER_CYCLE = 50
MAX_POINTS_MARGIN = 1.5
WORKERS = 2

DATA = "divider.txt"
STAGES = ("v(xmmd.out1p)", "v(xmmd.out1n)", "v(xmmd.out2p)", "v(xmmd.out2n)",
          "v(xmmd.clk3)", "v(xmmd.out3)")
COLUMNS = ("v(inp)", "v(inn)", "v(div)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "i(vdut)") + STAGES


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    frequency: float
    ratio: int = 0
    sequence: bool = False

    @property
    def periods(self):
        # One period after reset is left out, and one more edge closes the last
        return (SEQUENCE_PERIODS if self.sequence else COUNTED_PERIODS) + 2

    @property
    def longest(self):
        return max(SEQUENCE) if self.sequence else self.ratio

    @property
    def stop(self):
        return RESET_RELEASE + 2e-9 + self.periods * self.longest / self.frequency

    @property
    def step(self):
        return 1 / (STEPS_PER_CYCLE * self.frequency)


# Counting

def input_edges(t, vin):
    """Rising zero crossings of the differential input."""
    edges = measure.crossings(t, vin, 0.0, "rise")
    if edges.size < 8:
        raise ValueError(f"{edges.size} rising input crossings, the input is not running")
    return edges


def output_edges(t, vdiv, level, start, edge="rise"):
    edges = measure.crossings(t, vdiv, level, edge)
    return edges[edges >= start]


def period_counts(inputs, outputs):
    """Input cycles in each output period, from consecutive output edges.

    Each output edge is moved to the middle between input crossings, using
    the mean phase of all output edges against the input, so that an output
    edge lying on an input crossing is still counted once.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2:
        raise ValueError("fewer than two input edges")
    if outputs.size < 2:
        raise ValueError(f"{outputs.size} output edge(s), no whole period to count")
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise ValueError("output edges lie outside the input record")

    # Mean phase of the output edges within an input cycle
    period = np.median(np.diff(inputs))
    previous = inputs[np.searchsorted(inputs, outputs, side="right") - 1]
    angle = 2 * np.pi * (outputs - previous) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi)

    marks = outputs - phase + period / 2
    return [int(count) for count in np.diff(np.searchsorted(inputs, marks))]


def counted(counts, skip, minimum):
    """Counts after the first skip periods, at least minimum of them."""
    counts = list(counts)[skip:]
    if len(counts) < minimum:
        raise ValueError(f"{len(counts)} output periods counted where {minimum} are needed")
    return counts


def ratio_error(counts, ratio):
    """True when any period's count differs from ratio."""
    return any(count != ratio for count in counts)


def loaded_ratios(t, bits, edges, level):
    """16 + P read from the d bits at each edge, as the sync loads them."""
    t = np.asarray(t, dtype=float)
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} d bits where 4 are needed")
    ratios = np.full(len(edges), 16)
    for weight, bit in zip((1, 2, 4, 8), bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != t.shape:
            raise ValueError("a d bit has another length than t")
        ratios += weight * (np.interp(edges, t, bit) > level)
    return [int(ratio) for ratio in ratios]


def sequence_errors(counts, expected):
    """Periods whose count differs from the ratio loaded at their opening edge."""
    if len(counts) != len(expected):
        raise ValueError(f"{len(counts)} counts against {len(expected)} loaded ratios")
    return sum(int(count != ratio) for count, ratio in zip(counts, expected))


def check_sequence(expected, sequence=SEQUENCE):
    """The loaded ratios must step through sequence in order, or the stand-in modulator failed."""
    expected = [int(value) for value in expected]
    if len(expected) < len(sequence):
        raise ValueError(f"only {len(expected)} loaded ratios, the sequence has {len(sequence)}")
    if expected[0] not in sequence:
        raise ValueError(f"loaded ratio {expected[0]} is not in the sequence {sequence}")
    first = sequence.index(expected[0])
    wanted = [sequence[(first + k) % len(sequence)] for k in range(len(expected))]
    if expected != wanted:
        raise ValueError(f"loaded ratios {expected} do not follow the sequence {sequence}")


def chain_delay(edge, stages):
    """Delay from the causing input edge to an output edge, stage by stage.

    stages lists, from the output back to the input, the edge times of the
    signal that clocks each stage. Each stage is taken to act on the latest
    edge of its clock before its own output edge, which holds while every
    stage is faster than its clock's shortest interval.
    """
    time = float(edge)
    for number, clock in enumerate(stages, start=1):
        clock = np.sort(np.asarray(clock, dtype=float))
        earlier = clock[clock < time]
        if earlier.size == 0:
            raise ValueError(f"stage {number} has no clock edge before {time:.6g} s")
        time = earlier[-1]
    return float(edge) - time


# Deck

def stand_in(run, vdd):
    """P sources: fixed bits for a ratio, or a two-bit counter for the sequence."""
    if not run.sequence:
        bits = [(run.ratio - 16) >> k & 1 for k in range(4)]
        return "".join(f"vd{k} dsrc{k} 0 {bit * vdd:g}\nrd{k} dsrc{k} din{k} {SOURCE_OHMS}\n"
                       f"xdb{k} d{k} din{k} vdd 0 sg13g2_buf_2\n" for k, bit in enumerate(bits))

    # The counter stands in for the modulator: it launches on the rising edge
    # of div, and its states 0 to 3 decode to P = 5, 14, 6, 13.
    return """xrb rstb rst vdd 0 sg13g2_inv_1
xs0 s0 s0b div s0b rstb vdd 0 sg13g2_dfrbp_1
xs1 s1 s1b div s1d rstb vdd 0 sg13g2_dfrbp_1
xs1d s1d s1 s0 vdd 0 sg13g2_xor2_1
xp0 d0 s1 s0 vdd 0 sg13g2_xnor2_1
xp1 d1 s1 s0 vdd 0 sg13g2_xor2_1
xp2 d2 vdd 0 sg13g2_tiehi
xp3 d3 s0 vdd 0 sg13g2_buf_2
"""


def deck_text(header, netlist, run, vdd):
    points = int(MAX_POINTS_MARGIN * run.stop / run.step)
    return f"""divider bench {run.name} at {run.frequency / 1e9:.4f} GHz
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{MMD}"
.include "{vco_bench.stdcell_library()}"
.option method=trap

* Supplies: divider and sync alone on vdut
vdut vdut 0 {vdd}
vaux vdd 0 {vdd}

* Bias with the pump's diode on iunit
xon on vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
xbias on lo lo iunit ib_cml ib_vco vpre vlo vhi vdd 0 bias
xiunit iunit iunit vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xcvco ib_vco 0 cparasitic c=20f
xcvpre vpre 0 cparasitic c=20f
xcvlo vlo 0 cparasitic c=20f
xcvhi vhi 0 cparasitic c=20f

* Tank-level drive through the source resistance
vtp sp 0 sin({vdd / 2:.6g} {AMPLITUDE:g} {run.frequency:.6g} 0 0 0)
vtn sn 0 sin({vdd / 2:.6g} {AMPLITUDE:g} {run.frequency:.6g} 0 0 180)
rtp sp inp {SOURCE_OHMS}
rtn sn inn {SOURCE_OHMS}

* Reset from a kit cell, released after the bias settles
vrst rsrc 0 pwl(0 {vdd:g} {RESET_RELEASE:.6g} {vdd:g} {RESET_RELEASE + EDGE:.6g} 0)
rrst rsrc rin {SOURCE_OHMS}
xrst rst rin vdd 0 sg13g2_buf_2

* Modulus code
{stand_in(run, vdd)}
* Divider and sync
xmmd inp inn p0 p1 p2 p3 rst ib_cml div vdut 0 mmd
xsync div rst d0 d1 d2 d3 p0 p1 p2 p3 vdut 0 sync
xcp0 p0 0 cparasitic c=10f
xcp1 p1 0 cparasitic c=10f
xcp2 p2 0 cparasitic c=10f
xcp3 p3 0 cparasitic c=10f

* Detector and modulator clock inputs on div
xpfd pfd_in div vdd 0 sg13g2_buf_2
xmod mod_in div vdd 0 sg13g2_buf_2
xcdiv div 0 cparasitic c=30f

.control
set wr_singlescale
set wr_vecnames
tran {run.step:.4g} {run.stop:.6g} 0 {run.step:.4g}
wrdata {DATA} {' '.join(COLUMNS)}
.endc
.end
""", points


def simulate(header, netlist, run, vdd, workdir):
    text, points = deck_text(header, netlist, run, vdd)
    return waveform.simulate(Path(workdir) / run.name, "divider", text, points, DATA, COLUMNS)


def read_run(path):
    return waveform.read_wrdata(path, required=COLUMNS)


# Figures

def run_counts(columns, run, vdd):
    t = columns["time"]
    inputs = input_edges(t, columns["v(inp)"] - columns["v(inn)"])
    edge = "fall" if run.sequence else "rise"
    outputs = output_edges(t, columns["v(div)"], vdd / 2, RESET_RELEASE, edge)
    counts = period_counts(inputs, outputs)
    return outputs, counts


def ratio_figures(columns, run, vdd):
    _, counts = run_counts(columns, run, vdd)
    counts = counted(counts, 1, COUNTED_PERIODS)
    return counts, ratio_error(counts, run.ratio)


def sequence_figures(columns, run, vdd):
    outputs, counts = run_counts(columns, run, vdd)
    t = columns["time"]
    bits = [columns[f"v(d{k})"] for k in range(4)]
    expected = loaded_ratios(t, bits, outputs[:-1], vdd / 2)
    counts, expected = counted(counts, 1, SEQUENCE_PERIODS), list(expected[1:])
    check_sequence(expected)
    return counts, expected, sequence_errors(counts, expected)


def delay_figure(columns, vdd):
    """Mean delay from input edge to div rising edge over the counted periods."""
    t = columns["time"]
    inputs = input_edges(t, columns["v(inp)"] - columns["v(inn)"])
    out1 = measure.crossings(t, columns["v(xmmd.out1p)"] - columns["v(xmmd.out1n)"], 0.0, "rise")
    out2 = np.sort(np.concatenate([
        measure.crossings(t, columns["v(xmmd.out2p)"] - columns["v(xmmd.out2n)"], 0.0, edge)
        for edge in ("rise", "fall")]))
    clk3 = measure.crossings(t, columns["v(xmmd.clk3)"], vdd / 2, "rise")
    out3 = measure.crossings(t, columns["v(xmmd.out3)"], vdd / 2, "rise")
    edges = output_edges(t, columns["v(div)"], vdd / 2, RESET_RELEASE)[1:]
    if edges.size < 2:
        raise ValueError("too few div edges for the delay")

    # Trace div <- cell 4 <- cell 3 <- converter <- cell 2 <- cell 1 <- input
    stages = (out3, clk3, out2, out1, inputs)
    return float(np.mean([chain_delay(edge, stages) for edge in edges]))


def power_figure(columns, run, vdd):
    t = columns["time"]
    outputs, _ = run_counts(columns, run, vdd)
    return measure.average_power(t, columns["i(vdut)"], vdd, outputs[1], outputs[-1])


def reduce(figures, *arguments, name):
    try:
        return figures(*arguments)
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None


def top_frequency(header, netlist, vdd, workdir):
    finder = getattr(vco_bench, "top_frequency", None)
    if finder is None:
        print(f"divider bench: no top frequency from the vco bench, using {TOP_FREQUENCY / 1e9:.2f} GHz",
              flush=True)
        return TOP_FREQUENCY
    return float(finder(header, netlist, vdd, workdir))


def div_delay(header, netlist, vdd, workdir, frequency):
    """Delay in s from an input edge to the div rising edge at ratio 25, tank driven at frequency."""
    run = Run(f"delay_{frequency / 1e9:.4f}", frequency, DELAY_RATIO)
    columns = simulate(header, netlist, run, vdd, workdir)
    return reduce(delay_figure, columns, vdd, name=run.name)


def characterise(header, netlist, vdd, workdir):
    test = MARGIN * top_frequency(header, netlist, vdd, Path(workdir) / "vco")
    runs = [Run(f"ratio_{ratio}", test, ratio) for ratio in RATIOS]
    runs.append(Run("sequence", test, sequence=True))

    # Run at most two decks at once, longest first
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        order = sorted(runs, key=lambda run: -run.stop)
        jobs = {pool.submit(simulate, header, netlist, run, vdd, workdir): run for run in order}
        for job in concurrent.futures.as_completed(jobs):
            run = jobs[job]
            results[run] = job.result()
            print(f"divider bench: {run.name} at {run.frequency / 1e9:.4f} GHz done", flush=True)

    # Count every ratio
    errors = 0
    for run in runs[:-1]:
        counts, wrong = reduce(ratio_figures, results[run], run, vdd, name=run.name)
        errors += int(wrong)
        print(f"divider bench: ratio {run.ratio} counts {counts}{' wrong' if wrong else ''}", flush=True)

    # Count the sequence period by period
    sequence = runs[-1]
    counts, expected, wrong = reduce(sequence_figures, results[sequence], sequence, vdd, name=sequence.name)
    errors += wrong
    print(f"divider bench: sequence loaded {expected} counted {counts}, {wrong} wrong", flush=True)

    # Delay and power at ratio 25
    delay_run = runs[DELAY_RATIO - RATIOS[0]]
    delay = reduce(delay_figure, results[delay_run], vdd, name=delay_run.name)
    power = reduce(power_figure, results[delay_run], delay_run, vdd, name=delay_run.name)
    return {"ratio_errors": errors, "fmax_test_ghz": test / 1e9, "div_delay_ps": delay * 1e12,
            "power_mw": power * 1e3}


def main():
    return bench.run("divider", lambda header, netlist, vdd, workdir:
                     characterise(header, netlist, vdd, workdir / "runs"), (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
