"""Noise characterisation tests."""

import numpy as np
import pytest

from makfrac import noise
from makfrac.noise import NoiseError, NoiseSource, Stage

F0 = 3.2e9


def known_isf(phase):
    return 4e-3 * np.cos(phase - 0.7) + 0.5e-3


# ISF from kicks

def sine_with_advance(advance_of_time, frequency=F0, stop=40e-9, step=2e-12):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + advance_of_time(t))


def steps_and_tails(times, steps, tails, tau):
    def advance(t):
        t = np.asarray(t, dtype=float)
        total = np.zeros_like(t)
        for time, step, tail in zip(times, steps, tails):
            after = t - time
            total += np.where(after > 0, step + tail * (1 - np.exp(-np.clip(after, 0, None) / tau)), 0.0)
        return total
    return advance


def test_phase_difference_reads_a_known_advance():
    advance = steps_and_tails([10e-9, 20e-9], [5e-3, -3e-3], [0.0, 0.0], 1e-9)
    t, reference = sine_with_advance(lambda t: 0 * t)
    _, kicked = sine_with_advance(advance)
    edges, measured = noise.phase_difference(t, reference, t, kicked)
    assert measured == pytest.approx(advance(edges), abs=2e-5)


def test_phase_difference_fails_on_a_lost_cycle():
    t, reference = sine_with_advance(lambda t: 0 * t)
    _, kicked = sine_with_advance(lambda t: np.where(t > 20e-9, 2.0, 0.0))
    with pytest.raises(ValueError, match="quarter cycle"):
        noise.phase_difference(t, reference, t, kicked)


def synthetic_kicks(tau, count=12, tail_scale=1.0):
    times = noise.kick_times(count=count, start=4e-9)
    phases = np.mod(2 * np.pi * F0 * times, 2 * np.pi)
    steps = known_isf(phases)
    tails = tail_scale * 2e-3 * np.sin(phases + 0.3)
    edges = np.arange(1, int((times[-1] + 60e-9) * F0)) / F0
    advance = steps_and_tails(times, steps, tails, tau)(edges)
    return times, phases, steps, tails, edges, advance


def test_kick_responses_recover_steps_tails_and_time_constant():
    tau = noise.TAIL_TAUS[22]
    times, phases, steps, tails, edges, advance = synthetic_kicks(tau)
    found, found_steps, found_tails, found_tau, residual = noise.kick_responses(edges, advance, times)
    print(f"tail time constant {found_tau * 1e9:.2f} ns, residual {residual:.2e} rad")
    assert found_tau == pytest.approx(tau)
    assert found_steps == pytest.approx(steps, abs=1e-6)
    assert found_tails == pytest.approx(tails, abs=1e-6)


def test_kick_phase_counts_the_advance_of_earlier_kicks():
    times, phases, steps, tails, edges, advance = synthetic_kicks(noise.TAIL_TAUS[10])
    found = noise.kick_responses(edges, advance, times)[0]
    prior = steps_and_tails(times, steps, tails, noise.TAIL_TAUS[10])(times - 1e-15)
    assert np.angle(np.exp(1j * (found - phases - prior))) == pytest.approx(np.zeros(times.size), abs=2e-4)


def test_an_advance_is_positive_and_a_delay_negative():
    times = noise.kick_times(count=6, start=4e-9)
    edges = np.arange(1, int((times[-1] + 40e-9) * F0)) / F0
    for sign in (1, -1):
        advance = steps_and_tails(times, np.full(6, sign * 5e-3), np.zeros(6), 10e-9)(edges)
        steps = noise.kick_responses(edges, advance, times)[1]
        assert steps == pytest.approx(np.full(6, sign * 5e-3), abs=1e-7)


@pytest.mark.parametrize("cut", ["start", "end", "short"])
def test_kick_responses_fail_on_short_records(cut):
    times, phases, steps, tails, edges, advance = synthetic_kicks(10e-9)
    if cut == "start":
        keep = edges > times[0] - 1e-10
    elif cut == "end":
        keep = edges < times[-1] + 1e-9
    else:
        keep = np.arange(edges.size) < 20
    with pytest.raises(ValueError):
        noise.kick_responses(edges[keep], advance[keep], times)


def test_kicks_spread_over_the_cycle_off_frequency():
    for frequency in F0 * np.linspace(0.997, 1.003, 61):
        phases = np.sort(np.mod(noise.kick_times() * frequency, 1.0))
        gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
        assert gaps.max() < 0.2


def test_fit_isf_gives_rms_and_dc_of_a_known_function():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    isf = noise.fit_isf(phases, known_isf(phases), 40e-15)
    assert isf.dc == pytest.approx(0.5e-3 / 40e-15, rel=1e-6)
    assert isf.rms == pytest.approx(np.sqrt(0.5e-3 ** 2 + 0.5 * 4e-3 ** 2) / 40e-15, rel=1e-6)
    assert isf(np.array([0.7]))[0] == pytest.approx(4.5e-3 / 40e-15, rel=1e-6)


@pytest.mark.parametrize("phases, shifts, charge, message", [
    (np.linspace(0, 6, 5), np.zeros(5), 1e-15, "at least"),
    (np.linspace(0, 6, 24), np.full(24, np.nan), 1e-15, "NaN"),
    (np.linspace(0, 6, 24), np.zeros(24), 0.0, "charge"),
    (np.linspace(0, 2, 24), np.zeros(24), 1e-15, "half the cycle"),
])
def test_fit_isf_rejects_garbled_input(phases, shifts, charge, message):
    with pytest.raises(ValueError, match=message):
        noise.fit_isf(phases, shifts, charge)


def test_kick_source_carries_the_kick_charge():
    text = noise.kick_source([1e-9, 2e-9])
    values = [float(word) for word in text[4:-1].split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(i, t) == pytest.approx(2 * noise.KICK_CHARGE, rel=1e-9)


# Conversions

def test_dbc_hz_of_a_known_psd():
    assert noise.dbc_hz(2e-11) == pytest.approx(-110.0)
    with pytest.raises(ValueError):
        noise.dbc_hz(-1e-12)


def test_edge_jitter_integrates_back_to_itself():
    sigma, rate = 1e-12, 125e6
    frequency = np.logspace(3, np.log10(rate / 2), 50)
    psd = np.full(frequency.size, noise.jitter_phase_psd(sigma, rate, rate))
    jitter = noise.integrated_jitter(frequency, psd, rate, frequency[0], frequency[-1])
    assert jitter == pytest.approx(sigma, rel=1e-3)


def test_jitter_psd_scales_with_the_carrier_squared():
    low = noise.jitter_phase_psd(1e-12, 125e6, 125e6)
    assert noise.jitter_phase_psd(1e-12, 125e6, 250e6) == pytest.approx(4 * low)
    assert low == pytest.approx((2 * np.pi * 125e6) ** 2 * 2e-24 / 125e6)


def test_integrated_jitter_rejects_a_band_outside_the_data():
    with pytest.raises(ValueError, match="outside"):
        noise.integrated_jitter([1e3, 1e6], [1e-12, 1e-12], 1e9, 1e2, 1e6)


def test_flicker_fit_recovers_floor_and_coefficient():
    frequency = np.logspace(3, 9, 7)
    white, coefficient = noise.flicker_fit(frequency, 2e-23 + 3e-18 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert coefficient == pytest.approx(3e-18, rel=1e-6)


@pytest.mark.parametrize("psd", [[1e-20, 1e-20], [1e-20, -1e-20, 1e-20], [1e-20, np.nan, 1e-20]])
def test_flicker_fit_rejects_garbled_input(psd):
    with pytest.raises(ValueError):
        noise.flicker_fit(np.logspace(3, 5, len(psd)), psd)


def test_stage_jitter_of_a_constant_noise_current():
    times = np.linspace(0, 40e-12, 3)
    variance, coefficient = noise.stage_jitter(times, np.full(3, 1e-23), np.full(3, 4e-18), 200e-6)
    assert variance == pytest.approx(1e-23 / 2 * 40e-12 / 200e-6 ** 2)
    assert coefficient == pytest.approx((2e-9 * 40e-12) ** 2 / 200e-6 ** 2)


def test_stage_jitter_takes_the_current_of_either_sign():
    times = np.linspace(0, 40e-12, 3)
    rising = noise.stage_jitter(times, np.full(3, 1e-23), np.zeros(3), 200e-6)
    falling = noise.stage_jitter(times, np.full(3, 1e-23), np.zeros(3), -200e-6)
    assert rising == falling


@pytest.mark.parametrize("times, white, current", [
    ([0.0], [1e-23], 1e-4),
    ([0.0, 1e-12, 0.5e-12], [1e-23] * 3, 1e-4),
    ([0.0, 1e-12], [1e-23], 1e-4),
    ([0.0, 1e-12], [1e-23, -1e-23], 1e-4),
    ([0.0, 1e-12], [1e-23, 1e-23], 0.0),
])
def test_stage_jitter_rejects_garbled_input(times, white, current):
    with pytest.raises(ValueError):
        noise.stage_jitter(times, white, np.zeros(len(white)), current)


def test_switched_pump_noise_scales_white_by_duty_and_flicker_by_its_square():
    psd = noise.switched_current_psd(np.array([1e3, 1e9]), 4e-23, 2e-18, 0.025)
    assert psd[1] == pytest.approx(0.025 * 4e-23 + 0.025 ** 2 * 2e-27)
    assert psd[0] == pytest.approx(0.025 * 4e-23 + 0.025 ** 2 * 2e-21)
    for duty in (0.0, 1.5):
        with pytest.raises(ValueError):
            noise.switched_current_psd([1e3], 4e-23, 0.0, duty)


def test_pump_current_refers_to_the_reference_by_its_gain():
    assert noise.current_to_reference_phase(1e-24, 60e-6) == pytest.approx(1e-24 * (2 * np.pi / 60e-6) ** 2)
    with pytest.raises(ValueError):
        noise.current_to_reference_phase(1e-24, 0.0)


# Oscillator combination

PHASES = 2 * np.pi * np.arange(12) / 12


def cosine_isf(amplitude, dc=0.0):
    return noise.fit_isf(PHASES, dc + amplitude * np.cos(PHASES), 1.0)


def test_white_phase_noise_of_a_known_isf():
    isf = cosine_isf(1e11)
    white = np.full(12, 4e-21)
    flicker = np.zeros((12, 3, 1))
    psd, parts = noise.oscillator_phase_noise([1e6], isf, PHASES, white, white, 2 * white, flicker,
                                              [0.0], 100e6)
    assert psd[0] == pytest.approx(1e22 * 4e-21 / (2 * np.pi * 1e6) ** 2, rel=1e-6)


def test_a_lagging_tail_adds_below_its_corner_and_fades_above():
    prompt, tail = cosine_isf(1e11), cosine_isf(1e11)
    white = np.full(12, 4e-21)
    offsets = np.array([1e3, 1e9])
    psd, _ = noise.oscillator_phase_noise(offsets, prompt, PHASES, white, white, 2 * white, np.zeros((12, 3, 2)),
                                          [0.0, 0.0], 100e6, tail, 10e-9)
    alone, _ = noise.oscillator_phase_noise(offsets, prompt, PHASES, white, white, 2 * white, np.zeros((12, 3, 2)),
                                            [0.0, 0.0], 100e6)
    assert psd[0] / alone[0] == pytest.approx(4.0, rel=1e-3)
    assert psd[1] / alone[1] == pytest.approx(1.0, rel=0.05)


def test_correlated_currents_into_both_sides_cancel_through_an_odd_isf():
    isf = cosine_isf(1e11)
    white = np.full(12, 4e-21)
    flicker = np.zeros((12, 3, 1))
    psd, _ = noise.oscillator_phase_noise([1e6], isf, PHASES, white, white, 4 * white, flicker, [0.0], 100e6)
    assert psd[0] == pytest.approx(0.0, abs=1e-20)


def test_flicker_upconverts_through_the_isf_mean_only():
    flicker = np.tile([1e-14, 1e-14, 4e-14], (12, 1))[:, :, None]
    odd = noise.flicker_rate(cosine_isf(1e11)(PHASES)[:, None], cosine_isf(1e11)(PHASES + np.pi)[:, None], flicker)
    assert odd[0] == pytest.approx(0.0, abs=1e-6)
    rate = noise.flicker_rate(cosine_isf(1e11, 2e10)(PHASES)[:, None], cosine_isf(1e11, 2e10)(PHASES + np.pi)[:, None],
                              flicker)
    assert rate[0] == pytest.approx((2 * 2e10 * 1e-7) ** 2, rel=1e-6)


def test_flicker_rate_gives_the_same_result_with_the_sides_swapped():
    isf = cosine_isf(1e11, 2e10)
    flicker = np.column_stack([np.linspace(1e-15, 5e-14, 12), np.linspace(3e-14, 2e-15, 12), np.full(12, 6e-14)])
    flicker = flicker[:, :, None]
    direct = noise.flicker_rate(isf(PHASES)[:, None], isf(PHASES + np.pi)[:, None], flicker)
    shifted = np.roll(flicker[:, [1, 0, 2]], 6, axis=0)
    swapped = noise.flicker_rate(isf(PHASES)[:, None], isf(PHASES + np.pi)[:, None], shifted)
    assert swapped == pytest.approx(direct, rel=1e-9)


def test_a_differential_current_still_upconverts_through_each_side():
    isf = cosine_isf(1e11, 2e10)
    flicker = np.tile([1e-14, 1e-14, 0.0], (12, 1))[:, :, None]
    rate = noise.flicker_rate(isf(PHASES)[:, None], isf(PHASES + np.pi)[:, None], flicker)
    assert rate[0] == pytest.approx(2 * (2e10 * 1e-7) ** 2, rel=1e-6)


def test_low_frequency_excess_drops_the_floor():
    grid = np.logspace(3, 8, 11)
    offsets = np.array([1e3, 1e5, 1e7])
    floor, coefficient = 8e-21, 1e-13
    psd = floor + coefficient / grid
    excess = noise.low_frequency_excess(offsets, grid, psd, psd, 4 * psd)
    assert excess[0] == pytest.approx(coefficient / offsets - coefficient / 1e8, rel=1e-6)
    assert excess[2] == pytest.approx(4 * (coefficient / offsets - coefficient / 1e8), rel=1e-6)
    with pytest.raises(ValueError):
        noise.low_frequency_excess(offsets, grid, psd[:-1], psd, psd)
    with pytest.raises(ValueError):
        noise.low_frequency_excess(offsets, grid, -psd, psd, psd)


def test_a_filtered_low_frequency_current_falls_faster_than_flicker():
    grid = np.logspace(3, 8, 11)
    filtered = 1e-13 / grid / (1 + (grid / 1e5) ** 2) + 8e-21
    excess = noise.low_frequency_excess(np.array([1e4, 1e6]), grid, filtered, filtered, 4 * filtered)
    assert excess[0, 1] / excess[0, 0] == pytest.approx(0.01 / 101 * 1.01, rel=0.3)


def test_varactor_noise_reaches_phase_through_the_gain():
    isf = cosine_isf(1e11)
    zero = np.zeros(12)
    psd, parts = noise.oscillator_phase_noise([1e6], isf, PHASES, zero, zero, zero, np.zeros((12, 3, 1)),
                                              [1e-16], 130e6)
    assert psd[0] == pytest.approx(130e6 ** 2 * 1e-16 / 1e12)


def test_oscillator_phase_noise_needs_a_value_a_phase():
    zero = np.zeros(12)
    with pytest.raises(ValueError, match="bias phase"):
        noise.oscillator_phase_noise([1e6], cosine_isf(1e11), PHASES, zero[:11], zero, zero,
                                     np.zeros((12, 3, 1)), [0.0], 1e8)


# Edges

def ramp(t, start, duration, rising, vdd=1.2):
    level = np.clip((t - start) / duration, 0, 1)
    return vdd * (level if rising else 1 - level)


def test_edge_times_follow_a_chain_of_both_senses():
    t = np.linspace(0, 1e-9, 20001)
    columns = {"time": t,
               "v(a)": ramp(t, 100e-12, 50e-12, True),
               "v(b)": ramp(t, 130e-12, 40e-12, False),
               "v(c)": ramp(t, 160e-12, 60e-12, True)}
    crossings, starts = noise.edge_times(t, columns, [Stage("a"), Stage("b"), Stage("c")], 0.5e-9, 0.6)
    assert crossings == pytest.approx([125e-12, 150e-12, 190e-12], abs=0.2e-12)
    assert starts == pytest.approx([105e-12, 134e-12, 166e-12], abs=0.2e-12)


def test_edge_times_read_a_differential_stage_at_zero():
    t = np.linspace(0, 1e-9, 20001)
    columns = {"time": t, "v(p)": 0.9 - ramp(t, 100e-12, 40e-12, True, 0.4),
               "v(n)": 0.5 + ramp(t, 100e-12, 40e-12, True, 0.4)}
    crossings, _ = noise.edge_times(t, columns, [Stage("p", "n")], 0.5e-9, 0.6)
    assert crossings[0] == pytest.approx(120e-12, abs=0.2e-12)


def test_edge_times_fail_for_a_stage_that_never_switches():
    t = np.linspace(0, 1e-9, 2001)
    columns = {"time": t, "v(a)": ramp(t, 100e-12, 50e-12, True), "v(b)": np.zeros(t.size)}
    with pytest.raises(ValueError, match="does not cross"):
        noise.edge_times(t, columns, [Stage("b"), Stage("a")], 0.5e-9, 0.6)


def test_edge_phase_psd_adds_flicker_over_the_white_floor():
    psd = noise.edge_phase_psd(np.array([1e3, 1e8]), 1e-26, 1e-30, 125e6, 125e6)
    floor = noise.jitter_phase_psd(1e-13, 125e6, 125e6)
    assert psd[1] == pytest.approx(floor + (2 * np.pi * 125e6) ** 2 * 1e-38)
    assert psd[0] == pytest.approx(floor + (2 * np.pi * 125e6) ** 2 * 1e-33)


def test_overlap_of_two_pulses():
    t = np.linspace(0, 1e-9, 10001)
    first = np.where((t > 200e-12) & (t < 500e-12), 1.2, 0.0)
    second = np.where((t > 300e-12) & (t < 700e-12), 1.2, 0.0)
    assert noise.overlap(t, first, second, 0.6, 0, 1e-9) == pytest.approx(200e-12, abs=0.3e-12)
    assert noise.overlap(t, second, first, 0.6, 0, 1e-9) == pytest.approx(200e-12, abs=0.3e-12)


# Netlists and decks

NETLIST = """* cells
.subckt vco outp outn vctrl vdd vss
XMN1 outp gn1 tail vss sg13_lv_nmos w=96u l=0.13u ng=32 m=1
XCN1 outn gn1 cap_cmim w=30e-6 l=30e-6 m=1
XCSP outp sp cap_cmim w=40e-6
+ l=40e-6 m=1
XCCP outp gp cap_cmim w=40e-6 l=40e-6 m=1
XMV1 sp gp sp vss sg13_lv_nmos w=15u l=0.35u ng=5 m=3 rfmode=1
XCW0 outp vss cparasitic C=20f
.ends
.subckt other a b
XR1 a b vss rppd w=0.5e-6 l=19e-6 m=1 b=0
.ends
"""


def test_coupled_nodes_and_varactors_from_a_netlist():
    lines = noise.subckt_lines(NETLIST, "vco")
    assert noise.coupled_nodes(lines) == {"gn1": "outn", "sp": "outp", "gp": "outp"}
    assert noise.varactors(lines) == [("sp", "gp")]


def test_a_missing_cell_or_varactor_fails():
    with pytest.raises(NoiseError, match="no .subckt"):
        noise.subckt_lines(NETLIST, "nokit_vco")
    with pytest.raises(NoiseError, match="no MOS varactor"):
        noise.varactors(noise.subckt_lines(NETLIST, "other"))
    with pytest.raises(NoiseError, match="coupled"):
        noise.coupled_nodes(noise.subckt_lines(NETLIST, "other"))


def test_noise_analyses_name_their_spectrum_plots():
    lines = noise.noise_analysis(3, "pp", [1e3, 1e4, 1e5], "a.txt")
    assert lines[0] == "noise v(pp) vnoise_in dec 1 1.000000e+03 1.000000e+05"
    assert lines[1] == "wrdata a.txt noise5.onoise_spectrum"
    with pytest.raises(ValueError):
        noise.noise_analysis(1, "pp", [1e3], "a.txt")


def test_printed_values_must_all_be_there():
    log = "v(stage0) = 1.5e-04\nother\nv(stage0) = -2.0e-04\n"
    assert noise.printed_values(log, "v(stage0)", 2) == [1.5e-4, -2e-4]
    with pytest.raises(NoiseError, match="printed 2"):
        noise.printed_values(log, "v(stage0)", 3)


def test_decks_without_their_parts_fail():
    with pytest.raises(NoiseError, match="control"):
        noise.split_control("title\nr1 a 0 1\n.end\n")
    with pytest.raises(NoiseError, match="xr3"):
        noise.without_bench_noise("title\nr1 a 0 1\n")


def test_read_psd_squares_the_density(tmp_path):
    path = tmp_path / "psd.txt"
    path.write_text(" frequency noise1.onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    frequency, psd = noise.read_psd(path, "noise1")
    assert psd == pytest.approx([4e-24, 1e-24])
    with pytest.raises(ValueError):
        noise.read_psd(path, "noise3")
    path.write_text(" frequency noise1.onoise_spectrum\n 1e3 abc\n")
    with pytest.raises(ValueError):
        noise.read_psd(path, "noise1")
    with pytest.raises(FileNotFoundError):
        noise.read_psd(tmp_path / "missing.txt", "noise1")


# Sources

def test_noise_source_checks_its_point_and_unit():
    frequency = np.array([1e3, 1e6])
    NoiseSource("pump", frequency, [1e-24, 1e-25], "pump current", "A^2/Hz")
    with pytest.raises(ValueError, match="point"):
        NoiseSource("pump", frequency, [1e-24, 1e-25], "nokit", "A^2/Hz")
    with pytest.raises(ValueError, match="unit"):
        NoiseSource("pump", frequency, [1e-24, 1e-25], "pump current", "rad^2/Hz")
    with pytest.raises(ValueError, match="negative"):
        NoiseSource("vco", frequency, [1e-10, -1e-12], "oscillator", "rad^2/Hz")


def test_noise_source_interpolates_on_log_axes():
    source = NoiseSource("vco", [1e3, 1e5], [1e-6, 1e-10], "oscillator", "rad^2/Hz")
    assert source.at(1e4) == pytest.approx(1e-8)


def test_figures_need_every_point():
    frequency = np.array([1e3, 1e8])
    sources = [NoiseSource("vco", frequency, [1e-6, 1e-16], "oscillator", "rad^2/Hz")]
    with pytest.raises(NoiseError, match="no source"):
        noise.figures(sources)


# Amplitude loop in the oscillator decks

def test_oscillator_decks_hold_vreg_at_the_given_level():
    body = noise.held_body("header.spice", "cells.spice", 8, 0.5795, 0.3675)
    print(body.splitlines()[-1])
    assert body.rstrip().endswith("vhold_reg xvco.vreg 0 dc 0.367500")
    assert ".ic v(xvco.vreg)" not in body and ".control" not in body
    assert "ikick 0 outp" in body


@pytest.mark.parametrize("level", [None, float("nan"), 0.0, -0.2])
def test_oscillator_decks_refuse_a_missing_or_garbled_level(level):
    with pytest.raises(NoiseError, match="amplitude loop"):
        noise.held_body("header.spice", "cells.spice", 8, 0.5795, level)


def test_kicked_and_reference_runs_differ_in_their_kicks_alone():
    probes = ["outp", "outn", "xvco.sp"]
    times = noise.kick_times()
    kicked = noise.isf_deck("header.spice", "cells.spice", 8, 0.5795, times, probes, 60e-9, "isf_kicked.txt", 0.3675)
    reference = noise.isf_deck("header.spice", "cells.spice", 8, 0.5795, [], probes, 60e-9, "isf_reference.txt",
                               0.3675)
    changed = set(kicked.splitlines()) ^ set(reference.splitlines())
    print("\n".join(sorted(line[:60] for line in changed)))
    assert all(line.startswith(("ikick_isf ", "* None in the reference run", "wrdata isf_")) for line in changed)
    assert kicked.count("vhold_reg xvco.vreg 0 dc 0.367500") == 1
    assert reference.count("vhold_reg xvco.vreg 0 dc 0.367500") == 1


def test_noise_decks_hold_vreg():
    bias = {name: np.full(2, 0.6) for name in ("outp", "outn", "sp")}
    tank = noise.tank_noise_deck("header.spice", "cells.spice", 8, 0.5795, bias, {"sp": "outp"}, 2, 3.2e9, 0.3675)
    varactor = noise.varactor_noise_deck("header.spice", "cells.spice", 8, 0.5795, {"outp": 0.7, "outn": 0.7},
                                         [("sp", "gp")], 0.3675)
    for deck in (tank, varactor):
        assert "vhold_reg xvco.vreg 0 dc 0.367500" in deck
        assert "rvctl_quiet vset vctrl" in deck
