"""Model bench helper tests."""

import concurrent.futures
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from makfrac import blocks, model_bench, vco_bench


def linear_bank(band, vctrl):
    return 2.95e9 + 35e6 * band + 130e6 * (vctrl - 0.575)


class Sweep:
    """Counts the oscillator points a search asks for."""

    def __init__(self, frequency=linear_bank):
        self.frequency = frequency
        self.calls = []

    def __call__(self, points):
        self.calls += points
        return {point: vco_bench.Oscillation(self.frequency(*point), 0.5) for point in points}


# Band search and tuning

@pytest.mark.parametrize("target", [3.12e9, 3.2e9, 3.28e9])
def test_band_search_picks_the_nearer_band(target):
    table = {}
    bands = model_bench.search_band(table, Sweep(), target, 0.576)
    expected = min(range(16), key=lambda band: abs(linear_bank(band, 0.576) - target))
    assert bands[0] == expected
    assert abs(bands[0] - bands[1]) == 1


def test_band_search_visits_only_its_trials():
    sweep = Sweep()
    model_bench.search_band({}, sweep, linear_bank(5, 0.576), 0.576)
    assert 0 not in {band for band, _ in sweep.calls} and 15 not in {band for band, _ in sweep.calls}


def logic_search(frequency, target, vmid):
    """The logic's four binary steps and its choice of the nearer neighbour."""
    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | (1 << bit), vmid) <= target:
            band |= 1 << bit
    pair = (band, band + 1) if band < 15 else (band - 1, band)
    return sorted(pair, key=lambda candidate: (abs(frequency(candidate, vmid) - target), candidate))


def uneven_bank(band, vctrl):
    return 2.95e9 + 30e6 * band + 0.4e6 * band ** 2 + 130e6 * (vctrl - 0.575)


@pytest.mark.parametrize("bank", [linear_bank, uneven_bank])
@pytest.mark.parametrize("known", [(), (3, 12), (0, 1), (14, 15)])
def test_band_search_matches_the_logic(bank, known):
    for target in [*np.linspace(2.90e9, 3.60e9, 71), *(bank(band, 0.576) for band in (0, 7, 15))]:
        print(f"target {target / 1e9:.3f} GHz, bands known {known}")
        table = {(band, 0.576): vco_bench.Oscillation(bank(band, 0.576), 0.5) for band in known}
        assert model_bench.search_band(table, Sweep(bank), target, 0.576) == logic_search(bank, target, 0.576)


def test_band_search_from_two_known_bands_runs_the_pair():
    target = linear_bank(6.3, 0.576)
    table = {(band, 0.576): vco_bench.Oscillation(linear_bank(band, 0.576), 0.5) for band in (8, 9)}
    sweep = Sweep()
    assert model_bench.search_band(table, sweep, target, 0.576) == [6, 7]
    assert sweep.calls == [(6, 0.576), (7, 0.576)]


def test_first_guess_reads_the_measured_bands():
    measured = {band: linear_bank(band, 0.576) for band in (8, 9)}
    assert model_bench.first_guess(measured, linear_bank(8.5, 0.576)) == 8
    assert model_bench.first_guess(measured, linear_bank(5.2, 0.576)) == 5
    assert model_bench.first_guess(measured, linear_bank(11.9, 0.576)) == 11
    assert model_bench.first_guess(measured, 2.0e9) == 0
    assert model_bench.first_guess(measured, 5.0e9) == 15
    assert model_bench.first_guess({8: 3.2e9}, 3.0e9) == 8


def test_first_guess_from_a_falling_bank_fails():
    with pytest.raises(blocks.BlockError):
        model_bench.first_guess({4: 3.2e9, 8: 3.1e9}, 3.15e9)
    with pytest.raises(blocks.BlockError):
        model_bench.first_guess({4: 3.2e9, 8: float("nan")}, 3.15e9)


def test_target_outside_the_bank_fails_at_tuning():
    table = {}
    bands = model_bench.search_band(table, Sweep(), 4.0e9, 0.576)
    assert bands == [15, 14]
    with pytest.raises(blocks.BlockError):
        model_bench.tune(table, Sweep(), bands, 4.0e9, (0.4, 0.75), model_bench.tuning_points(0.576))


def test_tuning_points_hold_vmid_and_the_ends():
    grid = [float(value) for value in vco_bench.kvco_points()]
    points = model_bench.tuning_points(0.5472)
    assert points == [0.35, 0.425, 0.5472, 0.725, 0.8]
    assert set(model_bench.TUNING_GRID) <= set(grid)
    assert len(points) >= blocks.FIT_DEGREE + 2
    assert model_bench.tuning_points(0.5472, full=True) == grid
    assert model_bench.FULL_TUNING == ("middle",)


@pytest.mark.parametrize("vmid", [0.3, 0.425, 0.8, float("nan")])
def test_vmid_off_the_tuning_grid_fails(vmid):
    with pytest.raises(blocks.BlockError):
        model_bench.tuning_points(vmid)


def test_tuning_reuses_the_search_point():
    table = {(7, 0.576): vco_bench.Oscillation(linear_bank(7, 0.576), 0.5)}
    sweep = Sweep()
    model_bench.tune(table, sweep, [7], linear_bank(7, 0.6), (0.4, 0.75), model_bench.tuning_points(0.576))
    assert sweep.calls == [(7, vctrl) for vctrl in (0.35, 0.425, 0.725, 0.8)]


def test_tuning_gives_the_gain_and_window():
    table = {}
    tuning = model_bench.tune(table, Sweep(), [7, 8], linear_bank(7, 0.6), (0.4, 0.75), model_bench.tuning_points(0.576))
    assert tuning.band == 7
    assert tuning.vlock == pytest.approx(0.6, abs=1e-6)
    assert tuning.kvco == pytest.approx(130e6, rel=1e-6)
    assert tuning.f_high - tuning.f_low == pytest.approx(130e6 * 0.35, rel=1e-6)


def test_tuning_moves_to_the_other_band():
    table = {}
    sweep = Sweep()
    target = linear_bank(8, 0.36)
    tuning = model_bench.tune(table, sweep, [9, 8], target, (0.4, 0.75), model_bench.tuning_points(0.576))
    assert tuning.band == 8


class FakeLanes:
    """Runs each job at once and keeps the (stage, band, vctrl) of every run."""

    def __init__(self):
        self.runs = []

    def submit(self, stage, function, *arguments):
        assert function is vco_bench.run_point
        header, netlist, band, vctrl, folder, stand_ins, starts = arguments
        self.runs.append((stage, band, vctrl))
        future = concurrent.futures.Future()
        future.set_result(vco_bench.Oscillation(linear_bank(band, vctrl), 0.5))
        return future


def test_cached_sweep_runs_each_point_once():
    lanes = FakeLanes()
    corner = blocks.Corner("tt", 1.2, Path("h"), Path("n"), Path("."))
    sweep = model_bench.sweeper(lanes, corner, Path("."), starts=())
    sweep([(0, 0.5), (15, 0.5)])
    result = sweep([(0, 0.5), (7, 0.5)])
    print(f"runs: {lanes.runs}")
    assert lanes.runs == [("fit", 0, 0.5), ("fit", 15, 0.5), ("fit", 7, 0.5)]
    assert set(result) == {(0, 0.5), (7, 0.5)}
    assert result[7, 0.5].frequency == pytest.approx(linear_bank(7, 0.5))


def test_failed_point_cancels_the_rest():
    done, failed, waiting = (concurrent.futures.Future() for _ in range(3))
    done.set_result(vco_bench.Oscillation(3.2e9, 0.5))
    failed.set_exception(vco_bench.BenchError("band 3 at vctrl 0.8 V: drift 140 ppm"))
    with pytest.raises(vco_bench.BenchError, match="drift"):
        model_bench.gather({(1, 0.35): done, (3, 0.8): failed, (5, 0.35): waiting})
    assert waiting.cancelled()


# Choices

def test_farthest_from_goal_in_either_order():
    assert model_bench.farthest({"a": 0.9, "b": 1.2}, 1.0) == ("b", 1.2)
    assert model_bench.farthest({"a": 1.2, "b": 0.9}, 1.0) == ("a", 1.2)
    assert model_bench.farthest({"a": 0.7, "b": 1.2}, 1.0) == ("a", 0.7)


def test_opposite_conditions():
    assert model_bench.opposite_conditions(1.14) == ((1.26, -40.0),)
    assert model_bench.opposite_conditions(1.26) == ((1.14, 125.0),)
    assert model_bench.opposite_conditions(1.2) == ((1.14, 125.0), (1.26, -40.0))


def test_spur_channels_lie_in_range():
    channels = model_bench.channel_spurs()
    assert len(channels) == 3 + 4 * len(model_bench.SPUR_OFFSETS)
    ratios = sorted(channel.n for channel in channels.values())
    assert ratios[0] >= 24.96 and ratios[-1] <= 26.24
    assert any(abs(channel.n - 25.0008) < 1e-6 for channel in channels.values())
    assert any(abs(channel.n - 25.9992) < 1e-6 for channel in channels.values())


def test_pump_figures_sign():
    table = {(6000, 7): (61e-6, 59e-6), (6000, 8): (59e-6, 61e-6)}
    assert blocks.pump_figures(table, 0.6, 7) == pytest.approx((60e-6, 2 / 60))
    assert blocks.pump_figures(table, 0.6, 8) == pytest.approx((60e-6, -2 / 60))


# Header at another condition

def header_text(extra=""):
    return ".lib x.lib mos_ss\n.temp 125\n.param vdd=1.14\n" + extra


def test_header_at_another_condition(tmp_path):
    (tmp_path / "header.spice").write_text(header_text())
    corner = blocks.Corner("slow", 1.14, tmp_path / "header.spice", tmp_path / "n", tmp_path)
    text = model_bench.condition_header(corner, 1.26, -40).read_text()
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text and "mos_ss" in text


@pytest.mark.parametrize("text", [".lib x.lib mos_ss\n.param vdd=1.14\n", header_text(".temp 27\n")])
def test_garbled_header_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    corner = blocks.Corner("slow", 1.14, tmp_path / "header.spice", tmp_path / "n", tmp_path)
    with pytest.raises(blocks.BlockError):
        model_bench.condition_header(corner, 1.26, -40)


# Detector pulses

def pulses(t, rise, width):
    return np.where((t >= rise) & (t < rise + width), 1.2, 0.0)


def test_pulse_width_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    up = pulses(t, 2e-9, 200e-12) + pulses(t, 10e-9, 220e-12)
    dn = pulses(t, 2e-9, 200e-12) + pulses(t, 10e-9, 180e-12)
    assert model_bench.pulse_width(t, up, dn, 0.6, 8e-9) == pytest.approx(200e-12, abs=2e-12)


def test_missing_pulse_fails():
    t = np.arange(0, 20e-9, 1e-12)
    up = pulses(t, 2e-9, 200e-12)
    with pytest.raises(blocks.BlockError):
        model_bench.pulse_width(t, up, up, 0.6, 8e-9)


def test_stuck_pulse_fails():
    t = np.arange(0, 20e-9, 1e-12)
    up = pulses(t, 10e-9, 20e-9)
    dn = pulses(t, 10e-9, 200e-12)
    with pytest.raises(blocks.BlockError):
        model_bench.pulse_width(t, up, dn, 0.6, 8e-9)


# Noise sources into the model

class Source:
    def __init__(self, name, point, psd, carrier=0.0):
        self.name, self.point, self.carrier = name, point, carrier
        self.frequency = np.array([1e3, 1e8])
        self.psd = np.array([psd, psd])


def every_point(**change):
    levels = {"reference": 1e-12, "divider": 2e-12, "pump current": 1e-23, "oscillator": 1e-10, "output": 4e-12}
    levels.update(change)
    carriers = {"reference": 125e6, "divider": 125e6, "pump current": 0.0, "oscillator": 3.2e9, "output": 1.6e9}
    return [Source(point, point, level, carriers[point]) for point, level in levels.items()]


def test_sources_convert_to_time_and_carrier():
    grid = np.array([1e4, 1e6])
    sources = model_bench.loop_sources(every_point(), grid, 3.12e9, 0.0)
    assert sources.detector_time == pytest.approx(1e-12 / (2 * np.pi * 125e6) ** 2)
    assert sources.divider_time == pytest.approx(2e-12 / (2 * np.pi * 125e6) ** 2)
    assert sources.output_time == pytest.approx(4e-12 / (2 * np.pi * 1.6e9) ** 2)
    assert sources.oscillator == pytest.approx(1e-10 * (3.12 / 3.2) ** 2)
    assert sources.pump_current == pytest.approx(1e-23)


def test_sources_at_one_point_add():
    grid = np.array([1e4, 1e6])
    sources = model_bench.loop_sources(every_point() + [Source("extra", "divider", 2e-12, 125e6)], grid, 3.2e9, 0.0)
    assert sources.divider_time == pytest.approx(4e-12 / (2 * np.pi * 125e6) ** 2)


def test_missing_or_unknown_point_fails():
    grid = np.array([1e4, 1e6])
    with pytest.raises(blocks.BlockError, match="output"):
        model_bench.loop_sources(every_point()[:-1], grid, 3.2e9, 0.0)
    with pytest.raises(blocks.BlockError, match="unknown"):
        model_bench.loop_sources(every_point() + [Source("x", "supply", 1e-12, 1e6)], grid, 3.2e9, 0.0)


# Bank for the sampled model

def tuned(band, target):
    return model_bench.tune({}, Sweep(), [band], target, (0.4, 0.75), model_bench.tuning_points(0.576))


def test_absolute_curve_gives_the_tuned_frequencies():
    target = linear_bank(7, 0.6)
    curve = model_bench.absolute_curve(tuned(7, target), target)
    for vctrl in (0.35, 0.575, 0.8):
        assert np.polyval(curve, vctrl) == pytest.approx(linear_bank(7, vctrl), rel=1e-9)


def test_bank_scales_untuned_bands_to_their_vmid_frequency():
    targets = {"low": linear_bank(4, 0.6), "high": linear_bank(11, 0.5)}
    tunings = {"low": tuned(4, targets["low"]), "high": tuned(11, targets["high"])}
    at_vmid = {band: linear_bank(band, 0.576) for band in (0, 4, 7, 11, 15)}
    bank = model_bench.bank_curves(tunings, targets, at_vmid, 0.576)
    assert len(bank) == 16
    assert np.polyval(bank[11], 0.7) == pytest.approx(linear_bank(11, 0.7), rel=1e-9)
    assert np.polyval(bank[7], 0.576) == pytest.approx(linear_bank(7, 0.576), rel=1e-9)
    assert np.polyval(bank[9], 0.576) == pytest.approx(linear_bank(9, 0.576), rel=1e-9)
    assert np.polyval(bank[2], 0.576) < np.polyval(bank[3], 0.576)


def test_bank_without_vmid_points_fails():
    target = linear_bank(7, 0.6)
    with pytest.raises(blocks.BlockError):
        model_bench.bank_curves({"middle": tuned(7, target)}, {"middle": target}, {7: 3.2e9}, 0.576)


def test_curve_through_two_ends():
    curve = np.array([1e8, 0.0, 125e6, 3.0e9])
    ends, frequencies = (0.35, 0.8), (3.05e9, 3.12e9)
    assert model_bench.through_ends(curve, ends, frequencies, 0.35) == pytest.approx(3.05e9)
    assert model_bench.through_ends(curve, ends, frequencies, 0.8) == pytest.approx(3.12e9)
    middle = model_bench.through_ends(curve, ends, frequencies, 0.575)
    low, high, centre = (np.polyval(curve, v) for v in (0.35, 0.8, 0.575))
    assert (middle - 3.05e9) / 0.07e9 == pytest.approx((centre - low) / (high - low))


def test_falling_curve_fails():
    with pytest.raises(blocks.BlockError):
        model_bench.through_ends(np.array([-125e6, 3.2e9]), (0.35, 0.8), (3.05e9, 3.12e9), 0.5)


def test_bank_extends_beyond_the_measured_bands():
    targets = {"middle": linear_bank(7, 0.6)}
    tunings = {"middle": tuned(7, targets["middle"])}
    at_vmid = {band: linear_bank(band, 0.576) for band in (4, 6, 7, 8)}
    bank = model_bench.bank_curves(tunings, targets, at_vmid, 0.576)
    for band in (0, 2, 12, 15):
        assert np.polyval(bank[band], 0.576) == pytest.approx(linear_bank(band, 0.576), rel=1e-9)


# Lanes

def busy(seconds):
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)
    return seconds


def note(path, text):
    with open(path, "a") as log:
        log.write(f"{text}\n")
    return text


def divider_fails():
    raise blocks.BlockError("divider delay out of range")


def fails_on(seconds):
    if seconds is None:
        divider_fails()
    return busy(seconds)


def worker_ends():
    os._exit(3)


def unreadable():
    return lambda: 1


def wait_running(job):
    for _ in range(200):
        if job.running():
            return
        time.sleep(0.01)
    raise AssertionError("the job did not start within 2 s")


def test_ledger_adds_each_stage():
    ledger = model_bench.Ledger()
    ledger.add({"short": 0.1, "long": 0.4})
    ledger.add({"short": 0.2})
    assert ledger.seconds == pytest.approx({"short": 0.3, "long": 0.4})
    assert set(ledger.figures()) == {"short_cpu_s", "long_cpu_s"}


def test_lanes_count_each_stage_children():
    ledger = model_bench.Ledger()
    lanes = model_bench.Lanes(ledger)
    try:
        jobs = [lanes.submit("fit", busy, 0.4), lanes.submit("delay", busy, 0.1), lanes.submit("fit", busy, 0.2)]
        assert [job.result() for job in jobs] == [0.4, 0.1, 0.2]
    finally:
        lanes.close()
    print(f"stages: {ledger.seconds}")
    # Each child also spends its interpreter's start-up
    assert 0.6 <= ledger.seconds["fit"] < 0.9
    assert 0.1 <= ledger.seconds["delay"] < 0.25
    assert 0.4 <= jobs[0].cpu_seconds < 0.55


@pytest.mark.parametrize("stages", [("pump", "fit"), ("fit", "pump")])
def test_lanes_start_the_most_urgent_job_first(tmp_path, stages):
    log = tmp_path / "order.txt"
    lanes = model_bench.Lanes(model_bench.Ledger(), count=1)
    try:
        blocker = lanes.submit("fit", busy, 0.3)
        first, second = (lanes.submit(stage, note, log, stage) for stage in stages)
        first.result(), second.result(), blocker.result()
    finally:
        lanes.close()
    order = log.read_text().split()
    print(f"submitted {stages}, ran {order}")
    assert order == ["fit", "pump"]


def test_lanes_raise_a_job_failure():
    lanes = model_bench.Lanes(model_bench.Ledger())
    try:
        with pytest.raises(blocks.BlockError, match="divider delay"):
            lanes.submit("delay", divider_fails).result()
        assert lanes.submit("reset", busy, 0.01).result() == 0.01
    finally:
        lanes.close()


def test_lanes_fail_on_a_lost_worker():
    lanes = model_bench.Lanes(model_bench.Ledger(), count=1)
    try:
        with pytest.raises(blocks.BlockError, match="without a result"):
            lanes.submit("fit", worker_ends).result()
        with pytest.raises(blocks.BlockError, match="stopped"):
            lanes.submit("fit", busy, 0.01).result()
    finally:
        lanes.close()


def test_lanes_fail_on_an_unreadable_result():
    lanes = model_bench.Lanes(model_bench.Ledger(), count=1)
    try:
        with pytest.raises(blocks.BlockError, match="could not be returned"):
            lanes.submit("filter", unreadable).result()
    finally:
        lanes.close()


@pytest.mark.parametrize("first, second, own", [("fit", "pump", ()), ("standby", "standby", ("standby",))])
def test_stopped_lanes_fail_waiting_jobs(first, second, own):
    # A job waiting for a lane or for a worker of its own stage fails alike
    lanes = model_bench.Lanes(model_bench.Ledger(), count=1, own=own)
    try:
        running = lanes.submit(first, busy, 0.3)
        waiting = lanes.submit(second, busy, 0.01)
        wait_running(running)
        lanes.stop()
        with pytest.raises(blocks.BlockError, match="stopped before"):
            waiting.result()
        assert running.result() == 0.3
    finally:
        lanes.close()


def read_spans(log):
    return {name: (float(start), float(end)) for name, start, end in
            (line.split() for line in log.read_text().splitlines())}


def spans(path, name, seconds):
    start = time.monotonic()
    busy(seconds)
    note(path, f"{name} {start} {time.monotonic()}")
    return name


def test_wide_job_holds_every_lane(tmp_path):
    log = tmp_path / "spans.txt"
    lanes = model_bench.Lanes(model_bench.Ledger(), count=2)
    try:
        jobs = [lanes.submit("delay", spans, log, "narrow", 0.3)]
        wait_running(jobs[0])
        jobs += [lanes.submit("fit", spans, log, "wide", 0.2, width=2),
                 lanes.submit("reset", spans, log, "after", 0.1)]
        assert [job.result() for job in jobs] == ["narrow", "wide", "after"]
    finally:
        lanes.close()
    times = read_spans(log)
    print(f"spans: {times}")
    assert times["wide"][0] >= times["narrow"][1]
    assert times["after"][0] >= times["wide"][1]


def beside_and_after(lanes, log, first, beside, after):
    """Spans of a 0.4 s job of stage first, then of one of stage after that must wait for it and one of beside that must not."""
    try:
        running = lanes.submit(first, spans, log, "running", 0.4)
        wait_running(running)
        later = lanes.submit(after, spans, log, "after", 0.1)
        next_to = lanes.submit(beside, spans, log, "beside", 0.1)
        assert [next_to.result(), running.result(), later.result()] == ["beside", "running", "after"]
    finally:
        lanes.close()
    times = read_spans(log)
    print(f"spans: {times}")
    assert times["beside"][0] < times["running"][1]
    assert times["after"][0] >= times["running"][1]


@pytest.mark.parametrize("urgent", ["fit", "noise"])
def test_reserved_lane_waits_for_an_urgent_job(tmp_path, urgent):
    # With one of two lanes reserved, a second filler waits for the first, and an urgent job starts beside it
    lanes = model_bench.Lanes(model_bench.Ledger(), count=2, reserve=1)
    beside_and_after(lanes, tmp_path / "spans.txt", "wake", urgent, "restart")


def test_reserve_leaves_a_lane_for_the_rest():
    for reserve in (-1, 2):
        with pytest.raises(ValueError, match="reserved"):
            model_bench.Lanes(model_bench.Ledger(), count=2, reserve=reserve)


def test_lane_pool_maps_in_order(tmp_path):
    lanes = model_bench.Lanes(model_bench.Ledger(), count=2)
    try:
        assert model_bench.LanePool(lanes, "restart").map(busy, [0.2, 0.05]) == [0.2, 0.05]
        with pytest.raises(blocks.BlockError, match="divider delay"):
            model_bench.LanePool(lanes, "restart").map(fails_on, [0.01, None])
    finally:
        lanes.close()


def test_own_worker_runs_beside_full_lanes(tmp_path):
    # The own worker starts while the lane is busy, and the lane's next job waits for it
    ledger = model_bench.Ledger()
    lanes = model_bench.Lanes(ledger, count=1, own=("standby",))
    beside_and_after(lanes, tmp_path / "spans.txt", "fit", "standby", "pump")
    print(f"stages: {ledger.seconds}")
    assert 0.1 <= ledger.seconds["standby"] < 0.25
    assert 0.4 <= ledger.seconds["fit"] < 0.55


def test_own_worker_takes_one_run_at_a_time(tmp_path):
    log = tmp_path / "spans.txt"
    lanes = model_bench.Lanes(model_bench.Ledger(), count=2, own=("standby",))
    try:
        jobs = [lanes.submit("standby", spans, log, name, 0.2) for name in ("first", "second")]
        assert [job.result() for job in jobs] == ["first", "second"]
        with pytest.raises(ValueError, match="width 2 does not fit 1"):
            lanes.submit("standby", busy, 0.01, width=2)
    finally:
        lanes.close()
    times = read_spans(log)
    print(f"spans: {times}")
    assert times["second"][0] >= times["first"][1]


def test_too_wide_a_job_fails():
    lanes = model_bench.Lanes(model_bench.Ledger(), count=2)
    try:
        with pytest.raises(ValueError, match="width 3"):
            lanes.submit("fit", busy, 0.01, width=3)
    finally:
        lanes.close()


def test_python_stages_get_no_cpu_figure():
    ledger = model_bench.Ledger()
    lanes = model_bench.Lanes(ledger)
    try:
        assert lanes.submit("sampled", busy, 0.1).result() == 0.1
        assert lanes.submit("pump", busy, 0.1).result() == 0.1
    finally:
        lanes.close()
    print(f"stages: {ledger.seconds}")
    assert set(ledger.seconds) == {"pump"}


def test_lane_count_from_the_environment():
    assert model_bench.lane_count({}) == model_bench.LANES
    assert model_bench.lane_count({"MAKFRAC_LANES": "1"}) == 1
    with pytest.raises(blocks.BlockError, match="whole number"):
        model_bench.lane_count({"MAKFRAC_LANES": "two"})
    with pytest.raises(blocks.BlockError, match="1 or more"):
        model_bench.lane_count({"MAKFRAC_LANES": "0"})


def test_conductance_effect_on_a_single_node():
    # With R3 and C2 negligible the filter is 20 pF on one node, and G = wC halves its power
    chosen = model_bench.loop.Loop(icp=40e-6, kvco=140e6, n=25.6, c1=10e-12, r2=1e3, c2=1e-30, r3=1e-6,
                                   c3=10e-12)
    omega_c = 2 * np.pi * 1e6 * 20e-12
    effect = model_bench.conductance_effect(chosen, omega_c, 1e6)
    print(f"effect of G = wC: {effect:.6f}")
    assert effect == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert model_bench.conductance_effect(chosen, 0.0, 1e6) == 0.0
    assert model_bench.conductance_effect(chosen, 1e-3 * omega_c, 1e6) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("conductance, f", [(-1e-9, 1e6), (float("nan"), 1e6), (1e-9, 0.0), (1e-9, float("inf"))])
def test_conductance_effect_rejects_garbled_input(conductance, f):
    chosen = model_bench.loop.Loop(icp=40e-6, kvco=140e6, n=25.6, c1=100e-12, r2=10e3, c2=10e-12, r3=5e3,
                                   c3=5e-12, r_input=4.4e3, c_input=4.8e-12)
    with pytest.raises(ValueError):
        model_bench.conductance_effect(chosen, conductance, f)


# Amplitude loop in the noise runs

class RecordingLanes:
    """Runs each job at once and keeps its function's name and arguments."""

    def __init__(self):
        self.jobs = []

    def submit(self, stage, function, *arguments, width=1):
        self.jobs.append((function.__name__, arguments))
        future = concurrent.futures.Future()
        future.set_result(function(*arguments))
        future.cpu_seconds = 1.0
        return future


class StandInNoise:
    KICK_CHARGE = 40e-15

    def __init__(self):
        self.read = None

    def say(self, text):
        print(text)

    def isf_probes(self, corner):
        return {"sp": "outp"}, ["outp", "outn", "xvco.sp"]

    def kick_times(self):
        return np.array([6e-9, 8e-9])

    def isf_run(self, corner, band, vctrl, times, name, probes, regulation):
        return {"name": name, "regulation": regulation}

    def detector_noise(self, corner, vlock, code):
        return "detector"

    def pump_noise(self, corner, vlock, code):
        return "pump"

    def divider_noise(self, corner):
        return "divider"

    def output_noise(self, corner, band, vlock, regulation):
        return ("output", regulation)

    def read_kicks(self, kicked, reference, times, coupled, probes, cpu):
        self.read = (kicked, reference)
        return "kicks"

    def oscillator_noise(self, corner, band, vlock, kvco, kicks, regulation):
        return ("oscillator", regulation)


def noise_inputs(states):
    tuned = {"middle": concurrent.futures.Future()}
    tuned["middle"].set_result(model_bench.Tuning(band=8, vlock=0.5795, kvco=143e6, f_low=3.15e9, f_high=3.23e9,
                                                  coefficients=[0.0, 143e6, 0.0]))
    starts = concurrent.futures.Future()
    starts.set_result(states)
    return tuned, starts


def test_noise_runs_hold_every_oscillator_run_at_the_anchors_level(monkeypatch):
    monkeypatch.setattr(vco_bench, "regulation_level", lambda states, band, vctrl: {
        ("states", 8, 0.5795): 0.3675}[states, band, vctrl])
    lanes, noise = RecordingLanes(), StandInNoise()
    tuned, starts = noise_inputs("states")
    oscillator, in_band = model_bench.noise_runs(lanes, noise, blocks.Corner("tt", 1.2, Path("h"), Path("n"), Path(".")),
                                                 tuned, starts)
    print(lanes.jobs)
    kicked, reference = noise.read
    assert kicked == {"name": "isf_kicked", "regulation": 0.3675}
    assert reference == {"name": "isf_reference", "regulation": 0.3675}
    assert oscillator == ("oscillator", 0.3675)
    assert in_band[-1] == ("output", 0.3675)


def test_noise_runs_fail_without_the_anchors(monkeypatch):
    lanes, noise = RecordingLanes(), StandInNoise()
    tuned, _ = noise_inputs(None)
    starts = concurrent.futures.Future()
    starts.set_exception(vco_bench.BenchError("anchor run, band 0 at vctrl 0.35 V: no oscillation"))
    with pytest.raises(vco_bench.BenchError, match="anchor run"):
        model_bench.noise_runs(lanes, noise, blocks.Corner("tt", 1.2, Path("h"), Path("n"), Path(".")), tuned, starts)
    assert not any(name == "isf_run" for name, _ in lanes.jobs)
