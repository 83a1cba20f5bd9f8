"""Unit cases of the control logic."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from makfrac.logic_checks import Checks
from makfrac.mash import MODULUS, Mash111

REFERENCE_PS = 8000


async def reset(dut, *clocks):
    dut.rst.value = 0
    await Timer(500, unit="ps")
    dut.rst.value = 1
    await Timer(1000, unit="ps")
    dut.rst.value = 0
    for clock in clocks:
        await RisingEdge(clock)


async def start_module(dut, inputs):
    """Zero the inputs, start the reference and reset."""
    for name in inputs:
        getattr(dut, name).value = 0
    Clock(dut.clk_ref, REFERENCE_PS, unit="ps").start()
    await reset(dut, dut.clk_ref)


# Edge counter

async def divider(dut, period_ps, delay_ps=100):
    """Run clk_div while the divider reset is low, first edge one period after release."""
    while True:
        await RisingEdge(dut.div_run)
        await Timer(delay_ps, unit="ps")
        dut.rst_div.value = 0
        low_ps = period_ps
        while True:
            stopped = FallingEdge(dut.div_run)
            outcome = await First(Timer(low_ps, unit="ps"), stopped)
            if outcome is stopped:
                break
            dut.clk_div.value = 1
            outcome = await First(Timer(period_ps // 2, unit="ps"), stopped)
            dut.clk_div.value = 0
            low_ps = period_ps - period_ps // 2
            if outcome is stopped:
                break
        await Timer(delay_ps, unit="ps")
        dut.rst_div.value = 1


async def count_window(dut, window):
    dut.window.value = window
    await FallingEdge(dut.clk_ref)
    dut.start.value = 1
    await FallingEdge(dut.clk_ref)
    dut.start.value = 0
    await RisingEdge(dut.done)
    await ReadOnly()
    return int(dut.count.value)


@cocotb.test()
async def edge_counter_windows(dut):
    """Counts of known divider periods over windows of known length."""
    checks = Checks("edge_counter_windows")
    dut.clk_div.value = 0
    dut.rst_div.value = 1
    dut.start.value = 0
    dut.cancel.value = 0
    dut.window.value = 64
    Clock(dut.clk_ref, REFERENCE_PS, unit="ps").start()
    await reset(dut, dut.clk_ref)

    # Edges come at delay + k periods and the window closes W cycles after release
    for window, period in ((64, 5300), (64, 3100), (100, 7900), (256, 8100)):
        task = cocotb.start_soon(divider(dut, period))
        count = await count_window(dut, window)
        expected = (window * REFERENCE_PS - 100) // period
        checks.expect(count == expected,
                      f"window {window}, period {period} ps: count {count}, expected {expected}")
        task.cancel()
        await Timer(5 * REFERENCE_PS, unit="ps")

    # A cancelled window gives no result
    task = cocotb.start_soon(divider(dut, 5000))
    dut.window.value = 64
    await FallingEdge(dut.clk_ref)
    dut.start.value = 1
    await FallingEdge(dut.clk_ref)
    dut.start.value = 0
    for _ in range(10):
        await FallingEdge(dut.clk_ref)
    dut.cancel.value = 1
    await FallingEdge(dut.clk_ref)
    dut.cancel.value = 0
    finished = False
    for _ in range(80):
        await RisingEdge(dut.clk_ref)
        finished |= dut.done.value == 1
    checks.expect(not finished and dut.div_run.value == 0, "a cancelled window stops the divider and reports nothing")
    task.cancel()
    checks.finish()


# Band search

BAND_MHZ = [2950 + 35 * band for band in range(16)]


def word_of(frequency_mhz):
    ratio = frequency_mhz / 125.0
    k = int(ratio)
    return (k << 24) | int(round((ratio - k) * MODULUS))


def count_of(window, frequency_mhz):
    return int(window * frequency_mhz * 1e6 / (16 * 125e6))


def target_q4(window, word):
    return (window * word) >> 24


async def answer_counts(dut, count_for, trials):
    """Answer each count request after a short delay, with count_for(request) as the count."""
    while True:
        await RisingEdge(dut.clk_ref)
        if dut.meas_req.value == 1:
            count = count_for()
            trials.append(count)
            for _ in range(3):
                await RisingEdge(dut.clk_ref)
            await FallingEdge(dut.clk_ref)
            dut.meas_count.value = count[-1]
            dut.meas_done.value = 1
            await FallingEdge(dut.clk_ref)
            dut.meas_done.value = 0


async def run_module(dut, count_for, read):
    """Start the module, answer its counts, and return read() on its done pulse with the trials."""
    trials = []
    task = cocotb.start_soon(answer_counts(dut, count_for, trials))
    await FallingEdge(dut.clk_ref)
    dut.start.value = 1
    await FallingEdge(dut.clk_ref)
    dut.start.value = 0
    await RisingEdge(dut.done)
    await ReadOnly()
    result = read()
    task.cancel()
    await FallingEdge(dut.clk_ref)
    return result, trials


async def search(dut, frequency_mhz, table=BAND_MHZ):
    word = word_of(frequency_mhz)
    dut.target_search.value = target_q4(256, word)
    dut.target_pick.value = target_q4(512, word)

    def count_for():
        band = int(dut.meas_band.value)
        window = 512 if dut.meas_pick.value == 1 else 256
        return (band, window, count_of(window, table[band]))

    return await run_module(dut, count_for, lambda: int(dut.band.value))


@cocotb.test()
async def band_search_cases(dut):
    """Binary search at vmid, then the nearer neighbour."""
    checks = Checks("band_search_cases")
    await start_module(dut, ("start", "cancel", "meas_done", "meas_count", "target_search", "target_pick"))

    # Targets just above band 7 and just below band 8, then both ends
    for frequency, expected in ((3200, 7), (3225, 8), (3196, 7), (3229, 8), (2900, 0), (3600, 15)):
        band, trials = await search(dut, frequency)
        checks.expect(band == expected, f"{frequency} MHz: band {band}, expected {expected}")
        if frequency == 3200:
            sar = [trial[0] for trial in trials if trial[1] == 256]
            checks.expect(sar == [8, 4, 6, 7], f"{frequency} MHz: trial bands {sar}, expected [8, 4, 6, 7]")
            pick = [trial[0] for trial in trials if trial[1] == 512]
            checks.expect(pick == [7, 8], f"{frequency} MHz: neighbours {pick}, expected [7, 8]")
    checks.finish()


# Trim

async def trim(dut, count_low, count_high, frequency_mhz, target):
    dut.target_trim.value = target_q4(1536, word_of(frequency_mhz))
    dut.cal_target.value = target

    def count_for():
        return (int(dut.meas_high.value), count_high if dut.meas_high.value == 1 else count_low)

    def read():
        return {"fail": int(dut.fail.value), "code": int(dut.code.value),
                "clamped": int(dut.clamped.value), "preset": int(dut.preset.value)}

    result, trials = await run_module(dut, count_for, read)
    result["order"] = [trial[0] for trial in trials]
    return result


@cocotb.test()
async def bw_trim_cases(dut):
    """Code from two counts, its clamps, and each failure."""
    checks = Checks("bw_trim_cases")
    await start_module(dut, ("start", "cancel", "meas_done", "meas_count", "target_trim", "cal_target"))

    # 2400 and 2436 counts span 3125 to 3172.5 MHz
    middle = 3150
    cases = [
        ("round down", 2400, 2436, middle, 626, dict(fail=0, code=5, clamped=0, preset=0)),
        ("round up", 2400, 2436, middle, 634, dict(fail=0, code=6, clamped=0, preset=0)),
        ("clamp low", 2400, 2436, middle, 300, dict(fail=0, code=0, clamped=1)),
        ("clamp high", 2400, 2436, middle, 1200, dict(fail=0, code=15, clamped=1)),
        ("preset vlo", 2400, 2436, 3127, 640, dict(fail=0, preset=1)),
        ("preset vhi", 2400, 2436, 3171, 640, dict(fail=0, preset=2)),
        ("no gain", 2418, 2418, 3149, 640, dict(fail=1)),
        ("negative gain", 2436, 2400, middle, 640, dict(fail=1)),
        ("target below", 2400, 2436, 3120, 640, dict(fail=1)),
        ("target above", 2400, 2436, 3180, 640, dict(fail=1)),
    ]
    for name, low, high, frequency, target, expected in cases:
        result = await trim(dut, low, high, frequency, target)
        wrong = {key: result[key] for key, value in expected.items() if result[key] != value}
        checks.expect(not wrong, f"{name}: {result}, expected {expected}")
        checks.expect(result["order"] == [0, 1], f"{name}: counts taken at {result['order']}, expected vlo then vhi")
    checks.finish()


# Lock detector

async def detector_cycle(dut, lateness, reset_ps, delay_ps):
    """Pulses of one detector cycle around the next reference edge, 8 ns ahead."""
    reference, divided = REFERENCE_PS, REFERENCE_PS + lateness
    clear = max(reference, divided) + reset_ps
    events = sorted([(reference, "up", 1), (divided, "dn", 1), (clear, "up", 0), (clear, "dn", 0),
                     (reference + delay_ps, "ref_late", 1), (reference + delay_ps + 4000, "ref_late", 0),
                     (divided + delay_ps, "div_late", 1), (divided + delay_ps + 2000, "div_late", 0)],
                    key=lambda event: event[0])
    now = 0
    for time, name, value in events:
        if time > now:
            await Timer(time - now, unit="ps")
            now = time
        getattr(dut, name).value = value


async def detector(dut, offsets, reset_ps=200, delay_ps=1000):
    """One detector cycle a reference period; offsets(n) is the divider's lateness in ps."""
    cycle = 0
    while True:
        await RisingEdge(dut.clk_ref)
        cocotb.start_soon(detector_cycle(dut, offsets(cycle), reset_ps, delay_ps))
        cycle += 1


async def run_cycles(dut, cycles):
    locked_at = None
    lost = 0
    for cycle in range(cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if locked_at is None and dut.locked.value == 1:
            locked_at = cycle
        lost += int(dut.lost.value)
    return locked_at, lost


@cocotb.test()
async def lock_detect_cases(dut):
    """Lock after 256 clean cycles, loss on 4 violations in 64, early and late dividers."""
    checks = Checks("lock_detect_cases")
    await start_module(dut, ("up", "dn", "ref_late", "div_late", "rst_pfd"))

    lateness = {"value": lambda cycle: 0}
    task = cocotb.start_soon(detector(dut, lambda cycle: lateness["value"](cycle)))

    async def phase(function, cycles):
        lateness["value"] = function
        return await run_cycles(dut, cycles)

    # Lock comes on the 256th clean cycle after the pfd reset
    dut.rst_pfd.value = 1
    await run_cycles(dut, 8)
    await FallingEdge(dut.clk_ref)
    dut.rst_pfd.value = 0
    locked_at, _ = await phase(lambda cycle: 0, 300)
    checks.expect(locked_at == 255, f"aligned: locked on edge {locked_at + 1 if locked_at is not None else None}"
                  " after the pfd reset, expected 256")

    # A late and an early divider both break lock within a few cycles
    for name, offset in (("late divider 2 ns", 2000), ("early divider 2 ns", -2000)):
        await phase(lambda cycle: 0, 300)
        checks.expect(dut.locked.value == 1, f"{name}: locked before the step")
        cycles_before = 0
        lateness["value"] = lambda cycle: offset
        for cycles_before in range(1, 20):
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            if dut.locked.value == 0:
                break
        checks.expect(dut.locked.value == 0 and cycles_before <= 8,
                      f"{name}: lock lost after {cycles_before} cycles, expected 8 or fewer")
        await phase(lambda cycle: offset, 300)
        checks.expect(dut.locked.value == 0, f"{name}: stays unlocked")

    # Errors under the delay are clean
    for offset in (600, -600):
        locked_at, _ = await phase(lambda cycle: offset, 300)
        checks.expect(locked_at is not None, f"divider {offset} ps off: locks")

    # One violation in 16 cycles is 4 in 64, one in 22 only 3
    for every, expect_lost in ((16, True), (22, False)):
        await phase(lambda cycle: 0, 300)
        _, lost = await phase(lambda cycle: 2000 if cycle % every == 0 else 0, 200)
        checks.expect((lost > 0) == expect_lost,
                      f"one violation in {every} cycles: lost {lost} times, expected {'some' if expect_lost else 'none'}")

    # The detector is clear while the pfd is in reset
    await phase(lambda cycle: 0, 300)
    await FallingEdge(dut.clk_ref)
    dut.rst_pfd.value = 1
    await run_cycles(dut, 4)
    checks.expect(dut.locked.value == 0, "pfd reset clears lock")
    await FallingEdge(dut.clk_ref)
    dut.rst_pfd.value = 0
    locked_at, _ = await run_cycles(dut, 300)
    checks.expect(locked_at == 255, f"after the pfd reset: locked on edge "
                  f"{locked_at + 1 if locked_at is not None else None}, expected 256")
    task.cancel()
    checks.finish()


# Divider-domain control and modulator

def phase_parts(error):
    whole = error.numerator // error.denominator
    return whole, error != whole


def trim_share(correction, load):
    """Cycles that load 0, 1 or 2 after a restart takes off P, at most 5 each."""
    if load >= 3:
        return 0
    return min(max(correction - 5 * load, 0), 5)


@cocotb.test()
async def div_control_hold_and_phase(dut):
    """P against the reference, the tracked phase edge by edge, and hold only under one cycle.

    Each divider reset draws a new restart correction, which the first three
    loads after it must take off P and leave out of the tracked phase.
    """
    from fractions import Fraction

    checks = Checks("div_control_hold_and_phase")
    generator = random.Random(7)
    for name in ("clk_div", "rst_div", "word", "word_toggle", "hold_req", "freeze_req", "force_req",
                 "correction"):
        getattr(dut, name).value = 0
    await reset(dut)
    correction = 0
    loads = 0
    last_trim = 0
    trimmed_loads = 0

    reference = Mash111()
    pending_x = [(16, 0)] * reference.latency
    error = Fraction(0)
    mismatches = phase_mismatches = bad_holds = holds = ahead_misses = 0
    ahead = None
    words = [(25, 10066330), (24, MODULUS - 1), (26, 1), (25, MODULUS // 2), (24, 0x5A5A5A)]
    toggle = 0

    for edge in range(6000):
        # Change the word now and then, and ask for a hold
        if edge % 1200 == 10:
            k, f = words[(edge // 1200) % len(words)]
            dut.word.value = (k << 24) | f
            toggle ^= 1
            dut.word_toggle.value = toggle
        dut.hold_req.value = int(generator.random() < 0.3)
        dut.freeze_req.value = int(edge % 500 in range(100, 120))
        dut.force_req.value = int(edge % 500 in range(105, 115))
        dut.rst_div.value = 0

        await Timer(2000, unit="ps")
        k_now, f_now = int(dut.K.value), int(dut.F.value)
        hold = int(dut.hold.value)
        force = int(dut.force_p.value)
        held_before = int(dut.hold_ack.value)
        frozen = int(dut.control.freeze_sync.value) >> 1
        before = error
        dut.clk_div.value = 1
        await ReadOnly()

        # Step the reference the same way
        if not hold:
            pending_x.append((k_now, f_now))
            k_then, f_then = pending_x.pop(0)
        p_expected = reference.clock(k_now, f_now, hold=bool(hold), force_p=bool(force))
        if force:
            last_trim = 0
        elif not hold:
            last_trim = trim_share(correction, loads)
            trimmed_loads += last_trim > 0
            loads += 1
        if not hold and not force:
            # Ratios are taken modulo 16, as P holds them
            step = (p_expected - k_then) % 16
            error += (step - 16 if step >= 8 else step) - Fraction(f_then, MODULUS)
        mismatches += int(dut.P.value) != (p_expected - last_trim) % 16
        whole, fraction = phase_parts(before)
        if edge > 8 and (dut.phase_whole.value.to_signed() != whole or int(dut.phase_fraction.value) != fraction):
            phase_mismatches += 1
            if phase_mismatches <= 5:
                print(f"edge {edge}: K {k_now} F {f_now} P {p_expected} hold {hold} force {force}, phase "
                      f"{dut.phase_whole.value.to_signed()} {int(dut.phase_fraction.value)}, reference {float(before):.4f}")
        if hold and not held_before and not frozen:
            holds += 1
            bad_holds += not -1 < before < 1

        # The hold's prediction must equal the phase that the next edge registers
        tracked = (dut.phase_whole.value.to_signed(), int(dut.phase_fraction.value))
        ahead_misses += ahead is not None and tracked != ahead
        ahead = (dut.control.phase_ahead.value.to_signed(), int(dut.control.fraction_ahead.value))
        await Timer(2000, unit="ps")
        dut.clk_div.value = 0
        # Clear the hold now and then through the divider reset
        if generator.random() < 0.05:
            await Timer(200, unit="ps")
            dut.rst_div.value = 1
            correction = generator.randrange(16)
            dut.correction.value = correction
            loads = 0
            await Timer(200, unit="ps")
            dut.rst_div.value = 0
        await Timer(600, unit="ps")

    checks.expect(mismatches == 0, f"P differs from the reference on {mismatches} of 6000 edges")
    checks.expect(phase_mismatches == 0, f"tracked phase differs from the reference on {phase_mismatches} edges")
    checks.expect(ahead_misses == 0, f"predicted phase differs from the next tracked phase on {ahead_misses} edges")
    checks.expect(holds > 100, f"{holds} holds seen, more than 100 expected")
    checks.expect(trimmed_loads > 100, f"{trimmed_loads} loads shortened by a correction, more than 100 expected")
    checks.expect(bad_holds == 0, f"{bad_holds} holds with the phase at one oscillator cycle or more")
    checks.finish()


# Registers

@cocotb.test()
async def regs_cases(dut):
    """Writes, reads and the FREQ write pulse."""
    checks = Checks("regs_cases")
    await start_module(dut, ("reg_write", "reg_addr", "reg_wdata", "band", "counts_valid", "trim", "state",
                 "locked", "lost_lock", "cal_fail", "trim_clamped", "vctrl_low", "vctrl_high"))

    async def write(address, data):
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0
        pulse = int(dut.freq_write.value)
        return pulse

    async def read(address):
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        return int(dut.reg_rdata.value)

    checks.expect(await read(1) == (25 << 24 | 10066330), "FREQ resets to K 25, F 10066330")
    checks.expect(await read(4) & 0xFFFF == 640, "TARGET resets to 640")
    checks.expect(await read(4) >> 16 == (1536 // 32) << 8 | 256 // 32, "CAL reads the two windows")
    pulse = await write(1, 26 << 24 | 12345)
    checks.expect(pulse == 1 and await read(1) == (26 << 24 | 12345), "FREQ write lands with one pulse")
    await FallingEdge(dut.clk_ref)
    checks.expect(dut.freq_write.value == 0, "the FREQ pulse lasts one cycle")
    await write(0, 3)
    checks.expect(dut.enable.value == 1 and dut.standby.value == 1, "CTRL sets enable and standby")
    await write(4, 0x1234)
    checks.expect(int(dut.cal_target.value) == 0x1234, "CAL sets TARGET")
    dut.state.value = 5
    dut.locked.value = 1
    dut.cal_fail.value = 1
    dut.vctrl_high.value = 1
    checks.expect(await read(5) == (1 << 9) | (1 << 6) | (1 << 4) | 5, "STATUS packs state, locked, cal_fail, vctrl_high")
    dut.band.value = 11
    dut.counts_valid.value = 1
    checks.expect(await read(2) == 16 | 11, "BAND reads the band and the counts' validity")
    checks.finish()
