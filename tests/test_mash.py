"""MASH 1-1-1 modulator tests."""

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from makfrac.mash import (LATENCY, MODULUS, HIGHEST_STEP, LOWEST_STEP, Mash111,
                          p_sequence, ratios)
from makfrac.waveform import read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mash111.sv"
TESTBENCH = ROOT / "tb" / "mash111_tb.sv"
COSIM_SHELL = ROOT / "tb" / "mash111_cosim.sv"
COSIM_DECK = ROOT / "benches" / "mash_cosim.sp"

MID = 10066330
FRACTIONS = [0, 1, 2, MODULUS // 2, MID, 0x5A5A5A, MODULUS - 1]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the modulator cannot be simulated")
    return path


def compile_verilog(top, sources, output):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top,
                             "-o", str(output)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash_rtl")
    print(f"compiling {RTL.name} and {TESTBENCH.name} in {folder}")
    return compile_verilog("mash111_tb", [RTL, TESTBENCH], folder / "mash111_tb.vvp")


def run_rtl(testbench, rows, name):
    folder = testbench.parent
    stimulus = folder / f"{name}.stim"
    response = folder / f"{name}.resp"
    stimulus.write_text("".join(" ".join(str(value) for value in row) + "\n"
                                for row in rows))
    if response.exists():
        response.unlink()

    # Run the testbench
    print(f"{name}: {len(rows)} cycles in Icarus")
    result = subprocess.run([tool("vvp"), "-n", str(testbench),
                             f"+stimulus={stimulus}", f"+response={response}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"vvp failed:\n{output}"
    assert "FAIL" not in output, output
    assert f"DONE: {len(rows)} cycles" in output, output

    # Read P before and after each rising edge
    before, after = [], []
    for number, line in enumerate(response.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"[01]{4}", field) for field in fields):
            pytest.fail(f"{response.name}, line {number}: P is not a clean 4-bit value "
                        f"({line!r})")
        before.append(int(fields[0], 2))
        after.append(int(fields[1], 2))
    assert len(after) == len(rows), f"{len(after)} responses for {len(rows)} rows"
    return before, after


def check_against_reference(testbench, rows, name):
    assert rows[0][0] == 1, "a stimulus must open with reset"
    before, after = run_rtl(testbench, rows, name)
    expected = p_sequence(rows)

    # Compare after the edge
    mismatches = [index for index, (got, want) in enumerate(zip(after, expected))
                  if got != want]
    if mismatches:
        first = mismatches[0]
        pytest.fail(f"{name}: {len(mismatches)} of {len(rows)} cycles differ, first at "
                    f"row {first} ({rows[first]}): RTL {after[max(0, first - 3):first + 3]}, "
                    f"reference {expected[max(0, first - 3):first + 3]}")

    # Compare before the edge
    # Reset must clear P without a clock edge.
    expected_before = [0 if row[0] else previous
                       for row, previous in zip(rows, [0] + expected[:-1])]
    late = [index for index, (got, want) in enumerate(zip(before, expected_before))
            if got != want]
    assert not late, f"{name}: P before the edge differs at rows {late[:10]}"
    print(f"{name}: {len(rows)} cycles match the reference")
    return after


def constant_rows(k, f, cycles):
    return [(1, 0, 0, 0, k, f)] + [(0, 0, 0, 0, k, f)] * (cycles - 1)


# Reference model

def test_reference_hand_sequence():
    # Carries at F = 1/2 are c1 0101, c2 0010 and c3 0100, worked by hand.
    assert ratios(25, MODULUS // 2, 8) == [25, 27, 24, 26, 25, 27, 24, 26]
    assert ratios(24, 0, 5) == [24] * 5

    # P is N - 16 after the pipeline, and zero while it fills
    rows = [(1, 0, 0, 0, 25, MODULUS // 2)] + [(0, 0, 0, 0, 25, MODULUS // 2)] * 8
    assert p_sequence(rows) == [0, 0, 0, 0, 0, 0, 9, 11, 8]


@pytest.mark.parametrize("fraction", [1, 3, MODULUS // 2, MID, 0x5A5A5A, 0x123456,
                                      MODULUS - 1])
@pytest.mark.parametrize("start", [(0, 0, 0), (0xABCDEF, 0x123456, MODULUS - 1)])
def test_reference_mean(fraction, start):
    # Sum of N over M cycles is M (K + F/2^24) to within the end terms of the
    # first accumulator and of the (1 - z^-1) and (1 - z^-1)^2 carries, below 4.
    cycles = 1 << 16
    total = sum(ratios(25, fraction, cycles, *start))
    error = total - cycles * (25 + fraction / MODULUS)
    print(f"F = {fraction}: sum of N is off by {error:.4f} over {cycles} cycles")
    assert abs(error) < 4


@pytest.mark.parametrize("fraction", FRACTIONS + [0x123456, 3])
def test_reference_range(fraction):
    sequence = np.array(ratios(26, fraction, 1 << 16)) - 26
    assert sequence.min() >= LOWEST_STEP
    assert sequence.max() <= HIGHEST_STEP


def test_reference_reaches_both_ends():
    sequence = np.array(ratios(25, MID, 1 << 16)) - 25
    assert sequence.min() == LOWEST_STEP
    assert sequence.max() == HIGHEST_STEP


def test_reference_latency():
    rows = constant_rows(24, 0, 20)
    rows[10:] = [(0, 0, 0, 0, 26, 0)] * 10
    sequence = p_sequence(rows)
    assert sequence[10 + LATENCY - 1] == 8
    assert sequence[10 + LATENCY] == 10


def test_reference_rejects_bad_inputs():
    model = Mash111()
    with pytest.raises(ValueError, match="K"):
        model.clock(32, 0)
    with pytest.raises(ValueError, match="F"):
        model.clock(25, MODULUS)
    with pytest.raises(ValueError, match="F"):
        model.clock(25, -1)
    with pytest.raises(TypeError, match="F"):
        model.clock(25, 0.5)
    with pytest.raises(ValueError, match="p_force"):
        model.clock(25, 0, force_p=True, p_force=16)
    with pytest.raises(ValueError, match="s2"):
        Mash111(s2=MODULUS)
    with pytest.raises(ValueError, match="latency"):
        Mash111(latency=-1)


# RTL against the reference

@pytest.mark.parametrize("fraction", FRACTIONS)
def test_rtl_constant_fraction(testbench, fraction):
    k = 24 + fraction % 3
    check_against_reference(testbench, constant_rows(k, fraction, 10000), f"fraction_{fraction}")


def test_rtl_latency(testbench):
    rows = constant_rows(24, 0, 20)
    rows[10:] = [(0, 0, 0, 0, 26, 0)] * 10
    after = check_against_reference(testbench, rows, "latency")
    assert after[10 + LATENCY - 1] == 8
    assert after[10 + LATENCY] == 10


def test_rtl_k_boundary(testbench):
    # Step back and forth across K boundaries, where K and F change together.
    generator = random.Random(11)
    pairs = [(24, MODULUS - 1), (25, 0), (25, MODULUS - 5), (26, 3), (25, MID)]
    rows = [(1, 0, 0, 0, 24, MODULUS - 1)]
    while len(rows) < 12000:
        k, f = generator.choice(pairs)
        rows += [(0, 0, 0, 0, k, f)] * generator.randint(1, 300)
    check_against_reference(testbench, rows, "k_boundary")


def test_rtl_hold(testbench):
    generator = random.Random(12)
    rows = [(1, 0, 0, 0, 25, MID)]
    while len(rows) < 10000:
        rows += [(0, 0, 0, 0, 25, MID)] * generator.randint(1, 200)
        rows += [(0, 1, 0, 0, 25, MID)] * generator.randint(1, 20)
    check_against_reference(testbench, rows, "hold")


def test_rtl_force(testbench):
    # Force also during hold, where P takes p_force and the state stays.
    generator = random.Random(13)
    rows = [(1, 0, 0, 0, 26, 0x5A5A5A)]
    while len(rows) < 10000:
        rows += [(0, 0, 0, 0, 26, 0x5A5A5A)] * generator.randint(1, 200)
        hold = generator.randint(0, 1)
        for _ in range(generator.randint(1, 10)):
            rows.append((0, hold, 1, generator.randint(0, 15), 26, 0x5A5A5A))
    check_against_reference(testbench, rows, "force")


def test_rtl_reset_in_the_middle(testbench):
    generator = random.Random(14)
    rows = [(1, 0, 0, 0, 25, MID)]
    while len(rows) < 10000:
        k, f = generator.choice([(25, MID), (24, 1), (26, MODULUS - 1)])
        rows += [(0, 0, 0, 0, k, f)] * generator.randint(20, 700)
        rows += [(1, generator.randint(0, 1), 0, 0, k, f)] * generator.randint(1, 3)
    check_against_reference(testbench, rows, "reset")


def test_rtl_random_mix(testbench):
    generator = random.Random(15)
    rows = [(1, 0, 0, 0, 25, 0)]
    k, f = 25, 0
    while len(rows) < 20000:
        if generator.random() < 0.01:
            k = generator.randint(24, 26)
            f = generator.randrange(MODULUS)
        rst = int(generator.random() < 0.002)
        hold = int(generator.random() < 0.05)
        force = int(generator.random() < 0.02)
        rows.append((rst, hold, force, generator.randrange(16), k, f))
    check_against_reference(testbench, rows, "random_mix")


# d_cosim deck

def clock_edges(time, voltage, threshold):
    rising = np.flatnonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))
    fraction = (threshold - voltage[rising]) / (voltage[rising + 1] - voltage[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def test_cosim_deck_matches_reference(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"kit start-up file {spiceinit} is missing"
    tool("ngspice")

    # Build the shell where the deck loads it
    print(f"compiling {COSIM_SHELL.name} in {tmp_path}")
    compile_verilog("mash111_cosim", [RTL, COSIM_SHELL], tmp_path / "mash111.vvp")
    shutil.copy(spiceinit, tmp_path / ".spiceinit")

    # Read K and F from the deck
    text = COSIM_DECK.read_text()
    words = {}
    for name in ("k", "f", "warmup"):
        match = re.search(rf'"\+{name}=(\d+)"', text)
        assert match, f"{COSIM_DECK.name} gives no +{name}= in sim_args"
        words[name] = int(match.group(1))
    k, f, warmup = words["k"], words["f"], words["warmup"]

    # Run the deck
    print(f"running {COSIM_DECK.name} in ngspice")
    run_ngspice(COSIM_DECK, tmp_path, max_points=200000, outputs=["mash_cosim.txt"])
    bits = [f"v(pb{bit})" for bit in range(4)]
    waves = read_wrdata(tmp_path / "mash_cosim.txt",
                        required=["v(clk_div)", "v(rst)", "v(hold)", "v(force_p)"] + bits)
    time = waves["time"]
    threshold = 0.6

    # Sample controls at each rising edge and P 2 ns later
    edges = clock_edges(time, waves["v(clk_div)"], threshold)
    assert len(edges) == 41, f"expected 41 divider edges, found {len(edges)}"
    rows, got = [], []
    for edge in edges:
        at_edge = np.searchsorted(time, edge)
        after = np.searchsorted(time, edge + 2e-9)
        rst, hold, force = (int(waves[name][at_edge] > threshold)
                            for name in ("v(rst)", "v(hold)", "v(force_p)"))
        rows.append((rst, hold, force, 0, k, f))
        got.append(sum(int(waves[name][after] > threshold) << bit
                       for bit, name in enumerate(bits)))

    # Compare after the shell's own warm-up
    model = Mash111()
    model.warm_up(k, f, warmup)
    expected = [model.clock(k, f, hold=bool(hold), force_p=bool(force), rst=bool(rst))
                for rst, hold, force, *_ in rows]
    print(f"d_cosim P: {got}")
    assert any(row[0] for row in rows)
    assert any(row[1] for row in rows) and any(row[2] for row in rows)
    assert 0 not in expected[:5] and len(set(expected)) >= 4
    assert got == expected
