import inspect
import weakref

import cocotb
from cocotb.simtime import convert, get_sim_time
from cocotb.triggers import RisingEdge, Timer

from .loop import Controls

CHUNK = 0.5e-9
DEC_DELAY = 100e-12
DRIVEN = ("ref_clk", "div_clk", "pclk", "slip")
READ = ("run", "en", "pre", "cal", "band", "g", "n", "m", "s", "code", "swap")

# the harness's own state for each dut: the loop it drives, the model's time zero and the comparator task
_state = weakref.WeakKeyDictionary()


class _Binding:
    def __init__(self, dut, loop):
        self.loop = loop
        self.step_fs = convert(1, "step", to="fs")
        self.origin = get_sim_time("step") - round(loop.t * 1e15 / self.step_fs)
        for name in DRIVEN:
            getattr(dut, name).value = loop.levels[name]
        self.comparator = cocotb.start_soon(_comparator(dut, self))

    def steps(self, time):
        return self.origin + round(time * 1e15 / self.step_fs)


def level(handle):
    """An output's value as an integer, with unknown bits read as 0 (the logic under reset)."""
    value = handle.value
    try:
        return int(value)
    except ValueError:
        text = str(value).lower().replace("x", "0").replace("z", "0")
        return int(text, 2)


def controls(dut):
    return Controls(**{name: level(getattr(dut, name)) for name in READ})


async def _comparator(dut, binding):
    while True:
        await RisingEdge(dut.cmp_clk)
        await Timer(round(DEC_DELAY * 1e15 / binding.step_fs), "step")
        dut.dec.value = binding.loop.decision(level(dut.code), level(dut.swap))


async def _wait_until(binding, time):
    delay = binding.steps(time) - get_sim_time("step")
    if delay > 0:
        await Timer(delay, "step")


async def run(dut, loop, t_stop, callback=None, chunk=CHUNK):
    """Drive a cuyclock_ctrl dut from the loop up to the model time t_stop.

    The loop's time zero is the simulator time of the first call for that loop. Each chunk reads the dut's
    outputs, advances the model and drives its edges at their times; callback(dut, loop) then runs (it may be a
    coroutine) and can stop the run early by returning True.
    """
    binding = _state.get(dut)
    if binding is None or binding.loop is not loop:
        if binding is not None:
            binding.comparator.cancel()
        binding = _Binding(dut, loop)
        _state[dut] = binding

    while loop.t < t_stop:
        until = min(loop.t + chunk, t_stop)
        for time, name, value in loop.advance(until, controls(dut)):
            await _wait_until(binding, time)
            getattr(dut, name).value = value
        await _wait_until(binding, until)
        if callback is not None:
            answer = callback(dut, loop)
            if inspect.isawaitable(answer):
                answer = await answer
            if answer:
                return True
    return False
