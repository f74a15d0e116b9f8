import json
import os
import pathlib

import cocotb

import model
from model import harness
from model.harness import level

RESET_HOLD = 20e-9
WRITE_AFTER = 16e-9
SEARCH_LIMIT = 2e-6
RATIO_LOAD, SEARCH = 1, 3


def ratio_word(n):
    m, s = divmod(n, 4)
    return m | (s << 4)


async def search(dut, params, n, vctrl=None):
    """Release reset and write the ratio n during the preset, as a cold start does, and run until cal rises.

    With vctrl given, vctrl and C1's node are set to it as the write reaches the sequencer, which is where a write
    in lock leaves them when pre rises and shorts R.
    """
    loop = model.Loop(params, model.Reference())
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.dec.value = 0
    await harness.run(dut, loop, RESET_HOLD)
    dut.rst_n.value = 1
    release = loop.t
    state = {"write": "wait", "set": vctrl is None, "band": None, "first_window": None}

    def watch(dut, loop):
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

        current = level(dut.control.state)
        if not state["set"] and current == RATIO_LOAD:
            loop.v = loop.m = vctrl
            state["set"] = True
        if state["first_window"] is None and current == SEARCH:
            state["first_window"] = loop.v
        if level(dut.cal):
            state["band"] = level(dut.band)
            return True
        return False

    await harness.run(dut, loop, release + SEARCH_LIMIT, callback=watch)
    return {"n": n, "vctrl": vctrl, "band": state["band"], "search_vctrl": state["first_window"],
            "loaded": [level(dut.m), level(dut.s), level(dut.n)]}


@cocotb.test()
async def ratio_writes(dut):
    params = model.Params(**json.loads(pathlib.Path(os.environ["MODEL_PARAMS"]).read_text()))
    ratios = [int(word) for word in os.environ["RATIO_WRITE_RATIOS"].split()]
    levels = [float(word) for word in os.environ["RATIO_WRITE_VCTRL"].split()]
    runs = []
    for n in ratios:
        runs.append(await search(dut, params, n))
        for vctrl in levels:
            runs.append(await search(dut, params, n, vctrl))
    pathlib.Path(os.environ["MODEL_RESULTS"]).write_text(json.dumps({"runs": runs}))
