import json
import os
import pathlib

import cocotb

import model
from model import harness
from model.cold_start import release_reset, write_ratio
from model.harness import level

SEARCH_LIMIT = 2e-6
RATIO_LOAD, SEARCH = 1, 3


async def search(dut, params, n, vctrl=None):
    """Release reset and write the ratio n during the preset, as a cold start does, and run until cal rises.

    With vctrl given, vctrl and C1's node are set to it as the write reaches the sequencer, which is where a write
    in lock leaves them when pre rises and shorts R.
    """
    loop = model.Loop(params, model.Reference())
    release = await release_reset(dut, loop)
    state = {"write": "wait", "set": vctrl is None, "band": None, "first_window": None}

    def watch(dut, loop):
        write_ratio(dut, loop, state, release, n)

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
