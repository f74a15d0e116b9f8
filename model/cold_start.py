import json
import os
import pathlib

import cocotb

import model
from model import fit, harness
from model.harness import level

RESET_HOLD = 20e-9
WRITE_AFTER = 16e-9
LOCK_LIMIT = 6e-6
GATE_LIMIT = 4e-6
DEFAULT_RATIO = 20


def ratio_word(n):
    m, s = divmod(n, 4)
    return m | (s << 4)


async def release_reset(dut, loop):
    """Hold reset with the register port idle, release it, and return the time of the release."""
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.dec.value = 0
    await harness.run(dut, loop, RESET_HOLD)
    dut.rst_n.value = 1
    return loop.t


def write_ratio(dut, loop, state, release, n):
    """One step of a RATIO write WRITE_AFTER the release, held over one rising edge of ref_clk."""
    ref = loop.levels["ref_clk"]
    if state["write"] == "wait" and loop.t - release > WRITE_AFTER and not ref:
        dut.reg_addr.value = 0
        dut.reg_wdata.value = ratio_word(n)
        dut.reg_we.value = 1
        state["write"] = "armed"
    elif state["write"] == "armed" and ref:
        state["write"] = "held"
    elif state["write"] == "held" and not ref:
        dut.reg_we.value = 0
        state["write"] = "done"


async def start(dut, params, n, band_scale=1.0, until="lock"):
    """One cold start at ratio n: reset with the ring stopped and both capacitors at vdd, release, write the ratio
    and run to the lock flag (or to the end of the calibration, or to the gate opening)."""
    loop = model.Loop(params, model.Reference(), band_scale=band_scale)
    release = await release_reset(dut, loop)
    state = {"write": "done" if n == DEFAULT_RATIO else "wait", "cal": 0, "cal_rise": None, "cal_fall": None,
             "lock": None, "gate": None}

    def watch(dut, loop):
        write_ratio(dut, loop, state, release, n)

        cal = level(dut.cal)
        if cal and not state["cal"] and state["cal_rise"] is None:
            state["cal_rise"] = loop.t
        if state["cal"] and not cal and state["cal_fall"] is None:
            state["cal_fall"] = loop.t
            if until == "calibration":
                return True
        state["cal"] = cal

        if state["lock"] is None and level(dut.lock):
            state["lock"] = loop.t
            if until == "lock":
                return True
        if state["lock"] is not None and level(dut.gate_en):
            state["gate"] = loop.t
            return True
        return False

    limit = LOCK_LIMIT + (GATE_LIMIT if until == "gate" else 0.0)
    await harness.run(dut, loop, release + limit, callback=watch)
    result = {"band": level(dut.band), "g": level(dut.g), "vctrl": loop.v, "cal_fail": level(dut.cal_fail),
              "bands_run": sorted(loop.bands_run)}
    # the sequencer's own count difference, where the RTL has one by that name
    try:
        result["d_rtl"] = dut.control.difference.value.to_signed()
    except (AttributeError, ValueError):
        pass
    if state["cal_rise"] is not None and state["cal_fall"] is not None:
        result["a"], result["b"] = fit.count_difference(loop.pclk_edges, state["cal_rise"], state["cal_fall"],
                                                        loop.reference.period)
    for name in ("lock", "gate"):
        if state[name] is not None:
            result[f"{name}_time"] = state[name] - release
    return result, loop


@cocotb.test()
async def cold_starts(dut):
    params = model.Params(**json.loads(pathlib.Path(os.environ["MODEL_PARAMS"]).read_text()))
    ratios = [int(word) for word in os.environ.get("MODEL_RATIOS", "16 17 18 19 20 21 22 23 24").split()]
    shifts = [float(word) for word in os.environ.get("MODEL_SHIFTS", "").split()]
    shift_ratios = [int(word) for word in os.environ.get("MODEL_SHIFT_RATIOS", "16 24").split()]
    runs, unlocked, shifted = {}, [], []

    for n in ratios:
        result, loop = await start(dut, params, n, until="gate" if n == DEFAULT_RATIO else "lock")
        if "lock_time" in result and "a" in result:
            runs[n] = result
        else:
            unlocked.append(n)

    # the band grid moved across one step towards the inside of the range, so that every target stays within
    # 4.0 to 6.0 GHz: slower at the lowest ratio, faster at the others
    for n in shift_ratios:
        for shift in shifts:
            scale = (1 + shift) ** (-1 if n == min(shift_ratios) else 1)
            result, loop = await start(dut, params, n, band_scale=scale, until="calibration")
            try:
                vctrl = loop.vctrl_for(result["band"], n * params.fref)
            except ValueError:
                vctrl = float("nan")
            shifted.append({"n": n, "scale": scale, "band": result["band"], "vctrl": vctrl})

    pathlib.Path(os.environ["MODEL_RESULTS"]).write_text(
        json.dumps({"runs": runs, "unlocked": unlocked, "shifted": shifted}))
