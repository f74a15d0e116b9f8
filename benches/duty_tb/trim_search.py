import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer

from cuyclock import duty

SCENARIOS = os.environ["DUTY_SCENARIOS"]
RESULTS = os.environ["DUTY_RESULTS"]
# fourteen decisions of 38 reference cycles and a few more to start
TRIM_NS_MAX = (14 * 38 + 8) * 4


@cocotb.test()
async def searches(dut):
    with open(SCENARIOS) as source:
        scenarios = json.load(source)
    cocotb.start_soon(Clock(dut.clk, 4, "ns").start())
    records = []
    for scenario in scenarios:
        figures = scenario["figures"]
        thresholds = scenario["thresholds"]
        dut.trim.value = 0
        dut.dec.value = 0
        dut.rst_n.value = 0
        await ClockCycles(dut.clk, 2)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)
        dut.trim.value = 1

        # the chop state holds for the whole trim, or with the clock rule moves on at every comparator clock
        steps, results, clocks = [], {}, 0
        deadline = get_sim_time("ns") + TRIM_NS_MAX
        while get_sim_time("ns") < deadline:
            left = max(1, round(deadline - get_sim_time("ns")))
            await First(RisingEdge(dut.cmp_clk), RisingEdge(dut.finished), Timer(left, "ns"))
            if int(dut.finished.value) or not int(dut.cmp_clk.value):
                break
            code, swap = int(dut.code.value), int(dut.swap.value)
            chop = (scenario["chop"] + clocks) % 2 if scenario["rule"] == "clock" else scenario["chop"]
            clocks += 1
            dec = duty.decision(figures[code], thresholds[swap][chop], swap, scenario["forced"])
            steps.append([code, swap, chop, dec])
            await Timer(100, "ps")
            dut.dec.value = dec

            # a search's last decision leaves its result on decided until dec is read
            await ReadOnly()
            if int(dut.bit_index.value) == 0:
                results[swap] = int(dut.decided.value)

        finished = bool(int(dut.finished.value))
        records.append({"name": scenario["name"], "steps": steps, "results": [results.get(0), results.get(1)],
                        "finished": finished,
                        "applied": int(dut.applied.value) if finished else None,
                        "half": int(dut.applied_half.value) if finished else None,
                        "trim_end": int(dut.trim_end.value) if finished else None})
        dut.trim.value = 0
        await ClockCycles(dut.clk, 2)

    with open(RESULTS, "w") as output:
        json.dump(records, output)
