#!/usr/bin/env python3
"""Loop bench of cuyclock at one corner."""

import json
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from cuyclock import bench, blocks, measure, spice  # noqa: E402

RATIO, M, S = 20, 5, 0

# settling run: the search's worst frequency error and a phase error, run for a bounded time
START_ERROR = 0.035
START_LAG = 1e-9
SETTLE_STOP = 1.6e-6
SETTLED_WITHIN = 5e-12
FIRST_REFERENCE = 2e-9
EN_AT = 0.5e-9
# the transistor run lasts the model's settling time and this much more, which holds the twenty cycles that judge it
SETTLE_MARGIN = 0.2e-6
# the pfd stops a larger maximum step at its edges (5 ps stopped at tt after 528 ns)
SETTLE_STEP = 3e-12

# whole transistor deck
RING_START = 12e-9
FREE_PERIODS = 3
EN_LEAD = 1.5e-9
LOCK_CYCLES = 10
PHASE_STEP = 100e-12
STEP_CYCLES = 10
DECK_STEP = 2e-12

# set by --measure: the decks of a finished run in $SIGNOFF_DIR are read again, and nothing is simulated
REMEASURE = False

SAVED = ["v(clk_out)", "v(div)", "v(ref_in)", "v(vctrl)", "v(xtop.ring)", "i(vdd)"]
PORTS = ["ref_in", "run", "en", "pre", "cal", "band3", "band2", "band1", "band0", "n4", "n3", "n2", "n1", "n0",
         "g2", "g1", "g0", "m2", "m1", "m0", "s1", "s0", "gate_en", "rst", *[f"code{bit}" for bit in reversed(range(7))],
         "swap", "cmp_clk", "clk_out", "div", "pclk", "dec", "slip", "vctrl", "vdd", "0"]


def run(setup, name, title, rows, analysis):
    """Simulate one deck and read its waveforms, or only read them when the bench measures a finished run again."""
    if not REMEASURE:
        bench.simulate(setup, name, title, rows, analysis, raw=True)
    return spice.read_raw(setup["folder"] / f"{name}.raw")


def logic_levels(band, gain):
    """The logic's outputs in acquire with the gate open, as levels of 0 or 1."""
    levels = {"pre": 0, "cal": 0, "gate_en": 1, "swap": 0, "cmp_clk": 0}
    levels |= dict(zip(["band3", "band2", "band1", "band0"], bench.bits(band, 4)))
    levels |= dict(zip(["n4", "n3", "n2", "n1", "n0"], bench.bits(RATIO, 5)))
    levels |= dict(zip(["g2", "g1", "g0"], bench.bits(gain, 3)))
    levels |= dict(zip(["m2", "m1", "m0"], bench.bits(M, 3)))
    levels |= dict(zip(["s1", "s0"], bench.bits(S, 2)))
    levels |= dict(zip([f"code{bit}" for bit in reversed(range(7))], bench.bits(blocks.CODE_MIDDLE, 7)))
    return levels


def reference_rows(setup, rises):
    """The reference pad: 50 % duty, {tedge} edges whose middles fall on the given times, through {rsource}."""
    vdd, half, edge = setup["vdd"], 0.5 / setup["fref"], 20e-12
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - edge / 2
        points += [(start, 0.0), (start + edge, vdd), (start + half, vdd), (start + half + edge, 0.0)]
    return ["Vref refsrc 0 " + bench.pwl(points), "Rref refsrc ref_in {rsource}", "Cpad ref_in 0 {cwire}"]


def ring_curve(params, band, scale):
    return model.Loop(params, model.Reference(params.fref), band_scale=scale)


# settling run: transistor bias, pfd, pump and filter around an oscillator and divider fitted at the corner

def loop_blocks(setup, band, gain):
    levels = logic_levels(band, gain)
    pump_inputs = ("n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0", "pre", "cal")
    return [*[f"V_{name} {name} 0 {setup['vdd'] * levels[name]:g}" for name in pump_inputs],
            "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta",
            "Xpfd ref_in div en up upb dn dnb slip vdd 0 pfd",
            "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            "Xfilter vctrl vdd pre vdd 0 loop_filter"]

def settled_time(errors, stop):
    """The reference edge after which the phase error stays within SETTLED_WITHIN of its final mean."""
    final = errors[-LOCK_CYCLES:, 1].mean()
    outside = np.nonzero(np.abs(errors[:, 1] - final) > SETTLED_WITHIN)[0]
    if outside.size and outside[-1] >= errors.shape[0] - 2 * LOCK_CYCLES:
        raise measure.MeasureError(f"the settling run had not settled within {SETTLED_WITHIN * 1e12:g} ps "
                                   f"by {stop * 1e6:.3g} us")
    return (errors[outside[-1] + 1, 0] if outside.size else errors[0, 0]), final


def model_settle(params, band, gain, scale, start):
    """The model's settling time from the same start, which sets the length of the transistor run."""
    reference = model.Reference(params.fref, first=FIRST_REFERENCE)
    controls = model.Controls(run=1, en=1, band=band, g=gain, n=RATIO, m=M, s=S)
    loop = model.Loop.in_lock(params, reference, controls, offset=START_LAG, band_scale=scale, vctrl=start,
                              vmid=start)
    loop.advance(SETTLE_STOP, controls)
    return settled_time(loop.phase_errors(), SETTLE_STOP)[0]


def settle(setup, params, ring_leak, band, gain, scale):
    vdd, fref = setup["vdd"], setup["fref"]
    mid = blocks.inner_node(setup)
    fitted = ring_curve(params, band, scale)
    target = RATIO * fref
    lock = fitted.vctrl_for(band, target)
    start = fitted.vctrl_for(band, target * (1 - START_ERROR))
    expected = model_settle(params, band, gain, scale, start)
    stop = min(SETTLE_STOP, expected + SETTLE_MARGIN)

    # div's excess frequency over fref, a parabola through the fitted curve between start and lock, in GHz so that
    # the phase node's current stays small beside the solver's tolerance
    volts = np.linspace(min(lock, start) - 0.02, max(lock, start) + 0.02, 9)
    curve = np.polynomial.Polynomial.fit(volts, [fitted.tuning[band](v) * scale for v in volts], 2).convert()
    a0, a1, a2 = (curve.coef / RATIO - np.array([fref, 0, 0])) / 1e9
    # div rises START_LAG after each reference edge and falls half a period earlier, never at the start
    phase = -FIRST_REFERENCE * fref
    leak_table = ", ".join(f"{volts:g}, {amps:.6e}" for volts, amps in zip(*ring_leak)) if ring_leak else "0, 0"
    rows = ["Vdd vdd 0 {vdd}", *reference_rows(setup, FIRST_REFERENCE + np.arange(round(stop * fref)) / fref),
            # en low through the operating point, so that the pfd starts reset
            f"V_en en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + setup['tedge']:g} {vdd:g})",
            *loop_blocks(setup, band, gain),
            # the ring's fitted vctrl current stands in for its V-to-I gates, because a parked ring leaks
            # otherwise than a running one and doubles the run's cost
            f"Bleak 0 vctrl I = pwl(v(vctrl), {leak_table})",
            "Cw_vctrl vctrl 0 {cwire}", "Cw_div div 0 {cwire}",
            "* behavioural oscillator and divider: excess phase of div in cycles against an ideal N x fref grid",
            f"Bexcess 0 excess I = {a0:.9e} + {a1:.9e}*v(vctrl) + {a2:.9e}*v(vctrl)*v(vctrl)",
            "Cexcess excess 0 1n",
            f"Bdiv divb 0 V = {vdd / 2:g}*(1 + tanh(40*sin(6.283185307*({fref:.9e}*time + {phase:.6f} + v(excess)))))",
            "Rdiv divb div {rsource}",
            f".ic v(vctrl)={start:.6f} v(xfilter.{mid})={start:.6f} v(excess)={-START_LAG * fref:.6f}",
            f".save v(div) v(ref_in) v(vctrl) v(xfilter.{mid})"]
    waves = run(setup, "settle", "settling run", rows, f".tran 1p {stop:g} 0 {SETTLE_STEP:g}")
    errors = measure.reference_phase_errors(waves, vdd, fref)
    settled_at, final = settled_time(errors, stop)
    end = waves["time"] >= waves["time"][-1] - 1 / fref
    return {"settle_time_ns": settled_at * 1e9, "model_settle_time_ns": expected * 1e9, "settle_stop_ns": stop * 1e9,
            "settle_offset_ps": final * 1e12, "settle_start_vctrl_v": start,
            "settle_vctrl_v": float(np.mean(waves["v(vctrl)"][end])),
            "settle_mid_v": float(np.mean(waves[f"v(xfilter.{mid})"][end])), "fitted_lock_vctrl_v": lock}


# whole transistor deck

def quiescent(setup, name, band, gain, vctrl):
    """Initial conditions for the whole deck's bias, pfd and pump: their operating point with vctrl held and en low.

    From zero the bias and the pump's replica loop take tens of nanoseconds to settle, and their first pulses
    then carry a mismatch that the settled loop never sees (2.4 mV off vctrl at tt)."""
    rows = ["Vdd vdd 0 {vdd}", "Vref ref_in 0 0", "Vdiv div 0 0", "V_en en 0 0", f"Vhold vctrl 0 {vctrl:.6f}",
            *loop_blocks(setup, band, gain)]
    # the first point of a short transient is the operating point, and a raw file needs two points
    waves = run(setup, name, "bias, pfd and pump at rest with vctrl held", rows, ".tran 1p 2p")
    ports = {"iunit", "ibias", "vpre", "vcal", "up", "upb", "dn", "dnb"}
    nodes = {}
    for vector, values in waves.items():
        node = vector[2:-1] if vector.startswith("v(") else None
        if node and (node in ports or node.split(".")[0] in ("xbias", "xpfd", "xpump")):
            nodes[f"xtop.{node}"] = float(values[0])
    if not {"xtop.iunit", "xtop.vpre"} <= set(nodes):
        raise measure.MeasureError(f"{name}: the run at rest wrote no bias nodes")
    names = sorted(nodes)
    return [".ic " + " ".join(f"v({name})={nodes[name]:.6f}" for name in names[at:at + 8])
            for at in range(0, len(names), 8)]


def whole_deck(setup, band, gain, vctrl, vmid, en_at, reference, stop, saved, start):
    vdd = setup["vdd"]
    mid = blocks.inner_node(setup)
    rows = [f".include {ROOT / 'cells' / 'cuyclock_top.sp'}", "Vdd vdd 0 {vdd}", *reference,
            "* inputs that the logic drives, set by sources here"]
    rows += [f"Vc_{name} {name} 0 {vdd * value:g}" for name, value in logic_levels(band, gain).items()]
    rows += [f"Vc_run run 0 pwl(0 0 20p {vdd:g})",
             f"Vc_en en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {vdd:g})",
             f"Vc_rst rst 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.52n 0)",
             "Xtop " + " ".join(PORTS) + " cuyclock_top",
             "Cload clk_out 0 {50f*cscale}",
             # uic starts every node at zero but these, so the filter capacitors hold vctrl against vdd; the
             # whole deck's operating point fails in the bias
             f".ic v(vdd)={vdd:g} v(vctrl)={vctrl:.6f} v(xtop.xfilter.{mid})={vmid:.6f}", *start,
             ".save " + " ".join(saved)]
    return rows, f".tran 1p {stop:.6e} 0 {DECK_STEP:g} uic"


def free_run(setup, name, band, gain, vctrl, vmid, start):
    """The whole deck with the pump off: its div edges after the start, and its ring's mean frequency over them."""
    vdd, fref = setup["vdd"], setup["fref"]
    stop = RING_START + (FREE_PERIODS + 1.5) / fref
    rows, analysis = whole_deck(setup, band, gain, vctrl, vmid, stop, ["Vref ref_in 0 0"], stop,
                                ["v(div)", "v(xtop.ring)"], start)
    waves = run(setup, name, "whole deck with the pump off", rows, analysis)
    div = measure.crossings(waves["time"], waves["v(div)"], vdd / 2)
    div = div[div > RING_START]
    if div.size < FREE_PERIODS + 1:
        raise measure.MeasureError(f"the deck with the pump off gave {div.size} div edges after "
                                   f"{RING_START * 1e9:g} ns")
    ring = measure.crossings(waves["time"], waves["v(xtop.ring)"], vdd / 2)
    counted = np.count_nonzero((ring >= div[0]) & (ring < div[-1]))
    return div, counted / (div[-1] - div[0])


def ring_counts(ring, div):
    """Ring edges in each div period."""
    return np.diff(np.searchsorted(ring, div))


def in_lock(setup, params, band, gain, scale, settled):
    """The whole deck started in lock at the settled state, then a reference phase step, against the model."""
    vdd, fref = setup["vdd"], setup["fref"]
    period = 1 / fref
    target = RATIO * fref
    vctrl, vmid, offset = settled["settle_vctrl_v"], settled["settle_mid_v"], settled["settle_offset_ps"] * 1e-12

    # the deck's own free-running frequency at the start, beside the fitted one
    rest = quiescent(setup, "rest_start", band, gain, vctrl)
    div, free = free_run(setup, "free_start", band, gain, vctrl, vmid, rest)
    fitted = ring_curve(params, band, scale).tuning[band](vctrl) * scale
    figures = {"deck_free_ghz": free / 1e9, "fitted_free_ghz": fitted / 1e9,
               "deck_against_fit_ppm": (free / fitted - 1) * 1e6, "free_error_ppm": (free / target - 1) * 1e6}

    # reference edges on the deck's div edges at the settled offset, the step after LOCK_CYCLES of them
    first = div[0] - offset
    rises = first + period * np.arange(LOCK_CYCLES + STEP_CYCLES + 1)
    step_at = rises[LOCK_CYCLES] - period / 2
    rises[LOCK_CYCLES:] += PHASE_STEP
    stop = rises[-1] + period / 4
    saved = SAVED + [f"v(xtop.xfilter.{blocks.inner_node(setup)})"]
    rows, analysis = whole_deck(setup, band, gain, vctrl, vmid, first - EN_LEAD, reference_rows(setup, rises), stop,
                                saved, rest)
    waves = run(setup, "lock", "whole transistor deck started in lock, then a reference phase step", rows, analysis)

    errors = measure.reference_phase_errors(waves, vdd, fref)
    errors = errors[errors[:, 0] > first - period / 2]
    if errors.shape[0] < LOCK_CYCLES + STEP_CYCLES:
        raise measure.MeasureError(f"{errors.shape[0]} reference cycles with a div edge, where "
                                   f"{LOCK_CYCLES + STEP_CYCLES} are expected")
    start, window_stop = errors[0, 0], errors[0, 0] + LOCK_CYCLES * period
    out_edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    ring = measure.crossings(waves["time"], waves["v(xtop.ring)"], vdd / 2)
    div_edges = measure.crossings(waves["time"], waves["v(div)"], vdd / 2)
    div_edges = div_edges[div_edges > first - period / 2]
    counts = ring_counts(ring, div_edges)
    figures |= {"grid_error_ps": measure.grid_error(out_edges, 1 / target, start, window_stop) * 1e12,
                "count_errors": int(np.count_nonzero(counts != RATIO)), "counted_periods": counts.size,
                "power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], vdd, start, window_stop) * 1e3,
                "lock_start_error_ps": errors[0, 1] * 1e12}

    # step response: a later reference needs a slower ring, which is a higher vctrl, so C1's node must rise. vctrl
    # itself is read inside the pump's pulse at a reference edge, where C2 carries the pulse's charge.
    before = errors[errors[:, 0] < step_at]
    after = errors[errors[:, 0] >= step_at][:STEP_CYCLES]
    c1 = waves[f"v(xtop.xfilter.{blocks.inner_node(setup)})"]
    moved = float(np.interp(after[-1, 0], waves["time"], c1) - np.interp(before[-1, 0], waves["time"], c1))
    base = before[-LOCK_CYCLES // 2:, 1].mean()
    shrinking = abs(after[-1, 1] - base) < abs(after[0, 1] - base)
    figures |= {"step_first_error_ps": (after[0, 1] - base) * 1e12, "step_last_error_ps": (after[-1, 1] - base) * 1e12,
                "step_c1_mv": moved * 1e3,
                "correction_right_sign": int(shrinking and np.sign(moved) == np.sign(PHASE_STEP))}

    # the model from the same start, with the deck's free-running frequency
    figures |= agreement(setup, params, band, gain, free / fitted * scale, before, after, waves)
    return figures


def agreement(setup, params, band, gain, scale, before, after, waves):
    """The model started at the last reference edge before the step, at the deck's vctrl, C1 and phase error."""
    fref = setup["fref"]
    last = before[-1]
    period = 1 / fref
    shift = last[0] - 1e-9
    mid = blocks.inner_node(setup)
    at = lambda name: float(np.interp(last[0], waves["time"], waves[name]))  # noqa: E731
    reference = model.Reference(fref, steps=[(after[0, 0] - shift - period / 2, PHASE_STEP)], first=1e-9)
    controls = model.Controls(run=1, en=1, band=band, g=gain, n=RATIO, m=M, s=S)
    loop = model.Loop.in_lock(params, reference, controls, offset=last[1], band_scale=scale,
                              vctrl=at("v(vctrl)"), vmid=at(f"v(xtop.xfilter.{mid})"))
    loop.advance(1e-9 + (STEP_CYCLES + 1.5) * period, controls)
    modelled = loop.phase_errors()
    measured = np.vstack([before[-1:], after]) - np.array([shift, 0])
    # both runs are judged from half a period before the first stepped edge, because the two step times can differ
    # in the last bit
    step_at = after[0, 0] - shift - period / 2
    return {"agreement_pct": model.agreement_pct(measured, modelled, step_at, PHASE_STEP, period),
            "model_step_last_error_ps": float(modelled[-1, 1] - last[1]) * 1e12}


def finished_run(folder):
    """The corner settings of a finished run, read from the header that signoff wrote in its folder."""
    folder = pathlib.Path(folder).resolve()
    header = (folder / "header.spice").read_text()
    values = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", header))
    corner = re.match(r"\* (\w+)", header)
    if not corner or not {"vdd", "fref", "tedge"} <= set(values):
        raise measure.MeasureError(f"{folder / 'header.spice'} does not give the corner, vdd, fref and tedge")
    os.environ.update(SIGNOFF_CORNER=corner.group(1), SIGNOFF_VDD=values["vdd"], SIGNOFF_FREF=values["fref"],
                      SIGNOFF_TEDGE=values["tedge"], SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))


def main():
    global REMEASURE
    if sys.argv[1:2] == ["--measure"] and len(sys.argv) == 3:
        REMEASURE = True
        finished_run(sys.argv[2])
    elif sys.argv[1:]:
        raise SystemExit("usage: loop.py [--measure RUN_FOLDER]")
    setup = bench.corner("loop")
    started = time.process_time()
    target = RATIO * setup["fref"]

    # the blocks at this corner, the model fitted to them, and the band and gain that the logic picks
    if REMEASURE:
        params = model.Params(**json.loads((setup["folder"] / "params.json").read_text()))
        chosen = json.loads((setup["folder"] / "cold_start.json").read_text())["runs"]
        ring_leak = None
    else:
        found = blocks.block_benches(setup)
        params = blocks.fitted(setup, found)
        chosen = blocks.cold_starts(setup, params, ratios=[RATIO], shifts=False)["runs"]
        ring_leak = (found["leak_volts"], found["ring_leak_amps"])
    if str(RATIO) not in chosen and RATIO not in chosen:
        raise measure.MeasureError(f"the logic did not lock at N = {RATIO} on the model")
    picked = chosen.get(str(RATIO), chosen.get(RATIO))
    band, gain = picked["band"], picked["g"]
    figures = {"band": band, "g_code": gain, "vpre_v": params.vpre}

    # the deck's ring against the fit at the fitted lock point, then the oscillator of the settling run scaled to it
    lock = ring_curve(params, band, 1.0).vctrl_for(band, target)
    _, free = free_run(setup, "free_fit", band, gain, lock, lock, quiescent(setup, "rest_fit", band, gain, lock))
    scale = free / target
    figures |= {"fitted_lock_vctrl_v": lock, "deck_scale_ppm": (scale - 1) * 1e6}

    settled = settle(setup, params, ring_leak, band, gain, scale)
    figures |= settled
    figures |= in_lock(setup, params, band, gain, scale, settled)
    figures["cpu_s"] = bench.cpu_seconds(started)
    if REMEASURE:
        figures["measured_again"] = 1
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"loop: {error}") from None
