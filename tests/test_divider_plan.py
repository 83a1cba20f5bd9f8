"""Tests of the divider bench's plan counter."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from makfrac import divider_bench as bench
from makfrac import measure, vco_bench, waveform

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tb" / "divider_plan.sv"
VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 2e-9
EDGES = len(bench.PLAN) - 1
RESET_CODE = 13


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the plan counter cannot be simulated")
    return path


def compile_plan(folder, sources=(SOURCE,), top="divider_plan"):
    output = Path(folder) / f"{top}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def plan_codes():
    # Code after each rising edge of div; the period it opens comes next
    return [ratio - 16 for ratio in bench.PLAN[1:]]


# Icarus alone

DRIVER = """`timescale 1ns / 1ps
module plan_driver;
  logic [1:0] control = 2'b00;
  logic [3:0] d;
  divider_plan plan (.control, .d);
  initial begin
    #1 control = 2'b10;
    #1 $display("%0d", d);
    control = 2'b00;
    #1 $display("%0d", d);
    repeat (EDGES) begin
      control[0] = 1'b1;
      #1 control[0] = 1'b0;
      #1 $display("%0d", d);
    end
    control[1] = 1'b1;
    #1 $display("%0d", d);
    control[1] = 1'b0;
    control[0] = 1'b1;
    #1 $display("%0d", d);
    $finish;
  end
endmodule
"""


def test_plan_counter_in_icarus(tmp_path):
    driver = tmp_path / "plan_driver.sv"
    driver.write_text(DRIVER.replace("EDGES", str(EDGES)))
    image = compile_plan(tmp_path, (SOURCE, driver), "plan_driver")
    print(f"running {image.name} for {EDGES} edges")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    codes = [int(line) for line in result.stdout.splitlines() if line.strip().isdigit()]
    assert len(codes) == EDGES + 4, result.stdout

    # Reset, release, the plan, then a second reset and its first edge
    assert codes[:2] == [RESET_CODE, RESET_CODE]
    assert codes[2:2 + EDGES] == plan_codes()
    assert codes[-2:] == [RESET_CODE, 0]


# Through the bridges and kit cells in ngspice

def plan_deck(stop):
    # Shape div from a sine. The corners of a pulse source, with the bridges
    # in the deck, gave runs of points that wrdata prints at one time.
    return f"""divider plan counter through its bridges
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include "{vco_bench.stdcell_library()}"
.option method=trap
.option xtrtol=7
vdd vdd 0 {VDD}

* div and rst from kit cells
vclk csrc 0 sin({VDD / 2:g} {VDD / 2:g} {1 / PERIOD:g} {FIRST_EDGE - PERIOD / 4:g} 0 -90)
rclk csrc cin 50
xclk div cin vdd 0 sg13g2_buf_2
vrst rsrc 0 pwl(0 {VDD} 1n {VDD} 1.08n 0)
rrst rsrc rin 50
xrst rst rin vdd 0 sg13g2_buf_2

{bench.stand_in(bench.Run("plan", 3.8e9), VDD)}
xcd0 d0 0 cparasitic c=5f
xcd1 d1 0 cparasitic c=5f
xcd2 d2 0 cparasitic c=5f
xcd3 d3 0 cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 5p
wrdata plan.txt v(div) v(rst) v(d0) v(d1) v(d2) v(d3)
.endc
.end
"""


def run_plan_deck(folder, image, edges=EDGES, hang_guard=None):
    spiceinit = Path(vco_bench.stdcell_library()).parents[3] / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"kit start-up file {spiceinit} is missing"
    tool("ngspice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    if image is not None:
        bench.place_plan_image(folder, image)
    deck = folder / "plan.cir"
    stop = FIRST_EDGE + (edges + 1) * PERIOD
    deck.write_text(plan_deck(stop))
    print(f"running {deck.name} in ngspice, {image is not None and 'with' or 'without'} the image")
    log = waveform.run_ngspice(deck, folder, 200000, outputs=("plan.txt",), hang_guard=hang_guard)
    return log, waveform.read_wrdata(folder / "plan.txt", required=("v(div)", "v(d0)", "v(d3)"))


def code_at(waves, time):
    index = np.searchsorted(waves["time"], time)
    return sum(int(waves[f"v(d{bit})"][index] > VDD / 2) << bit for bit in range(4))


def test_plan_counter_through_bridges(tmp_path):
    (tmp_path / "rtl").mkdir()
    image = compile_plan(tmp_path / "rtl")
    log, waves = run_plan_deck(tmp_path, image)
    bench.check_plan_log(log, "plan")
    t = waves["time"]
    rises = measure.crossings(t, waves["v(div)"], VDD / 2, "rise")
    assert rises.size == EDGES + 1

    # Codes before the first edge and half a period after each edge
    assert code_at(waves, rises[0] - 0.5e-9) == RESET_CODE
    codes = [code_at(waves, edge + PERIOD / 2) for edge in rises[:EDGES]]
    print(f"plan codes through the bridges: {codes}")
    assert codes == plan_codes()

    # Delay from div to every change of d, as the kit-cell counter's
    delays = []
    for bit in range(4):
        for edge in ("rise", "fall"):
            changes = measure.crossings(t, waves[f"v(d{bit})"], VDD / 2, edge)
            changes = changes[changes > rises[0]]
            delays += list(changes - rises[np.searchsorted(rises, changes) - 1])
    delays = np.array(delays)
    print(f"div to d: {delays.size} changes, {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    assert delays.size > 40
    assert np.all((delays > 300e-12) & (delays < 420e-12))


# ngspice sometimes sleeps forever when the image is missing, so the run is
# stopped after two minutes; a stopped run is a listed miss (plan_image_hang
# in signoff/pending), and any other failure fails the test.
@pytest.mark.xfail(raises=waveform.SimulationError, strict=False,
                   reason="ngspice can hang when the d_cosim image is missing")
def test_plan_counter_without_image_fails(tmp_path):
    log, waves = run_plan_deck(tmp_path, None, edges=2, hang_guard=120)
    with pytest.raises(bench.BenchError, match="could not open"):
        bench.check_plan_log(log, "plan")


def test_missing_plan_image_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="make rtl"):
        bench.place_plan_image(tmp_path / "run", tmp_path / "divider_plan.vvp")


def test_plan_image_is_placed_by_bare_name(tmp_path):
    image = tmp_path / "Image.vvp"
    image.write_text("image")
    bench.place_plan_image(tmp_path / "run", image)
    assert (tmp_path / "run" / "divider_plan.vvp").read_text() == "image"
