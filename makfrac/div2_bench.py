"""Output divider bench."""

import concurrent.futures
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from makfrac import bench, divider_bench, measure, vco_bench, waveform

# Test frequency over the corner's top band at vctrl 0.8 V
MARGIN = 1.1
FABRIC_TANK = 3.28e9

# Tank amplitude on each side, so 0.6 and 1.2 V differential
AMPLITUDES = (0.3, 0.6)
SOURCE_OHMS = 50

STEPS_PER_CYCLE = 25
SETTLE = 8e-9
WINDOW_CYCLES = 128
GATE_TAIL = 12e-9
# Converter enable after the window: (delay in s, extra tank cycles, level)
GATE_EVENTS = ((0.0, 0.37, 0), (4e-9, 0.61, 1), (8e-9, 0.83, 0))
RUNT_FRACTION = 0.8
MAX_POINTS_MARGIN = 1.5
WORKERS = 2

DATA = "div2.txt"
COLUMNS = ("v(tankp)", "v(tankn)", "v(clk_in)", "v(clk)", "v(ip)", "v(in)", "i(vdut)")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    frequency: float
    amplitude: float
    gate: bool = False

    @property
    def window(self):
        return SETTLE, SETTLE + WINDOW_CYCLES / self.frequency

    @property
    def stop(self):
        return self.window[1] + (GATE_TAIL if self.gate else 1e-9)

    @property
    def step(self):
        return 1 / (STEPS_PER_CYCLE * self.frequency)


# Measurement

def count_error(t, tank_diff, clock, level, start, stop):
    """|output cycles - input cycles / 2| between the first and last output rise in the window.

    Input cycles are rising zero crossings of the tank's differential voltage,
    output cycles rising crossings of the converter's output at level. The
    input cycles elapsed between the two output rises are interpolated and
    halved to whole output cycles, so a path delay that drifts by less than a
    quarter of an output cycle does not count. An output with fewer than two
    rises counts as no cycles over the whole window.
    """
    t, tank_diff = _pair(t, tank_diff, "tank_diff")
    clock = _same_length(t, clock, "clock")
    inputs = measure.crossings(t, tank_diff, 0.0, "rise")
    inputs = inputs[(inputs >= start) & (inputs <= stop)]
    if inputs.size < 4:
        raise ValueError(f"{inputs.size} rising tank crossings between {start:.4g} and {stop:.4g} s, "
                         "the input is not running")

    outputs = measure.crossings(t, clock, level, "rise")
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    if outputs.size < 2:
        return inputs.size / 2
    elapsed = _input_phase(inputs, outputs[-1]) - _input_phase(inputs, outputs[0])
    return float(abs((outputs.size - 1) - np.round(elapsed / 2)))


def _input_phase(inputs, time):
    index = np.searchsorted(inputs, time, side="right") - 1
    return index + (time - inputs[index]) / (inputs[index + 1] - inputs[index])


def duty_percent(t, clock, level, start, stop):
    return 100 * measure.duty_cycle(t, clock, level, start, stop)


def runt_pulses(t, clock, level, period, start, stop, fraction=RUNT_FRACTION):
    """High pulses that start in the window and last less than fraction of half a period.

    A pulse still high at the end of the data is not counted.
    """
    t, clock = _pair(t, clock, "clock")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    rises = measure.crossings(t, clock, level, "rise")
    falls = measure.crossings(t, clock, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    count = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < fraction * period / 2:
            count += 1
    return count


def rises_after(t, clock, level, time):
    t, clock = _pair(t, clock, "clock")
    if not t[0] <= time < t[-1]:
        raise ValueError(f"time {time:.4g} s lies outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    return int(np.count_nonzero(measure.crossings(t, clock, level, "rise") > time))


def worst_count(errors):
    """Largest count error of the runs, as (run name, value)."""
    if not errors:
        raise ValueError("no count runs")
    return measure.worst_of(errors, higher_is_worse=True)


def _pair(t, v, name):
    t = np.asarray(t, dtype=float)
    return t, _same_length(t, v, name)


def _same_length(t, v, name):
    v = np.asarray(v, dtype=float)
    if v.shape != np.shape(t):
        raise ValueError(f"{name} has {v.size} samples where t has {np.size(t)}")
    return v


# Deck

def deck_text(header, netlist, run, vdd):
    enable = f"dc {vdd}"
    if run.gate:
        enable = "pwl(0 " + " ".join(gate_points(run, vdd)) + ")"
    points = int(MAX_POINTS_MARGIN * run.stop / run.step)
    return f"""div2 bench {run.name} at {run.frequency / 1e9:.4f} GHz
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{vco_bench.stdcell_library()}"
.option method=trap

* Divider and converters on their own supply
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
vtp sp 0 sin({vdd / 2:.6g} {run.amplitude:g} {run.frequency:.6g} 0 0 0)
vtn sn 0 sin({vdd / 2:.6g} {run.amplitude:g} {run.frequency:.6g} 0 0 180)
rtp sp tankp {SOURCE_OHMS}
rtn sn tankn {SOURCE_OHMS}

* Divider, converter and dummy converter
xdiv tankp tankn ip in qp qn ib_cml on vdut 0 div2_cml
xconv ip in conv_en clk_in vdut 0 cml2cmos
xdummy qp qn on clk_q vdut 0 cml2cmos
xcq clk_q 0 cparasitic c=10f

* Converter enable from a kit cell
venable enable_in 0 {enable}
xenable conv_en enable_in vdd 0 sg13g2_buf_2

* Clock spine input
xwire clk_in 0 cparasitic c=50f
xspine clk clk_in vdd 0 sg13g2_buf_16
xspl clk 0 cparasitic c=500f

.control
set wr_singlescale
set wr_vecnames
tran {run.step:.4g} {run.stop:.6g} {SETTLE - 1e-9:.6g} {run.step:.4g}
wrdata {DATA} {' '.join(COLUMNS)}
.endc
.end
""", points


def gate_times(run):
    """Enable steps after the window, each at its own phase of the tank."""
    return [run.window[1] + delay + cycles / run.frequency for delay, cycles, _ in GATE_EVENTS]


def gate_points(run, vdd):
    points, level = [f"{vdd}"], vdd
    for time, (_, _, state) in zip(gate_times(run), GATE_EVENTS):
        points += [f"{time:.6g} {level:g}", f"{time + 100e-12:.6g} {vdd * state:g}"]
        level = vdd * state
    return points


def simulate(header, netlist, run, vdd, workdir):
    text, points = deck_text(header, netlist, run, vdd)
    return waveform.simulate(Path(workdir) / run.name, "div2", text, points, DATA, COLUMNS)


def read_run(path):
    return waveform.read_wrdata(path, required=COLUMNS)


# Figures

def count_figures(columns, run, vdd):
    start, stop = run.window
    t = columns["time"]
    return count_error(t, columns["v(tankp)"] - columns["v(tankn)"], columns["v(clk_in)"],
                       vdd / 2, start, stop)


def fabric_figures(columns, run, vdd):
    start, stop = run.window
    t = columns["time"]
    period = 2 / run.frequency
    return {
        "duty_pct": duty_percent(t, columns["v(clk_in)"], vdd / 2, start, stop),
        "spine_duty_pct": duty_percent(t, columns["v(clk)"], vdd / 2, start, stop),
        "power_mw": 1e3 * measure.average_power(t, columns["i(vdut)"], vdd, start, stop),
        "gate_runts": runt_pulses(t, columns["v(clk_in)"], vdd / 2, period, start, t[-1]),
        "gated_rises": rises_after(t, columns["v(clk_in)"], vdd / 2, gate_times(run)[-1] + 3 * period),
    }


def measured(reducer, columns, run, vdd):
    try:
        return reducer(columns, run, vdd)
    except ValueError as problem:
        raise BenchError(f"{run.name}: {problem}") from None


def characterise(header, netlist, vdd, workdir):
    fabric = Run("fabric", FABRIC_TANK, AMPLITUDES[0], gate=True)

    # Run at most two decks at once
    # The fabric run needs no test frequency, so it starts beside the
    # oscillator runs that find it.
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(simulate, header, netlist, fabric, vdd, workdir): fabric}
        top = pool.submit(divider_bench.top_frequency, header, netlist, Path(workdir) / "vco")
        test = MARGIN * float(top.result())
        runs = [Run(f"count_{round(amplitude * 1000)}mv", test, amplitude) for amplitude in AMPLITUDES]
        jobs |= {pool.submit(simulate, header, netlist, run, vdd, workdir): run for run in runs}
        for job in concurrent.futures.as_completed(jobs):
            run = jobs[job]
            results[run] = job.result()
            print(f"div2 bench: {run.name} at {run.frequency / 1e9:.4f} GHz done", flush=True)

    # Reduce to figures
    errors = {}
    for run in runs:
        errors[run.name] = measured(count_figures, results[run], run, vdd)
        print(f"div2 bench: {run.name} count error {errors[run.name]:g}", flush=True)
    worst_run, worst = worst_count(errors)
    figures = {"count_error": worst, "fmax_test_ghz": test / 1e9}
    figures |= measured(fabric_figures, results[fabric], fabric, vdd)
    print(f"div2 bench: worst count error in {worst_run}", flush=True)
    return figures


def main():
    return bench.run("div2", lambda header, netlist, vdd, workdir:
                     characterise(header, netlist, vdd, workdir / "runs"),
                     (BenchError, divider_bench.BenchError, vco_bench.BenchError))


if __name__ == "__main__":
    sys.exit(main())
