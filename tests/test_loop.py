"""Loop model tests."""

from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from makfrac.loop import (Loop, bandwidth_hz, crossover_hz, error_transfer, filter_impedance,
                          open_loop_gain, phase_error_step, phase_margin_deg,
                          predicted_errors, tuning_transfer)

NOMINAL = dict(icp=60e-6, kvco=125e6, n=25.6, c1=2.7e-12, r2=14.3e3, c2=110e-12,
               r3=8e3, c3=3.1e-12)


@pytest.fixture
def loop():
    return Loop(**NOMINAL)


# Filter

def test_impedance_matches_nodal_solution(loop):
    # Solve the three nodes (vcp, vz, vctrl) with a unit current into vcp.
    for f in (30e3, 600e3, 5e6):
        s = 2j * np.pi * f
        g2, g3 = 1 / loop.r2, 1 / loop.r3
        admittance = np.array([
            [s * loop.c1 + g2 + g3, -g2, -g3],
            [-g2, g2 + s * loop.c2, 0],
            [-g3, 0, g3 + s * loop.c3],
        ])
        vctrl = np.linalg.solve(admittance, [1, 0, 0])[2]
        assert filter_impedance(loop, s) == pytest.approx(vctrl, rel=1e-9)


def test_low_frequency_gain_is_two_integrators(loop):
    # Below every corner G falls back to Icp Kvco / (N (C1 + C2 + C3) s^2).
    f = 100.0
    s = 2j * np.pi * f
    expected = loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2 + loop.c3) * s ** 2)
    assert open_loop_gain(loop, f) == pytest.approx(expected, rel=2e-3)


# Figures at the three filter spreads

def test_nominal_figures(loop):
    print(f"\nnominal: crossover {crossover_hz(loop) / 1e6:.3f} MHz, "
          f"bandwidth {bandwidth_hz(loop) / 1e6:.3f} MHz, margin {phase_margin_deg(loop):.2f} deg")
    assert crossover_hz(loop) == pytest.approx(0.60e6, abs=0.015e6)
    assert bandwidth_hz(loop) == pytest.approx(1.00e6, abs=0.02e6)
    assert phase_margin_deg(loop) == pytest.approx(59.0, abs=0.3)


def test_slow_spread_margin(loop):
    slow = loop.spread(r_scale=1.12, c_scale=1.10)
    assert slow.icp * slow.r2 * slow.kvco == pytest.approx(loop.icp * loop.r2 * loop.kvco)
    print(f"\nslow: margin {phase_margin_deg(slow):.2f} deg, "
          f"bandwidth {bandwidth_hz(slow) / 1e6:.3f} MHz")
    assert phase_margin_deg(slow) == pytest.approx(56.5, abs=0.3)


def test_fast_spread_margin(loop):
    fast = loop.spread(r_scale=0.9, c_scale=0.9)
    print(f"\nfast: margin {phase_margin_deg(fast):.2f} deg, "
          f"bandwidth {bandwidth_hz(fast) / 1e6:.3f} MHz")
    assert phase_margin_deg(fast) == pytest.approx(60.5, abs=0.3)


@pytest.mark.parametrize("scale, expected", [(0.78, 0.78e6), (1.22, 1.21e6)])
def test_bandwidth_follows_loop_gain(loop, scale, expected):
    assert bandwidth_hz(replace(loop, icp=loop.icp * scale)) == pytest.approx(expected, abs=0.015e6)


def test_swapped_c1_c3_moves_margin(loop):
    assert abs(phase_margin_deg(replace(loop, c1=loop.c3, c3=loop.c1))
               - phase_margin_deg(loop)) > 0.3


def test_unstable_loop_has_negative_margin(loop):
    assert phase_margin_deg(replace(loop, c1=loop.c2, c2=loop.c1)) < 0


# Step response

def test_step_response_matches_time_domain(loop):
    # Integrate the filter nodes and the divider phase directly, with the
    # detector as Icp / 2π per radian of phase error.
    step = 0.5
    def derivative(_, state):
        vcp, vz, vctrl, theta_div = state
        current = loop.icp / (2 * np.pi) * (step - theta_div)
        i2 = (vcp - vz) / loop.r2
        i3 = (vcp - vctrl) / loop.r3
        return [(current - i2 - i3) / loop.c1, i2 / loop.c2, i3 / loop.c3,
                2 * np.pi * loop.kvco * vctrl / loop.n]

    t = np.linspace(0, 12e-6, 2401)
    direct = solve_ivp(derivative, (0, t[-1]), [0, 0, 0, 0], t_eval=t, method="LSODA",
                       rtol=1e-9, atol=1e-12)
    model = phase_error_step(loop, step, t)
    assert model[0] == pytest.approx(step)
    assert np.max(np.abs(model - (step - direct.y[3]))) < 1e-4 * step
    assert abs(model[-1]) < 1e-3 * step


def test_step_response_final_value_from_transfer(loop):
    assert abs(error_transfer(loop, 1.0)) < 1e-6
    assert abs(error_transfer(loop, 1e9)) == pytest.approx(1, abs=1e-3)


# Bad parameters

def test_missing_parameter_fails():
    values = dict(NOMINAL)
    del values["c3"]
    with pytest.raises(ValueError, match="c3"):
        Loop.from_mapping(values)
    with pytest.raises(TypeError):
        Loop(**values)


@pytest.mark.parametrize("name, value", [("r2", None), ("c2", float("nan")),
                                         ("icp", -60e-6), ("kvco", 0.0), ("n", "25.6")])
def test_bad_parameter_fails(name, value):
    with pytest.raises(ValueError, match=name):
        Loop(**dict(NOMINAL, **{name: value}))


def test_bad_step_times_fail(loop):
    with pytest.raises(ValueError):
        phase_error_step(loop, 0.5, [1e-9, 2e-9])
    with pytest.raises(ValueError):
        phase_error_step(loop, 0.5, [0, 2e-9, 1e-9])
    with pytest.raises(ValueError):
        phase_error_step(loop, float("nan"), [0, 1e-9])


def test_predicted_errors_start_at_the_step_and_decay(loop):
    times = np.array([0.0, 0.1e-6, 1e-6, 6e-6])
    errors = predicted_errors(loop, 0.5e-9, times)
    assert errors[0] == pytest.approx(0.5e-9, rel=1e-6)
    assert errors[1] < 0.5e-9
    assert abs(errors[-1]) < 1e-2 * 0.5e-9
    assert predicted_errors(loop, -0.5e-9, times) == pytest.approx(-errors)


def test_predicted_errors_reject_garbled_times(loop):
    for times in ([], [0.0, np.nan], [0.0, -1e-6]):
        with pytest.raises(ValueError):
            predicted_errors(loop, 0.5e-9, times)


# Oscillator control input

# Input network fitted to an AC run of the vco schematic at tt, band 8, vctrl 0.558 V
INPUT = dict(c3=20e-15, r_input=4917.0, c_input=5.265e-12)


@pytest.fixture
def loaded():
    return Loop(**dict(NOMINAL, **INPUT))


def test_impedance_with_the_input_matches_nodal_solution(loaded):
    for f in (30e3, 600e3, 5e6, 50e6):
        s = 2j * np.pi * f
        g2, g3, gi = 1 / loaded.r2, 1 / loaded.r3, 1 / loaded.r_input
        admittance = np.array([
            [s * loaded.c1 + g2 + g3, -g2, -g3, 0],
            [-g2, g2 + s * loaded.c2, 0, 0],
            [-g3, 0, g3 + gi + s * loaded.c3, -gi],
            [0, 0, -gi, gi + s * loaded.c_input],
        ])
        vctrl = np.linalg.solve(admittance, [1, 0, 0, 0])[2]
        assert filter_impedance(loaded, s) == pytest.approx(vctrl, rel=1e-9)


def test_input_defaults_leave_the_old_loop(loop):
    assert loop.r_input == 0 and loop.c_input == 0
    assert Loop.from_mapping(NOMINAL) == loop
    s = 2j * np.pi * 1e6
    zero, pole = 1 + s * loop.r2 * loop.c2, 1 + s * loop.r3 * loop.c3
    d = loop.c1 * zero * pole + loop.c2 * pole + loop.c3 * zero
    assert filter_impedance(loop, s) == pytest.approx(zero / (s * d), rel=1e-12)


def test_input_network_reproduces_the_ac_run(loaded):
    # An AC run of lpf with the vco schematic on vctrl gave 53.0 deg with Kvco taken at vctrl
    grid = np.logspace(3, 8, 20001)
    s = 2j * np.pi * grid
    at_vctrl = loaded.icp * filter_impedance(loaded, s) * loaded.kvco / (s * loaded.n)
    crossing = np.argmin(np.abs(np.abs(at_vctrl) - 1))
    assert 180 + np.degrees(np.angle(at_vctrl[crossing])) == pytest.approx(53.0, abs=0.5)

    # Kvco acts behind the feeds, which costs the input pole's phase at crossover
    assert open_loop_gain(loaded, grid) == pytest.approx(at_vctrl * tuning_transfer(loaded, s), rel=1e-9)
    pole = np.degrees(np.arctan(2 * np.pi * crossover_hz(loaded) * loaded.r_input * loaded.c_input))
    assert phase_margin_deg(loaded) == pytest.approx(53.0 - pole, abs=1.0)
    assert 3.0 < pole < 8.0
    lumped = replace(loaded, c3=loaded.c3 + loaded.c_input, r_input=0.0, c_input=0.0)
    assert phase_margin_deg(lumped) - phase_margin_deg(loaded) > 2.0


def test_tuning_transfer_at_the_input_pole(loaded):
    corner = 1 / (2 * np.pi * loaded.r_input * loaded.c_input)
    assert tuning_transfer(loaded, 2j * np.pi * corner) == pytest.approx(1 / (1 + 1j), rel=1e-12)
    assert tuning_transfer(loaded, 0.0) == 1
    unloaded = replace(loaded, r_input=0.0, c_input=0.0)
    assert tuning_transfer(unloaded, 2j * np.pi * corner) == 1


def test_step_response_with_the_input_matches_time_domain(loaded):
    step = 0.5
    def derivative(_, state):
        vcp, vz, vctrl, vin, theta_div = state
        current = loaded.icp / (2 * np.pi) * (step - theta_div)
        i2 = (vcp - vz) / loaded.r2
        i3 = (vcp - vctrl) / loaded.r3
        ii = (vctrl - vin) / loaded.r_input
        return [(current - i2 - i3) / loaded.c1, i2 / loaded.c2, (i3 - ii) / loaded.c3,
                ii / loaded.c_input, 2 * np.pi * loaded.kvco * vin / loaded.n]

    t = np.linspace(0, 6e-6, 1201)
    direct = solve_ivp(derivative, (0, t[-1]), [0, 0, 0, 0, 0], t_eval=t, method="Radau",
                       rtol=1e-9, atol=1e-12)
    model = phase_error_step(loaded, step, t)
    assert np.max(np.abs(model - (step - direct.y[4]))) < 1e-4 * step


def test_spread_scales_the_input(loaded):
    slow = loaded.spread(r_scale=1.12, c_scale=1.10)
    assert slow.r_input == pytest.approx(1.12 * loaded.r_input)
    assert slow.c_input == pytest.approx(1.10 * loaded.c_input)


@pytest.mark.parametrize("values", [dict(r_input=0.0, c_input=5e-12), dict(r_input=-5e3, c_input=5e-12),
                                    dict(r_input=5e3, c_input=float("nan")), dict(c3=0.0)])
def test_bad_input_network_fails(values):
    with pytest.raises(ValueError):
        Loop(**{**NOMINAL, **INPUT, **values})
