"""Tests of the divider restart measurement."""

import concurrent.futures
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from makfrac import blocks, restart, waveform

VDD = 1.2
RAMP = 50e-12
T = np.arange(0, 22e-9, 2e-12)

# Reference edges k to k + 2, release 300 ps after edge k
REFERENCES = (2e-9, 10e-9, 18e-9)
RELEASE = 2.3e-9

# Divider edges whose first and second periods differ from T_REF
DIVIDERS = (3.5e-9, 11.55e-9, 19.58e-9)


def pulses(rises, width, t=T):
    """Trapezoid pulses of VDD whose rising edges cross VDD / 2 at rises."""
    if not rises:
        return np.zeros_like(t)
    corners = []
    for rise in rises:
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                    (rise + width - RAMP / 2, VDD), (rise + width + RAMP / 2, 0.0)]
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def figures(references=REFERENCES, dividers=DIVIDERS, release=RELEASE):
    ref = pulses(references, blocks.T_REF / 2)
    div = pulses(dividers, 2.56e-9)
    return restart.restart_figures(T, ref, div, release, VDD / 2)


# Known answers

def test_known_latency_and_error():
    latency, error = figures()
    assert latency == pytest.approx(1.2e-9, abs=1e-12)
    assert error == pytest.approx(1.55e-9, abs=1e-12)


def test_error_takes_the_second_edge_against_edge_k_plus_one():
    # The first edge against edge k gives 1.50 ns, the third against edge
    # k + 2 gives 1.58 ns, and the third against edge k + 1 gives 9.58 ns.
    error = figures()[1]
    assert abs(error - 1.50e-9) > 40e-12
    assert abs(error - 1.58e-9) > 20e-12
    assert error < 2e-9


def test_release_one_period_later_pairs_with_the_next_edges():
    dividers = tuple(edge + blocks.T_REF for edge in DIVIDERS[:2])
    latency, error = figures(REFERENCES, dividers, RELEASE + blocks.T_REF)
    assert latency == pytest.approx(1.2e-9, abs=1e-12)
    assert error == pytest.approx(1.55e-9, abs=1e-12)


@pytest.mark.parametrize("late", [0.4e-9, 3.1e-9])
def test_error_follows_the_divider(late):
    dividers = (RELEASE + 0.9e-9, REFERENCES[1] + late, REFERENCES[2] + late)
    latency, error = figures(dividers=dividers)
    assert latency == pytest.approx(0.9e-9, abs=1e-12)
    assert error == pytest.approx(late, abs=1e-12)


def test_early_divider_gives_a_negative_error():
    dividers = (RELEASE + 0.5e-9, REFERENCES[1] - 0.3e-9, REFERENCES[2] - 0.3e-9)
    assert figures(dividers=dividers)[1] == pytest.approx(-0.3e-9, abs=1e-12)


# Wrong or missing edges

def test_swapped_ref_and_div_fail():
    ref = pulses(REFERENCES, blocks.T_REF / 2)
    div = pulses(DIVIDERS, 2.56e-9)
    with pytest.raises(ValueError, match="no reference edge before the release"):
        restart.restart_figures(T, div, ref, RELEASE, VDD / 2)


def test_divider_edge_before_the_release_fails():
    with pytest.raises(ValueError, match="before the release"):
        figures(dividers=(1.0e-9,) + DIVIDERS)


@pytest.mark.parametrize("dividers", [DIVIDERS[:1], ()])
def test_missing_divider_edge_fails(dividers):
    with pytest.raises(ValueError, match="2 needed"):
        figures(dividers=dividers)


def test_first_edge_after_edge_k_plus_one_fails():
    with pytest.raises(ValueError, match="after reference edge k \\+ 1"):
        figures(dividers=(10.5e-9, 18.5e-9))


def test_second_edge_far_from_edge_k_plus_one_fails():
    with pytest.raises(ValueError, match="more than half a period"):
        figures(dividers=(3.5e-9, 15.0e-9))


def test_release_far_from_its_reference_edge_fails():
    with pytest.raises(ValueError, match="more than half a period"):
        figures(release=7.0e-9, dividers=(8.0e-9, 10.5e-9))


def test_missing_reference_edges_fail():
    with pytest.raises(ValueError, match="no reference edge after"):
        figures(references=REFERENCES[:1])
    with pytest.raises(ValueError, match="no reference edge before"):
        figures(references=REFERENCES[1:])


# Garbled input

def test_unequal_lengths_fail():
    ref = pulses(REFERENCES, blocks.T_REF / 2)
    div = pulses(DIVIDERS, 2.56e-9)
    with pytest.raises(ValueError, match="samples"):
        restart.restart_figures(T, ref, div[:-1], RELEASE, VDD / 2)
    with pytest.raises(ValueError, match="samples"):
        restart.restart_figures(T, ref[:-1], div, RELEASE, VDD / 2)


@pytest.mark.parametrize("column", ["ref", "div", "time"])
def test_nan_fails(column):
    columns = {"time": T.copy(), "ref": pulses(REFERENCES, blocks.T_REF / 2), "div": pulses(DIVIDERS, 2.56e-9)}
    columns[column][500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        restart.restart_figures(columns["time"], columns["ref"], columns["div"], RELEASE, VDD / 2)


def test_nan_release_fails():
    with pytest.raises(ValueError, match="not finite"):
        figures(release=np.nan)


# Resets

def test_release_is_the_fall_of_rst_div():
    rst_div = VDD - pulses((2.4e-9,), 30e-9)
    rst_pfd = VDD - pulses((2.3e-9,), 30e-9)
    assert restart.release_time(T, rst_div, rst_pfd, VDD / 2) == pytest.approx(2.4e-9, abs=1e-12)
    assert restart.release_time(T, rst_pfd, rst_div, VDD / 2) == pytest.approx(2.3e-9, abs=1e-12)


def test_reset_that_stays_or_falls_twice_fails():
    falling = VDD - pulses((2.4e-9,), 30e-9)
    with pytest.raises(ValueError, match="rst_pfd falls 0 times"):
        restart.release_time(T, falling, np.full_like(T, VDD), VDD / 2)
    twice = VDD - pulses((2.4e-9, 12e-9), 2e-9)
    with pytest.raises(ValueError, match="rst_div falls 2 times"):
        restart.release_time(T, twice, falling, VDD / 2)


# Deck and run

def corner(folder):
    return blocks.Corner(name="tt", vdd=VDD, header=Path("hdr.spice"), netlist=Path("cells.spice"),
                         folder=Path(folder))


def test_deck_holds_the_registers_the_ranks_and_the_drive(tmp_path):
    text, points = restart.deck_text(corner(tmp_path))
    # Both resets from register outputs clocked by ref, the pump enabled one edge later
    assert "xrst_div_reg run_div rst_div ref wake clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xrst_pfd_reg run_pfd rst_pfd ref wake clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xen_reg en en_n ref run_pfd clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xcp up upb dn dnb high high high low en low vpre iunit vcp vz vdda 0 cp" in text
    assert "xmmd inp inn p0 p1 p2 p3 rst_div ib_cml div vdd 0 mmd" in text
    assert "xpfd ref div rst_pfd up upb dn dnb vdda 0 pfd" in text
    # Ratio 25 (P = 9) on d and held in both ranks
    assert "vd0 dsrc0 0 1.2\n" in text and "vd3 dsrc3 0 1.2\n" in text and "vd1 dsrc1 0 0\n" in text
    assert "v(xsync.t0)=1.2" in text and "v(xsync.t1)=0" in text and "v(xsync.r3b)=0" in text
    # 3.125 GHz drive, 50 steps a cycle, 2.5 periods after edge k
    assert "vtp sp 0 sin(0.6 0.3 3.125e+09 0 0 0)" in text
    assert "vtn sn 0 sin(0.6 0.3 3.125e+09 0 0 180)" in text
    assert "tran 6.4e-12 2.2e-08 0 6.4e-12" in text
    assert ".option method=trap" in text and "set num_threads=1" in text
    assert "set wr_singlescale" in text and "set wr_vecnames" in text
    assert points == pytest.approx(1.5 * 22e-9 / 6.4e-12, abs=1)


def test_deck_changes_d_before_edge_k():
    assert restart.CLEAR < restart.WAKE < restart.EDGE_K - 0.5e-9


def test_deck_starts_the_drive_late_by_the_phase(tmp_path):
    # 90 degrees ahead is 240 ps late, 292.5 degrees ahead 60 ps late
    text = restart.deck_text(corner(tmp_path), 90)[0]
    assert "vtp sp 0 sin(0.6 0.3 3.125e+09 2.4e-10 0 0)" in text
    assert "vtn sn 0 sin(0.6 0.3 3.125e+09 2.4e-10 0 180)" in text
    text = restart.deck_text(corner(tmp_path), 292.5)[0]
    assert "vtp sp 0 sin(0.6 0.3 3.125e+09 6e-11 0 0)" in text
    assert "vtn sn 0 sin(0.6 0.3 3.125e+09 6e-11 0 180)" in text


def late(error):
    """Divider edges giving a restart error of error s against REFERENCES."""
    return (3.5e-9, REFERENCES[1] + error, REFERENCES[2] + error)


def fake_run(monkeypatch, dividers, failing=()):
    """ngspice replaced by synthetic waveforms, with divider edges by tank phase.

    dividers holds one set of edges for every phase or a set for each phase.
    The runs of the phases in failing fail. Returns the phases run.
    """
    rst_div = VDD - pulses((2.4e-9,), 30e-9)
    rst_pfd = VDD - pulses((2.3e-9,), 30e-9)
    runs = []

    def simulate(folder, name, text, max_points, data, required=()):
        assert name == "restart" and data == restart.DATA and tuple(required) == restart.COLUMNS
        delay = float(re.search(r"^vtp sp 0 sin\(0\.6 0\.3 3\.125e\+09 (\S+) 0 0\)$", text, re.M).group(1))
        phase = round((360 - delay * 3.125e9 * 360) % 360, 6)
        assert Path(folder) == Path(folder).parents[1] / "restart" / f"phase_{phase:g}"
        runs.append(phase)
        if phase in failing:
            raise waveform.SimulationError(f"ngspice run of restart.cir in {folder} failed")
        edges = dividers[phase] if isinstance(dividers, dict) else dividers
        columns = {name: np.zeros_like(T) for name in restart.COLUMNS}
        columns |= {"time": T, "v(ref)": pulses(REFERENCES, blocks.T_REF / 2), "v(div)": pulses(edges, 2.56e-9),
                    "v(rst_div)": rst_div, "v(rst_pfd)": rst_pfd}
        return waveform.Waveforms(columns, data)

    monkeypatch.setattr(restart.waveform, "simulate", simulate)
    return runs


def test_run_returns_the_error(monkeypatch, tmp_path):
    runs = fake_run(monkeypatch, DIVIDERS)
    assert restart.restart_error(corner(tmp_path), (0,)) == pytest.approx(1.55e-9, abs=1e-12)
    assert runs == [0.0]
    assert (tmp_path / "restart" / "phase_0").is_dir()


# Phase sweep

def test_sweep_runs_every_phase_in_its_own_folder(monkeypatch, tmp_path):
    errors = {phase: 1.4e-9 + phase * 1e-12 for phase in restart.PHASES}
    runs = fake_run(monkeypatch, {phase: late(error) for phase, error in errors.items()})
    found = restart.restart_errors(corner(tmp_path))
    assert runs == list(restart.PHASES)
    assert list(found) == list(restart.PHASES)
    for phase, error in errors.items():
        assert found[phase] == pytest.approx(error, abs=1e-12)
        assert (tmp_path / "restart" / f"phase_{phase:g}").is_dir()


@pytest.mark.parametrize("phases", [(90, 270), (270, 90)])
def test_worst_is_the_largest_error_in_either_order(monkeypatch, tmp_path, phases):
    fake_run(monkeypatch, {90: late(2.6e-9), 270: late(1.5e-9)})
    errors = restart.restart_errors(corner(tmp_path), phases)
    assert errors[90] == pytest.approx(2.6e-9, abs=1e-12)
    assert errors[270] == pytest.approx(1.5e-9, abs=1e-12)
    assert restart.restart_error(corner(tmp_path), phases) == pytest.approx(2.6e-9, abs=1e-12)


@pytest.mark.parametrize("phases", [(0, 180, 270), (270, 0, 180)])
def test_failing_phase_fails_the_sweep(monkeypatch, tmp_path, phases):
    fake_run(monkeypatch, late(1.5e-9), failing=(180,))
    with pytest.raises(blocks.BlockError, match="restart at tt, tank phase 180 deg: ngspice run"):
        restart.restart_error(corner(tmp_path), phases)


def test_phase_without_a_second_edge_fails_the_sweep(monkeypatch, tmp_path):
    fake_run(monkeypatch, {0: late(1.5e-9), 90: DIVIDERS[:1], 180: late(2.6e-9)})
    with pytest.raises(blocks.BlockError, match="tank phase 90 deg: 1 divider rising edge"):
        restart.restart_errors(corner(tmp_path), (0, 90, 180))


def test_phase_out_of_range_fails_the_sweep(monkeypatch, tmp_path):
    fake_run(monkeypatch, {0: late(1.5e-9), 45: late(-0.2e-9)})
    with pytest.raises(blocks.BlockError, match="tank phase 45 deg: error -200.0 ps lies outside 0 to 4 ns"):
        restart.restart_error(corner(tmp_path), (0, 45))


def test_sweep_goes_through_the_pool(monkeypatch, tmp_path):
    class Backwards:
        """Runs the phases last to first, as a pool may finish them."""

        def __init__(self):
            self.phases = None

        def map(self, function, phases):
            self.phases = list(phases)
            return [function(phase) for phase in reversed(self.phases)][::-1]

    runs = fake_run(monkeypatch, {90: late(2.6e-9), 270: late(1.5e-9)})
    pool = Backwards()
    errors = restart.restart_errors(corner(tmp_path), (90, 270), pool)
    assert pool.phases == [90.0, 270.0] and runs == [270.0, 90.0]
    assert errors[90] == pytest.approx(2.6e-9, abs=1e-12)
    assert errors[270] == pytest.approx(1.5e-9, abs=1e-12)


def test_sweep_in_a_thread_pool(monkeypatch, tmp_path):
    errors = {phase: 1.4e-9 + phase * 1e-12 for phase in restart.PHASES}
    fake_run(monkeypatch, {phase: late(error) for phase, error in errors.items()})
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        worst = restart.restart_error(corner(tmp_path), pool=pool)
    assert worst == pytest.approx(errors[max(restart.PHASES)], abs=1e-12)

    fake_run(monkeypatch, late(1.5e-9), failing=(restart.PHASES[-1],))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(blocks.BlockError, match=f"tank phase {restart.PHASES[-1]:g} deg"):
            restart.restart_error(corner(tmp_path), pool=pool)


@pytest.mark.parametrize("phases", [(), (0, 90, 90.0), (-45,), (360,), (float("nan"),), (90, "180"), (True,),
                                    "0", 90, (22.5, 22.5000001)])
def test_bad_phase_set_fails_before_any_run(monkeypatch, tmp_path, phases):
    runs = fake_run(monkeypatch, DIVIDERS)
    with pytest.raises(ValueError, match="tank phase"):
        restart.restart_errors(corner(tmp_path), phases)
    assert runs == []


@pytest.mark.parametrize("phase", [-1, 360, float("inf"), None])
def test_deck_refuses_a_bad_phase(tmp_path, phase):
    with pytest.raises(ValueError, match="tank phase"):
        restart.deck_text(corner(tmp_path), phase)


def test_bench_phases_are_valid():
    assert restart.check_phases(restart.PHASES) == restart.PHASES


# Corrected restart

LONG = np.arange(0, 38e-9, 2e-12)

# Reference edges k to k + 4 and the divider edges of correction 3
# Edge 2 is 1.55 ns late, and edge 5 comes 24 ns less 3 input cycles after it.
LONG_REFERENCES = (2e-9, 10e-9, 18e-9, 26e-9, 34e-9)
CYCLE = 1 / 3.125e9
CORRECTED = (3.5e-9, 11.55e-9, 11.55e-9 + 8e-9 - 3 * CYCLE, 11.55e-9 + 16e-9 - 3 * CYCLE,
             11.55e-9 + 24e-9 - 3 * CYCLE)
D_DELAY = 0.36e-9


def corrected_figures(references=LONG_REFERENCES, dividers=CORRECTED, release=RELEASE):
    ref = pulses(references, blocks.T_REF / 2, LONG)
    div = pulses(dividers, 2.56e-9, LONG)
    return restart.corrected_figures(LONG, ref, div, release, VDD / 2)


def code_bits(codes, dividers=CORRECTED, delay=D_DELAY):
    """d0 to d3 holding 9, then each code from delay after its divider edge."""
    steps = [(0.0, restart.HELD_CODE)] + [(edge + delay, code) for edge, code in zip(dividers, codes)]
    bits = []
    for weight in range(4):
        times, levels = [], []
        for start, code in steps:
            level = VDD * (code >> weight & 1)
            if times:
                times.append(start - RAMP / 2)
                levels.append(levels[-1])
                start += RAMP / 2
            times.append(start)
            levels.append(level)
        bits.append(np.interp(LONG, times, levels))
    return bits


def test_corrected_known_answer():
    latency, uncorrected, corrected = corrected_figures()
    assert latency == pytest.approx(1.2e-9, abs=1e-12)
    assert uncorrected == pytest.approx(1.55e-9, abs=1e-12)
    assert corrected == pytest.approx(0.59e-9, abs=1e-12)


def test_corrected_error_is_edge_five_against_edge_k_plus_four():
    # Edge 5 moved by 100 ps moves the corrected error alone, and edge 4 moves nothing
    dividers = CORRECTED[:4] + (CORRECTED[4] + 0.1e-9,)
    assert corrected_figures(dividers=dividers)[1:] == pytest.approx((1.55e-9, 0.69e-9), abs=1e-12)
    dividers = CORRECTED[:3] + (CORRECTED[3] + 0.1e-9, CORRECTED[4])
    assert corrected_figures(dividers=dividers)[2] == pytest.approx(0.59e-9, abs=1e-12)


@pytest.mark.parametrize("correction", [0, 6, 9])
def test_corrected_error_falls_by_the_correction(correction):
    dividers = CORRECTED[:2] + tuple(CORRECTED[1] + periods * 8e-9 - correction * CYCLE for periods in (1, 2, 3))
    uncorrected, corrected = corrected_figures(dividers=dividers)[1:]
    assert corrected == pytest.approx(uncorrected - correction * 320e-12, abs=1e-12)


def test_release_one_period_later_leaves_too_few_reference_edges():
    references = LONG_REFERENCES[1:]
    dividers = tuple(edge + blocks.T_REF for edge in CORRECTED[:4])
    with pytest.raises(ValueError, match="3 reference edge\\(s\\) after the release, 4 needed"):
        corrected_figures(references, dividers, RELEASE + blocks.T_REF)


@pytest.mark.parametrize("dividers", [CORRECTED[:4], CORRECTED[:2]])
def test_missing_fifth_edge_fails(dividers):
    with pytest.raises(ValueError, match="5 needed"):
        corrected_figures(dividers=dividers)


def test_missing_reference_edge_k_plus_four_fails():
    with pytest.raises(ValueError, match="3 reference edge\\(s\\) after the release, 4 needed"):
        corrected_figures(references=LONG_REFERENCES[:4])


def test_fifth_edge_far_from_edge_k_plus_four_fails():
    dividers = CORRECTED[:4] + (34e-9 - 4.5e-9,)
    with pytest.raises(ValueError, match="fifth edge .* more than half a period from reference edge k \\+ 4"):
        corrected_figures(dividers=dividers)


def test_corrected_keeps_the_uncorrected_checks():
    with pytest.raises(ValueError, match="after reference edge k \\+ 1"):
        corrected_figures(dividers=tuple(edge + 7e-9 for edge in CORRECTED[:4]))
    with pytest.raises(ValueError, match="no reference edge before the release"):
        ref = pulses(LONG_REFERENCES, blocks.T_REF / 2, LONG)
        div = pulses(CORRECTED, 2.56e-9, LONG)
        restart.corrected_figures(LONG, div, ref, RELEASE, VDD / 2)


def long_columns():
    return {"ref": pulses(LONG_REFERENCES, blocks.T_REF / 2, LONG), "div": pulses(CORRECTED, 2.56e-9, LONG)}


@pytest.mark.parametrize("column", ["ref", "div"])
def test_corrected_garbled_input_fails(column):
    columns = long_columns()
    columns[column][9000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        restart.corrected_figures(LONG, columns["ref"], columns["div"], RELEASE, VDD / 2)
    columns = long_columns()
    columns[column] = columns[column][:-1]
    with pytest.raises(ValueError, match="samples"):
        restart.corrected_figures(LONG, columns["ref"], columns["div"], RELEASE, VDD / 2)


# Plan codes

@pytest.mark.parametrize("correction, codes", [(0, (9, 9, 9, 9)), (3, (6, 9, 9, 9)), (5, (4, 9, 9, 9)),
                                               (6, (4, 8, 9, 9)), (9, (4, 5, 9, 9)), (12, (4, 4, 7, 9)),
                                               (15, (4, 4, 4, 9))])
def test_plan_codes(correction, codes):
    assert restart.plan_codes(correction) == codes
    assert sum(restart.correction_shifts(correction)) == correction


@pytest.mark.parametrize("correction", [-1, 16, 2.0, True, "3", None])
def test_bad_correction_fails(correction):
    with pytest.raises(ValueError, match="restart correction"):
        restart.check_correction(correction)


def loaded(codes, dividers=CORRECTED, delay=D_DELAY):
    div = pulses(dividers, 2.56e-9, LONG)
    return restart.loaded_codes(LONG, div, code_bits(codes, dividers, delay), RELEASE, VDD)


def test_loaded_codes_known_answer():
    assert loaded((4, 8, 9, 9)) == (4, 8, 9, 9)
    assert loaded((6, 9, 9, 9)) == (6, 9, 9, 9)


def test_loaded_codes_are_read_at_the_falling_edge():
    # Codes that change 3 ns after the rising edge, after the fall at 2.56 ns,
    # are loaded one edge late.
    assert loaded((4, 8, 9, 9), delay=3e-9) == (9, 4, 8, 9)


def test_loaded_code_in_transition_fails():
    with pytest.raises(ValueError, match="d0 is at 0.600 V .* after divider edge 1, not settled"):
        loaded((4, 8, 9, 9), delay=2.56e-9)


def test_loaded_codes_need_four_edges_and_four_bits():
    with pytest.raises(ValueError, match="3 divider rising edge\\(s\\) after the release, 4 needed"):
        loaded((4, 8, 9), CORRECTED[:3])
    div = pulses(CORRECTED, 2.56e-9, LONG)
    bits = code_bits((4, 8, 9, 9))
    with pytest.raises(ValueError, match="3 d bits"):
        restart.loaded_codes(LONG, div, bits[:3], RELEASE, VDD)
    bits[1] = bits[1][:-1]
    with pytest.raises(ValueError, match="d1 has"):
        restart.loaded_codes(LONG, div, bits, RELEASE, VDD)
    bits = code_bits((4, 8, 9, 9))
    bits[3][100] = np.nan
    with pytest.raises(ValueError, match="d3 holds NaN"):
        restart.loaded_codes(LONG, div, bits, RELEASE, VDD)


# Plan image in Icarus

PLAN_DRIVER = """`timescale 1ns / 1ps
module plan_driver;
  logic [1:0] control = 2'b10;
  logic [3:0] d;
  restart_plan plan (.control, .d);
  initial begin
    #1 $display("code %0d", d);
    control = 2'b00;
    #1 $display("code %0d", d);
    repeat (6) begin
      control[0] = 1'b1;
      #1 control[0] = 1'b0;
      #1 $display("code %0d", d);
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def plan_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plan")
    driver = folder / "plan_driver.sv"
    driver.write_text(PLAN_DRIVER)
    image = folder / "plan_driver.vvp"
    source = Path(__file__).resolve().parents[1] / "tb" / "restart_plan.sv"
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, so the restart plan cannot be simulated")
    print(f"compiling {source.name} with a driver")
    command = [iverilog, "-g2012", "-Wall", "-s", "plan_driver", "-o", str(image), str(source), str(driver)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"iverilog failed on the restart plan:\n{result.stdout}{result.stderr}")
    return image


def run_plan(image, *arguments):
    vvp = shutil.which("vvp")
    if vvp is None:
        pytest.fail("vvp is not on PATH, so the restart plan cannot be simulated")
    result = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("correction", range(16))
def test_plan_image_follows_the_codes(plan_image, correction):
    print(f"running the restart plan with correction {correction}")
    output = run_plan(plan_image, f"+correction={correction}")
    codes = tuple(int(code) for code in re.findall(r"^code (\d+)$", output, re.M))
    # Reset from time zero, released, then six rising edges
    assert codes == (9, 9) + restart.plan_codes(correction) + (9, 9)


@pytest.mark.parametrize("arguments, message", [((), "no \\+correction=N given"),
                                                (("+correction=16",), "correction 16 lies outside 0 to 15")])
def test_plan_image_refuses_a_missing_or_bad_correction(plan_image, arguments, message):
    output = run_plan(plan_image, *arguments)
    assert re.search(f"ERROR: restart_plan: {message}", output)
    assert "code" not in output
    assert waveform.log_failures(output)


# Detector release

def detector(enable=26.3e-9, release=30.3e-9):
    ref = pulses(LONG_REFERENCES, blocks.T_REF / 2, LONG)
    en = pulses((enable,), 20e-9, LONG)
    rst_pfd = VDD - pulses((release,), 20e-9, LONG)
    return restart.detector_release(LONG, ref, en, rst_pfd, RELEASE, VDD / 2)


def test_detector_release_known_answer():
    assert detector() == pytest.approx((0.3e-9, 4.3e-9), abs=1e-12)


@pytest.mark.parametrize("enable, release, message", [
    (10.3e-9, 30.3e-9, "en rises at .* not between reference edges k \\+ 3 and k \\+ 4"),
    (18.3e-9, 30.3e-9, "en rises at .* not between reference edges k \\+ 3 and k \\+ 4"),
    (26.3e-9, 10.3e-9, "rst_pfd falls at .* not between the falling reference edge"),
    (26.3e-9, 26.5e-9, "rst_pfd falls at .* not between the falling reference edge"),
    (26.3e-9, 34.3e-9, "rst_pfd falls at .* not between the falling reference edge")])
def test_detector_release_on_another_edge_fails(enable, release, message):
    with pytest.raises(ValueError, match=message):
        detector(enable, release)


def test_detector_release_needs_one_edge_each():
    ref = pulses(LONG_REFERENCES, blocks.T_REF / 2, LONG)
    rst_pfd = VDD - pulses((30.3e-9,), 20e-9, LONG)
    with pytest.raises(ValueError, match="en rises 0 times"):
        restart.detector_release(LONG, ref, np.zeros_like(LONG), rst_pfd, RELEASE, VDD / 2)
    with pytest.raises(ValueError, match="rst_pfd falls 0 times"):
        restart.detector_release(LONG, ref, pulses((26.3e-9,), 20e-9, LONG), np.full_like(LONG, VDD), RELEASE,
                                 VDD / 2)


# Corrected deck

def test_corrected_deck_takes_p_from_the_plan(tmp_path):
    text, points = restart.deck_text(corner(tmp_path), 0, 6)
    assert text.startswith("corrected divider restart at 3.1250 GHz, correction 6 cycles\n")
    # Plan image and its correction, clocked by the modulator's clock buffer and reset by rst_div
    assert 'sim_args=["restart_plan.vvp" "+correction=6"]' in text
    assert "aplan_in [rst_div mod_in] [plan_rst plan_div] plan_in" in text
    assert "aplan [plan_rst plan_div] [plan_d3 plan_d2 plan_d1 plan_d0] plan" in text
    assert "aplan_out [plan_d3 plan_d2 plan_d1 plan_d0] [dsrc3 dsrc2 dsrc1 dsrc0] plan_out" in text
    assert "xmod mod_in div vdd 0 sg13g2_buf_2" in text
    # Each bit through 50 ohm and a kit buffer, and no held source
    for k in range(4):
        assert f"rd{k} dsrc{k} din{k} 50\nxdb{k} d{k} din{k} vdd 0 sg13g2_buf_2\n" in text
    assert "vd0 dsrc0" not in text
    assert "v(xsync.t0)=1.2" in text and "v(xsync.t1)=0" in text
    # Long enough for edge 5, with the default truncation tolerance
    assert "tran 6.4e-12 3.8e-08 0 6.4e-12" in text
    assert points == pytest.approx(1.5 * 38e-9 / 6.4e-12, abs=1)
    assert ".option xtrtol=7" in text
    assert "wrdata corrected.txt " in text and "v(d0) v(d1) v(d2) v(d3)" in text
    assert 'sim_args=["restart_plan.vvp" "+correction=15"]' in restart.deck_text(corner(tmp_path), 0, 15)[0]


def test_corrected_deck_releases_the_detector_after_edge_k_plus_three(tmp_path):
    text = restart.deck_text(corner(tmp_path), 90, 3)[0]
    assert "xrst_div_reg run_div rst_div ref wake clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xrun_k1_reg run_k1 run_k1_n ref run_div clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xrun_k2_reg run_k2 run_k2_n ref run_k1 clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xen_reg en en_n ref run_k2 clear vdd 0 sg13g2_dfrbp_1" in text
    assert "xref_inv ref_n ref vdd 0 sg13g2_inv_1" in text
    assert "xrst_pfd_reg run_pfd rst_pfd ref_n en clear vdd 0 sg13g2_dfrbp_1" in text
    assert "vtp sp 0 sin(0.6 0.3 3.125e+09 2.4e-10 0 0)" in text


def test_held_deck_has_no_plan(tmp_path):
    text = restart.deck_text(corner(tmp_path))[0]
    assert "d_cosim" not in text and "xtrtol" not in text and "ref_n" not in text


@pytest.mark.parametrize("correction", [-1, 16, 1.5])
def test_corrected_deck_refuses_a_bad_correction(tmp_path, correction):
    with pytest.raises(ValueError, match="restart correction"):
        restart.deck_text(corner(tmp_path), 0, correction)


# Corrected run

def fake_corrected_run(monkeypatch, tmp_path, late=1.55e-9, codes=None, log="", image=True):
    """ngspice replaced by synthetic waveforms with the plan's codes. Returns the runs as (correction, phase)."""
    plan = tmp_path / "image" / "restart_plan.vvp"
    if image:
        plan.parent.mkdir(exist_ok=True)
        plan.write_text("image")
    monkeypatch.setattr(restart, "PLAN_IMAGE", plan)
    runs = []

    def simulate(folder, name, text, max_points, data, required=()):
        assert name == "restart" and data == restart.CORRECTED_DATA
        assert tuple(required) == restart.CORRECTED_COLUMNS
        assert (Path(folder) / "restart_plan.vvp").read_text() == "image"
        correction = int(re.search(r'"\+correction=(\d+)"', text).group(1))
        delay = float(re.search(r"^vtp sp 0 sin\(0\.6 0\.3 3\.125e\+09 (\S+) 0 0\)$", text, re.M).group(1))
        phase = round((360 - delay * 3.125e9 * 360) % 360, 6)
        assert Path(folder) == tmp_path / "restart" / f"correction_{correction}" / f"phase_{phase:g}"
        runs.append((correction, phase))
        (Path(folder) / "restart.log").write_text(log)
        second = 10e-9 + (late(phase) if callable(late) else late)
        dividers = (3.5e-9, second) + tuple(second + periods * 8e-9 - correction * CYCLE for periods in (1, 2, 3))
        bits = code_bits(restart.plan_codes(correction) if codes is None else codes, dividers)
        columns = {name: np.zeros_like(LONG) for name in restart.CORRECTED_COLUMNS}
        columns |= {"time": LONG, "v(ref)": pulses(LONG_REFERENCES, blocks.T_REF / 2, LONG),
                    "v(div)": pulses(dividers, 2.56e-9, LONG), "v(rst_div)": VDD - pulses((2.4e-9,), 40e-9, LONG),
                    "v(rst_pfd)": VDD - pulses((30.3e-9,), 20e-9, LONG), "v(en)": pulses((26.3e-9,), 20e-9, LONG)}
        columns |= {f"v(d{k})": bit for k, bit in enumerate(bits)}
        return waveform.Waveforms(columns, data)

    monkeypatch.setattr(restart.waveform, "simulate", simulate)
    return runs


def test_corrected_run_returns_the_three_figures(monkeypatch, tmp_path):
    runs = fake_corrected_run(monkeypatch, tmp_path)
    latency, uncorrected, corrected = restart.corrected_error(corner(tmp_path), 90, 3)
    assert runs == [(3, 90.0)]
    assert latency == pytest.approx(1.1e-9, abs=1e-12)
    assert uncorrected == pytest.approx(1.55e-9, abs=1e-12)
    assert corrected == pytest.approx(0.59e-9, abs=1e-12)


def test_corrected_sweep_runs_every_phase_in_its_own_folder(monkeypatch, tmp_path):
    runs = fake_corrected_run(monkeypatch, tmp_path, late=lambda phase: 1.4e-9 + phase * 1e-12)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = restart.corrected_errors(corner(tmp_path), 6, pool=pool)
    assert sorted(runs) == [(6, phase) for phase in restart.PHASES]
    assert list(found) == list(restart.PHASES)
    for phase, (latency, uncorrected, corrected) in found.items():
        assert uncorrected == pytest.approx(1.4e-9 + phase * 1e-12, abs=1e-12)
        assert corrected == pytest.approx(uncorrected - 6 * 320e-12, abs=1e-12)
        assert (tmp_path / "restart" / "correction_6" / f"phase_{phase:g}" / "restart_plan.vvp").is_file()


def test_missing_plan_image_fails_before_ngspice(monkeypatch, tmp_path):
    runs = fake_corrected_run(monkeypatch, tmp_path, image=False)
    with pytest.raises(blocks.BlockError, match="tank phase 0 deg, correction 3: .*restart_plan.vvp does not exist "
                                                "\\(make rtl\\)"):
        restart.corrected_error(corner(tmp_path), 0, 3)
    assert runs == []


def test_plan_that_icarus_could_not_open_fails(monkeypatch, tmp_path):
    fake_corrected_run(monkeypatch, tmp_path, log="Unable to open restart_plan.vvp\n")
    with pytest.raises(blocks.BlockError, match="d_cosim could not open restart_plan.vvp"):
        restart.corrected_error(corner(tmp_path), 0, 3)


def test_codes_other_than_the_plan_fail(monkeypatch, tmp_path):
    fake_corrected_run(monkeypatch, tmp_path, codes=(9, 9, 9, 9))
    with pytest.raises(blocks.BlockError, match="loaded P = 9, 9, 9, 9, the plan gives 6, 9, 9, 9"):
        restart.corrected_error(corner(tmp_path), 0, 3)


def test_failing_corrected_phase_fails_the_sweep(monkeypatch, tmp_path):
    fake_corrected_run(monkeypatch, tmp_path, late=lambda phase: 4.5e-9 if phase == 180 else 1.5e-9)
    with pytest.raises(blocks.BlockError, match="tank phase 180 deg, correction 3: .*more than half a period"):
        restart.corrected_errors(corner(tmp_path), 3)


@pytest.mark.parametrize("correction, phases", [(16, restart.PHASES), (-1, restart.PHASES), (2.5, restart.PHASES),
                                                (3, ()), (3, (0, 0.0))])
def test_bad_corrected_sweep_fails_before_any_run(monkeypatch, tmp_path, correction, phases):
    runs = fake_corrected_run(monkeypatch, tmp_path)
    with pytest.raises(ValueError, match="restart correction|tank phase"):
        restart.corrected_errors(corner(tmp_path), correction, phases)
    assert runs == []


# Range of the restart trial

def test_trial_range_known_answer():
    # 1.43 to 2.67 ns at 320 ps give approximations of 4 to 8 cycles
    errors = {0.0: 1.546e-9, 90.0: 1.466e-9, 180.0: 2.667e-9, 270.0: 2.587e-9}
    assert restart.trial_range(errors, 320e-12) == (4, 9)


def test_trial_range_does_not_depend_on_order():
    errors = {0.0: 3.178e-9, 90.0: 2.616e-9}
    assert restart.trial_range(errors, 320e-12) == restart.trial_range(dict(reversed(errors.items())), 320e-12)
    assert restart.trial_range(errors, 320e-12) == (8, 10)


def test_trial_range_halves_with_a_doubled_cycle():
    errors = {0.0: 2.6e-9, 90.0: 2.7e-9}
    assert restart.trial_range(errors, 320e-12) == (8, 9)
    assert restart.trial_range(errors, 640e-12) == (4, 5)


def test_trial_range_clamps_to_the_register():
    assert restart.trial_range({0.0: 9e-9}, 320e-12) == (restart.MAX_CORRECTION, restart.MAX_CORRECTION)
    assert restart.trial_range({0.0: -1e-9}, 320e-12) == (0, 0)


@pytest.mark.parametrize("errors", [{}, {0.0: None}, {0.0: float("nan")}, {0.0: "1e-9"}, {0.0: True}])
def test_trial_range_refuses_bad_errors(errors):
    with pytest.raises(ValueError):
        restart.trial_range(errors, 320e-12)


class RecordingPool:
    """A pool whose map runs at once and keeps the items of each call."""

    def __init__(self):
        self.calls = []

    def map(self, function, items):
        items = list(items)
        self.calls.append(items)
        return [function(item) for item in items]


@pytest.mark.parametrize("use_pool", [False, True])
def test_trial_runs_the_latest_phase_with_the_lowest_correction(monkeypatch, tmp_path, use_pool):
    # Held errors of 2.6, 2.3, 2.65 and 2.5 ns: 180 deg is latest, 90 deg earliest
    held = {0.0: 2.6e-9, 90.0: 2.3e-9, 180.0: 2.65e-9, 270.0: 2.5e-9}
    cycle = 1 / restart.FREQUENCY
    monkeypatch.setattr(restart, "phase_error", lambda corner, phase: held[phase])
    monkeypatch.setattr(restart, "corrected_error",
                        lambda corner, phase, correction: (0.0, held[phase], held[phase] - correction * cycle))
    pool = RecordingPool() if use_pool else None
    found = restart.trial_errors(corner(tmp_path), pool=pool)
    low, high = restart.trial_range(held)
    assert found["corrections"] == (low, high)
    assert [(case["phase"], case["correction"]) for case in found["cases"]] == [(180.0, low), (90.0, high)]
    assert found["late"] == pytest.approx(2.65e-9 - low * cycle)
    assert found["early"] == pytest.approx(2.3e-9 - high * cycle)
    assert found["late"] > found["early"]
    if pool:
        assert pool.calls == [list(restart.PHASES), [(180.0, low), (90.0, high)]]
