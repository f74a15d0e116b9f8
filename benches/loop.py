#!/usr/bin/env python3
"""Whole transistor loop at one corner, started from a preset band and a vctrl offset."""

import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cuyclock import measure, spice  # noqa: E402

RATIO = 20
M, S = 5, 0
VCTRL_OFFSET = 0.015
FIRST_REF_EDGE = 1.3e-9
RUN_TIME = 1.2e-6
WINDOW_CYCLES = 10
BANDS = 16
CODE_MIDDLE = 64

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def corner():
    env = os.environ
    try:
        return {"name": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]), "fref": float(env["SIGNOFF_FREF"]),
                "header": pathlib.Path(env["SIGNOFF_HEADER"]), "netlist": pathlib.Path(env["SIGNOFF_NETLIST"]),
                "folder": pathlib.Path(env["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None


def head(setup, title):
    return "\n".join([f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}", ""])


def level(setup, bit):
    return f"{setup['vdd'] * bit:g}"


def ring_rows(band_nodes, vctrl_nodes, loaded):
    """One ring a vctrl node, loaded by the prescaler and the corrector as in the loop, or by 3 fF standing for them."""
    rows = []
    for index, (band, node) in enumerate(zip(band_nodes, vctrl_nodes)):
        rows.append(f"Xring{index} {node} {band} en ring{index} vdd 0 ring_vco")
        if loaded:
            code = " ".join(f"b{bit}" for bit in bits(CODE_MIDDLE, 7))
            rows += [f"Xpre{index} ring{index} 0 pclk{index} vdd 0 prescaler45",
                     f"Xdcc{index} ring{index} {code} dclk{index} vdd 0 dcc_delay"]
        else:
            rows.append(f"Cload{index} ring{index} 0 3f")
    return rows


def band_nodes(band):
    return " ".join(f"b{bit}" for bit in bits(band, 4))


def frequencies(setup, name, rows, count):
    vdd = setup["vdd"]
    meas = []
    for index in range(count):
        meas += [f"meas tran ta{index} when v(ring{index})={vdd / 2:g} rise=6",
                 f"meas tran tb{index} when v(ring{index})={vdd / 2:g} rise=16",
                 f"let fr{index} = 10/(tb{index}-ta{index})", f"echo f{index} = $&fr{index}"]
    deck = "\n".join([head(setup, name), "Vdd vdd 0 {vdd}", "Vb1 b1 0 {vdd}", "Vb0 b0 0 0",
                      f"Ven en 0 pwl(0 0 20p {vdd:g})",
                      "Xbias vdd iunit ibias vpre vdd 0 bias_beta", "Nlu iunit iunit 0 0 nmos_lvt nfin=2",
                      "Nlb ibias ibias 0 0 nmos_lvt nfin=2", *rows,
                      ".tran 1p 5n", ".control", "run", *meas, "meas tran vpre_v find v(vpre) at=5n",
                      "echo vpre = $&vpre_v", "echo cuyclock_run_finished = 1", ".endc", ".end", ""])
    found = spice.values(spice.run(deck, setup["folder"], name))
    return found.get("vpre"), np.array([found[f"f{index}"] for index in range(count)])


def vctrl_for(setup, name, band, grid, target):
    rows = [f"Vc{index} vc{index} 0 {volts:.5f}" for index, volts in enumerate(grid)]
    rows += ring_rows([band_nodes(band)] * grid.size, [f"vc{index}" for index in range(grid.size)], loaded=True)
    _, swept = frequencies(setup, name, rows, grid.size)
    if not swept.min() <= target <= swept.max():
        raise spice.SimulationError(f"band {band} spans {swept.min() / 1e9:.3f} to {swept.max() / 1e9:.3f} GHz "
                                    f"over {grid[0]:.3f} to {grid[-1]:.3f} V, not {target / 1e9:.3f} GHz")
    order = np.argsort(swept)
    return float(np.interp(target, swept[order], grid[order]))


def preset(setup, target):
    """The band nearest the target at vpre, and the vctrl that gives the target in it."""
    vpre, at_vpre = frequencies(setup, "bands", ring_rows([band_nodes(band) for band in range(BANDS)], ["vpre"] * BANDS, False), BANDS)
    band = int(np.argmin(np.abs(at_vpre - target)))
    coarse = vctrl_for(setup, "sweep", band, np.linspace(0.15, 0.45, 7), target)
    fine = vctrl_for(setup, "refine", band, coarse + np.array([-0.02, 0, 0.02]), target)
    return band, vpre, fine, at_vpre[band]


def loop_deck(setup, band, vctrl_start):
    vdd, fref = setup["vdd"], setup["fref"]
    controls = {"en": 1, "pre": 0, "gate_en": 1, "swap": 0}
    controls |= dict(zip(["band3", "band2", "band1", "band0"], bits(band, 4)))
    controls |= dict(zip(["n4", "n3", "n2", "n1", "n0"], bits(RATIO, 5)))
    controls |= dict(zip(["g1", "g0"], bits(1, 2)))
    controls |= dict(zip(["m2", "m1", "m0"], bits(M, 3)))
    controls |= dict(zip(["s1", "s0"], bits(S, 2)))
    controls |= dict(zip([f"code{bit}" for bit in reversed(range(7))], bits(CODE_MIDDLE, 7)))
    ports = ["ref_in", "run", "en", "pre", "band3", "band2", "band1", "band0", "n4", "n3", "n2", "n1", "n0", "g1", "g0",
             "m2", "m1", "m0", "s1", "s0", "gate_en", "rst", *[f"code{bit}" for bit in reversed(range(7))], "swap",
             "cmp_clk", "clk_out", "div", "pclk", "dec", "vctrl", "vdd", "0"]
    period = 1 / fref
    rows = [head(setup, f"cuyclock loop at {setup['name']}"), f".include {ROOT / 'cells' / 'cuyclock_top.sp'}",
            "* supply of the whole IP, measured for power", "Vdd vdd 0 {vdd}",
            "* reference through its source impedance",
            f"Vref refsrc 0 pulse(0 {{vdd}} {FIRST_REF_EDGE:g} {{tedge}} {{tedge}} {period / 2:g} {period:g})",
            "Rref refsrc ref_in {rsource}", "Cpad ref_in 0 {cwire}",
            "* control inputs that the logic will drive, set by sources here"]
    rows += [f"Vc_{name} {name} 0 {level(setup, value)}" for name, value in controls.items()]
    rows += [f"Vc_run run 0 pwl(0 0 20p {vdd:g})",
             f"Vc_rst rst 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.52n 0)",
             f"Vc_cmp cmp_clk 0 pulse(0 {vdd:g} 2n 20p 20p {period:g} {2 * period:g})",
             "Xtop " + " ".join(ports) + " cuyclock_top",
             "Cload clk_out 0 {50f*cscale}",
             f".ic v(vctrl)={vctrl_start:.5f} v(xtop.xfilter.mid)={vctrl_start:.5f}",
             ".save v(clk_out) v(vctrl) v(div) v(ref_in) i(vdd)",
             f".tran 1p {RUN_TIME:g}",
             ".control", "set filetype=binary", "run", "write loop.raw", "echo cuyclock_run_finished = 1", ".endc", ".end", ""]
    return "\n".join(rows)


def main():
    setup = corner()
    started = time.process_time()
    target = RATIO * setup["fref"]
    band, vpre, vctrl, at_vpre = preset(setup, target)
    vctrl_start = vctrl + VCTRL_OFFSET

    spice.run(loop_deck(setup, band, vctrl_start), setup["folder"], "loop")
    waves = spice.read_raw(setup["folder"] / "loop.raw")
    stop = waves["time"][-1]
    start = stop - WINDOW_CYCLES / setup["fref"]
    period = 1 / target
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], setup["vdd"] / 2)
    ref_edges = measure.crossings(waves["time"], waves["v(ref_in)"], setup["vdd"] / 2)
    div_edges = measure.crossings(waves["time"], waves["v(div)"], setup["vdd"] / 2)
    in_window = edges[(edges >= start) & (edges < stop)]

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "band": band, "vpre_v": vpre, "fvpre_ghz": at_vpre / 1e9, "vctrl_preset_v": vctrl, "vctrl_start_v": vctrl_start,
        "phase_error_start_ps": (div_edges[div_edges > ref_edges[0] - 2e-9][0] - ref_edges[0]) * 1e12,
        "vctrl_end_v": float(waves["v(vctrl)"][-1]),
        "fout_ghz": (in_window.size - 1) / (in_window[-1] - in_window[0]) / 1e9,
        "grid_error_ps": measure.grid_error(edges, period, start, stop) * 1e12,
        "power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], setup["vdd"], start, stop) * 1e3,
        "cpu_s": time.process_time() - started + children.ru_utime + children.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"loop: {error}") from None
