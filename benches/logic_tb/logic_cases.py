import contextlib
import dataclasses
import json
import math
import os
import random
from fractions import Fraction

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

import model
from model import harness

RESULTS = os.environ.get("LOGIC_RESULTS")

(IDLE, RATIO_LOAD, PRESET, SEARCH, CALIBRATE, CAL_RETURN, ACQUIRE, TRIM, LOCKED, GATE_CLOSE, REF_WAIT,
 FAIL) = range(12)
STATE_NAMES = ["IDLE", "RATIO_LOAD", "PRESET", "SEARCH", "CALIBRATE", "CAL_RETURN", "ACQUIRE", "TRIM", "LOCKED",
               "GATE_CLOSE", "REF_WAIT", "FAIL"]

RATIO, CONTROL, STATUS, TRIM_CODE = range(4)
RUN, TRIM_ENABLE, BAND_FORCE, GAIN_FORCE = 1, 2, 4, 8
CONTROL_RESET = RUN | TRIM_ENABLE | (3 << 4) | (8 << 8)
# band 8 and g = 1 forced, trim off: a quick way to lock on clocks driven from the bench
FORCED = RUN | BAND_FORCE | GAIN_FORCE | (3 << 4) | (8 << 8)

T_TARGET = 146
REF_PS = 4000
WINDOW_PS = 64 * REF_PS
REFLOSS_LIMIT = 16
LOCK_LIMIT_US = 3.0
SEED = 20

# duty trim: 37 reference cycles from a code to its comparator clock, 38 a decision and 14 decisions
SETTLE_CYCLES = 37
DECISION_CYCLES = 38
TRIM_CYCLES = 14 * DECISION_CYCLES
HALF_STEP = 0.5 + 1e-9
# crossing codes and comparator offsets in codes: even and odd first + second + 1, and a crossing on a code
CROSSINGS = ((64.0, 0.0), (37.3, 0.0), (90.8, 0.0), (50.25, 2.6), (101.7, -1.4), (20.9, 0.35), (75.5, -3.2))


# records

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        self.figures = {}

    def check(self, ok, text):
        self.checks += 1
        if not ok:
            self.failed.append(text)
            cocotb.log.error("%s: %s", self.name, text)
        return bool(ok)

    def figure(self, name, value):
        self.figures[name] = value

    def write(self):
        if RESULTS is None:
            return
        with open(RESULTS, "a") as results:
            results.write(json.dumps({"case": self.name, "checks": self.checks, "failed": self.failed,
                                      "figures": self.figures}) + "\n")


@contextlib.contextmanager
def recorded(*cases):
    try:
        yield
    except Exception as error:
        for case in cases:
            case.check(False, f"the run stopped: {error!r}")
        raise
    finally:
        for case in cases:
            case.write()


# access

def now_ps():
    return round(get_sim_time("ps"))


def value(handle):
    return int(handle.value)


def state(dut):
    return value(dut.control.state)


def state_name(code):
    return "no state" if code is None else STATE_NAMES[code]


async def wait_until(time_ps):
    delay = time_ps - now_ps()
    if delay > 0:
        await Timer(delay, "ps")


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS


async def read(dut, address):
    dut.reg_addr.value = address
    await Timer(1, "ps")
    word = value(dut.reg_rdata)
    dut.reg_addr.value = STATUS
    return word


async def ref_cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ref_clk)


async def until_state(dut, wanted, limit_cycles):
    """Wait on reference edges until the sequencer is in one of the wanted states; False after limit_cycles."""
    wanted = (wanted,) if isinstance(wanted, int) else tuple(wanted)
    for _ in range(limit_cycles):
        if state(dut) in wanted:
            return True
        await RisingEdge(dut.ref_clk)
    return state(dut) in wanted


def inputs_idle(dut):
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0
    dut.slip.value = 0
    dut.dec.value = 0


def ratio_word(m, s):
    return (s << 4) | m


def legal(m, s):
    return 4 <= m <= 6 and not (m == 6 and s != 0)


# watching the outputs

class Monitor:
    """Checks that hold in every case, on every change of the outputs that they name."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.div_since_ref = 0
        self.refloss = []
        self.gate_fell = None
        self.gate_opened = False
        self.broken = set()
        signals = (dut.gate_en, dut.lock, dut.run, dut.gate_rst, dut.en, dut.ref_lost)
        self.tasks = [cocotb.start_soon(task()) for task in (self._ref, self._div, self._lost, self._released)]
        self.tasks += [cocotb.start_soon(self._outputs(signal)) for signal in signals]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def rule(self, ok, kind, text):
        if not ok and kind not in self.broken:
            self.broken.add(kind)
            self.case.check(False, f"{text} at {now_ps() / 1000:.1f} ns")

    def close(self):
        for kind in ("gate out of lock", "ring stopped with the buffer out of reset", "ring stopped with the gate open",
                     "ring stopped before the gate closed", "en or gate_en high with the reference lost",
                     "release before the sequencer left lock"):
            self.case.check(kind not in self.broken, f"no {kind}")

    async def _ref(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.div_since_ref = 0

    async def _div(self):
        while True:
            await RisingEdge(self.dut.div_clk)
            self.div_since_ref += 1

    async def _lost(self):
        while True:
            await RisingEdge(self.dut.ref_lost)
            self.refloss.append(self.div_since_ref)

    async def _released(self):
        while True:
            await FallingEdge(self.dut.ref_lost)
            self.rule(not value(self.dut.seq_gate_en) and not value(self.dut.seq_lock),
                      "release before the sequencer left lock", "ref_lost fell with the sequencer's gate or lock high")

    async def _outputs(self, signal):
        dut = self.dut
        while True:
            await ValueChange(signal)
            await ReadOnly()
            gate, lock, run = value(dut.gate_en), value(dut.lock), value(dut.run)
            if gate:
                self.gate_opened = True
                self.gate_fell = None
            elif self.gate_opened and self.gate_fell is None:
                self.gate_fell = now_ps()
            self.rule(not gate or (lock and state(dut) == LOCKED), "gate out of lock", "gate_en high out of lock")
            self.rule(run or value(dut.gate_rst), "ring stopped with the buffer out of reset",
                      "run low with gate_rst low")
            self.rule(run or not gate, "ring stopped with the gate open", "run low with gate_en high")
            if not run and self.gate_opened:
                closed_for = now_ps() - (self.gate_fell if self.gate_fell is not None else now_ps())
                self.rule(closed_for >= 2 * REF_PS, "ring stopped before the gate closed",
                          f"run fell {closed_for} ps after gate_en")
                self.gate_opened = False
            self.rule(not value(dut.ref_lost) or not (value(dut.en) or gate),
                      "en or gate_en high with the reference lost", "en or gate_en high while ref_lost is high")


def refloss_checks(case, monitor, expected):
    case.check(len(monitor.refloss) == expected, f"ref_lost rose {len(monitor.refloss)} times, expected {expected}")
    for cycles in monitor.refloss:
        case.check(cycles <= REFLOSS_LIMIT, f"ref_lost {cycles} divided cycles after the last reference edge")
    if monitor.refloss:
        case.figure("refloss_cycles", max(monitor.refloss))


# clocks driven from the bench

class Reference:
    def __init__(self, dut, first_ps):
        self.dut = dut
        self.period = REF_PS
        self.next = first_ps
        self.stop_at = None
        self.resumed = Event()
        self.last = None
        self.task = cocotb.start_soon(self.run())

    def stop(self, at_ps):
        self.stop_at = at_ps

    def resume(self, at_ps):
        self.next = at_ps
        self.stop_at = None
        self.resumed.set()

    def stopped(self):
        return self.stop_at is not None and self.next >= self.stop_at

    async def run(self):
        while True:
            if self.stopped():
                self.resumed.clear()
                await self.resumed.wait()
                continue
            await wait_until(self.next)
            if self.stopped():
                continue
            self.dut.ref_clk.value = 1
            self.last = self.next
            await wait_until(self.next + self.period // 2)
            self.dut.ref_clk.value = 0
            self.next += self.period


class Divided:
    """div_clk as pulse_swallow gives it: high for one pclk period from each div edge, silent while run is low."""

    def __init__(self, dut, first_ps, modulus=5):
        self.dut = dut
        self.period = REF_PS
        self.modulus = modulus
        self.next = first_ps
        self.shift = None
        self.falls = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await wait_until(self.next)
            if value(self.dut.run):
                self.dut.div_clk.value = 1
                await wait_until(self.next + self.period // self.modulus)
                self.dut.div_clk.value = 0
                self.falls.append(now_ps())
                self.falls = self.falls[-8:]
            self.next += self.period + (self.shift() if self.shift is not None else 0)


class Prescaled:
    """pclk at count_of() edges a 64-cycle window, each rate periodic from the moment it was set, so that every
    window over it counts exactly."""

    def __init__(self, dut, count_of):
        self.dut = dut
        self.count_of = count_of
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        count, base, index = None, now_ps(), 0
        while True:
            wanted = self.count_of()
            if wanted != count:
                count, base, index = wanted, now_ps() + 1, 0
            period = Fraction(WINDOW_PS, count)
            rise = base + round(index * period)
            await wait_until(rise)
            if value(self.dut.run):
                self.dut.pclk.value = 1
                await wait_until(base + round((index + Fraction(1, 2)) * period))
                self.dut.pclk.value = 0
            else:
                await wait_until(rise + 1)
            index += 1


class Clocks:
    def __init__(self, dut, div_first, pclk_count):
        self.reference = Reference(dut, first_ps=3000)
        self.divided = Divided(dut, first_ps=div_first)
        self.prescaled = Prescaled(dut, pclk_count if callable(pclk_count) else (lambda: pclk_count))

    def cancel(self):
        for driver in (self.reference, self.divided, self.prescaled):
            driver.task.cancel()


async def reset_direct(dut, div_first=3000, pclk_count=64, old=None):
    if old is not None:
        old.cancel()
    inputs_idle(dut)
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.pclk.value = 0
    await Timer(1, "ns")
    clocks = Clocks(dut, div_first, pclk_count)
    await Timer(40, "ns")
    dut.rst_n.value = 1
    # the register block leaves reset two reference edges later
    await ref_cycles(dut, 3)
    return clocks


async def lock_direct(dut):
    """Lock on the bench's clocks with band and gain forced. The trim is off, so the gate opens at lock."""
    await RisingEdge(dut.ref_clk)
    await write(dut, CONTROL, FORCED)
    for _ in range(600):
        await RisingEdge(dut.ref_clk)
        if value(dut.lock) and value(dut.gate_en):
            return True
    return False


# the loop model

class GappedReference(model.Reference):
    """The model's reference with any number of stops, each with its own return."""

    def __init__(self, fref):
        super().__init__(fref)
        self.gaps = []
        # the base class stops for good after a stop with no return; every gap here has its return
        self.stop = math.inf
        self.restart = math.inf

    def present(self, index):
        at = self.grid(index)
        return not any(stop <= at < restart for stop, restart in self.gaps)


def without_pump(params):
    """A pump that never acts: no current at any gain code, with the leakage kept."""
    zero = (0.0,) * model.GAIN_CODES
    return dataclasses.replace(params, up=zero, dn=zero)


def flat_tuning(params):
    """A ring that holds each band's frequency at vpre over the whole of vctrl."""
    rows = tuple((model.loop.Tuning(params.ring_volts, row)(params.vpre),) * len(params.ring_volts)
                 for row in params.ring_freq)
    return dataclasses.replace(params, ring_freq=rows)


def band_frequencies(params, scale=1.0):
    return [model.loop.Tuning(params.ring_volts, row)(params.vpre) * scale for row in params.ring_freq]


def nearer_band(params, ratio_n, scale=1.0):
    """The band the search must keep, and the bands that a one-count tie allows, from the table at vpre."""
    target = ratio_n * params.fref
    frequencies = band_frequencies(params, scale)
    faster = [band for band, frequency in enumerate(frequencies) if frequency > target]
    slow_end = faster[-1] if faster else 0
    pair = [slow_end] if slow_end == len(frequencies) - 1 else [slow_end, slow_end + 1]
    distances = {band: abs(frequencies[band] - target) for band in pair}
    best = min(pair, key=distances.get)
    # one count of a 16-cycle window, in ring frequency
    quantum = ratio_n * params.fref / (16 * (ratio_n // 4))
    allowed = {band for band in pair if distances[band] - distances[best] <= quantum}
    return best, allowed


def expected_gain_codes(params, band, ratio_n, m, scale=1.0, spread=2):
    """Gain codes that the counts at vpre and vcal can give, with the difference `spread` counts off either way."""
    tune = model.loop.Tuning(params.ring_volts, params.ring_freq[band])
    per_count = ratio_n / m * params.fref / 64
    difference = (tune(params.vpre) - tune(params.vcal)) * scale / per_count
    codes = {model.gain_code(round(difference) + offset, ratio_n, m, T_TARGET) for offset in range(-spread, spread + 1)}
    return codes, difference


def stored_vctrl(loop):
    """vctrl once C1 and C2 have shared their charge, which no I x R step in vctrl disturbs."""
    p = loop.params
    return (p.c1 * loop.m + p.c2 * loop.v) / (p.c1 + p.c2)


def ideal_code(params):
    return 64 + (0.5 - params.duty_in) / params.duty_step


class ModelRun:
    """Releases reset, writes registers at given model times, records the sequencer's path and stops on request."""

    def __init__(self, dut, loop, release_s=20e-9):
        self.dut = dut
        self.loop = loop
        self.release_s = release_s
        self.released = None
        self.path = []
        self.writes = []
        self.watchers = []
        self.times = {}
        self.levels = {"lock": 0, "gate": 0}

    def at(self, time_s, address, data):
        self.writes.append((time_s, address, data))
        self.writes.sort()

    def mark(self, name):
        self.times.setdefault(name, self.loop.t)

    def callback(self, dut, loop):
        if self.released is None and loop.t >= self.release_s:
            dut.rst_n.value = 1
            self.released = loop.t
        while self.writes and loop.t >= self.writes[0][0]:
            _, address, data = self.writes.pop(0)
            cocotb.start_soon(write(dut, address, data))
        current = state(dut)
        if not self.path or self.path[-1][1] != current:
            self.path.append((loop.t, current))
        for name, handle in (("lock", dut.lock), ("gate", dut.gate_en)):
            level = value(handle)
            if level and not self.levels[name]:
                self.mark(name)
            self.levels[name] = level
        for watcher in list(self.watchers):
            if watcher(dut, loop):
                return True
        return False

    async def run(self, t_stop):
        return await harness.run(self.dut, self.loop, t_stop, self.callback)

    def states(self, since=0.0):
        return [current for time, current in self.path if time >= since]


def in_order(path, wanted):
    position = 0
    for current in path:
        if position < len(wanted) and current == wanted[position]:
            position += 1
    return position == len(wanted)


async def start_model(dut, loop):
    inputs_idle(dut)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    return ModelRun(dut, loop)


def after_gate(run, delay_s):
    """A watcher that stops the run delay_s after the gate opens."""
    def watcher(dut, loop):
        return "gate" in run.times and loop.t >= run.times["gate"] + delay_s
    return watcher


def phase_error_ps(loop, since):
    errors = [error for time, error in loop.phase_errors() if time >= since]
    return max(abs(error) for error in errors) * 1e12 if errors else math.inf


def cold_start_checks(case, run, params, ratio_n, m, s, since=0.0):
    dut = run.dut
    path = run.states(since)
    case.check(in_order(path, [PRESET, SEARCH, CALIBRATE, CAL_RETURN, ACQUIRE, TRIM, LOCKED]),
               f"state path {[STATE_NAMES[current] for current in path]}")
    case.check(FAIL not in path and REF_WAIT not in path, "no failure or reference loss on the way")
    case.check((value(dut.m), value(dut.s), value(dut.n)) == (m, s, ratio_n),
               f"m, s, n read {value(dut.m)}, {value(dut.s)}, {value(dut.n)}")
    case.check(not value(dut.cal_fail) and not value(dut.ref_lost), "cal_fail and ref_lost low")

    best, allowed = nearer_band(params, ratio_n, run.loop.band_scale)
    band = value(dut.band)
    case.check(band in allowed, f"band {band}, the nearer bracketing band is {best}")
    codes, difference = expected_gain_codes(params, band, ratio_n, m, run.loop.band_scale)
    case.check(value(dut.g) in codes, f"g code {value(dut.g)} against {sorted(codes)} for D near {difference:.1f}")

    applied = value(dut.code) + value(dut.code_half) / 2
    case.check(abs(applied - ideal_code(params)) <= HALF_STEP,
               f"trim code {applied:.1f} against {ideal_code(params):.2f}")
    case.check(not value(dut.control.trim_end), "trim_end low")


# cases

@cocotb.test()
async def cold_start_16(dut):
    await cold_start(dut, 4, 0, drift_case=True)


@cocotb.test()
async def cold_start_20(dut):
    await cold_start(dut, 5, 0, ratio_change=(6, 0))


@cocotb.test()
async def cold_start_24(dut):
    await cold_start(dut, 6, 0)


async def cold_start(dut, m, s, ratio_change=None, drift_case=False):
    ratio_n = 4 * m + s
    case = Case(f"cold start and lock at N {ratio_n}")
    change = Case(f"ratio change in lock, N {ratio_n} to {4 * ratio_change[0] + ratio_change[1]}") if ratio_change \
        else None
    drift = Case("steady 1 % frequency error after lock on the model") if drift_case else None
    cases = [item for item in (case, change, drift) if item is not None]
    with recorded(*cases):
        params = model.nominal()
        loop = model.Loop(params, model.Reference(params.fref))
        run = await start_model(dut, loop)
        monitor = Monitor(dut, case)
        if (m, s) != (5, 0):
            run.at(run.release_s + 12e-9, RATIO, ratio_word(m, s))
        run.watchers.append(after_gate(run, 200e-9))
        await run.run(8e-6)
        monitor.stop()
        monitor.close()

        case.check("lock" in run.times and "gate" in run.times, "lock and the gate reached")
        if "lock" in run.times:
            lock_us = (run.times["lock"] - run.released) * 1e6
            case.figure(f"lock_time_n{ratio_n}_us", round(lock_us, 3))
            case.figure(f"gate_time_n{ratio_n}_us", round((run.times.get("gate", math.inf) - run.released) * 1e6, 3))
            case.check(lock_us <= LOCK_LIMIT_US, f"lock {lock_us:.3f} us after reset")
        cold_start_checks(case, run, params, ratio_n, m, s)
        case.check(value(dut.gate_en) and value(dut.lock), "gate open and lock held 200 ns after opening")
        if "gate" in run.times:
            error = phase_error_ps(loop, run.times["gate"])
            case.check(error < 50, f"phase error {error:.1f} ps after the gate opened")
        case.check(not monitor.refloss, "no reference loss")

        if change is not None:
            await ratio_change_in_lock(dut, run, params, change, *ratio_change)
        if drift is not None:
            await drift_after_lock(dut, run, drift)


async def ratio_change_in_lock(dut, run, params, case, m, s):
    monitor = Monitor(dut, case)
    ratio_n = 4 * m + s
    loop = run.loop
    start = loop.t
    run.times.clear()
    run.at(loop.t, RATIO, ratio_word(m, s))
    seen = {"write": None, "gate_low": None, "pre_high": None, "m_div": None}

    def watcher(dut, loop):
        if seen["write"] is None and value(dut.control.ratio_write):
            seen["write"] = loop.t
        if seen["write"] is not None:
            if seen["gate_low"] is None and not value(dut.gate_en):
                seen["gate_low"] = loop.t
            if seen["pre_high"] is None and value(dut.pre):
                seen["pre_high"] = loop.t
        return False

    falls = {"last": None}

    async def div_falls():
        while True:
            await FallingEdge(dut.div_clk)
            falls["last"] = now_ps()

    async def load_edge():
        await ValueChange(dut.m)
        seen["m_div"] = falls["last"] == now_ps()

    tasks = [cocotb.start_soon(div_falls()), cocotb.start_soon(load_edge())]
    run.watchers = [watcher, after_gate(run, 200e-9)]
    await run.run(start + 8e-6)
    monitor.stop()
    monitor.close()
    for task in tasks:
        task.cancel()

    case.check(seen["gate_low"] is not None and seen["gate_low"] - seen["write"] <= 4.5e-9,
               "gate_en low one reference cycle after the write")
    case.check(seen["pre_high"] is not None and seen["pre_high"] - seen["write"] <= 4.5e-9,
               "pre high one reference cycle after the write")
    case.check(seen["m_div"] is True, "m loaded at a falling edge of div_clk")
    case.check("lock" in run.times and "gate" in run.times, "lock and the gate reached at the new ratio")
    if "lock" in run.times:
        case.figure(f"relock_time_n{ratio_n}_us", round((run.times["lock"] - start) * 1e6, 3))
    cold_start_checks(case, run, params, ratio_n, m, s, since=start)


async def drift_after_lock(dut, run, case):
    monitor = Monitor(dut, case)
    loop = run.loop
    start = loop.t
    loop.params = without_pump(loop.params)
    loop.band_scale *= 1.01
    lost = {}

    def watcher(dut, loop):
        if not value(dut.lock):
            lost.setdefault("lock", loop.t)
        if not value(dut.gate_en):
            lost.setdefault("gate", loop.t)
        return "lock" in lost and loop.t > lost["lock"] + 40e-9

    run.watchers = [watcher]
    await run.run(start + 2e-6)
    monitor.stop()
    monitor.close()
    case.check("lock" in lost, "loss of lock declared")
    if "lock" in lost:
        cycles = (lost["lock"] - start) * 250e6
        case.figure("drift_loss_cycles_model", round(cycles, 1))
        case.check(cycles <= 250, f"loss of lock {cycles:.0f} reference cycles after the error")
        case.check(lost.get("gate", math.inf) <= lost["lock"], "gate closed with the loss")
        case.check(state(dut) == ACQUIRE, f"back in acquire, state {STATE_NAMES[state(dut)]}")


@cocotb.test()
async def refloss_model_states(dut):
    case = Case("reference stopped and returned in every state on the model")
    with recorded(case):
        params = model.nominal()
        reference = GappedReference(params.fref)
        loop = model.Loop(params, reference)
        run = await start_model(dut, loop)
        monitor = Monitor(dut, case)
        targets = [PRESET, SEARCH, CALIBRATE, CAL_RETURN, ACQUIRE, TRIM, LOCKED]
        after_loss = {PRESET: PRESET, SEARCH: PRESET, CALIBRATE: PRESET, CAL_RETURN: PRESET, ACQUIRE: ACQUIRE,
                      TRIM: ACQUIRE, LOCKED: ACQUIRE}
        gap_s, delay_s = 120e-9, 40e-9
        plan = {"index": 0, "entered": None, "gap": None, "done": None}

        def watcher(dut, loop):
            current = state(dut)
            if plan["gap"] is None:
                if plan["index"] == len(targets):
                    plan["done"] = plan["done"] or (loop.t if value(dut.gate_en) else None)
                    return plan["done"] is not None and loop.t > plan["done"] + 100e-9
                wanted = targets[plan["index"]]
                if current != wanted:
                    plan["entered"] = None
                elif plan["entered"] is None:
                    plan["entered"] = loop.t
                elif loop.t >= plan["entered"] + delay_s:
                    stop = loop.t + 1e-9
                    reference.gaps.append((stop, stop + gap_s))
                    plan["gap"] = {"state": wanted, "restart": stop + gap_s, "band": value(dut.band),
                                   "g": value(dut.g), "vctrl": stored_vctrl(loop), "held": None, "moved": False,
                                   "lost": len(monitor.refloss), "waited": False}
                return False

            gap = plan["gap"]
            if loop.t < gap["restart"]:
                if (value(dut.band), value(dut.g)) != (gap["band"], gap["g"]):
                    gap["moved"] = True
                if gap["held"] is None and value(dut.ref_lost):
                    gap["held"] = stored_vctrl(loop)
                return False
            if current == REF_WAIT:
                gap["waited"] = True
            elif gap["waited"]:
                name = STATE_NAMES[gap["state"]]
                case.check(len(monitor.refloss) == gap["lost"] + 1, f"ref_lost rose once for the stop in {name}")
                case.check(not gap["moved"], f"band and g held through the stop in {name}")
                if gap["state"] in (ACQUIRE, TRIM, LOCKED):
                    # the pump acts on the missing edges until the detector tri-states it
                    held = gap["held"] if gap["held"] is not None else gap["vctrl"]
                    drift = abs(stored_vctrl(loop) - held) * 1e3
                    case.check(drift < 1, f"vctrl moved {drift:.2f} mV while the pump was tri-stated in {name}")
                    steps.append(abs(held - gap["vctrl"]) * 1e3)
                case.check(current == after_loss[gap["state"]],
                           f"{STATE_NAMES[current]} after the stop in {name}, expected "
                           f"{STATE_NAMES[after_loss[gap['state']]]}")
                case.check(not value(dut.ref_lost), f"ref_lost low on leaving REF_WAIT after the stop in {name}")
                plan["gap"] = None
                plan["index"] += 1
            return False

        steps = []
        run.watchers.append(watcher)
        await run.run(16e-6)
        monitor.stop()
        monitor.close()
        if steps:
            case.figure("vctrl_step_before_flag_mv", round(max(steps), 2))
        case.check(plan["index"] == len(targets), f"stops made in {plan['index']} of {len(targets)} states")
        case.check(plan["done"] is not None, "lock and the gate reached after the last stop")
        refloss_checks(case, monitor, len(targets))


@cocotb.test()
async def refloss_other_states(dut):
    case = Case("reference stopped and returned in FAIL, RATIO_LOAD, REF_WAIT, GATE_CLOSE and IDLE")
    with recorded(case):
        control = RUN | BAND_FORCE | (8 << 8)
        clocks = await reset_direct(dut, pclk_count=150)
        reference = clocks.reference
        monitor = Monitor(dut, case)
        await write(dut, CONTROL, control)

        async def stop_now():
            reference.stop(reference.last + 1)
            await Timer(120, "ns")
            frozen = state(dut)
            reference.resume(((now_ps() // REF_PS) + 1) * REF_PS + 3000)
            return frozen

        async def leave_wait():
            seen = False
            for _ in range(40):
                await RisingEdge(dut.ref_clk)
                if state(dut) == REF_WAIT:
                    seen = True
                elif seen:
                    return state(dut)
            return None

        # flat counts give D = 0, so calibration fails
        case.check(await until_state(dut, FAIL, 500), "FAIL reached")
        frozen = await stop_now()
        case.check(frozen == FAIL and value(dut.ref_lost), f"stopped in FAIL ({STATE_NAMES[frozen]}), ref_lost high")
        after = await leave_wait()
        case.check(after == FAIL and value(dut.cal_fail), f"FAIL again after the return ({state_name(after)})")

        # ratio load, and a second stop in REF_WAIT after its return
        cocotb.start_soon(write(dut, RATIO, ratio_word(6, 0)))
        case.check(await until_state(dut, RATIO_LOAD, 10), "RATIO_LOAD reached")
        frozen = await stop_now()
        case.check(frozen == RATIO_LOAD, f"stopped in RATIO_LOAD ({STATE_NAMES[frozen]})")
        case.check((value(dut.m), value(dut.s), value(dut.n)) == (6, 0, 24), "ratio loaded by div during the stop")
        case.check(await until_state(dut, REF_WAIT, 10), "REF_WAIT after the return")
        frozen = await stop_now()
        case.check(frozen == REF_WAIT, f"stopped in REF_WAIT ({STATE_NAMES[frozen]})")
        case.check(value(dut.ref_lost) and not value(dut.en) and not value(dut.gate_en), "held low in REF_WAIT")
        after = await leave_wait()
        case.check(after == PRESET, f"PRESET after the stops in RATIO_LOAD and REF_WAIT ({state_name(after)})")

        # gate closing before the ring stops
        case.check(await until_state(dut, FAIL, 500), "FAIL reached again")
        cocotb.start_soon(write(dut, CONTROL, control & ~RUN))
        case.check(await until_state(dut, GATE_CLOSE, 10), "GATE_CLOSE reached")
        frozen = await stop_now()
        case.check(frozen == GATE_CLOSE and value(dut.run), f"stopped in GATE_CLOSE with the ring running "
                                                           f"({STATE_NAMES[frozen]})")
        after = await leave_wait()
        case.check(after == GATE_CLOSE, f"GATE_CLOSE after the return ({state_name(after)})")
        case.check(await until_state(dut, IDLE, 10) and not value(dut.run) and value(dut.gate_rst),
                   "IDLE with the ring stopped and gate_rst high")

        # ring stopped: div is silent, so nothing is flagged
        lost_before = len(monitor.refloss)
        frozen = await stop_now()
        case.check(frozen == IDLE and len(monitor.refloss) == lost_before and not value(dut.ref_lost),
                   "no flag for a stop in IDLE with the ring stopped")
        await RisingEdge(dut.ref_clk)
        await write(dut, CONTROL, control)
        case.check(await until_state(dut, PRESET, 10) and value(dut.run), "PRESET with the ring running after run")
        await Timer(400, "ns")
        case.check(len(monitor.refloss) == lost_before, "no flag once the ring runs again")
        monitor.stop()
        monitor.close()
        refloss_checks(case, monitor, 4)


@cocotb.test()
async def registers_and_ratio_writes(dut):
    case = Case("registers, every legal and every illegal ratio write")
    with recorded(case):
        await reset_direct(dut, pclk_count=150)
        monitor = Monitor(dut, case)
        falls = {"last": None, "bad": []}

        async def div_falls():
            while True:
                await FallingEdge(dut.div_clk)
                falls["last"] = now_ps()

        async def ratio_changes():
            while True:
                await ValueChange(dut.n)
                if falls["last"] != now_ps():
                    falls["bad"].append(now_ps())

        tasks = [cocotb.start_soon(div_falls()), cocotb.start_soon(ratio_changes())]

        # reset values, before any write
        case.check(await read(dut, RATIO) == ratio_word(5, 0), "RATIO resets to M 5, S 0")
        case.check(await read(dut, CONTROL) == CONTROL_RESET, f"CONTROL resets to {CONTROL_RESET:#x}")
        case.check(await read(dut, TRIM_CODE) == 64, "TRIM resets to 64")
        status = await read(dut, STATUS)
        case.check(status & 0x1F == 0 and (status >> 12) & 15 == 8 and (status >> 16) & 7 == 3,
                   f"STATUS after reset {status:#x}")
        case.check((value(dut.m), value(dut.s), value(dut.n)) == (5, 0, 20), "m, s, n reset to 5, 0, 20")

        # control fields, and the read-only registers
        for word in (RUN | GAIN_FORCE | (5 << 4) | (11 << 8), RUN | TRIM_ENABLE | BAND_FORCE | (2 << 4) | (3 << 8)):
            await write(dut, CONTROL, word)
            case.check(await read(dut, CONTROL) == word, f"CONTROL reads back {word:#x}")
        await write(dut, CONTROL, RUN | BAND_FORCE | (8 << 8))
        for address in (STATUS, TRIM_CODE):
            before = await read(dut, address) & ~0xF00
            await write(dut, address, 0xFFFFFFFF)
            after = await read(dut, address) & ~0xF00
            case.check(after == before, f"register {address} ignores a write")
        status = await read(dut, STATUS)
        case.check((status >> 8) & 15 == state(dut) and (status >> 12) & 15 == value(dut.band)
                   and (status >> 16) & 7 == value(dut.g) and status & 1 == value(dut.lock)
                   and (status >> 2) & 1 == value(dut.cal_fail), f"STATUS fields match the outputs ({status:#x})")

        # ratio writes, each illegal one after a legal one and before the next
        legal_words = [(m, s) for m in range(8) for s in range(4) if legal(m, s)]
        illegal_words = [(m, s) for m in range(8) for s in range(4) if not legal(m, s)]
        order = random.Random(SEED)
        order.shuffle(legal_words)
        order.shuffle(illegal_words)
        case.check(len(legal_words) == 9 and len(illegal_words) == 23, "9 legal and 23 illegal ratios")
        current = (5, 0)
        sequence = []
        for index, word in enumerate(illegal_words):
            sequence += [legal_words[index % len(legal_words)], word]
        for m, s in sequence:
            await write(dut, RATIO, ratio_word(m, s))
            await ref_cycles(dut, 2)
            err = (await read(dut, STATUS) >> 3) & 1
            if legal(m, s):
                case.check(err == 0 and await read(dut, RATIO) == ratio_word(m, s), f"legal M {m} S {s} taken")
                case.check(state(dut) in (RATIO_LOAD, PRESET) and value(dut.pre) and not value(dut.gate_en),
                           f"legal M {m} S {s} restarts with pre high ({STATE_NAMES[state(dut)]})")
                for _ in range(40):
                    if (value(dut.m), value(dut.s), value(dut.n)) == (m, s, 4 * m + s):
                        break
                    await RisingEdge(dut.ref_clk)
                case.check((value(dut.m), value(dut.s), value(dut.n)) == (m, s, 4 * m + s),
                           f"m, s, n follow M {m} S {s}")
                current = (m, s)
            else:
                path = state(dut)
                case.check(err == 1, f"illegal M {m} S {s} sets ratio_err")
                case.check(await read(dut, RATIO) == ratio_word(*current), f"illegal M {m} S {s} keeps the ratio")
                case.check((value(dut.m), value(dut.s)) == current and path != RATIO_LOAD,
                           f"illegal M {m} S {s} leaves the divider and the sequence alone")
            await ref_cycles(dut, 6)
        case.check(not falls["bad"], f"n changed away from a div falling edge at {falls['bad'][:3]} ps")
        for task in tasks:
            task.cancel()
        monitor.stop()
        monitor.close()


LEGAL_RATIOS = [(m, s) for m in range(4, 7) for s in range(4) if legal(m, s)]


async def write_pair(dut, first, second, gap):
    """Two RATIO writes taken gap reference edges apart. Returns the state that the sequencer is in when the
    second write reaches it."""
    await write(dut, RATIO, first)
    for _ in range(gap - 1):
        await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = RATIO
    dut.reg_wdata.value = second
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    return state(dut)


def ratio_in_use(dut):
    return value(dut.m), value(dut.s), value(dut.n)


async def load_finished(dut, limit_cycles=100):
    """Wait until the sequencer has left RATIO_LOAD with no load in flight; False after limit_cycles."""
    for _ in range(limit_cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if state(dut) not in (IDLE, RATIO_LOAD, REF_WAIT) and \
                value(dut.control.load_req) == value(dut.load_ack_sync):
            await RisingEdge(dut.ref_clk)
            return True
    # leave the read-only phase, so that the caller can drive the register port
    await RisingEdge(dut.ref_clk)
    return False


async def ratio_matches(dut, case, label):
    """The ratio in use against the RATIO register once the load has finished."""
    finished = await load_finished(dut)
    word = await read(dut, RATIO)
    m, s = word & 7, (word >> 4) & 3
    used = ratio_in_use(dut)
    case.check(finished and used == (m, s, 4 * m + s),
               f"{label}: m, s, n {used} against RATIO M {m} S {s} ({STATE_NAMES[state(dut)]})")
    return used


@cocotb.test()
async def second_ratio_write(dut):
    case = Case("second legal ratio write on each of the 16 edges after the first, loaded after it")
    with recorded(case):
        await reset_direct(dut)
        monitor = Monitor(dut, case)
        await write(dut, CONTROL, FORCED)
        await ref_cycles(dut, 20)
        landed = {}
        for gap in range(1, 17):
            first = LEGAL_RATIOS[(3 * gap + 1) % len(LEGAL_RATIOS)]
            second = LEGAL_RATIOS[(3 * gap + 5) % len(LEGAL_RATIOS)]
            landed[gap] = STATE_NAMES[await write_pair(dut, ratio_word(*first), ratio_word(*second), gap)]
            await ratio_matches(dut, case, f"second write {gap} cycles after the first")
            await ref_cycles(dut, 4)
        case.figure("second_write_states", landed)
        monitor.stop()
        monitor.close()


@cocotb.test()
async def ratio_write_across_ref_wait_exit(dut):
    case = Case("legal ratio write on each edge across REF_WAIT's exit, loaded after the reference returns")
    with recorded(case):
        clocks = await reset_direct(dut)
        reference = clocks.reference
        monitor = Monitor(dut, case)
        await write(dut, CONTROL, FORCED)

        async def stop_and_return():
            """Stop the reference in ACQUIRE or LOCKED and return it on its grid 120 ns later. False if neither
            state came."""
            reached = await until_state(dut, (ACQUIRE, LOCKED), 400)
            await FallingEdge(dut.ref_clk)
            reference.stop(reference.last + 1)
            await Timer(120, "ns")
            reference.resume(((now_ps() // REF_PS) + 1) * REF_PS + 3000)
            return reached

        async def exit_edge():
            """The edge, counted from the return, on which the sequencer leaves REF_WAIT."""
            states = []
            for edge in range(1, 60):
                await RisingEdge(dut.ref_clk)
                await ReadOnly()
                states.append(state(dut))
                if len(states) > 1 and states[-2] == REF_WAIT and states[-1] != REF_WAIT:
                    return edge
            return None

        # the exit's edge on the bench's clocks, without a write
        case.check(await stop_and_return(), "ACQUIRE or LOCKED before the stop")
        exit_at = await exit_edge()
        case.check(exit_at is not None, "REF_WAIT left after the return")
        case.figure("ref_wait_exit_edge", exit_at)
        offsets = range(max(-6, 3 - exit_at), 7) if exit_at is not None else []
        for index, offset in enumerate(offsets):
            ratio = LEGAL_RATIOS[(4 * index + 1) % len(LEGAL_RATIOS)]
            case.check(await stop_and_return(), f"ACQUIRE or LOCKED before the stop for offset {offset}")
            # the write is taken on edge exit_at - 1 + offset, so offset 0 reaches the sequencer on the exit edge
            watcher = cocotb.start_soon(exit_edge())
            for _ in range(exit_at - 3 + offset):
                await FallingEdge(dut.ref_clk)
            await write(dut, RATIO, ratio_word(*ratio))
            seen_exit = await watcher
            case.check(seen_exit == exit_at, f"REF_WAIT left on edge {seen_exit} for offset {offset}, "
                                             f"expected {exit_at}")
            await ratio_matches(dut, case, f"write {offset:+d} edges from REF_WAIT's exit")
        monitor.stop()
        monitor.close()
        refloss_checks(case, monitor, 1 + len(offsets))


@cocotb.test()
async def skew_sweep(dut):
    case = Case("div falling edge swept through the reference edge both ways in lock")
    with recorded(case):
        clocks = await reset_direct(dut)
        reference, divided = clocks.reference, clocks.divided
        monitor = Monitor(dut, case)
        case.check(await lock_direct(dut), f"locked on the bench's clocks ({STATE_NAMES[state(dut)]})")
        # div falls 800 ps after the reference edge in lock. It moves 5 ps a cycle to 300 ps before the edge, back
        # to 300 ps after it, and ends on the edge, while div's rising edge keeps clear of the count's sample.
        start = divided.period // divided.modulus
        steps = [-5] * ((start + 300) // 5) + [5] * 120 + [-5] * 60
        offsets = []
        held = {"broken": None}

        async def falls():
            while True:
                await FallingEdge(dut.div_clk)
                offsets.append((now_ps() - reference.last + REF_PS // 2) % REF_PS - REF_PS // 2)

        task = cocotb.start_soon(falls())
        divided.shift = lambda: steps.pop(0) if steps else 0
        while steps:
            await RisingEdge(dut.ref_clk)
            if not (value(dut.lock) and value(dut.gate_en) and value(dut.en)) and held["broken"] is None:
                held["broken"] = now_ps()
        await ref_cycles(dut, 20)
        task.cancel()
        signs = [offset > 0 for offset in offsets if offset != 0]
        earlier = sum(1 for before, after in zip(signs, signs[1:]) if before and not after)
        later = sum(1 for before, after in zip(signs, signs[1:]) if after and not before)
        case.check(min(offsets) <= -300 and max(offsets) >= 300 and 0 in offsets,
                   f"div fell from {min(offsets)} to {max(offsets)} ps about the reference edge")
        case.check(earlier >= 1 and later >= 1, f"div's falling edge crossed the reference edge {earlier} times "
                                                f"earlier and {later} times later")
        case.check(held["broken"] is None, f"lock, en and gate_en held through the sweep (broken at {held['broken']})")
        case.check(not monitor.refloss and not value(dut.ref_lost), "no reference loss")
        case.figure("skew_fall_ps", f"{min(offsets)} to {max(offsets)}")
        monitor.stop()
        monitor.close()


@cocotb.test()
async def return_before_div_fall(dut):
    case = Case("reference returned just before a div falling edge (S3 order)")
    with recorded(case):
        clocks = await reset_direct(dut)
        reference, divided = clocks.reference, clocks.divided
        monitor = Monitor(dut, case)
        case.check(await lock_direct(dut), f"locked on the bench's clocks ({STATE_NAMES[state(dut)]})")
        order = {"released": []}

        async def release_order():
            while True:
                await FallingEdge(dut.ref_lost)
                order["released"].append((value(dut.seq_gate_en), value(dut.seq_lock), state(dut)))

        task = cocotb.start_soon(release_order())
        margins = (5, 30, 150, 600)
        for margin in margins:
            reference.stop(reference.last + 1)
            for _ in range(12):
                await RisingEdge(dut.div_clk)
            fall = divided.next + divided.period // divided.modulus
            returned = fall - margin
            reference.resume(returned)
            await Timer(8, "ns")
            opened = None
            for _ in range(400):
                await RisingEdge(dut.ref_clk)
                if value(dut.gate_en):
                    opened = now_ps()
                    break
            case.check(opened is not None, f"lock and the gate back after a return {margin} ps before div falls")
            if opened is not None:
                cycles = (opened - returned) / REF_PS
                case.check(cycles >= 64, f"gate opened {cycles:.0f} reference cycles after the return")
        task.cancel()
        case.check(len(order["released"]) == len(margins), f"ref_lost released {len(order['released'])} times")
        for gate, lock, current in order["released"]:
            case.check(not gate and not lock, f"detector let go with the sequencer's gate {gate} and lock {lock} "
                                              f"in {STATE_NAMES[current]}")
        monitor.stop()
        monitor.close()
        refloss_checks(case, monitor, len(margins))


@cocotb.test()
async def count_drift(dut):
    case = Case("steady 1 % frequency error after lock with slip low (count only)")
    with recorded(case):
        clocks = await reset_direct(dut)
        divided = clocks.divided
        monitor = Monitor(dut, case)
        for period in (4040, 3960):
            case.check(await lock_direct(dut), f"locked on the bench's clocks ({STATE_NAMES[state(dut)]})")
            divided.period = period
            started = now_ps()
            lost = None
            for _ in range(400):
                await RisingEdge(dut.ref_clk)
                if not value(dut.lock):
                    lost = now_ps()
                    break
            case.check(lost is not None, f"loss of lock declared with div at {period} ps")
            if lost is not None:
                cycles = (lost - started) / REF_PS
                case.figure(f"drift_loss_cycles_{period}ps", round(cycles))
                case.check(100 <= cycles <= 250, f"loss {cycles:.0f} cycles after div moved to {period} ps")
                case.check(not value(dut.gate_en) and state(dut) == ACQUIRE, "gate closed and back in acquire")
            divided.period = REF_PS
            await ref_cycles(dut, 4)
        case.check(not monitor.refloss, "no reference loss")
        monitor.stop()
        monitor.close()


@cocotb.test()
async def dead_pump_slow(dut):
    await dead_pump(dut, -0.002)


@cocotb.test()
async def dead_pump_fast(dut):
    await dead_pump(dut, 0.002)


async def dead_pump(dut, offset):
    side = "slow" if offset < 0 else "fast"
    case = Case(f"pump that does nothing, 0.2 % {side} after the search (no lock, cal_fail after three tries)")
    with recorded(case):
        params = model.nominal()
        target = 20 * params.fref
        frequencies = band_frequencies(params)
        band = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - target))
        scale = target * (1 + offset) / frequencies[band]
        loop = model.Loop(without_pump(params), model.Reference(params.fref), band_scale=scale)
        run = await start_model(dut, loop)
        monitor = Monitor(dut, case)
        bands = []

        def watcher(dut, loop):
            if run.path[-1][1] == ACQUIRE and (not bands or bands[-1][0] != run.path[-1][0]):
                bands.append((run.path[-1][0], value(dut.band)))
            return state(dut) == FAIL

        run.watchers.append(watcher)
        await run.run(12e-6)
        monitor.stop()
        monitor.close()
        path = run.states()
        tries = sum(1 for before, after in zip(path, path[1:]) if after == ACQUIRE and before != ACQUIRE)
        case.check("lock" not in run.times, "no lock")
        case.check(tries == 3, f"{tries} acquires")
        case.check(value(dut.cal_fail) and state(dut) == FAIL, f"cal_fail in FAIL ({STATE_NAMES[state(dut)]})")
        case.check(all(chosen == band for _, chosen in bands), f"bands {[chosen for _, chosen in bands]}, "
                                                                f"expected {band}")
        case.figure(f"dead_pump_{side}_fail_us", round((loop.t - run.released) * 1e6, 3))


@cocotb.test()
async def band_grid_shift(dut):
    case = Case("band grid shifted across one step in 1 % increments, nearer band kept")
    with recorded(case):
        params = model.nominal()
        monitor = None
        for percent in range(8):
            scale = 1 + percent / 100
            loop = model.Loop(params, model.Reference(params.fref), band_scale=scale)
            run = await start_model(dut, loop)
            if monitor is None:
                monitor = Monitor(dut, case)
            run.watchers.append(lambda dut, loop: state(dut) == CALIBRATE)
            await run.run(2e-6)
            best, allowed = nearer_band(params, 20, scale)
            band = value(dut.band)
            error = band_frequencies(params, scale)[band] / (20 * params.fref) - 1
            case.check(state(dut) == CALIBRATE, f"search finished at a scale of {scale:.2f}")
            case.check(band in allowed, f"band {band} at a scale of {scale:.2f}, nearer band {best}")
            case.figure(f"grid_{percent}pct_error_pct", round(100 * error, 2))
        monitor.stop()
        monitor.close()


@cocotb.test()
async def window_counts(dut):
    case = Case("window counts at div/ref of 0.9, 1.0 and 1.1")
    with recorded(case):
        draw = random.Random(SEED)
        clocks = None
        for ratio in (0.9, 1.0, 1.1):
            period = round(REF_PS / ratio)
            first = 3000 + draw.randrange(period)
            clocks = await reset_direct(dut, div_first=first, pclk_count=round(320 * ratio), old=clocks)
            clocks.divided.period = period
            await ref_cycles(dut, 8)
            div_counts, pclk_counts = [], []
            for _ in range(8 * 32 + 1):
                await RisingEdge(dut.ref_clk)
                div_counts.append(value(dut.div_count))
                pclk_counts.append(value(dut.pclk_count))
            windows = [(div_counts[index + 32] - div_counts[index]) % 256 for index in range(0, 8 * 32, 32)]
            short = [(pclk_counts[index + 16] - pclk_counts[index]) % 1024 for index in range(0, 16 * 16, 16)]
            long = [(pclk_counts[index + 64] - pclk_counts[index]) % 1024 for index in range(0, 4 * 64, 64)]
            case.check(all(abs(count - 32 * ratio) <= 1 for count in windows),
                       f"div counts {windows} at {ratio}, expected {32 * ratio:.1f}")
            case.check(all(abs(count - 80 * ratio) <= 1 for count in short),
                       f"16-cycle pclk counts {short} at {ratio}, expected {80 * ratio:.1f}")
            case.check(all(abs(count - 320 * ratio) <= 1 for count in long),
                       f"64-cycle pclk counts {long} at {ratio}, expected {320 * ratio:.1f}")
            case.figure(f"div_window_{ratio:.1f}", f"{min(windows)} to {max(windows)}")

        # div edges on the reference edges, in lock
        await reset_direct(dut, div_first=3000, old=clocks)
        case.check(await lock_direct(dut), "locked with div edges on the reference edges")
        matches = []
        for _ in range(4):
            start = value(dut.div_count)
            await ref_cycles(dut, 32)
            matches.append((value(dut.div_count) - start) % 256)
        case.check(matches == [32] * 4, f"four locked windows read {matches}")
        case.check(value(dut.lock) and value(dut.gate_en), "lock and the gate held")


@cocotb.test()
async def ring_without_tuning(dut):
    case = Case("ring that does not tune (cal_fail, gate closed)")
    with recorded(case):
        params = model.nominal()
        loop = model.Loop(flat_tuning(params), model.Reference(params.fref))
        run = await start_model(dut, loop)
        monitor = Monitor(dut, case)
        run.watchers.append(lambda dut, loop: state(dut) == FAIL and loop.t > run.path[-1][0] + 200e-9)
        await run.run(3e-6)
        monitor.stop()
        monitor.close()
        path = run.states()
        case.check(in_order(path, [PRESET, SEARCH, CALIBRATE, FAIL]), f"path {[STATE_NAMES[s] for s in path]}")
        case.check(value(dut.cal_fail) and not value(dut.en) and value(dut.pre), "cal_fail with en low and pre high")
        case.check("gate" not in run.times and "lock" not in run.times, "no lock and the gate closed")
        case.check((await read(dut, STATUS) >> 2) & 1 == 1, "STATUS shows cal_fail")


@cocotb.test()
async def gain_table_ends(dut):
    case = Case("ends of the gain table")
    with recorded(case):
        base = 100
        points = [(5, 0, d) for d in (-3, 0, 15, 16, 19, 20, 23, 24, 28, 29, 33, 34, 39, 40, 47, 48, 56, 57, 73, 74)]
        points += [(4, 1, d) for d in (14, 15, 68, 69)] + [(5, 3, d) for d in (13, 14, 63, 64)]
        point = {"d": 0}
        await reset_direct(dut, pclk_count=lambda: base - point["d"] if value(dut.cal) else base)
        monitor = Monitor(dut, case)
        await write(dut, CONTROL, RUN | BAND_FORCE | (8 << 8))
        codes = {}
        for m, s, d in points:
            ratio_n = 4 * m + s
            point["d"] = d
            await write(dut, RATIO, ratio_word(m, s))
            reached = await until_state(dut, (RATIO_LOAD, PRESET), 10)
            reached = reached and await until_state(dut, (CAL_RETURN, FAIL), 400)
            expected = model.gain_code(d, ratio_n, m, T_TARGET)
            got = None if value(dut.cal_fail) else value(dut.g)
            case.check(reached and got == expected, f"N {ratio_n}, D {d}: code {got}, expected {expected}")
            codes[f"{ratio_n}/{d}"] = got
        case.figure("codes", codes)
        monitor.stop()
        monitor.close()


@cocotb.test()
async def calibration_wait(dut):
    case = Case("first pclk edge of count B 80 ns or more after cal rises")
    with recorded(case):
        # pclk at 1.25 GHz, so the first counted edge is found within 0.8 ns
        await reset_direct(dut, pclk_count=320)
        monitor = Monitor(dut, case)
        edge_times = {}

        async def pclk_edges():
            while True:
                await RisingEdge(dut.pclk)
                await ReadOnly()
                edge_times[value(dut.pclk_counter.binary)] = now_ps()

        task = cocotb.start_soon(pclk_edges())
        await write(dut, CONTROL, RUN | BAND_FORCE | (8 << 8))
        waits = []
        for _ in range(2):
            risen = first = None
            for _ in range(400):
                await RisingEdge(dut.ref_clk)
                await ReadOnly()
                if value(dut.cal):
                    risen = now_ps()
                    break
            opened = value(dut.control.window_start)
            for _ in range(40 if risen is not None else 0):
                await RisingEdge(dut.ref_clk)
                await ReadOnly()
                if value(dut.control.window_start) != opened:
                    first = edge_times.get((value(dut.control.window_start) + 1) % 1024)
                    break
            waits.append(None if first is None or first < risen else (first - risen) / 1000)
            await RisingEdge(dut.ref_clk)
            # flat counts fail the calibration, and a ratio write starts it again
            await until_state(dut, FAIL, 200)
            await write(dut, RATIO, ratio_word(5, 0))
        task.cancel()
        for wait in waits:
            case.check(wait is not None and 80 <= wait <= 84, f"first counted edge {wait} ns after cal rose")
        case.figure("cal_first_edge_ns", max(wait for wait in waits) if None not in waits else None)
        monitor.stop()
        monitor.close()


@cocotb.test()
async def trim_with_offset(dut):
    case = Case("duty trim with comparator offset, input duty 40 to 60 % and an end code")
    with recorded(case):
        nominal = model.nominal()
        clocks = None
        codes = {}
        for duty, offset in ((0.40, 0.010), (0.40, -0.010), (0.60, 0.010), (0.60, -0.010), (0.20, 0.0)):
            params = dataclasses.replace(nominal, duty_in=duty, comparator_offset=offset)
            comparator = model.Loop(params, model.Reference(params.fref))
            clocks = await reset_direct(dut, old=clocks)

            async def decide():
                while True:
                    await RisingEdge(dut.cmp_clk)
                    await Timer(100, "ps")
                    dut.dec.value = comparator.decision(value(dut.code), value(dut.swap))

            task = cocotb.start_soon(decide())
            await write(dut, CONTROL, FORCED | TRIM_ENABLE)
            opened = await until_state(dut, LOCKED, 1400)
            task.cancel()
            ideal = ideal_code(params)
            word, trim_end = await read(dut, TRIM_CODE), value(dut.control.trim_end)
            code, half = word & 0x7F, word >> 7
            label = f"{100 * duty:.0f} % with {1000 * offset:+.0f} mV"
            case.check(opened, f"gate opened after the trim at {label}")
            if 0 <= ideal <= 127:
                case.check(abs(code + half / 2 - ideal) <= HALF_STEP and not trim_end,
                           f"code {code + half / 2:.1f} against {ideal:.2f} at {label}")
            else:
                case.check(code == 127 and trim_end, f"code {code} and trim_end {trim_end} at {label}")
            codes[label] = code + half / 2
        case.figure("codes", codes)


def crossing_decision(code, swap, crossing, offset):
    """A comparator whose threshold lies at a fractional code, with an offset in codes behind the swap."""
    difference = crossing - code if swap else code - crossing
    return int(difference + offset > 0)


def searched_halves(crossing, offset):
    """first + second + 1 for two searches that each end on the code below their own crossing."""
    first = min(max(math.floor(crossing - offset), 0), 127)
    second = min(max(math.ceil(crossing + offset) - 1, 0), 127)
    return first + second + 1


def trim_timing(case, trace, label):
    """Code moves, comparator clocks and length of one trim from (active, code, half, swap, cmp_clk) samples taken
    once a reference cycle. Returns the samples of the first code and of the applied one, or None."""
    active = [sample[0] for sample in trace]
    if not case.check(1 in active, f"the trim started at {label}"):
        return None
    start = active.index(1)
    ends = [index for index in range(start, len(trace)) if not active[index]]
    if not case.check(bool(ends), f"the trim finished at {label}"):
        return None
    end = ends[0]
    case.check(end - start == TRIM_CYCLES, f"trim of {end - start} reference cycles at {label}")

    # the first search's first code may equal the code before the trim, so its move is the start
    moves = [start] + [index for index in range(start + 1, end)
                       if (trace[index][1], trace[index][3]) != (trace[index - 1][1], trace[index - 1][3])]
    clocks = [index for index, sample in enumerate(trace) if sample[4]]
    case.check(moves == [start + decision * DECISION_CYCLES for decision in range(14)],
               f"code moves {[move - start for move in moves]} cycles after the start at {label}")
    case.check(clocks == [move + SETTLE_CYCLES for move in moves],
               f"cmp_clk high {[clock - start for clock in clocks]} cycles after the start at {label}")
    case.check(not any(sample[2] for sample in trace[start:end]), f"code_half low while searching at {label}")
    return start, end


@cocotb.test()
async def trim_half_step(dut):
    case = Case("duty trim applies the mean to half a step, one cmp_clk 37 cycles after each code, 532 cycles")
    with recorded(case):
        clocks = None
        applied = {}
        lengths = []
        parities = set()
        for crossing, offset in CROSSINGS:
            label = f"crossing {crossing:g} with {offset:+g} codes"
            clocks = await reset_direct(dut, old=clocks)
            trace = []

            async def decide():
                while True:
                    await RisingEdge(dut.cmp_clk)
                    await Timer(100, "ps")
                    dut.dec.value = crossing_decision(value(dut.code), value(dut.swap), crossing, offset)

            async def sample():
                # a falling edge reads what the rising edge before it set
                while True:
                    await FallingEdge(dut.ref_clk)
                    trace.append((value(dut.control.trimmer.active), value(dut.code), value(dut.code_half),
                                  value(dut.swap), value(dut.cmp_clk)))

            tasks = [cocotb.start_soon(decide()), cocotb.start_soon(sample())]
            await write(dut, CONTROL, FORCED | TRIM_ENABLE)
            opened = await until_state(dut, LOCKED, 1400)
            await ref_cycles(dut, 4)
            for task in tasks:
                task.cancel()
            word = await read(dut, TRIM_CODE)
            case.check(opened, f"gate opened after the trim at {label}")
            found = trim_timing(case, trace, label)
            if found is None:
                continue
            start, end = found
            lengths.append(end - start)

            code, half = trace[end][1], trace[end][2]
            expected = searched_halves(crossing, offset)
            parities.add(expected % 2)
            case.check(abs(code + half / 2 - crossing) <= HALF_STEP,
                       f"code {code + half / 2:.1f} against the crossing at {label}")
            case.check(2 * code + half == expected, f"{2 * code + half} half steps, the searches give {expected}")
            case.check(all(sample[1:3] == (code, half) for sample in trace[end:]),
                       f"code and code_half held after the trim at {label}")
            case.check((word & 0x7F, word >> 7) == (code, half), f"TRIM register {word:#x} at {label}")
            applied[label] = code + half / 2
        case.check(parities == {0, 1}, "crossings with an even and an odd first + second + 1")
        case.figure("applied", applied)
        case.figure("trim_cycles", max(lengths, default=None))


@cocotb.test()
async def div_frequencies(dut):
    case = Case("div at 115, 125 and 142 MHz and swept from 10 to 750 MHz with the reference present")
    with recorded(case):
        divided = (await reset_direct(dut)).divided
        monitor = Monitor(dut, case)
        flagged = []
        for megahertz, cycles in [(115, 200), (125, 200), (142, 200)] + \
                [(frequency, 30) for frequency in (10, 20, 40, 62.5, 80, 100, 111, 120, 130, 143, 166, 200, 250, 300,
                                                   375, 500, 625, 750)]:
            divided.period = round(1e6 / megahertz)
            before = len(monitor.refloss)
            for _ in range(cycles):
                await RisingEdge(dut.div_clk)
            if len(monitor.refloss) != before or value(dut.detector.lost):
                flagged.append(megahertz)
        case.check(not flagged, f"reference loss flagged with div at {flagged} MHz")
        monitor.stop()
        monitor.close()


@cocotb.test()
async def run_stop_restart(dut):
    case = Case("ring stopped after the gate closes, gate_rst while stopped and in reset (S5)")
    with recorded(case):
        inputs_idle(dut)
        dut.rst_n.value = 0
        await Timer(5, "ns")
        case.check(not value(dut.run) and value(dut.gate_rst) and not value(dut.gate_en),
                   "in reset the ring is stopped and gate_rst high")
        divided = (await reset_direct(dut)).divided
        monitor = Monitor(dut, case)
        case.check(await lock_direct(dut), "locked with the gate open")
        times = {}

        async def first_change(name, handle):
            await ValueChange(handle)
            times[name] = now_ps()

        tasks = [cocotb.start_soon(first_change(name, handle))
                 for name, handle in (("gate", dut.gate_en), ("run", dut.run), ("rst", dut.gate_rst))]
        await write(dut, CONTROL, FORCED & ~RUN)
        await ref_cycles(dut, 12)
        case.check(set(times) == {"gate", "run", "rst"}, f"gate_en, run and gate_rst changed ({sorted(times)})")
        if set(times) == {"gate", "run", "rst"}:
            case.check(times["run"] - times["gate"] >= 2 * REF_PS,
                       f"run fell {times['run'] - times['gate']} ps after gate_en")
            case.check(times["rst"] <= times["run"], "gate_rst high no later than run falls")
        falls = len(divided.falls)
        await Timer(100, "ns")
        case.check(len(divided.falls) == falls, "div silent with the ring stopped")

        times.clear()
        tasks = [cocotb.start_soon(first_change(name, handle)) for name, handle in (("run", dut.run),
                                                                                     ("rst", dut.gate_rst))]
        await write(dut, CONTROL, FORCED)
        await ref_cycles(dut, 4)
        case.check(set(times) == {"run", "rst"} and times["rst"] > times["run"], "gate_rst released after run rises")
        case.check(await lock_direct(dut), "lock and the gate back after the restart")
        for task in tasks:
            task.cancel()
        monitor.stop()
        monitor.close()
