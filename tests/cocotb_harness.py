import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

import model
from model import harness

PERIOD = 4e-9


@cocotb.test()
async def edges_follow_the_model(dut):
    dut.rst_n.value = 1
    await Timer(1, "ns")
    params = model.nominal()
    controls = model.Controls(run=1, en=1, band=7, g=3, n=20, m=5, s=0)
    loop = model.Loop.in_lock(params, model.Reference(first=2e-9), controls)
    start = get_sim_time("fs")
    seen = []
    tally = {"ref_clk": 0, "pclk": 0, "div_clk": 0}
    advance = loop.advance

    def counted(t_stop, controls):
        edges = advance(t_stop, controls)
        for _, name, level in edges:
            if level == 1 and name in tally:
                tally[name] += 1
        return edges

    loop.advance = counted

    def watch(dut, loop):
        seen.append((get_sim_time("fs") - start, loop.t))

    await harness.run(dut, loop, 200e-9, callback=watch)
    await Timer(1, "ps")

    # one chunk of 0.5 ns each, simulator and model in step
    assert len(seen) == 400
    assert all(abs(fs - t * 1e15) < 1e3 for fs, t in seen)

    # every edge reached the dut: 50 reference cycles, N / 4 pclk edges and one div edge each
    assert int(dut.ref_count.value) == tally["ref_clk"] == 50
    assert int(dut.pclk_count.value) == tally["pclk"] and abs(tally["pclk"] - 250) <= 2
    assert int(dut.div_count.value) == tally["div_clk"] and abs(tally["div_clk"] - 50) <= 1
    assert int(dut.slip_count.value) == 0

    # comparator: 45 % input at code 64 reads low with swap low
    assert int(dut.dec.value) == 0 == loop.decision(64, 0)
    dut.code_reg.value = 100
    await harness.run(dut, loop, 230e-9)
    assert int(dut.dec.value) == 1 == loop.decision(100, 0)

    # a band 0 ring at band 7's vctrl runs fast and the PFD reports slips
    dut.band_reg.value = 0
    await harness.run(dut, loop, 300e-9)
    assert int(dut.slip_count.value) > 5
