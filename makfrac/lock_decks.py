"""Lock bench decks."""

import re
import shutil
from pathlib import Path

import numpy as np

from makfrac import blocks, mash, vco_bench, waveform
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


# Settling deck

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


def loop_blocks(code, realised):
    """Detector, pump, filter and bias on transistors, vctrl loaded by the oscillator's fitted input."""
    return f"""* Detector, pump, filter and bias on transistors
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
{realised.netlist("vctrl")}"""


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

{loop_blocks(code, parts.realised)}

* Oscillator and divider, behavioural
{phase_source(fit, delay, edges, corner.vdd, f_target)}

{grid_source(grid)}

.ic v(vcp)={vlock:.6f} v(vz)={vlock:.6f} v(vctrl)={vlock:.6f} v(vin_c)={vlock:.6f} v(psi)={psi0:.6f}

.control
set wr_singlescale
set wr_vecnames
* 13 digits keep steps under 10 fs apart in the written time
set numdgt=12
tran 10p {SETTLE_STOP:.4e} 0 {SETTLE_MAX_STEP:.3e}
rusage all
wrdata settle.txt v(vctrl) v(psi) v(ref) v(div)
.endc
.end
"""


def rusage_figures(log):
    """Time points and analysis time of a transient, from ngspice's rusage lines.

    ngspice's analysis time runs with the clock: with 21 processes on the
    eight cores it came to 1.6 times their CPU (runs/ci_load.txt), so it is
    no CPU figure.
    """
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("analysis_s", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, log)
        if not match:
            raise LockError(f"ngspice log has no '{key}' line of rusage")
        figures[key] = float(match.group(1))
    return figures


# Ten-cycle deck

def ten_cycle_deck(corner, channel, fit, code, first_ref, stop, pump_on, regulation):
    """The whole synthesizer on transistors, its tank kicked from the operating point.

    regulation is the amplitude loop's level (V) that the vco bench's
    anchors found at this band and vctrl, and the run starts vreg there.
    """
    vdd = corner.vdd
    if not 0 < regulation < vdd:
        raise ValueError(f"amplitude loop level {regulation!r} V lies outside 0 to {vdd:g} V")

    # Start vreg where the anchors balanced
    # From the operating point, where the still tank leaves vreg at the
    # amplifier's highest output, the tank overshot to the supply within
    # 1 ns at fast and the run stopped on "Timestep too small".
    ref_source = reference(vdd, first_ref)
    if pump_on:
        release = first_ref - 3e-9
        rst_pfd = driven("rst_pfd", f"pwl(0 {vdd} {release:.6e} {vdd} {release + 0.1e-9:.6e} 0)")
    else:
        rst_pfd = driven("rst_pfd", f"dc {vdd}")
    # Keep the analog truncation tolerance
    # ngspice lowers trtol to 1 for every device once an XSPICE device is in
    # the deck, which halved the mean step here; xtrtol keeps the default.
    # Give the transient's operating point a path at every node
    # At slow-cold the op failed at the bandgap's pnp without it; 1e12 ohm
    # leaks 1 pA a volt, three decades under vctrl's standby budget.
    return deck_head(f"lock ten-cycle run, corner {corner.name}", corner) + f"""\
.option xtrtol=7
.option rshunt=1e12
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

* Amplitude loop from its settled level
.ic {" ".join(f"v(xip.{node})={level:.6f}" for node, level in vco_bench.memory_conditions(regulation).items())}

.ic v(xip.vcp)={fit.vlock:.6f} v(xip.vz)={fit.vlock:.6f} v(vctrl)={fit.vlock:.6f}

.control
set wr_singlescale
set wr_vecnames
* 13 digits keep steps under 10 fs apart in the written time
set numdgt=12
tran {OSC_STEP:.3e} {stop:.6e} 0 {OSC_STEP:.3e}
rusage all
wrdata ten.txt v(xip.outp) v(xip.outn) v(div) v(ref) v(d0) v(d1) v(d2) v(d3)
+ v(xip.vcp) v(xip.vz) v(vctrl) i(vdda) i(vdd)
.endc
.end
"""


def run_ten(corner, channel, fit, code, first_ref, stop, pump_on, name, regulation):
    folder = run_folder(corner, name)
    vvp = RTL_BUILD / "mash111.vvp"
    if not vvp.is_file():
        raise LockError(f"{vvp} does not exist (make rtl)")
    shutil.copy(vvp, folder / "mash111.vvp")
    deck = folder / "ten.cir"
    deck.write_text(ten_cycle_deck(corner, channel, fit, code, first_ref, stop, pump_on, regulation))
    log = waveform.run_ngspice(deck, folder, TEN_POINTS, outputs=("ten.txt",))
    if "unable to open" in log.lower():
        raise LockError("d_cosim could not open mash111.vvp")
    data = waveform.read_wrdata(folder / "ten.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise LockError(f"{name} stopped at {data['time'][-1]:.4g} s")
    return data, rusage_figures(log)
