#!/usr/bin/env python3
"""Reference spur bench of cuyclock at one corner."""

import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import bench, blocks, measure, spice  # noqa: E402
from cuyclock.bench import bits  # noqa: E402

RATIOS = (16, 24)
# the largest gain code (g = 2.0), at or above what the calibration picks at ss
GAIN_CODE = 7
BANDS = 16
# every run holds its maximum step here, the step that decks holding the pfd must run at
STEP = 5e-12

# ring decks, timed on the ring's own node because the AC-coupled output buffer is still finding its bias
THRESHOLD = 0.12
SEARCH_RISES = (3, 8)
KVCO_RISES = (4, 12)
# the slowest band at vpre runs near 2 GHz at ss, and a band step is at most 7 %
SLOWEST = 1.6e9
BAND_STEP = 0.93
TUNE_STEP = 0.08
KVCO_SPAN = 0.015

# lock runs
EN_AT = 0.3e-9
FIRST_REFERENCE = 1e-9
SETTLE_CYCLES, RIPPLE_CYCLES = 2, 2
OFFSET_SPAN = 4e-12
ATTEMPTS = 4
HARMONICS = 3
RESET_MIDDLE = 45e-12


def simulate(setup, name, title, body, analysis, saved):
    writes = ["set filetype=binary", f"write {name}.raw {' '.join(saved)}"]
    bench.simulate(setup, name, title, body, analysis, control=writes)
    return spice.read_raw(setup["folder"] / f"{name}.raw")


def pump_rows(setup, ratio):
    """bias_beta and charge_pump at the ratio and the largest gain code."""
    vdd = setup["vdd"]
    levels = dict(zip(["n4", "n3", "n2", "n1", "n0"], bits(ratio, 5)))
    levels |= dict(zip(["g2", "g1", "g0"], bits(GAIN_CODE, 3))) | {"pre": 0, "cal": 0}
    return ["Vdd vdd 0 {vdd}", *[f"V_{name} {name} 0 {vdd * level:g}" for name, level in levels.items()],
            "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta",
            "Xcp up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            "Cw_iunit iunit 0 {cwire}", "Cw_ibias ibias 0 {cwire}", "Cw_vpre vpre 0 {cwire}", "Cw_vcal vcal 0 {cwire}",
            # keeps the beta multiplier's operating point away from its state without current
            ".nodeset v(xbias.pb)=0.45 v(xbias.na)=0.28"]


def vpre_level(setup):
    """vpre at the operating point of the bias and the idle pump, with vctrl held."""
    vdd = setup["vdd"]
    rows = pump_rows(setup, RATIOS[0]) + ["Vup up 0 0", f"Vupb upb 0 {vdd:g}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd:g}",
                                          "Vhold vctrl 0 0.3"]
    found = bench.simulate(setup, "vpre", "bias and idle pump", rows, ".op",
                           control=["let vpre_level = v(vpre)", "echo vpre_v = $&vpre_level"])
    if "vpre_v" not in found:
        raise spice.SimulationError("the operating point printed no vpre")
    return found["vpre_v"]


# oscillator: band, lock point and gain

def ring_frequencies(setup, name, cases, rises, slowest):
    """Frequency of each (band, vctrl) ring, every vctrl held by its own source and every ring loaded by 3 fF."""
    vdd = setup["vdd"]
    first, last = rises
    rows = ["Vdd vdd 0 {vdd}", f"Ven en 0 pwl(0 0 20p {vdd:g})", "Vhigh high 0 {vdd}"]
    control = []
    for index, (band, vctrl) in enumerate(cases):
        nodes = " ".join("high" if bit else "0" for bit in bits(band, 4))
        rows += [f"Vc{index} vc{index} 0 {vctrl:.6f}", f"Xring{index} vc{index} {nodes} en ring{index} vdd 0 ring_vco",
                 f"Cload{index} ring{index} 0 3f"]
        control += [f"meas tran ta{index} when v(xring{index}.n3)={THRESHOLD} rise={first}",
                    f"meas tran tb{index} when v(xring{index}.n3)={THRESHOLD} rise={last}",
                    f"let fr{index} = {last - first}/(tb{index}-ta{index})", f"echo f{index} = $&fr{index}"]
    rows.append(f".ic v(vdd)={vdd:g}")
    stop = 0.3e-9 + (last + 1) / slowest
    found = bench.simulate(setup, name, "rings at held vctrl", rows, f".tran 1p {stop:.4e} 0 {STEP:g} uic",
                           control=control)
    try:
        return [found[f"f{index}"] for index in range(len(cases))]
    except KeyError as missing:
        raise spice.SimulationError(f"{name} printed no frequency {missing}") from None


def band_search(setup, vpre):
    """The band that the logic keeps for each ratio: the nearer to N x fref at vpre of the two that bracket it.

    Both ratios are searched at once, one ring each in a deck. Band 0 is the fastest, so a bisection finds the
    slowest band that still reaches the target, and its slower neighbour is the other candidate."""
    known = {}

    def measure_bands(step, bands):
        wanted = sorted(set(band for band in bands if band not in known and 0 <= band < BANDS))
        if not wanted:
            return
        slowest = SLOWEST
        if known:
            nearest = min(known, key=lambda band: abs(band - wanted[-1]))
            slowest = max(SLOWEST, known[nearest] * BAND_STEP ** max(wanted[-1] - nearest, 1) * 0.8)
        found = ring_frequencies(setup, f"band_step{step}", [(band, vpre) for band in wanted], SEARCH_RISES, slowest)
        known.update(zip(wanted, found))

    targets = {ratio: ratio * setup["fref"] for ratio in RATIOS}
    low = {ratio: -1 for ratio in RATIOS}
    high = {ratio: BANDS - 1 for ratio in RATIOS}
    step = 0
    while any(low[ratio] < high[ratio] for ratio in RATIOS):
        middles = {ratio: (low[ratio] + high[ratio] + 1) // 2 for ratio in RATIOS if low[ratio] < high[ratio]}
        measure_bands(step, middles.values())
        for ratio, middle in middles.items():
            if known[middle] >= targets[ratio]:
                low[ratio] = middle
            else:
                high[ratio] = middle - 1
        step += 1
    measure_bands(step, [band for ratio in RATIOS for band in (low[ratio], low[ratio] + 1)])
    chosen = {}
    for ratio in RATIOS:
        candidates = [band for band in (low[ratio], low[ratio] + 1) if band in known]
        chosen[ratio] = min(candidates, key=lambda band: abs(known[band] - targets[ratio]))
    return chosen, known


def operating_points(setup, vpre):
    """Band, lock vctrl and Kvco for each ratio. A ring one step from vpre towards the target gives a first lock
    point, and two rings either side of it give the slope there and the lock point again."""
    bands, fpre = band_search(setup, vpre)
    targets = {ratio: ratio * setup["fref"] for ratio in RATIOS}
    # a higher vctrl is a slower ring
    sides = {ratio: -1 if fpre[bands[ratio]] < targets[ratio] else 1 for ratio in RATIOS}
    cases = [(bands[ratio], vpre + sides[ratio] * TUNE_STEP) for ratio in RATIOS]
    tuned = ring_frequencies(setup, "tune", cases, SEARCH_RISES, 0.7 * min(targets.values()))
    estimates = {}
    for ratio, (band, volts), frequency in zip(RATIOS, cases, tuned):
        slope = (frequency - fpre[band]) / (volts - vpre)
        estimates[ratio] = vpre + (targets[ratio] - fpre[band]) / slope

    cases = [(bands[ratio], estimates[ratio] + side * KVCO_SPAN) for ratio in RATIOS for side in (-1, 1)]
    found = ring_frequencies(setup, "kvco", cases, KVCO_RISES, 0.9 * min(targets.values()))
    points = {}
    for index, ratio in enumerate(RATIOS):
        (low_volts, low_hz), (high_volts, high_hz) = [(cases[index * 2 + side][1], found[index * 2 + side])
                                                      for side in (0, 1)]
        kvco = (high_hz - low_hz) / (high_volts - low_volts)
        if not kvco < 0:
            raise measure.MeasureError(f"N = {ratio}: band {bands[ratio]} does not slow down as vctrl rises")
        vctrl = low_volts + (targets[ratio] - low_hz) / kvco
        points[ratio] = {"band": bands[ratio], "vctrl": vctrl, "kvco": kvco, "fpre": fpre[bands[ratio]]}
    return points


# lock runs

def edge_source(name, node, setup, rises):
    """A 50 % clock with {tedge} edges centred on the given rising times, through {rsource}."""
    vdd, half, edge = setup["vdd"], 0.5 / setup["fref"], setup["tedge"]
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + half - edge / 2, vdd),
                   (rise + half + edge / 2, 0.0)]
    return [f"V{name} {name}src 0 {bench.pwl(points)}", f"R{name} {name}src {node} {{rsource}}"]


def lock_run(setup, name, ratio, point, offset):
    """bias_beta, pfd, charge_pump and loop_filter with ring_vco running on vctrl, div offset from the reference by
    the given time. Returns the charge per cycle into the filter, vctrl's ripple phasors and the reset pulses, all
    over the whole reference cycles after the settling ones."""
    vdd, period = setup["vdd"], 1 / setup["fref"]
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    rises = FIRST_REFERENCE + period * np.arange(cycles)
    levels = dict(zip(["band3", "band2", "band1", "band0"], bits(point["band"], 4)))
    rows = pump_rows(setup, ratio)
    rows += [*[f"V_{node} {node} 0 {vdd * level:g}" for node, level in levels.items()],
             "Xpfd ref_in div en up upb dn dnb slip vdd 0 pfd",
             # the filter's own ammeter reads the net charge that each reference cycle leaves on it
             "Vfilter vctrl vfilter 0", "Xlf vfilter vdd pre vdd 0 loop_filter",
             "Vring vctrl vring 0", "Xring vring band3 band2 band1 band0 vdd ring vdd 0 ring_vco", "Cring ring 0 3f",
             "Cw_vctrl vctrl 0 {cwire}", "Cw_up up 0 {cwire}", "Cw_upb upb 0 {cwire}", "Cw_dn dn 0 {cwire}",
             "Cw_dnb dnb 0 {cwire}",
             # slip is loaded like a register input of the logic, because its edge into wire load alone stopped
             # the run at ff
             "Cslip slip 0 1f",
             *edge_source("ref", "ref_in", setup, rises), *edge_source("div", "div", setup, rises + offset),
             # en rises after the operating point, which has no single state with the pfd's reset loop closed
             f"Ven en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + setup['tedge']:g} {vdd:g})",
             f".ic v(vctrl)={point['vctrl']:.6f} v(xlf.{blocks.inner_node(setup)})={point['vctrl']:.6f} "
             "v(xring.n1)=0"]
    start = rises[SETTLE_CYCLES] - period / 2
    stop = start + RIPPLE_CYCLES * period
    saved = ["v(vctrl)", "i(vfilter)", "i(vring)", "v(up)", "v(dn)", "v(ring)"]
    # the charge window is moved through one ring period, which runs a little past the last cycle
    tail = 1.1 / (ratio * setup["fref"])
    waves = simulate(setup, name, f"pump in lock at N = {ratio}", rows,
                     f".tran 1p {stop + tail:.6e} 0 {STEP:g}", saved)
    t = waves["time"]

    # the ring's gates put microamps at the ring frequency into vctrl, and a window of part ring cycles would read
    # them as charge, so the window of whole reference cycles is also averaged over one ring period
    ring_edges = measure.crossings(t, waves["v(ring)"], vdd / 2)
    inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    ring_period = (inside[-1] - inside[0]) / (inside.size - 1)
    # the filter's ammeter reads what flows from vctrl into the filter
    charge = measure.shifted_mean(t, waves["i(vfilter)"], start, stop, ring_period) * period
    return {"offset": offset, "charge": charge,
            "phasors": measure.harmonics(t, waves["v(vctrl)"], start, period, RIPPLE_CYCLES, HARMONICS),
            "pulses": reset_pulses(setup, waves, rises[SETTLE_CYCLES:], offset),
            "ring_hz": 1 / ring_period,
            "ring_leak": measure.cycle_mean(t, waves["i(vring)"], ring_edges, start, stop),
            "vctrl": measure.window_mean(t, waves["v(vctrl)"], start, stop)}


def reset_pulses(setup, waves, rises, offset):
    """Width of the later of up and dn at each reference edge, the pfd's reset pulse."""
    vdd, period = setup["vdd"], 1 / setup["fref"]
    pulses = []
    for rise in rises:
        start, stop = rise + min(offset, 0) - period / 8, rise + max(offset, 0) + period / 8
        widths = [measure.high_pulses(waves["time"], waves[name], vdd / 2, start, stop) for name in ("v(up)", "v(dn)")]
        if not all(widths):
            raise measure.MeasureError(f"no up or dn pulse at the reference edge at {rise * 1e9:.3f} ns")
        pulses.append(min(widths[0][0][1], widths[1][0][1]))
    return pulses


def in_lock(setup, ratio, point):
    """vctrl's ripple in lock, where the charge per reference cycle is zero.

    Two runs hold div at offsets either side of a centre, and the lock is the mix of the two that leaves no
    charge: the filter, the ring's gates and the pump's pulses are linear in the small change of the pulses, so
    the phasors mix like the charges. The first centre is zero. While the mix lies beyond the two runs by more
    than their span, the search moves the centre to the offset that the two runs give for lock, a bounded number
    of times, because a large leakage puts the lock far from zero."""
    centre = 0.0
    for attempt in range(ATTEMPTS):
        runs = [lock_run(setup, f"lock_n{ratio}_{attempt}{tag}", ratio, point, centre + side * OFFSET_SPAN)
                for tag, side in (("a", -1), ("b", 1))]
        weight = measure.lock_weight(*[(run["offset"], run["charge"]) for run in runs])
        offset = runs[0]["offset"] + weight * (runs[1]["offset"] - runs[0]["offset"])
        if -1 <= weight <= 2:
            break
        centre = offset
    else:
        raise measure.MeasureError(f"N = {ratio}: no two runs within {ATTEMPTS} attempts bracketed the lock "
                                   f"(last estimate {offset * 1e12:.4g} ps)")

    def mix(key):
        return runs[0][key] + weight * (runs[1][key] - runs[0][key])

    fref = setup["fref"]
    figures = {"band": point["band"], "vctrl_v": point["vctrl"], "fpre_ghz": point["fpre"] / 1e9,
               "kvco_ghz_per_v": point["kvco"] / 1e9, "ring_ghz": mix("ring_hz") / 1e9,
               "ring_error_pct": (mix("ring_hz") / (ratio * fref) - 1) * 100, "offset_ps": offset * 1e12,
               "lock_weight": weight, "attempts": attempt + 1, "ring_leak_na": mix("ring_leak") * 1e9,
               "mean_vctrl_v": mix("vctrl"),
               "charge_slope_ua": (runs[1]["charge"] - runs[0]["charge"]) / (2 * OFFSET_SPAN) * 1e6}
    for harmonic, phasor in enumerate(mix("phasors"), 1):
        figures[f"ripple{harmonic}_uv"] = abs(phasor) * 1e6
        figures[f"spur{harmonic}_dbc"] = measure.spur_dbc(point["kvco"], abs(phasor), harmonic * fref)
    return figures, runs[0]["pulses"] + runs[1]["pulses"]


def main():
    setup = bench.corner("spur")
    started = time.process_time()
    vpre = vpre_level(setup)
    points = operating_points(setup, vpre)

    figures = {"vpre_v": vpre, "g_code": GAIN_CODE}
    each, pulses = {}, []
    for ratio in RATIOS:
        each[ratio], widths = in_lock(setup, ratio, points[ratio])
        pulses += widths
        figures |= {f"{name}_n{ratio}": value for name, value in each[ratio].items()}

    worst_ratio, figures["ref_spur_dbc"] = measure.worst_spur({ratio: each[ratio]["spur1_dbc"] for ratio in RATIOS})
    figures["ref_spur_ratio"] = worst_ratio
    for harmonic in range(2, HARMONICS + 1):
        figures[f"spur{harmonic}_dbc"] = measure.worst_spur({ratio: each[ratio][f"spur{harmonic}_dbc"]
                                                             for ratio in RATIOS})[1]
    for name in ("ripple1_uv", "kvco_ghz_per_v", "offset_ps"):
        figures[name.replace("ripple1", "ripple")] = each[worst_ratio][name]
    # the pulse farthest from the middle of its 30 to 60 ps budget
    figures["reset_pulse_ps"] = (measure.worst([width - RESET_MIDDLE for width in pulses]) + RESET_MIDDLE) * 1e12
    figures["reset_min_ps"], figures["reset_max_ps"] = min(pulses) * 1e12, max(pulses) * 1e12

    figures["cpu_s"] = bench.cpu_seconds(started)
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise measure.MeasureError(f"no finite value for {', '.join(broken)}")
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"spur: {error}") from None
