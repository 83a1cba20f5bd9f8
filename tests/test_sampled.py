"""Sampled loop model tests."""

import math
from dataclasses import replace

import numpy as np
import pytest

from scipy.integrate import solve_ivp

from makfrac import blocks, loop, mash, sampled
from makfrac.sampled import (BANDS, CHANNEL, NOMINAL_BANDS, SETTLE_WINDOW, TRIM_TARGET, Channel, Event,
                             Params, Plant, PlantError, cold_start, count_window, edge_time, lock_time,
                             nearer_band, nearest_preset, phase_step, relock_cases, relock_runs, relock_us,
                             restart_divider, run_wake, settle_time, shifted_fit, trim_from_counts, wake)

FILTER = dict(c1=2.7e-12, r2=14.3e3, c2=110e-12, r3=8e3, c3=3.1e-12)


@pytest.fixture(scope="module")
def linear():
    return loop.Loop(icp=60e-6, kvco=125e6, n=25.0, **FILTER)


@pytest.fixture(scope="module")
def params(linear):
    return Params.from_loop(linear, trim=7, leak=0.0)


# Loop in lock

def test_locked_loop_stays_put(params):
    errors = phase_step(params, 0.0, 150, trim=7)
    print(f"\nlocked loop: largest error {np.max(np.abs(errors)) * 1e15:.3g} fs over 150 periods")
    assert np.max(np.abs(errors)) < 1e-15


def test_small_step_follows_linear_model(params, linear):
    step = 20e-12
    errors = phase_step(params, step, 400, trim=7)
    expected = loop.phase_error_step(linear, step, np.arange(400) * params.t_ref)
    gap = np.max(np.abs(errors - expected)) / step
    print(f"\nstep of {step * 1e12:g} ps: largest gap to the linear model {gap * 100:.2f} % of the step")
    assert errors[0] == pytest.approx(step, abs=1e-15)
    assert gap < 0.03

    # The sign of the step carries through
    assert np.min(errors) < -0.1 * step
    negative = phase_step(params, -step, 60, trim=7)
    assert negative == pytest.approx(-errors[:60], abs=1e-3 * step)


@pytest.mark.parametrize("mismatch", [0.03, -0.03])
def test_pump_mismatch_gives_static_offset(params, mismatch):
    # Equal charge: up at 1 + m/2 for its width against dn at 1 - m/2 for its own.
    pulse = params.reset_pulse
    if mismatch > 0:
        expected = -pulse * mismatch / (1 - mismatch / 2)
    else:
        expected = -pulse * mismatch / (1 + mismatch / 2)
    errors = phase_step(replace(params, mismatch=mismatch), 0.0, 800, trim=7)
    print(f"\nmismatch {mismatch:+.2f}: offset {errors[-1] * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps")
    assert errors[-1] == pytest.approx(expected, rel=0.02)


# Counts and preset

@pytest.mark.parametrize("m", [256, 1536])
def test_count_at_known_frequency(params, m):
    # Place each count half-way between integers, clear of the divider delay
    # and of the wait for the first oscillator edge.
    for guess in (3.10e9, 3.125e9, 3.15e9):
        expected = round(m * params.t_ref * guess / 16)
        frequency = (expected + 0.5) * 16 / (m * params.t_ref)
        v = params.lock_voltage(8, frequency)
        assert v is not None
        plant = Plant(replace(params, leak=0.0), v_start=v, running=True, tail_charged=True, osc_en=1)
        count, _ = count_window(plant, m)
        print(f"\nM = {m}, {frequency / 1e9:.6f} GHz: count {count}, expected {expected}")
        assert count == expected


def test_preset_settles_to_its_level(params):
    plant = Plant(replace(params, leak=0.0), v_start=params.vlo, pre_en=1, sel_hi=1)
    plant.advance_to(1e-6)
    print(f"\npreset vlo to vhi: vctrl {plant.vctrl:.6f} V, C2 {plant.voltage('vc2'):.6f} V after 1 us")
    for node in plant.nodes:
        assert plant.voltage(node) == pytest.approx(params.vhi, abs=1e-3)
    plant.advance_to(1e-6)
    plant.set(sel_hi=0, sel_lo=1)
    plant.advance_to(2e-6)
    assert plant.vctrl == pytest.approx(params.vlo, abs=1e-3)


def test_c2_switch_holds_its_voltage(params):
    plant = Plant(replace(params, leak=0.0), v_start=params.vlo, c2_on=0, pre_en=1, sel_hi=1)
    plant.advance_to(1e-6)
    assert plant.voltage("vc2") == params.vlo
    assert plant.vctrl == pytest.approx(params.vhi, abs=1e-4)

    # Share the charge once the switch closes
    plant.set(pre_en=0, sel_hi=0, c2_on=1)
    plant.advance_to(30e-6)
    others = params.c1 + params.c3 + params.c_input
    expected = (params.c2 * params.vlo + others * params.vhi) / (params.c2 + others)
    print(f"\nC2 reconnected: vctrl {plant.vctrl:.6f} V, expected {expected:.6f} V")
    assert plant.vctrl == pytest.approx(expected, abs=1e-5)


def test_leakage_droops_vctrl(params):
    plant = Plant(replace(params, leak=-1e-9))
    plant.advance_to(5e-6)
    before = plant.vctrl
    plant.advance_to(10e-6)
    total = params.c1 + params.c2 + params.c3 + params.c_input
    assert before - plant.vctrl == pytest.approx(1e-9 * 5e-6 / total, rel=0.01)


# Plant contract

def test_events_come_in_time_order(params):
    plant = Plant.in_lock(params, band=8, trim=7, moduli=None, n=25.0, error=0.3e-9)
    plant.set(p=9)
    first = plant.next_event_time()
    events = plant.advance_to(100e-9)
    assert events[0].time == first
    times = [event.time for event in events]
    assert times == sorted(times)
    assert {event.name for event in events} <= {"ref", "div", "up", "dn", "below", "above"}
    rises = [event.time for event in events if event.name == "div" and event.value]
    assert np.diff(rises) == pytest.approx(params.t_ref, abs=0.05e-9)


def flag_changes(plant, count):
    """The first count window flag changes, each with vctrl at its time."""
    changes = []
    while len(changes) < count:
        for event in plant.advance_to(plant.next_event_time()):
            if event.name in ("below", "above"):
                changes.append((event.name, event.value, plant.vctrl))
    return changes


def test_modulus_set_on_each_edge_matches_the_ratios_given():
    # Set p from the modulator at each divider edge, as the logic does
    params = Params()
    channel = Channel(25, round(0.6 * mash.MODULUS))
    ratios = mash.ratios(channel.k, channel.f, 400)
    by_p = Plant.in_lock(params, band=6, trim=7, moduli=None, n=channel.n, error=0.3e-9)
    by_p.set(p=ratios[0] - 16)
    rises = []
    while by_p.t < 2e-6:
        for event in by_p.advance_to(by_p.next_event_time()):
            if event.name == "div" and event.value:
                rises.append(event.time)
                by_p.set(p=ratios[len(rises)] - 16)

    # The period after each edge takes the ratio set at that edge
    given = Plant.in_lock(params, band=6, trim=7, moduli=iter(ratios[1:]), n=channel.n, error=0.3e-9)
    events = given.advance_to(rises[-1])
    expected = [event.time for event in events if event.name == "div" and event.value]
    print(f"\n{len(rises)} divider edges set through p, largest difference "
          f"{np.max(np.abs(np.array(rises) - expected)) * 1e15:.3g} fs")
    assert len(rises) == pytest.approx(2e-6 / params.t_ref, abs=2)
    assert rises == pytest.approx(expected, abs=1e-15)


def test_window_flags_follow_vctrl(params):
    # Sweep vctrl with a large leakage in each direction
    hysteresis = params.vwin_hysteresis
    falling = Plant(replace(params, leak=-20e-6), v_start=params.vhi + 0.05)
    changes = flag_changes(falling, 2)
    print(f"\nfalling vctrl: {changes}")
    assert [change[:2] for change in changes] == [("above", 0), ("below", 1)]
    assert changes[0][2] == pytest.approx(params.vhi - hysteresis, abs=1e-9)
    assert changes[1][2] == pytest.approx(params.vlo, abs=1e-9)

    rising = Plant(replace(params, leak=20e-6), v_start=params.vlo - 0.05)
    changes = flag_changes(rising, 2)
    print(f"rising vctrl: {changes}")
    assert [change[:2] for change in changes] == [("below", 0), ("above", 1)]
    assert changes[0][2] == pytest.approx(params.vlo + hysteresis, abs=1e-9)
    assert changes[1][2] == pytest.approx(params.vhi, abs=1e-9)


@pytest.mark.parametrize("shift, flag", [(-3, "above"), (3, "below")])
def test_railed_loop_stops_at_the_pump_range(shift, flag):
    # A band too far from the lock point drives vcp into its rail
    params = Params()
    plant = Plant.in_lock(params, band=8, trim=7, moduli=None, n=26.0, error=0.0)
    plant.set(p=10, band=8 + shift)
    events = plant.advance_to(10e-6)
    vcp = np.array([row[2] for row in plant.record])
    print(f"\nband {8 + shift}: vcp {vcp.min():.4f} to {vcp.max():.4f} V")
    assert params.vcp_low - 1e-3 < vcp.min() and vcp.max() < params.vcp_high + 1e-3
    assert (flag, 1) in [(event.name, event.value) for event in events]
    assert getattr(plant, flag) == 1
    rail = params.vcp_high if flag == "above" else params.vcp_low
    assert plant.voltage("vcp") == pytest.approx(rail, abs=0.03)


def test_oscillator_waits_for_its_tail_filter(params):
    slow = Plant(params, osc_en=1, div_rst=0)
    fast = Plant(params, osc_en=1, osc_fast=1, div_rst=0)
    first = {}
    for name, plant in (("slow", slow), ("fast", fast)):
        events = plant.advance_to(12e-6)
        first[name] = next(event.time for event in events if event.name == "div")
    ready = params.tail_tau * math.log(1 / (1 - params.tail_ready)) + params.osc_start
    print(f"\nfirst divider edge: {first['fast'] * 1e6:.3f} us bypassed, {first['slow'] * 1e6:.3f} us not")
    assert ready < first["slow"] < ready + 20e-9
    assert first["fast"] < 1e-6


# Missing and garbled values

@pytest.mark.parametrize("change", [
    dict(c1=None), dict(c1=-2.7e-12), dict(r2="14.3k"), dict(c2=math.nan), dict(iunit=True),
    dict(mismatch=3.0), dict(vlo=0.8), dict(bands=NOMINAL_BANDS[:15]),
    dict(bands=((-125e6, 3.2e9),) * 16), dict(tuning_node="gate"), dict(r_input=0.0),
    dict(fall_cycles=16), dict(tail_ready=1.0),
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        Params(**change)


def test_loop_with_an_input_network_maps_to_params():
    from types import SimpleNamespace
    values = dict(icp=57e-6, kvco=132e6, n=25.6, r_input=4.9e3, c_input=5.3e-12, **FILTER)
    params = Params.from_loop(SimpleNamespace(**values), trim=6)
    assert (params.r_input, params.c_input, params.c3) == (4.9e3, 5.3e-12, 3.1e-12)
    assert params.tuning_node == "vctrl"
    assert params.icp(6) == pytest.approx(57e-6)
    v = params.lock_voltage(8, 25.6 / 8e-9)
    assert v == pytest.approx(params.vmid)
    assert params.frequency(8, v)[1] == pytest.approx(132e6)


def test_mapping_must_name_every_field():
    values = {name: getattr(Params(), name) for name in Params.__dataclass_fields__}
    assert Params.from_mapping(values) == Params()
    with pytest.raises(ValueError, match="missing"):
        Params.from_mapping({name: value for name, value in values.items() if name != "r3"})
    with pytest.raises(ValueError, match="unknown"):
        Params.from_mapping(values | {"r4": 1e3})


@pytest.mark.parametrize("control", [dict(band=16), dict(trim=-1), dict(p=3.0), dict(osc_en=2),
                                     dict(vctrl=0.5), dict(sel_lo=1, sel_hi=1)])
def test_garbled_controls_fail(params, control):
    plant = Plant(params)
    with pytest.raises(ValueError):
        plant.set(**control)
    assert plant.controls["sel_lo"] + plant.controls["sel_hi"] < 2
    with pytest.raises(ValueError):
        Plant(params, **control)


def test_out_of_range_ratio_fails(params):
    with pytest.raises(ValueError):
        phase_step(params, 0.0, 10, ratios=[25, 32] * 10, trim=7)
    with pytest.raises(ValueError):
        phase_step(params, 0.0, 10, ratios=[25] * 5, trim=7)


def test_exhausted_or_garbled_moduli_fail(params):
    for moduli in ([25] * 5, [25, 25, 40] + [25] * 10, [25, 25.5] + [25] * 10):
        plant = Plant.in_lock(params, band=8, trim=7, moduli=iter(moduli), n=25.0)
        with pytest.raises(PlantError):
            plant.advance_to(200e-9)


def test_phase_step_needs_the_trim(params):
    with pytest.raises(TypeError):
        phase_step(params, 0.0, 10)


def test_band_that_cannot_lock_fails(params):
    with pytest.raises(PlantError):
        phase_step(params, 0.0, 10, band=0, trim=7)


# Tuning curve and divider

def test_lock_bench_fit_converts_to_a_band():
    cubic = (-2e8, 3e8, 60e6, 3.1e9)
    points = np.linspace(0.35, 0.8, 7)
    v_lock, coefficients = blocks.lock_point(points, np.polyval(cubic, points), target=3.2e9)
    assert shifted_fit(coefficients, v_lock, 3.2e9) == pytest.approx(cubic, rel=1e-9)

    # Fill the other bands with None, which must not be used
    params = Params(bands=(None,) * 8 + (shifted_fit(coefficients, v_lock, 3.2e9),) + (None,) * 7)
    assert params.lock_voltage(8, 3.2e9) == pytest.approx(v_lock, abs=1e-9)
    assert params.lock_voltage(7, 3.2e9) is None
    plant = Plant(params, running=True, tail_charged=True, osc_en=1, band=7)
    with pytest.raises(PlantError):
        plant.advance_to(20e-9)
    with pytest.raises(ValueError):
        Params(bands=(None,) * 16)


def test_phase_follows_a_curved_tuning_curve():
    # Cubic bank, preset swinging vctrl from vlo to vhi with the pump off
    bands = tuple((-2e8, 3e8, 60e6, 3.1e9 - 0.2e9 + k * 35e6) for k in range(BANDS))
    params = Params(bands=bands, leak=0.0)
    plant = Plant(params, v_start=params.vlo, running=True, tail_charged=True, osc_en=1,
                  pre_en=1, sel_hi=1, band=5)
    plant.advance_to(0.6e-6)

    # Integrate the same network and curve numerically
    c = np.array([params.c1, params.c2, params.c3, params.c_input])
    g2, g3, gv, gb, gt = (1 / params.r2, 1 / params.r3, 1 / params.r_input, 1 / params.r_buffer,
                          1 / params.r_tie)

    def slope(t, y):
        vcp, vc2, vctrl, vvar, _ = y
        i_cp = (params.vhi - vcp) * gb + (vc2 - vcp) * (g2 + gt) + (vctrl - vcp) * g3
        i_c2 = (vcp - vc2) * (g2 + gt)
        i_ctrl = (vcp - vctrl) * g3 + (vvar - vctrl) * gv
        i_var = (vctrl - vvar) * gv
        return [*(np.array([i_cp, i_c2, i_ctrl, i_var]) / c), np.polyval(bands[5], vvar)]

    solution = solve_ivp(slope, (0, 0.6e-6), [params.vlo] * 4 + [0.0], method="Radau",
                         rtol=1e-11, atol=[1e-12] * 4 + [1e-6])
    cycles = solution.y[4, -1]
    print(f"\ncurved band: {plant.phase:.6f} cycles, numerical {cycles:.6f}")
    assert plant.phase == pytest.approx(cycles, abs=1e-3)
    assert plant.voltage("vvar") == pytest.approx(solution.y[3, -1], abs=1e-9)


def test_modulus_is_taken_at_the_falling_divider_edge(params):
    plant = Plant.in_lock(params, band=8, trim=7, moduli=None, n=25.0, error=0.0)
    plant.set(p=9, pump_en=0)
    rises, falls = [], 0
    while len(rises) < 4:
        for event in plant.advance_to(plant.next_event_time()):
            if event.name == "div" and event.value:
                rises.append(event.time)
                # Set at the rise, so the fall of this period takes it
                if len(rises) == 2:
                    plant.set(p=12)
            elif event.name == "div":
                falls += 1
                # Set at the fall, so only the next period takes it
                if falls == 2:
                    plant.set(p=9)
    frequency = params.frequency(8, plant._tuning_voltage())[0]
    cycles = np.round(np.diff(rises) * frequency).astype(int)
    print(f"\nperiods after p changes at the falls: {list(cycles)}")
    assert list(cycles) == [25, 28, 25]


def test_restart_error_is_placed(params):
    for error in (0.4e-9, -0.2e-9):
        plant = Plant(params, running=True, tail_charged=True, osc_en=1, pre_en=1)
        restart_divider(plant, 10, error)
        events = plant.advance_to(edge_time(plant, 12))
        first = next(event.time for event in events if event.name == "div" and event.value)
        assert first - edge_time(plant, 11) == pytest.approx(error, abs=1e-14)


# Settling judgement

def ramp_record(f_target, errors_ppm, t_ref=8e-9):
    """Reference-edge record of an oscillator whose error in each period is given."""
    periods = np.asarray(errors_ppm, dtype=float)
    phases = np.concatenate(([0.0], np.cumsum(f_target * t_ref * (1 + periods * 1e-6))))
    times = t_ref * np.arange(phases.size)
    return np.column_stack((times, phases))


def test_settle_time_of_a_known_error():
    f = 3.2e9
    errors = np.r_[np.full(100, 100.0), np.zeros(400)]
    # A window is within 10 ppm once at most a tenth of its periods hold the error.
    first = math.ceil(100 - 0.1 * SETTLE_WINDOW)
    expected = (first + SETTLE_WINDOW) * 8e-9
    assert settle_time(ramp_record(f, errors), f) == pytest.approx(expected)
    assert settle_time(ramp_record(f, -errors), f) == pytest.approx(expected)


def test_settle_time_takes_the_last_excursion():
    f = 3.2e9
    early = np.r_[np.full(50, 300.0), np.zeros(450)]
    late = early.copy()
    late[300:310] = 80.0
    assert settle_time(ramp_record(f, late), f) > settle_time(ramp_record(f, early), f) + 250 * 8e-9
    assert settle_time(ramp_record(f, late[::-1][::-1]), f) == settle_time(ramp_record(f, late), f)


def test_unsettled_or_garbled_record_fails():
    f = 3.2e9
    with pytest.raises(PlantError):
        settle_time(ramp_record(f, np.r_[np.zeros(100), np.full(100, 20.0)]), f)
    with pytest.raises(ValueError):
        settle_time(ramp_record(f, np.zeros(SETTLE_WINDOW - 1)), f)
    record = ramp_record(f, np.zeros(200))
    record[50, 1] = np.nan
    with pytest.raises(ValueError):
        settle_time(record, f)
    with pytest.raises(ValueError):
        settle_time(ramp_record(f, np.zeros(200))[::-1], f)


# Relock and cold start

def test_undisturbed_wake_takes_the_start_and_one_window():
    params = replace(Params(), leak=0.0, start_error=0.0)
    seconds, _ = wake(params, Channel(25, 0), 0.0, 0.0, trim=7)
    # The oscillator runs from 50 ns, so the first whole window starts at the edge at 56 ns.
    print(f"\nundisturbed wake: {seconds * 1e6:.3f} us")
    assert seconds == pytest.approx(56e-9 + SETTLE_WINDOW * 8e-9, abs=1e-12)


@pytest.mark.parametrize("droop, error, worst", [(1e-3, 0.1e-9, True), (-20e-3, 0.5e-9, False)])
def test_relock_takes_the_worst_wake(droop, error, worst):
    # A small droop and restart error leave the stepped wake slowest, a large
    # droop the plain one.
    params = Params()
    cases = relock_cases(params, droop, error, trim=7, horizon=8e-6)
    print(f"\ndroop {droop * 1e3:+.0f} mV: " + ", ".join(
        f"{'stepped' if stepped else 'plain'} {sign * 1e9:+.1f} ns {seconds * 1e6:.3f} us"
        for (stepped, sign), seconds in cases.items()))
    assert set(cases) == {(False, error), (False, -error), (True, error), (True, -error)}
    slowest = max(cases, key=cases.get)
    assert slowest[0] is worst
    assert relock_us(params, droop, error, trim=7, horizon=8e-6) == pytest.approx(cases[slowest] * 1e6)


def test_plain_wake_grows_with_droop():
    params = Params()
    small, large = (wake(params, CHANNEL, droop, 0.1e-9, trim=7, horizon=8e-6)[0] for droop in (1e-3, 60e-3))
    print(f"\nplain wake: {small * 1e6:.3f} us at 1 mV, {large * 1e6:.3f} us at 60 mV")
    assert large > small + 1e-6


# Calibration decisions

def test_nearer_band_in_both_orders():
    assert nearer_band({6: 815, 7: 824}, 819.2) == 6
    assert nearer_band({6: 814, 7: 822}, 819.2) == 7
    assert nearer_band({7: 822, 6: 814}, 819.2) == 7
    assert nearer_band({6: 815, 7: 823}, 819.0) == 6
    with pytest.raises(ValueError):
        nearer_band({6: 815}, 819.2)


def test_nearest_preset_on_each_side(params):
    assert nearest_preset(params, 0.45) == ("vlo", dict(sel_lo=1, sel_hi=0))
    assert nearest_preset(params, 0.52) == ("vmid", dict(sel_lo=0, sel_hi=0))
    assert nearest_preset(params, 0.70) == ("vhi", dict(sel_lo=0, sel_hi=1))
    assert nearest_preset(params, 0.30)[0] == "vlo"
    assert nearest_preset(params, 0.95)[0] == "vhi"


def test_trim_code_from_counts():
    assert trim_from_counts(33) == (7, False)
    assert trim_from_counts(27) == (12, False)
    assert trim_from_counts(66) == (0, True)
    assert trim_from_counts(20) == (15, True)
    assert trim_from_counts(45, target=900) == (8, False)
    for bad in (0, -3):
        with pytest.raises(PlantError, match="calibration"):
            trim_from_counts(bad)
    with pytest.raises(ValueError):
        trim_from_counts(33.0)


def test_cold_start_calibrates_the_nominal_bank():
    params = Params()
    result = cold_start(params)
    f_target = CHANNEL.frequency(params)
    locks = {band: params.lock_voltage(band, f_target) for band in range(BANDS)}
    nearest = min((band for band in locks if locks[band] is not None),
                  key=lambda band: abs(params.frequency(band, params.vmid)[0] - f_target))
    delta = result.counts["trim_vhi"] - result.counts["trim_vlo"]
    print(f"\ncold start: {result.time * 1e6:.2f} us, band {result.band}, trim {result.trim}, "
          f"preset {result.preset}, counts {result.counts}")
    assert result.band == nearest
    assert delta == pytest.approx(125e6 * 0.35 * 1536 * 8e-9 / 16, abs=1)
    assert result.trim == round(TRIM_TARGET / delta) - 12
    assert result.preset == "vhi"
    assert 40e-6 < result.time < 60e-6


def test_cold_start_trims_a_steep_bank_down():
    steep = Params(bands=tuple((250e6, f0 - 250e6 * 0.575) for f0 in
                               2.975e9 + 70.4e6 * np.arange(BANDS)))
    result = cold_start(steep)
    assert result.trim == 0


def test_unreachable_channel_fails_calibration():
    with pytest.raises(PlantError, match="calibration"):
        cold_start(Params(), Channel(29, 0))


# Wake offset terms

def free_run(params, offsets, times, **controls):
    """Phase of a free-running oscillator at each time, and its divider rises."""
    plant = Plant(params, v_start=params.vmid, tail_charged=True, osc_en=1, offsets=offsets, **controls)
    phases, rises = [], []
    for time in times:
        events = plant.advance_to(time)
        phases.append(plant.phase)
        rises += [event.time for event in events if event.name == "div" and event.value]
    return np.array(phases), np.array(rises), plant


@pytest.fixture(scope="module")
def still():
    # No leakage and no pump, so the tuning voltage and frequency hold still
    params = replace(Params(), leak=0.0, start_error=0.0)
    return params, params.frequency(8, params.vmid)[0]


def test_constant_offset_moves_the_phase_by_a_f0_t(still):
    params, f0 = still
    times = np.array([0.1e-6, 0.4e-6, 1.0e-6])
    bare, _, _ = free_run(params, (), times)
    for fraction in (2e-3, -2e-3):
        phases, rises, plant = free_run(params, ((fraction, math.inf),), times, div_rst=0)
        expected = fraction * f0 * (times - params.osc_start)
        print(f"\nconstant {fraction * 1e6:+.0f} ppm: phase moved {phases - bare} cycles, expected {expected}")
        assert phases - bare == pytest.approx(expected, abs=1e-9)
        # The divider counts 16 cycles at the offset frequency
        assert np.diff(rises) == pytest.approx(16 / (f0 * (1 + fraction)), abs=1e-17)
        assert plant.offset_terms == ((pytest.approx(fraction * f0, rel=1e-12), math.inf),)


def test_decaying_offset_integrates_to_a_f0_tau(still):
    params, f0 = still
    fraction, tau = -3e-3, 0.2e-6
    times = np.array([0.1e-6, 0.25e-6, 0.6e-6, 1.5e-6])
    bare, _, _ = free_run(params, (), times)
    phases, rises, plant = free_run(params, ((fraction, tau),), times, div_rst=0)
    run = times - params.osc_start
    expected = fraction * f0 * tau * -np.expm1(-run / tau)
    print(f"\ndecaying {fraction * 1e6:+.0f} ppm over {tau * 1e6:g} us: phase moved {phases - bare}, "
          f"expected {expected}")
    assert phases - bare == pytest.approx(expected, abs=1e-9)
    assert plant.offset_terms[0][0] == pytest.approx(fraction * f0 * math.exp(-run[-1] / tau), rel=1e-9)

    # Each divider cycle ends where the closed-form phase reaches its count
    crossings = rises - params.div_delay
    phase = f0 * (crossings - params.osc_start) + fraction * f0 * tau * -np.expm1(
        -(crossings - params.osc_start) / tau)
    assert phase == pytest.approx(16 * np.arange(1, rises.size + 1), abs=1e-6)

    # Stopping the oscillator clears the terms
    plant.set(osc_en=0)
    assert plant.offset_terms == ()


def test_two_offset_terms_add(still):
    params, f0 = still
    terms = ((-3e-3, 0.3e-6), (500e-6, math.inf))
    times = np.array([0.2e-6, 0.9e-6])
    bare, _, _ = free_run(params, (), times)
    moved = [free_run(params, (term,), times)[0] - bare for term in terms]
    both = free_run(params, terms, times)[0] - bare
    run = times - params.osc_start
    expected = -3e-3 * f0 * 0.3e-6 * -np.expm1(-run / 0.3e-6) + 500e-6 * f0 * run
    print(f"\ntwo terms: phase moved {both}, expected {expected}")
    assert both == pytest.approx(moved[0] + moved[1], abs=1e-9)
    assert both == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("offsets", [
    (-3e-3, 1e-6), ((-3e-3,),), ((-3e-3, 1e-6, 0.0),), ((math.nan, 1e-6),), ((-3e-3, 0.0),),
    ((-3e-3, -1e-6),), ((-3e-3, -math.inf),), ((-3e-3, math.nan),), ((True, 1e-6),), ((-3000, 1e-6),),
    ((-3e-3, "1u"),), "abc", None, {(-3e-3, 1e-6)}, np.array([-3e-3, 1e-6]), np.array(-3e-3),
])
def test_garbled_offsets_fail(offsets):
    params = Params()
    with pytest.raises(ValueError):
        Plant(params, offsets=offsets)
    with pytest.raises(ValueError):
        wake(params, CHANNEL, 1e-3, 1.4e-9, trim=7, offsets=offsets)
    with pytest.raises(ValueError):
        relock_cases(params, 1e-3, 1.4e-9, trim=7, offsets=offsets)


def test_only_the_plain_wake_takes_offsets():
    params = Params()
    with pytest.raises(ValueError, match="stepped"):
        run_wake(params, CHANNEL, 1e-3, 1.4e-9, trim=7, stepped=True, offsets=((-3e-3, 1e-6),))
    with pytest.raises(TypeError):
        cold_start(params, offsets=((-3e-3, 1e-6),))


# Restart error of a known sign

def test_relock_passes_its_sign_and_offsets_to_the_wakes(monkeypatch):
    # Stand in for the wakes, each taking its own unequal time
    calls = []
    taking = {(False, 1.4e-9): 3e-6, (True, 1.4e-9): 5e-6, (False, -1.4e-9): 6e-6, (True, -1.4e-9): 4e-6}

    def standin(params, channel, droop_v, restart_error_s, *, stepped, offsets, **options):
        calls.append((stepped, restart_error_s, offsets))
        return sampled.WakeRun(taking[stepped, restart_error_s], None, [], 0.0)

    monkeypatch.setattr(sampled, "run_wake", standin)
    terms = ((-3e-3, 1e-6), (-300e-6, math.inf))
    assert relock_us(Params(), 1e-3, 1.4e-9, trim=7, both_signs=False, offsets=terms) == pytest.approx(5.0)
    assert calls == [(False, 1.4e-9, terms), (True, 1.4e-9, ())]
    calls.clear()
    assert relock_us(Params(), 1e-3, 1.4e-9, trim=7, offsets=terms) == pytest.approx(6.0)
    assert sorted(calls) == sorted([(False, 1.4e-9, terms), (False, -1.4e-9, terms),
                                    (True, 1.4e-9, ()), (True, -1.4e-9, ())])
    with pytest.raises(ValueError):
        relock_us(Params(), 1e-3, 1.4e-9, trim=7, both_signs=1)


SIGNED = 1.4e-9
SIGNED_HORIZON = 6e-6


@pytest.fixture(scope="module")
def late_runs():
    return relock_runs(Params(), 1e-3, SIGNED, trim=7, both_signs=False, horizon=SIGNED_HORIZON)


def test_signed_restart_runs_one_case_a_wake(late_runs):
    early = relock_cases(Params(), 1e-3, -SIGNED, trim=7, both_signs=False, horizon=SIGNED_HORIZON)
    late = {key: run.settle for key, run in late_runs.items()}
    print(f"\nlate restart: {late}\nearly restart: {early}")
    assert set(late) == {(False, SIGNED), (True, SIGNED)}
    assert set(early) == {(False, -SIGNED), (True, -SIGNED)}
    assert abs(late[False, SIGNED] - early[False, -SIGNED]) > 0.1e-6
    assert abs(late[True, SIGNED] - early[True, -SIGNED]) > 0.05e-6


def test_offsets_reach_the_plain_wake(late_runs):
    terms = ((-3e-3, 1e-6),)
    run = run_wake(Params(), CHANNEL, 1e-3, SIGNED, trim=7, horizon=8e-6, offsets=terms)
    before = late_runs[False, SIGNED].settle
    print(f"\nplain wake: {before * 1e6:.3f} us, {run.settle * 1e6:.3f} us with 3000 ppm low over 1 us")
    assert run.plant.offsets == terms
    assert late_runs[True, SIGNED].plant.offsets == ()
    assert run.settle > before + 1e-6


# Horizon

def test_short_horizon_fails_and_a_longer_one_gives_a_figure(late_runs):
    seconds = late_runs[False, SIGNED].settle
    assert 3e-6 < seconds < SIGNED_HORIZON - 0.5e-6
    with pytest.raises(PlantError, match="plain wake .* 3 us: the oscillator is .* ppm off"):
        wake(Params(), CHANNEL, 1e-3, SIGNED, trim=7, horizon=3e-6)
    with pytest.raises(ValueError, match="horizon"):
        wake(Params(), CHANNEL, 1e-3, SIGNED, trim=7, horizon=100e-9)


# Lock detector

def detector_events(errors, t_ref=8e-9, reset=213e-12, first=8e-9):
    """Edges and detector pulses of cycles whose divider edge comes errors[k] after the reference."""
    events = []
    for k, error in enumerate(errors):
        ref = first + k * t_ref
        div = ref + error
        later = max(ref, div) + reset
        events += [Event(ref, "ref", 1), Event(ref + t_ref / 2, "ref", 0), Event(ref, "up", 1),
                   Event(div, "div", 1), Event(div, "dn", 1), Event(later, "up", 0), Event(later, "dn", 0)]
    return sorted(events, key=lambda event: event.time)


def lock_edge(errors, **options):
    """Index of the reference edge that declares lock, the pump enabled on edge 0."""
    took = lock_time(detector_events(errors), 8e-9, **options)
    return took / 8e-9


def test_lock_of_clean_cycles_comes_on_edge_255():
    assert lock_edge(np.full(300, 0.3e-9)) == pytest.approx(255)
    assert lock_edge(np.full(300, -0.3e-9)) == pytest.approx(255)
    assert lock_edge(np.zeros(300)) == pytest.approx(255)


@pytest.mark.parametrize("error, edge", [
    (0.9e-9, 9 + 259),     # lag: up still high a delay after the reference
    (-0.9e-9, 9 + 259),    # lead within the delay: dn sampled after the reference edge
    (-1.5e-9, 9 + 259),    # lead beyond the delay: dn sampled ahead of its reference edge and held
])
def test_lock_counts_from_the_last_violation(error, edge):
    # Cycles 0 to 9 fail, every later one is clean
    errors = np.r_[np.full(10, error), np.full(400, 0.2e-9 * np.sign(error))]
    found = lock_edge(errors)
    print(f"\nedges {error * 1e9:+.1f} ns apart up to cycle 9: lock on edge {found:.3f}")
    assert found == pytest.approx(edge)


def test_lock_threshold_is_the_delay_less_the_reset_pulse():
    # The pulses carry the 213 ps reset pulse, so 1 ns of delay passes 787 ps
    assert lock_edge(np.r_[np.full(10, 0.77e-9), np.zeros(300)]) == pytest.approx(255)
    assert lock_edge(np.r_[np.full(10, 0.80e-9), np.zeros(300)]) == pytest.approx(268)
    assert lock_edge(np.r_[np.full(10, -0.77e-9), np.zeros(300)]) == pytest.approx(255)
    assert lock_edge(np.r_[np.full(10, -0.80e-9), np.zeros(300)]) == pytest.approx(268)
    assert lock_edge(np.r_[np.full(10, 0.9e-9), np.zeros(300)], delay=2e-9) == pytest.approx(255)


def test_violation_in_the_middle_restarts_the_count():
    errors = np.full(700, 0.1e-9)
    errors[200] = 1.2e-9
    assert lock_edge(errors) == pytest.approx(200 + 259)
    errors[200] = -1.2e-9
    assert lock_edge(errors) == pytest.approx(200 + 259)
    errors[200:203] = -0.3e-9, 0.9e-9, -0.3e-9
    assert lock_edge(errors) == pytest.approx(201 + 259)


def test_no_lock_or_garbled_events_fail():
    errors = np.full(700, 0.1e-9)
    errors[::200] = 1.2e-9
    with pytest.raises(PlantError, match="no lock"):
        lock_edge(errors)
    with pytest.raises(PlantError, match="no lock"):
        lock_edge(np.zeros(250))
    events = detector_events(np.zeros(300))
    for garbled in (events[::-1], events[2:], [], [(1e-9, "ref")] + events, events[:1]):
        with pytest.raises(ValueError):
            lock_time(garbled, 8e-9)
    for delay in (0.0, -1e-9, 8e-9, math.nan):
        with pytest.raises(ValueError):
            lock_time(events, 8e-9, delay=delay)
    with pytest.raises(ValueError, match="before the pump"):
        lock_time(events, 3e-6)


@pytest.mark.parametrize("error, locks", [(0.5e-9, True), (-1.2e-9, False)])
def test_lock_follows_the_plant_detector(params, error, locks):
    # A loop at a fixed phase error, the pump off and the detector running from time 0
    plant = Plant.in_lock(replace(params, leak=0.0), band=8, trim=7, moduli=None, n=25.0, error=error)
    plant.set(p=9, pump_en=0)
    events = plant.advance_to(2.2e-6)
    if locks:
        assert lock_time(events, 0.0) == pytest.approx(params.t_ref * 256)
    else:
        with pytest.raises(PlantError, match="no lock"):
            lock_time(events, 0.0)


def test_undisturbed_wake_locks_256_edges_after_the_pump():
    params = replace(Params(), leak=0.0, start_error=0.0)
    run = run_wake(params, Channel(25, 0), 0.0, 0.0, trim=7, horizon=2.5e-6)
    print(f"\nundisturbed wake: lock {run.lock_time() * 1e6:.3f} us after the pump's enable")
    # Pump on three edges after the divider's release on edge 16
    assert run.pump_on == pytest.approx((16 + 3) * params.t_ref + params.t_ref)
    # The pump comes on a cycle ahead of the first comparison
    assert run.lock_time() == pytest.approx(256 * params.t_ref, abs=1e-15)
    assert run.settle == pytest.approx(56e-9 + SETTLE_WINDOW * 8e-9, abs=1e-12)
