"""Multi-modulus divider bench."""

import dataclasses
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, measure, vco_bench, waveform

ROOT = Path(__file__).resolve().parent.parent
MMD = ROOT / "spice" / "mmd.spice"
PLAN_IMAGE = ROOT / "build" / "rtl" / "divider_plan.vvp"

# Test frequency over the corner's top band at vctrl 0.8 V
MARGIN = 1.1

# Smallest tank swing, 0.3 V on each side
AMPLITUDE = 0.3
SOURCE_OHMS = 50
EDGE = 80e-12

RATIOS = range(16, 32)
SEQUENCE = (21, 30, 22, 29)
DELAY_RATIO = 25
DELAY_PERIODS = 4
TOP = (vco_bench.BANDS - 1, vco_bench.V_HIGH)
RESET_RELEASE = 1e-9
STEPS_PER_CYCLE = 50
PLAN_STEPS_PER_CYCLE = 33
MAX_POINTS_MARGIN = 1.5

# Plan counter timing in s
# Clock buffer, sampling, count, bridge edge and output buffer add up to about
# 360 ps from div to d, the mean of the 250 to 450 ps that the counter of kit
# cells took before (CI plan deck at tt), so P still reaches the sync at the
# same point of the period. The bridge edge is a kit cell's, 30 ps from 20 to
# 80 %.
PLAN_SAMPLE_DELAY = 10e-12
PLAN_DELAY = 190e-12
PLAN_EDGE = 50e-12

# The sync's ranks start out holding this ratio, as after a standby, and keep
# it through reset. Every ratio is then held for two periods and entered by a
# change of P, and the sequence follows twice.
HELD_RATIO = 31
PLAN = (HELD_RATIO,) + tuple(ratio for ratio in RATIOS for _ in range(2)) + SEQUENCE * 2

DATA = "divider.txt"
STAGES = ("v(xmmd.out1p)", "v(xmmd.out1n)", "v(xmmd.out2p)", "v(xmmd.out2n)",
          "v(xmmd.clk3)", "v(xmmd.out3)")
COLUMNS = ("v(inp)", "v(inn)", "v(div)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "i(vdut)") + STAGES


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One transient: a fixed ratio, or the whole plan when ratio is 0."""
    name: str
    frequency: float
    ratio: int = 0

    @property
    def cycles(self):
        # Up to one longest period before the first edge, and one after the last
        if self.ratio:
            return (DELAY_PERIODS + 2) * self.ratio
        return sum(PLAN) + 2 * max(PLAN)

    @property
    def held(self):
        return self.ratio or HELD_RATIO

    @property
    def stop(self):
        return RESET_RELEASE + 2e-9 + self.cycles / self.frequency

    @property
    def step(self):
        # The plan run counts edges and keeps them within 2 ps at the coarser
        # step; the delay run, which the loop benches use, keeps its own.
        steps = STEPS_PER_CYCLE if self.ratio else PLAN_STEPS_PER_CYCLE
        return 1 / (steps * self.frequency)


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


def check_plan(expected, plan=PLAN):
    """The loaded ratios must follow plan, or the stand-in modulator failed."""
    expected = [int(value) for value in expected]
    if expected != list(plan):
        raise ValueError(f"loaded ratios {expected} do not follow the plan {list(plan)}")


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
    """P sources: fixed bits for one ratio, or the plan counter in d_cosim."""
    if run.ratio:
        bits = [(run.ratio - 16) >> k & 1 for k in range(4)]
        return "".join(f"vd{k} dsrc{k} 0 {bit * vdd:g}\nrd{k} dsrc{k} din{k} {SOURCE_OHMS}\n"
                       f"xdb{k} d{k} din{k} vdd 0 sg13g2_buf_2\n" for k, bit in enumerate(bits))

    # Count on the rising edge of div in Icarus
    # tb/divider_plan.sv holds the plan. The clock buffer's input puts back on
    # div the 17 fF of the six flip-flop clock pins that the counter of kit
    # cells had there (liberty, typ); without it the div edges came about
    # 12 ps earlier at tt. Each bit reaches the sync through a kit buffer.
    lines = ["xplanclk plan_clk div vdd 0 sg13g2_buf_16",
             "xcplanclk plan_clk 0 cparasitic c=10f"]
    return "\n".join(lines) + "\n" + plan_cosim("rst", "plan_clk", [PLAN_IMAGE.name], vdd, "sg13g2_buf_1")


def plan_cosim(reset, clock, sim_args, vdd, buffer):
    """d0 to d3 from a plan image in d_cosim, each through 50 ohm and a kit buffer."""
    arguments = " ".join(f'"{argument}"' for argument in sim_args)
    lines = [f"aplan_in [{reset} {clock}] [plan_rst plan_div] plan_in",
             f".model plan_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
             f"rise_delay={PLAN_SAMPLE_DELAY:g} fall_delay={PLAN_SAMPLE_DELAY:g}",
             "aplan [plan_rst plan_div] [plan_d3 plan_d2 plan_d1 plan_d0] plan",
             f'.model plan d_cosim simulation="ivlng" sim_args=[{arguments}] '
             f"delay={PLAN_DELAY:g}",
             "aplan_out [plan_d3 plan_d2 plan_d1 plan_d0] [dsrc3 dsrc2 dsrc1 dsrc0] plan_out",
             f".model plan_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
             f"t_rise={PLAN_EDGE:g} t_fall={PLAN_EDGE:g}"]
    for k in range(4):
        lines.append(f"rd{k} dsrc{k} din{k} {SOURCE_OHMS}")
        lines.append(f"xdb{k} d{k} din{k} vdd 0 {buffer}")
    return "\n".join(lines) + "\n"


def held_state(ratio, vdd):
    """Initial conditions that leave both sync ranks holding ratio."""
    conditions = []
    for k in range(4):
        level = ((ratio - 16) >> k & 1) * vdd
        for node in (f"m{k}", f"r{k}", f"t{k}"):
            conditions.append(f"v(xsync.{node})={level:g}")
        for node in (f"m{k}b", f"s{k}b", f"r{k}b"):
            conditions.append(f"v(xsync.{node})={vdd - level:g}")
    return ".ic " + "\n+ ".join(conditions)


def deck_text(header, netlist, run, vdd):
    points = int(MAX_POINTS_MARGIN * run.stop / run.step)

    # Keep the analog truncation tolerance
    # ngspice lowers trtol to 1 once an XSPICE device is in the deck, which
    # shortens the step; xtrtol keeps the default.
    options = "" if run.ratio else ".option xtrtol=7\n"
    return f"""divider bench {run.name} at {run.frequency / 1e9:.4f} GHz
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{MMD}"
.include "{vco_bench.stdcell_library()}"
.option method=trap
{options}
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
{held_state(run.held, vdd)}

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


def place_plan_image(folder, image=PLAN_IMAGE):
    """Copy the plan counter's Icarus image into the run folder."""
    image = Path(image)
    if not image.is_file():
        raise BenchError(f"{image} does not exist (make rtl)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(image, folder / PLAN_IMAGE.name)


def check_plan_log(log, name):
    """Fail on Icarus's report of a missing image, after which ngspice still exits with 0."""
    if "unable to open" in log.lower():
        raise BenchError(f"{name}: d_cosim could not open {PLAN_IMAGE.name}")


def simulate(header, netlist, run, vdd, workdir):
    text, points = deck_text(header, netlist, run, vdd)
    folder = Path(workdir) / run.name
    if not run.ratio:
        place_plan_image(folder)
    columns = waveform.simulate(folder, "divider", text, points, DATA, COLUMNS)
    if not run.ratio:
        check_plan_log((folder / "divider.log").read_text(), run.name)
    return columns


def read_run(path):
    return waveform.read_wrdata(path, required=COLUMNS)


# Figures

def rising_edges(columns, vdd):
    t = columns["time"]
    inputs = input_edges(t, columns["v(inp)"] - columns["v(inn)"])
    return inputs, output_edges(t, columns["v(div)"], vdd / 2, RESET_RELEASE)


def opening_falls(t, vdiv, rises, level):
    """The first falling edge of div after each rising edge but the last, before the next one."""
    falls = measure.crossings(t, vdiv, level, "fall")
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise ValueError("a divider period has no falling edge")
    return falls[index]


def plan_figures(columns, vdd, plan=PLAN):
    """Counts and expected ratios of every period of the plan, and the wrong periods.

    Rank 1 loads P on a falling edge and rank 2 passes it on at the next rising
    edge, so the period opened by rising edge m takes the P read at the falling
    edge after rising edge m - 1. The first period takes the held ratio.
    """
    t = columns["time"]
    inputs, rises = rising_edges(columns, vdd)
    if rises.size < len(plan) + 1:
        raise ValueError(f"{rises.size} rising edges of div, {len(plan) + 1} needed")
    rises = rises[:len(plan) + 1]
    counts = period_counts(inputs, rises)
    falls = opening_falls(t, columns["v(div)"], rises[:-1], vdd / 2)
    bits = [columns[f"v(d{k})"] for k in range(4)]
    expected = [plan[0]] + loaded_ratios(t, bits, falls, vdd / 2)
    check_plan(expected, plan)
    return counts, expected, sequence_errors(counts, expected), rises


def delay_figure(columns, vdd, edges=None):
    """Mean delay from input edge to div rising edge, over edges or every edge after the first."""
    t = columns["time"]
    inputs = input_edges(t, columns["v(inp)"] - columns["v(inn)"])
    out1 = measure.crossings(t, columns["v(xmmd.out1p)"] - columns["v(xmmd.out1n)"], 0.0, "rise")
    out2 = np.sort(np.concatenate([
        measure.crossings(t, columns["v(xmmd.out2p)"] - columns["v(xmmd.out2n)"], 0.0, edge)
        for edge in ("rise", "fall")]))
    clk3 = measure.crossings(t, columns["v(xmmd.clk3)"], vdd / 2, "rise")
    out3 = measure.crossings(t, columns["v(xmmd.out3)"], vdd / 2, "rise")
    if edges is None:
        edges = output_edges(t, columns["v(div)"], vdd / 2, RESET_RELEASE)[1:]
    if len(edges) < 2:
        raise ValueError("too few div edges for the delay")

    # Trace div <- cell 4 <- cell 3 <- converter <- cell 2 <- cell 1 <- input
    stages = (out3, clk3, out2, out1, inputs)
    return float(np.mean([chain_delay(edge, stages) for edge in edges]))


def ratio_span(rises, ratio, plan=PLAN):
    """Rising edges that open and close the periods of ratio in the plan's first part."""
    first = plan.index(ratio)
    return rises[first:first + 3]


def reduce(figures, *arguments, name):
    try:
        return figures(*arguments)
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None


def div_delay(header, netlist, vdd, workdir, frequency):
    """Delay in s from an input edge to the div rising edge at ratio 25, tank driven at frequency."""
    run = Run(f"delay_{frequency / 1e9:.4f}", frequency, DELAY_RATIO)
    columns = simulate(header, netlist, run, vdd, workdir)
    return reduce(delay_figure, columns, vdd, name=run.name)


def top_anchors(state):
    """The top anchor in the place of all four.

    At the top band and vctrl 0.8 V the settled start takes every level,
    plate and latch state from that anchor alone, with the other three
    weighted 0, so their runs are left out.
    """
    if (state.band, state.vctrl) != TOP:
        raise ValueError(f"anchor at band {state.band}, vctrl {state.vctrl:g} V is not the top one")
    return tuple(dataclasses.replace(state, band=band, vctrl=vctrl) for band, vctrl in vco_bench.ANCHORS)


def top_frequency(header, netlist, workdir):
    """Oscillator frequency in Hz at the top band and vctrl 0.8 V, from one regulated anchor.

    The anchor searches the amplitude loop's balance as the vco bench's
    anchors do, because with vreg at rest the tail runs harder, the swing
    grows and the tank runs slower than in operation.
    """
    band, vctrl = TOP
    folder = Path(workdir) / "anchor" / f"band{band:02d}_v{round(vctrl * 1000):04d}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        columns = vco_bench.regulated_run(header, netlist, band, vctrl, folder)
        state = vco_bench.start_state(columns, band, vctrl)
    except ValueError as problem:
        raise BenchError(f"anchor run, band {band} at vctrl {vctrl:g} V: {problem}") from None
    print(f"anchor band {band} vctrl {vctrl:g} V: swing {state.swing:.3f} V", flush=True)
    return vco_bench.run_point(header, netlist, band, vctrl, workdir, start=top_anchors(state)).frequency


def characterise(header, netlist, vdd, workdir):
    test = MARGIN * float(top_frequency(header, netlist, Path(workdir) / "vco"))
    run = Run("plan", test)
    columns = simulate(header, netlist, run, vdd, workdir)
    print(f"divider bench: {run.name} at {test / 1e9:.4f} GHz done", flush=True)

    # Count every period
    counts, expected, errors, rises = reduce(plan_figures, columns, vdd, name=run.name)
    for start in range(0, len(PLAN), 8):
        stop = start + 8
        marks = ["" if count == ratio else " wrong" for count, ratio in zip(counts[start:stop], expected[start:stop])]
        pairs = ", ".join(f"{ratio}:{count}{mark}" for ratio, count, mark
                          in zip(expected[start:stop], counts[start:stop], marks))
        print(f"divider bench: periods {start} to {min(stop, len(PLAN)) - 1} (loaded:counted) {pairs}", flush=True)
    print(f"divider bench: {errors} of {len(PLAN)} periods wrong", flush=True)

    # Delay and power over the two periods at ratio 25
    span = ratio_span(rises, DELAY_RATIO)
    delay = reduce(delay_figure, columns, vdd, span, name=run.name)
    power = measure.average_power(columns["time"], columns["i(vdut)"], vdd, span[0], span[-1])
    return {"ratio_errors": errors, "fmax_test_ghz": test / 1e9, "div_delay_ps": delay * 1e12,
            "power_mw": power * 1e3}


def main():
    return bench.run("divider", lambda header, netlist, vdd, workdir:
                     characterise(header, netlist, vdd, workdir / "runs"), (BenchError, vco_bench.BenchError))


if __name__ == "__main__":
    sys.exit(main())
