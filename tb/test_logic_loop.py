"""Closed-loop cases of the control logic around the sampled model."""

import dataclasses
from collections import deque

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from makfrac.logic_checks import Checks
from makfrac.mash import MODULUS, Mash111
from makfrac.sampled import Params, Plant, linear_bands, nearest_band

REF_PS = 8000
FIRST_RISE_PS = 4000
SLICE_PS = 2000
SETTLE_PS = 1_000_000
VIOLATION_PS = 800

# Divider latency after a release, in oscillator cycles, and the restart error allowed
RESTART_CYCLES = 6
RESTART_LIMIT_PS = 500

CTRL, FREQ, BAND, TRIM, CAL, STATUS = range(6)
STATES = ["OFF", "START", "SEARCH", "TRIM", "ACQUIRE", "LOCKED", "STOP", "STANDBY", "CHECK",
          "STEP", "RETRIM", "PARK"]

# Fields of the harness's controls vector, most significant first
FIELDS = [("osc_en", 1), ("osc_fast", 1), ("pump_en", 1), ("pre_en", 1), ("sel_lo", 1),
          ("sel_hi", 1), ("c2_on", 1), ("div_rst", 1), ("pfd_rst", 1), ("en_out", 1),
          ("band", 4), ("trim", 4), ("p", 4)]
PLANT_CONTROLS = [name for name, _ in FIELDS if name != "en_out"]


def unpack(value):
    fields = {}
    for name, width in reversed(FIELDS):
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def status_fields(value):
    return {"state": STATES[value & 15] if (value & 15) < len(STATES) else str(value & 15),
            "locked": (value >> 4) & 1, "lost_lock": (value >> 5) & 1, "cal_fail": (value >> 6) & 1,
            "trim_clamped": (value >> 7) & 1, "vctrl_low": (value >> 8) & 1, "vctrl_high": (value >> 9) & 1}


def word_of(ratio):
    k = int(ratio)
    return (k << 24) | int(round((ratio - k) * MODULUS))


def shifted(params, hertz):
    """The same bank moved by hertz, as a drift of temperature would move it."""
    bands = tuple(tuple(coefficients[:-1]) + (coefficients[-1] + hertz,) for coefficients in params.bands)
    return dataclasses.replace(params, bands=bands)


def expected_trim(params, band, target, window):
    """Trim code from the model's counts at vlo and vhi."""
    counts = [window * params.frequency(band, v)[0] * params.t_ref / 16 for v in (params.vlo, params.vhi)]
    delta = counts[1] - counts[0]
    return min(max(round(target / delta) - 12, 0), 15)


class Loop:
    """The logic in Icarus and the sampled model, stepped together."""

    def __init__(self, dut, params, checks):
        self.dut = dut
        self.params = params
        self.checks = checks
        self.plant = None
        self.origin = 0
        self.controls = {}
        self.status = {}
        self.reference = Mash111()
        self.p_expected = None
        self.p_mismatches = 0
        self.p_checked = 0
        self.writes = deque()
        self.writing = False
        self.ref_edges = deque(maxlen=4096)
        self.div_edges = deque(maxlen=4096)
        self.trace = []
        self.window = int(dut.dut.M_TRIM.value)
        self.idle_start = None
        self.idle_voltage = None
        self.restart_cycles = RESTART_CYCLES
        self.pfd_releases = deque(maxlen=64)
        self.div_releases = deque(maxlen=64)

    # Time

    def now(self):
        return int(get_sim_time(unit="ps"))

    def plant_time(self, picoseconds):
        return (picoseconds - self.origin) * 1e-12

    def sim_time(self, seconds):
        return self.origin + int(round(seconds * 1e12))

    # Start

    async def reset(self):
        dut = self.dut
        for name in ("clk_div", "rst", "reg_write", "reg_addr", "reg_wdata", "up", "dn", "below", "above"):
            getattr(dut, name).value = 0
        dut.dnb.value = 1
        dut.reg_addr.value = STATUS
        await Timer(500, unit="ps")
        dut.rst.value = 1
        await Timer(1000, unit="ps")
        dut.rst.value = 0
        await RisingEdge(dut.clk_ref)
        self.new_plant(self.params.vmid)

    def new_plant(self, v_start, origin=None):
        """A plant whose time 0 is origin (now by default), a reference edge, with the logic's present controls."""
        self.origin = self.now() if origin is None else origin
        self.read_controls()
        self.plant = Plant(self.params, v_start=v_start, first_ref=self.params.t_ref, tail_charged=True,
                           restart_cycles=self.restart_cycles,
                           **{name: self.controls[name] for name in PLANT_CONTROLS})
        self.dut.below.value = self.plant.below
        self.dut.above.value = self.plant.above

    def drift(self, hertz):
        """Move the whole bank by hertz from now on."""
        self.change(shifted(self.params, hertz))

    def change(self, params):
        """Give the plant new parameters from now on."""
        self.params = params
        self.plant.params = params

    # Reading the logic

    def read_controls(self):
        controls = unpack(int(self.dut.controls.value))
        if self.p_expected is not None:
            self.p_checked += 1
            self.p_mismatches += int(self.dut.p_sequence.value) != self.p_expected
            self.p_expected = None
        if self.controls.get("pfd_rst") and not controls["pfd_rst"]:
            self.pfd_releases.append(self.now())
        if self.controls.get("div_rst") and not controls["div_rst"]:
            self.div_releases.append(self.now())
        changed = {name: value for name, value in controls.items()
                   if name in PLANT_CONTROLS and self.controls.get(name) != value}
        self.controls = controls
        return changed

    def read_status(self):
        if not self.writing:
            self.status = status_fields(int(self.dut.reg_rdata.value))

    # Stepping

    def apply(self, event, time_ps):
        name = event.name
        if name == "ref":
            if event.value:
                self.ref_edges.append(time_ps)
            return
        if name == "div":
            if event.value:
                self.div_edges.append(time_ps)
                hold, force, k, f = self.modulator()
                self.p_expected = self.reference.clock(k, f, hold=bool(hold), force_p=bool(force))
            self.dut.clk_div.value = event.value
        elif name == "dn":
            self.dut.dn.value = event.value
            self.dut.dnb.value = 1 - event.value
        else:
            getattr(self.dut, name).value = event.value

    def modulator(self):
        value = int(self.dut.modulator.value)
        return (value >> 30) & 1, (value >> 29) & 1, (value >> 24) & 31, value & (MODULUS - 1)

    def coarse(self):
        """True while P can't change between reference edges, so one slice a cycle serves."""
        if self.writes or self.writing:
            return False
        return bool(self.controls.get("div_rst")) or (
            self.controls.get("p") == 0 and self.status.get("state") in ("SEARCH", "TRIM", "STEP", "RETRIM"))

    async def step(self):
        """Run the plant and the logic to the next slice boundary."""
        now = self.now()
        slice_ps = REF_PS if self.coarse() else SLICE_PS
        offset = (now - FIRST_RISE_PS - 1) % slice_ps
        target = now + slice_ps - offset
        for event in self.plant.advance_to(self.plant_time(target)):
            time_ps = max(self.sim_time(event.time), now)
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            self.apply(event, time_ps)
        if target > now:
            await Timer(target - now, unit="ps")
        else:
            # An edge on the boundary itself: let its flops update before reading
            await Timer(1, unit="ps")

        # Read the controls after each reference edge, P after each slice
        position = (target - FIRST_RISE_PS - 1) % REF_PS
        changed = self.read_controls()
        if position == 0:
            self.read_status()
            self.trace.append((target, self.status.get("state"), dict(self.controls)))
        elif position == REF_PS // 2:
            await self.bus()
        changed = {name: value for name, value in changed.items() if name in PLANT_CONTROLS}
        if changed:
            self.plant.set(**changed)

    async def bus(self):
        """Drive a queued register write for one cycle, on the falling reference edge."""
        if self.writing:
            self.dut.reg_write.value = 0
            self.dut.reg_addr.value = STATUS
            self.writing = False
        elif self.writes:
            address, data = self.writes.popleft()
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_write.value = 1
            self.writing = True

    # Case actions

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes or self.writing:
            await self.step()

    async def run(self, microseconds):
        end = self.now() + int(microseconds * 1e6)
        while self.now() < end:
            await self.step()

    async def run_until(self, condition, microseconds):
        """Step until condition(self) holds at a reference edge; the time taken in us, or None."""
        start = self.now()
        end = start + int(microseconds * 1e6)
        while self.now() < end:
            await self.step()
            if (self.now() - FIRST_RISE_PS - 1) % REF_PS == 0 and condition(self):
                return (self.now() - start) * 1e-6
        return None

    async def idle(self, microseconds):
        """Standby with the oscillator off, without stepping the plant through each reference edge.

        The plant is run for 1 us so that its nodes share their charge, then
        left. At the end, or when the logic starts the oscillator, a new plant
        takes over at the node voltage less the leakage over the idle time.
        """
        await self.run(SETTLE_PS * 1e-6)
        quiet = self.controls["osc_en"] == 0 and self.controls["pump_en"] == 0
        self.checks.expect(quiet, f"standby: oscillator and pump off before idling ({self.controls})")
        start = self.now()
        voltage = self.plant.vctrl
        capacitance = self.params.c1 + self.params.c2 + self.params.c3 + self.params.c_input
        await First(Timer(int(microseconds * 1e6), unit="ps"), RisingEdge(self.dut.dut.osc_en))
        if (self.now() - FIRST_RISE_PS) % REF_PS != 0:
            await RisingEdge(self.dut.clk_ref)

        # Let the edge's outputs settle before they are read
        edge = self.now()
        await Timer(1, unit="ps")
        droop = self.params.leak * (edge - start) * 1e-12 / capacitance
        self.new_plant(voltage + droop, origin=edge)
        return voltage, droop

    # Figures

    def releases(self, since_ps, until_ps=None):
        """Times at which the detector left reset, from since_ps to until_ps."""
        until_ps = self.now() if until_ps is None else until_ps
        return [time for time in self.pfd_releases if since_ps <= time <= until_ps]

    def restart_error(self, since_ps, correction, until_ps=None):
        """Restart error left at the first pumped comparison after the last release in the interval, in ps.

        The divider's first edge after its release, less the reference edge
        of the release, less the correction in oscillator cycles: the error
        that the comparison would show with every ratio at K + F / 2^24.
        The modulator's own phase at that comparison is left out, as the
        loop carries it in lock as well.
        """
        releases = self.releases(since_ps, until_ps)
        if not releases:
            return None
        starts = [time for time in self.div_releases if time <= releases[-1]]
        if not starts:
            return None
        reference = max((time for time in self.ref_edges if time <= starts[-1]), default=None)
        divider = next((time for time in self.div_edges if time > starts[-1]), None)
        if reference is None or divider is None:
            return None
        _, _, k, f = self.modulator()
        cycle = REF_PS / (k + f / MODULUS)
        return divider - reference - correction * cycle

    def phase_settled(self, since_ps):
        """Time in us from since_ps after which every divider edge lies within 0.8 ns of a reference edge."""
        last_bad = since_ps
        references = sorted(self.ref_edges)
        for edge in self.div_edges:
            if edge < since_ps:
                continue
            nearest = min(references, key=lambda reference: abs(reference - edge))
            if abs(edge - nearest) > VIOLATION_PS:
                last_bad = edge
        return (last_bad - since_ps) * 1e-6

    def states_since(self, since_ps):
        return [state for time, state, _ in self.trace if time >= since_ps]

    def finish(self):
        self.checks.expect(self.p_checked > 0 and self.p_mismatches == 0,
                           f"P against the reference modulator: {self.p_mismatches} of {self.p_checked} "
                           "divider edges differ")


async def start_loop(dut, case, params):
    """Reset the logic with a fresh plant; shortened trim windows get a TARGET scaled to match."""
    checks = Checks(case)
    loop = Loop(dut, params, checks)
    await loop.reset()
    if loop.window != 1536:
        await loop.write(CAL, round(640 * loop.window / 1536))
    return loop, checks


async def cold_start(loop, ratio, label):
    """Write FREQ, enable, and check the calibration against the model."""
    checks, params = loop.checks, loop.params
    await loop.write(FREQ, word_of(ratio))
    start = loop.now()
    await loop.write(CTRL, 1)
    fast_cycles = 0
    took = await loop.run_until(lambda state: state.status.get("state") == "LOCKED"
                                or state.status.get("cal_fail"), 80)
    fast_cycles = sum(1 for time, _, controls in loop.trace if time >= start and controls["osc_fast"])
    check_restart(loop, start, f"{label}: cold start", trial=True)
    f_target = ratio / params.t_ref
    band = loop.controls["band"]
    expected_band = nearest_band(params, f_target)
    checks.expect(took is not None and took <= 60 and loop.status["state"] == "LOCKED",
                  f"{label}: locked {took} us after enable, limit 60 us")
    checks.expect(band == expected_band, f"{label}: band {band}, nearest to vmid {expected_band}")
    target = int(loop.dut.dut.cal_target.value)
    trim = loop.controls["trim"]
    model = expected_trim(params, band, target, loop.window)
    checks.expect(abs(trim - model) <= 1, f"{label}: trim {trim}, model {model}")
    checks.expect(0 < fast_cycles <= 126, f"{label}: oscillator filter bypass for {fast_cycles} cycles, 125 expected")
    await loop.run(0.02)
    checks.expect(loop.controls["en_out"] == 1, f"{label}: fabric clock enabled in lock")
    bad = [state for time, state, controls in loop.trace
           if time >= start and controls["pump_en"] and state in ("START", "SEARCH", "TRIM")]
    checks.expect(not bad, f"{label}: pump off through search and trim")
    return took


async def standby_and_wake(loop, microseconds, label):
    """Enter standby, idle, wake; check the relock and the modulator sequence."""
    checks = loop.checks
    await loop.write(CTRL, 3)
    stopped = await loop.run_until(lambda state: state.status.get("state") == "STANDBY", 30)
    checks.expect(stopped is not None, f"{label}: standby reached {stopped} us after the request")
    checks.expect(loop.controls["en_out"] == 0, f"{label}: fabric clock gated in standby")
    whole = loop.dut.dut.divider_control.phase_whole.value.to_signed()
    fraction = int(loop.dut.dut.divider_control.phase_fraction.value)
    checks.expect(whole == 0 or (whole == -1 and fraction), f"{label}: modulator held with its phase under one "
                  f"cycle (whole part {whole}, fraction {'above' if fraction else 'at'} zero)")

    # Idle, with the refreshes that fall due
    refreshes = 0
    end = loop.now() + int(microseconds * 1e6)
    while loop.now() < end - SETTLE_PS - REF_PS:
        await loop.idle((end - loop.now()) * 1e-6 - 1)
        if loop.controls["osc_en"]:
            refreshes += 1
            done = await loop.run_until(lambda state: state.status.get("state") == "STANDBY", 100)
            checks.expect(done is not None, f"{label}: refresh {refreshes} back in standby after {done} us")
            if done is None:
                break

    # Wake
    wake = loop.now()
    await loop.write(CTRL, 1)
    took = await loop.run_until(lambda state: state.status.get("state") == "LOCKED", 20)
    check_restart(loop, wake, f"{label}: wake")
    settled = loop.phase_settled(wake)
    checks.expect(took is not None, f"{label}: locked {took} us after the wake")
    checks.expect(settled <= 6, f"{label}: divider within 0.8 ns of the reference {settled:.2f} us after the wake, "
                  "limit 6 us")
    await loop.run(0.02)
    checks.expect(loop.controls["en_out"] == 1, f"{label}: fabric clock back after the wake")
    return refreshes


def state(name):
    return lambda loop: loop.status.get("state") == name


def check_restart(loop, since, label, trial=False, restarts=True):
    """The restart trial's count of releases, and the error left at the first pumped comparison."""
    checks = loop.checks
    releases = loop.releases(since)
    rounds = int(loop.dut.dut.control.TRIAL_ROUNDS.value)
    expected = 4 * rounds + 1 if trial else int(restarts)
    correction = int(loop.dut.dut.control.correction.value)
    checks.expect(len(releases) == expected, f"{label}: detector released {len(releases)} times, "
                  f"{expected} expected")
    if trial and len(releases) == expected:
        print(f"{label}: restart trial took {(releases[-1] - releases[0]) * 1e-6:.3f} us, "
              f"correction {correction} cycles")
    if not restarts:
        return
    error = loop.restart_error(since, correction)
    checks.expect(error is not None and abs(error) <= RESTART_LIMIT_PS,
                  f"{label}: restart error {error if error is None else round(error)} ps at the first pumped "
                  f"comparison with a correction of {correction} cycles, limit {RESTART_LIMIT_PS} ps")


def unlocked(loop):
    return not loop.status.get("locked")


async def enter_standby(loop, label):
    await loop.write(CTRL, 3)
    took = await loop.run_until(state("STANDBY"), 100)
    loop.checks.expect(took is not None, f"{label}: standby reached {took} us after the request")
    return took


async def wait_refresh(loop, label, microseconds=600):
    """Idle until the logic starts a refresh."""
    end = loop.now() + int(microseconds * 1e6)
    while loop.now() < end - SETTLE_PS - REF_PS:
        await loop.idle((end - loop.now()) * 1e-6 - 1)
        if loop.controls["osc_en"]:
            return True
    loop.checks.expect(False, f"{label}: no refresh within {microseconds} us")
    return False


async def wake(loop, label, band, trim, restarts=True):
    """Wake and check the relock, the kept band and trim, and C2.

    A wake during a refresh's pumped relock goes on with that relock, so
    restarts is False for it and no restart is looked for.
    """
    checks = loop.checks
    start = loop.now()
    checked, mismatches = loop.p_checked, loop.p_mismatches
    await loop.write(CTRL, 1)
    await loop.run(0.05)
    checks.expect(loop.controls["c2_on"] == 1, f"{label}: C2 connected after the wake")
    took = await loop.run_until(state("LOCKED"), 20)
    check_restart(loop, start, f"{label}: wake", restarts=restarts)
    checks.expect(loop.p_checked - checked >= 8 and loop.p_mismatches == mismatches,
                  f"{label}: the first {loop.p_checked - checked} ratios after the wake continue the "
                  f"modulator's sequence ({loop.p_mismatches - mismatches} differ)")
    settled = loop.phase_settled(start)
    checks.expect(took is not None, f"{label}: locked {took} us after the wake")
    checks.expect(settled <= 6, f"{label}: divider within 0.8 ns of the reference {settled:.2f} us "
                  "after the wake, limit 6 us")
    checks.expect((loop.controls["band"], loop.controls["trim"]) == (band, trim),
                  f"{label}: band and trim {loop.controls['band']} and {loop.controls['trim']} after the wake, "
                  f"{band} and {trim} before the standby")
    checks.expect(not loop.status["cal_fail"], f"{label}: no cal_fail")
    return took


async def long_standby(loop, microseconds, label):
    """Standby of a given length with its refreshes; returns the refreshes and those that opened C2.

    A refresh falls due after every 62,500 reference cycles spent in standby
    itself, so the time that the refreshes take is left out of the count.
    """
    checks = loop.checks
    band, trim = loop.controls["band"], loop.controls["trim"]
    begin = loop.now()
    await enter_standby(loop, label)
    whole = loop.dut.dut.divider_control.phase_whole.value.to_signed()
    fraction = int(loop.dut.dut.divider_control.phase_fraction.value)
    checks.expect(whole == 0 or (whole == -1 and fraction), f"{label}: modulator held with its phase under one "
                  f"cycle (whole part {whole}, fraction {'above' if fraction else 'at'} zero)")
    checks.expect(loop.controls["en_out"] == 0, f"{label}: fabric clock gated in standby")
    refreshes = retrims = 0
    resting = loop.now()
    waits = []
    end = begin + int(microseconds * 1e6)
    while loop.now() < end - SETTLE_PS - REF_PS:
        await loop.idle((end - loop.now()) * 1e-6 - 1)
        if not loop.controls["osc_en"]:
            continue
        refreshes += 1
        start = loop.now()
        waits.append(start - resting)
        done = await loop.run_until(state("STANDBY"), 100)
        resting = loop.now()
        checks.expect(done is not None and not loop.status["cal_fail"] and not loop.status["lost_lock"],
                      f"{label}: refresh {refreshes} back in standby after {done} us, no cal_fail or lost_lock")
        opened = [time for time, _, controls in loop.trace if time >= start and not controls["c2_on"]]
        gated = [time for time, _, controls in loop.trace if time >= start and controls["en_out"]]
        checks.expect(not gated, f"{label}: fabric clock gated through refresh {refreshes}")
        retrims += bool(opened)
        if done is None:
            break
    expected = max(0, int((end - begin - refresh_time(loop, begin)) // 500_000_000))
    checks.expect(refreshes == expected, f"{label}: {refreshes} refreshes, {expected} expected")
    late = [round(wait / REF_PS) for wait in waits if abs(wait - 500_000_000) > REF_PS]
    checks.expect(not late, f"{label}: every refresh 62,500 cycles after the last stop ({late} cycles seen)")
    await wake(loop, label, band, trim if not retrims else loop.controls["trim"])
    return refreshes, retrims


def refresh_time(loop, since):
    """Time out of standby since the given time, in ps."""
    awake = [time for time, state_name, _ in loop.trace if time >= since and state_name != "STANDBY"]
    return len(awake) * REF_PS


# Cases

@cocotb.test()
async def cold_start_middle(dut):
    """Cold start at 3.2 GHz, FREQ writes inside and outside the band, standby 1 us, lock detector."""
    loop, checks = await start_loop(dut, "cold_start_middle", Params())
    await cold_start(loop, 25.6, "3.2 GHz")

    # FREQ inside the counts goes to the modulator alone
    band = loop.controls["band"]
    start = loop.now()
    await loop.write(FREQ, word_of(25.61))
    await loop.run(6)
    states = set(loop.states_since(start))
    checks.expect(states <= {"LOCKED", "ACQUIRE"} and loop.controls["band"] == band,
                  f"FREQ inside the counts: states {sorted(states)}, band {loop.controls['band']} (was {band})")
    checks.expect(int(dut.dut.K.value) == 25 and int(dut.dut.F.value) == word_of(25.61) & (MODULUS - 1),
                  "FREQ inside the counts reaches the modulator")
    checks.expect(loop.status["locked"] and loop.phase_settled(start) <= 6, "FREQ inside the counts: locked")

    # FREQ outside reruns search and trim
    start = loop.now()
    await loop.write(FREQ, word_of(25.9))
    took = await loop.run_until(state("LOCKED"), 80)
    f_target = 25.9 / loop.params.t_ref
    checks.expect("SEARCH" in loop.states_since(start) and took is not None and took <= 60,
                  f"FREQ outside the counts: search rerun, locked after {took} us")
    checks.expect(loop.controls["band"] == nearest_band(loop.params, f_target),
                  f"FREQ outside the counts: band {loop.controls['band']}, "
                  f"nearest {nearest_band(loop.params, f_target)}")

    # Standby of 1 us
    await long_standby(loop, 1, "standby 1 us")

    # FREQ write in standby starts a refresh at once
    band, trim = loop.controls["band"], loop.controls["trim"]
    await enter_standby(loop, "FREQ in standby")
    await loop.idle(20)
    await loop.write(FREQ, word_of(25.905))
    await loop.run(0.05)
    checks.expect(loop.controls["osc_en"] == 1, "FREQ in standby: the refresh starts at once")
    done = await loop.run_until(state("STANDBY"), 100)
    checks.expect(done is not None and int(dut.dut.F.value) == word_of(25.905) & (MODULUS - 1),
                  f"FREQ in standby: new word in the modulator, back in standby after {done} us")
    await wake(loop, "FREQ in standby", band, trim)

    # An early and a late divider both break lock
    # The oscillator runs 50 MHz off for 0.2 us, about 3 ns of phase.
    for hertz, label in ((50e6, "early divider"), (-50e6, "late divider")):
        await loop.run(3)
        checks.expect(loop.status["locked"], f"{label}: locked before")
        loop.drift(hertz)
        await loop.run(0.2)
        loop.drift(-hertz)
        took = await loop.run_until(unlocked, 1)
        checks.expect(took is not None and loop.status["lost_lock"],
                      f"{label}: lock lost {took} us after the phase step, limit 1 us")
        took = await loop.run_until(state("LOCKED"), 20)
        checks.expect(took is not None, f"{label}: locked again after {took} us")

    # A railed loop flags lost_lock
    await loop.run(3)
    loop.drift(80e6)
    took = await loop.run_until(unlocked, 2)
    checks.expect(took is not None and took <= 1, f"railed loop: lock lost {took} us after an 80 MHz drift, limit 1 us")
    loop.finish()
    checks.finish()


@cocotb.test()
async def cold_start_bottom(dut):
    """Cold start at the bottom of the range and a standby of 1 ms."""
    loop, checks = await start_loop(dut, "cold_start_bottom", Params())
    await cold_start(loop, 24.96, "3.12 GHz")
    refreshes, retrims = await long_standby(loop, 1000, "standby 1 ms")
    checks.expect(refreshes >= 1 and retrims == 0, f"standby 1 ms: {retrims} retrims, none expected")
    loop.finish()
    checks.finish()


@cocotb.test()
async def cold_start_top(dut):
    """Cold start at the top of the range and a standby of 10 ms."""
    loop, checks = await start_loop(dut, "cold_start_top", Params())
    await cold_start(loop, 26.24, "3.28 GHz")
    refreshes, retrims = await long_standby(loop, 10000, "standby 10 ms")
    checks.expect(retrims == refreshes // 16, f"standby 10 ms: {retrims} retrims in {refreshes} refreshes, "
                  f"{refreshes // 16} expected")
    model = expected_trim(loop.params, loop.controls["band"], int(dut.dut.cal_target.value), loop.window)
    checks.expect(abs(loop.controls["trim"] - model) <= 1, f"standby 10 ms: trim {loop.controls['trim']} after the "
                  f"retrim, model {model}")
    loop.finish()
    checks.finish()


async def wake_in_refresh(loop, label, condition, delay_us=0.5, limit_us=600, restarts=True):
    """Standby, then wake when condition holds during a refresh; check the restore and relock."""
    band, trim = loop.controls["band"], loop.controls["trim"]
    await enter_standby(loop, label)
    while True:
        if not await wait_refresh(loop, label, limit_us):
            return
        took = await loop.run_until(lambda loop: condition(loop) or loop.status.get("state") == "STANDBY", 100)
        if took is not None and loop.status.get("state") != "STANDBY":
            break
    await loop.run(delay_us)
    await wake(loop, label, band, trim, restarts)


def in_state(name, phase=None):
    def condition(loop):
        if loop.status.get("state") != name:
            return False
        return phase is None or int(loop.dut.dut.control.phase.value) == phase
    return condition


@cocotb.test()
async def refresh_wakes(dut):
    """A wake at each step of a refresh, then a refresh that steps the band and a FREQ write."""
    loop, checks = await start_loop(dut, "refresh_wakes", Params())
    await cold_start(loop, 25.6, "3.2 GHz")

    await wake_in_refresh(loop, "wake in the oscillator wait", in_state("ACQUIRE", 0), delay_us=0.02)
    await wake_in_refresh(loop, "wake in the refresh relock", in_state("ACQUIRE", 2), restarts=False)
    await wake_in_refresh(loop, "wake in the retrim counts", in_state("RETRIM", 1), delay_us=5, limit_us=1200)
    await wake_in_refresh(loop, "wake in the refresh stop", in_state("STOP"), delay_us=0.01)

    # Drift in standby so that the refresh's relock lands above vhi
    band, trim = loop.controls["band"], loop.controls["trim"]
    await enter_standby(loop, "wake in the band step")
    loop.drift(-15e6)
    if await wait_refresh(loop, "wake in the band step"):
        took = await loop.run_until(in_state("STEP", 1), 100)
        checks.expect(took is not None, f"wake in the band step: band step started {took} us into the refresh")
        await loop.run(5)
        checks.expect(loop.controls["c2_on"] == 0, "wake in the band step: C2 open through the counts")
        await wake(loop, "wake in the band step", band, trim)

    # Standby entry with vctrl above vhi steps the band before it stops
    band = loop.controls["band"]
    start = loop.now()
    await enter_standby(loop, "entry band step")
    valid = int(dut.dut.counts_valid.value)
    checks.expect("STEP" in loop.states_since(start) and loop.controls["band"] == band + 1 and not valid,
                  f"entry band step: band {loop.controls['band']} (was {band}), counts valid {valid}")
    await wake(loop, "entry band step", band + 1, loop.controls["trim"])

    # A refresh that steps the band marks the counts invalid
    band = loop.controls["band"]
    await enter_standby(loop, "refresh band step")
    loop.drift(-30e6)
    if await wait_refresh(loop, "refresh band step"):
        done = await loop.run_until(state("STANDBY"), 100)
        valid = int(dut.dut.counts_valid.value)
        checks.expect(done is not None and loop.controls["band"] == band + 1 and not valid,
                      f"refresh band step: band {loop.controls['band']} (was {band}), counts valid {valid}, "
                      f"back in standby after {done} us")
    await wake(loop, "refresh band step", band + 1, loop.controls["trim"])

    # The next FREQ write reruns search and trim, even inside the old counts
    start = loop.now()
    await loop.write(FREQ, word_of(25.61))
    took = await loop.run_until(state("LOCKED"), 80)
    checks.expect("SEARCH" in loop.states_since(start) and took is not None,
                  f"FREQ after a band step: search rerun, locked after {took} us")
    loop.finish()
    checks.finish()


async def limit_case(dut, case, f_vmid_band0, drift, label):
    params = dataclasses.replace(Params(), bands=linear_bands(f_vmid_band0, 35.2e6, 125e6, 0.575))
    loop, checks = await start_loop(dut, case, params)
    await cold_start(loop, 25.6, label)
    band, trim = loop.controls["band"], loop.controls["trim"]
    await enter_standby(loop, label)
    loop.drift(drift)
    if await wait_refresh(loop, label):
        start = loop.now()
        done = await loop.run_until(state("STANDBY"), 100)
        checks.expect(done is not None, f"{label}: refresh back in standby after {done} us")
        checks.expect("STEP" in loop.states_since(start), f"{label}: the refresh tried a band step")
        checks.expect(loop.controls["band"] == band and loop.controls["trim"] == trim
                      and not loop.status["cal_fail"] and not loop.status["lost_lock"],
                      f"{label}: band {loop.controls['band']} and trim {loop.controls['trim']} kept "
                      f"(were {band} and {trim}), no cal_fail or lost_lock")
    await wake(loop, label, band, trim)
    return loop, checks


async def refresh_timeout(loop, label, restored):
    """A refresh that can't relock parks the loop with lost_lock, and the wake runs a cold start.

    The pump is made to give no current for the refresh, and restored is the
    plant that the wake then calibrates.
    """
    checks = loop.checks
    await enter_standby(loop, label)
    loop.change(dataclasses.replace(shifted(loop.params, 10e6), iunit=1e-12))
    if await wait_refresh(loop, label):
        took = await loop.run_until(state("PARK"), 30)
        checks.expect(took is not None and 10 <= took <= 12, f"{label}: parked {took} us into the refresh, "
                      "after the 10 us relock limit")
        await loop.run(0.05)
        checks.expect(loop.status["lost_lock"] and not loop.status["cal_fail"] and not loop.controls["osc_en"],
                      f"{label}: lost_lock set, cal_fail clear, oscillator off ({loop.status})")
    loop.change(restored)
    start = loop.now()
    await loop.write(CTRL, 1)
    took = await loop.run_until(state("LOCKED"), 80)
    states = sorted(set(loop.states_since(start)))
    checks.expect("START" in states and took is not None and took <= 60,
                  f"{label}: the wake ran a cold start and locked after {took} us (states {states})")


@cocotb.test()
async def band_floor(dut):
    """A refresh at band 0 whose vwin flag asks for a lower band, then a refresh that can't relock."""
    loop, checks = await limit_case(dut, "band_floor", 3.2e9, 25e6, "band 0, vctrl below vlo")
    await refresh_timeout(loop, "refresh relock time-out", shifted(loop.params, -25e6))
    loop.finish()
    checks.finish()


@cocotb.test()
async def band_ceiling(dut):
    """A refresh at band 15 whose vwin flag asks for a higher band."""
    loop, checks = await limit_case(dut, "band_ceiling", 3.2e9 - 15 * 35.2e6, -25e6, "band 15, vctrl above vhi")
    loop.finish()
    checks.finish()


@cocotb.test()
async def calibration_fails(dut):
    """A target above every band ends in cal_fail with the loop parked."""
    loop, checks = await start_loop(dut, "calibration_fails", Params())
    await loop.write(FREQ, word_of(29.0))
    await loop.write(CTRL, 1)
    took = await loop.run_until(lambda loop: loop.status.get("cal_fail"), 80)
    await loop.run(0.1)
    controls = loop.controls
    checks.expect(took is not None and took <= 60, f"cal_fail {took} us after enable")
    checks.expect(loop.status["state"] == "PARK" and not controls["pump_en"] and controls["pfd_rst"]
                  and not controls["en_out"] and not loop.status["locked"],
                  f"parked: state {loop.status['state']}, pump {controls['pump_en']}, fabric {controls['en_out']}")
    await loop.write(CTRL, 3)
    await loop.run(2)
    checks.expect(loop.status["state"] == "PARK", f"standby refused while parked: state {loop.status['state']}")
    loop.finish()
    checks.finish()
