#!/usr/bin/env python3
"""Pump bench of cuyclock at one corner."""

import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import bench, measure, spice  # noqa: E402
from cuyclock.bench import bits  # noqa: E402

BAND = 7
LEVELS = (0.15, 0.30, 0.45)
UNIT = 2e-6
# a deck that holds the switching pfd runs at this maximum step
PFD_STEP = 5e-12
PRESET_STEP = 100e-12

# N = 16 at every k shows the g steps and N = 24 at k = 3 the n scaling. The smallest and largest currents
# (N = 16 at k = 0, N = 24 at k = 7) are run over the whole vctrl range, where the match is hardest.
CODES = [(16, k, LEVELS if k == 0 else (0.30,)) for k in range(8)] + [(24, 3, (0.30,)), (24, 7, LEVELS)]

LOCK_ERRORS_PS = [0, 0, 30, 30, -30, -30, 70, 70, -70, -70, 0]
SLIP_LOW_PS, SLIP_HIGH_PS = 30, 70
SPO_RATIO, SPO_CODE = 16, 0

PRESET_START = 1e-9
CAL_RISE, CAL_FALL, PRESET_STOP = 281e-9, 401e-9, 521e-9
PRESET_TOLERANCE = 0.020
CAL_TOLERANCE = 0.005
HOLD_SPAN, HOLD_DRIFT = 20e-9, 0.001

PFD_ROWS = ["Xpfd ref_in div en up upb dn dnb slip vdd 0 pfd", "Cslip slip 0 1f"]
# the pfd's outputs at the levels that its reset holds
PFD_RESET = ["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}"]
# every logic node of the pfd in reset with ref_in and div low, no slip
PFD_HIGH = ["ref1", "div1", "rst0", "rst", "ybu", "ybd", "ybu2", "ybd2", "peb", "xc", "pedb", "ck", "cd1", "cd3",
            "cd4", "cd6", "flagb", "mb", "sb"]
PFD_LOW = ["refc", "divc", "rst0b", "rst1", "nu", "nd", "xhu.x", "xhd.x", "pe", "ped", "set", "ckn", "ckd", "cd2",
           "cd5", "clr", "flag", "ma", "sq", "slip"]
PFD_STATE = " ".join([f"v(xpfd.{node})={{vdd}}" for node in PFD_HIGH] + [f"v(xpfd.{node})=0" for node in PFD_LOW])


def gain(code):
    return 2 ** ((code - 3) / 4)


def corner():
    setup = bench.corner("pump")
    try:
        return setup | {"rscale": float(os.environ["SIGNOFF_RSCALE"]), "cscale": float(os.environ["SIGNOFF_CSCALE"])}
    except KeyError as missing:
        raise SystemExit(f"pump: {missing} is not set; run this bench through signoff") from None


def simulate(setup, name, body, analysis, saved):
    writes = ["set filetype=binary", f"write {name}.raw {' '.join(saved)}"]
    bench.simulate(setup, name, name, body, analysis, control=writes)
    return spice.read_raw(setup["folder"] / f"{name}.raw")


def without_pfd(rows):
    return [row for row in rows if row not in PFD_ROWS] + PFD_RESET


def start_state(setup, name, rows, shunt=False):
    """Every node voltage of the deck's operating point with the pfd replaced by its reset levels, as an .ic list.

    The flip-flops hold either state at dc while en is low, and at ss_cold the operating point with the pfd
    failed at xbias.pm1, also with every other node named by an .ic. The preset deck, with vctrl at vdd,
    failed there even without the pfd, and a 1 GOhm shunt on every node steadies its solve.
    """
    rows = without_pfd(rows) + [".options rshunt=1e9"] * shunt
    return spice.initial_conditions(simulate(setup, f"{name}_start", rows, ".tran 1p 2p 0 1p", []))


def simulate_from_reset(setup, name, rows, analysis, saved):
    """A run that holds the pfd, started with uic from start_state and the pfd's own state after a reset."""
    start = start_state(setup, name, rows)
    rows = [row for row in rows if not row.startswith(".ic ")] + [f".ic {start} {PFD_STATE}"]
    return simulate(setup, name, rows, f"{analysis} uic", saved)


def pwl(times, values, edge=20e-12):
    """A piecewise-linear source that steps to values[i] at times[i], or a constant one for a single value."""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    points = [f"0 {values[0]:.5g}"]
    for index in range(1, len(values)):
        points.append(f"{times[index]:.6e} {values[index - 1]:.5g} {times[index] + edge:.6e} {values[index]:.5g}")
    return "pwl(" + " ".join(points) + ")"


def ring_rows(en_node):
    """ring_vco on vctrl in a mid band, its output loaded like the prescaler and corrector inputs."""
    levels = dict(zip(["band3", "band2", "band1", "band0"], bits(BAND, 4)))
    rows = [f"Vb_{name} r{name} 0 {{vdd*{level}}}" for name, level in levels.items()]
    rows += [f"Xring vring rband3 rband2 rband1 rband0 {en_node} ring vdd 0 ring_vco", "Vring vctrl vring 0",
             "Cring ring 0 3f"]
    return rows


def pump_rows(setup, codes, segments, switches):
    """bias_beta, charge_pump and loop_filter, with the ratio and gain codes and the switch levels as sources."""
    vdd = setup["vdd"]
    rows = ["Vdd vdd 0 {vdd}", "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta",
            "Xcp up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vcp vdd 0 charge_pump",
            "Vam vcp vctrl 0", "Xlf vctrl vdd pre vdd 0 loop_filter",
            # the beta multiplier also has a state without current, and the lock run's operating point failed at
            # ff in it with the temperature-compensated ring attached, so the operating point is steered
            ".nodeset v(xbias.pb)=0.45 v(xbias.na)=0.28"]
    if not codes:
        return rows
    for index, name in enumerate(["n4", "n3", "n2", "n1", "n0"]):
        rows.append(f"V{name} {name} 0 {pwl(segments, [vdd * bits(n, 5)[index] for n, _ in codes])}")
    for index, name in enumerate(["g2", "g1", "g0"]):
        rows.append(f"V{name} {name} 0 {pwl(segments, [vdd * bits(k, 3)[index] for _, k in codes])}")
    if switches is not None:
        for index, name in enumerate(["up", "upb", "dn", "dnb"]):
            rows.append(f"V{name} {name} 0 {pwl(segments, [vdd * level[index] for level in switches])}")
    return rows


# pump currents and leakage at dc, the switch inputs held at the levels that the pfd holds between edges

SWITCHES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
# the sweep moves every input from one case to the next over several points, because a gain bit switched in
# one point left the bias without a solution at ss_cold
CASE_STEPS, CASE_FLAT = 20, 0.025


def case_source(name, values):
    """A source that holds values[i] while the sweep source case is within CASE_FLAT of i and ramps between."""
    points = ", ".join(f"{index - CASE_FLAT:g}, {value:.5g}, {index + CASE_FLAT:g}, {value:.5g}"
                       for index, value in enumerate(values))
    return f"B{name} {name} 0 V = pwl(v(case), {points})"


def currents(setup):
    """Pump current at every code, side and vctrl level, and the tri-stated pump's and the ring's currents at N = 16
    and the smallest g, from one dc sweep, so that each solve starts from the one before. The ring is enabled,
    and at dc it rests at the middle of its swing with vctrl held."""
    vdd = setup["vdd"]
    schedule = [(SPO_RATIO, SPO_CODE, "off", level) for level in LEVELS]
    for ratio, code, levels in CODES:
        schedule += [(ratio, code, "up", level) for level in reversed(levels)]
        schedule += [(ratio, code, "dn", level) for level in levels]

    rows = pump_rows(setup, [], [], None)
    rows += ["Vcase case 0 0", "Vpre pre 0 0", "Vcal cal 0 0", "Rforce force vctrl 1", *ring_rows("run"),
             "Vrun run 0 {vdd}", case_source("force", [level for *_, level in schedule])]
    for index, name in enumerate(["n4", "n3", "n2", "n1", "n0"]):
        rows.append(case_source(name, [vdd * bits(ratio, 5)[index] for ratio, *_ in schedule]))
    for index, name in enumerate(["g2", "g1", "g0"]):
        rows.append(case_source(name, [vdd * bits(code, 3)[index] for _, code, *_ in schedule]))
    for index, name in enumerate(["up", "upb", "dn", "dnb"]):
        rows.append(case_source(name, [vdd * SWITCHES[side][index] for _, _, side, _ in schedule]))
    # the sweep's sum of steps can fall short of its last case, so it is asked for half a step more
    stop = len(schedule) - 1 + 0.5 / CASE_STEPS
    waves = simulate(setup, "currents", rows, f".dc Vcase 0 {stop:g} {1 / CASE_STEPS:g}",
                     ["v(case)", "i(vam)", "i(vring)"])
    where = measure.sweep_cases(waves["v(case)"], len(schedule), CASE_STEPS)

    # up sinks current from vctrl, so its ammeter reads negative, and a leakage is the current drawn from vctrl
    found = {}
    for case, index in zip(schedule, where):
        value = waves["i(vam)"][index]
        found[case] = -value if case[2] in ("up", "off") else value
        if case[2] == "off":
            found[case[:2] + ("ring", case[3])] = waves["i(vring)"][index]
    return found


def current_figures(setup, found):
    figures = {}
    mismatch = []
    for (ratio, code, side, level), value in found.items():
        if side in ("off", "ring"):
            continue
        figures[f"icp_{side}_n{ratio}_k{code}_{round(level * 100):03d}_ua"] = value * 1e6
        if side == "up":
            mismatch.append(measure.match_error(value, found[(ratio, code, "dn", level)]))
    figures["mismatch_max_pct"] = measure.worst(mismatch)
    # per unit of n against n x g x 2 uA at 0.30 V, scaled by vdd / 4 over the corner's resistor
    scale = setup["vdd"] / 0.7 / setup["rscale"]
    for code in range(8):
        both = (found[(16, code, "up", 0.30)] + found[(16, code, "dn", 0.30)]) / 2
        figures[f"icp_ratio_k{code}"] = both / (16 * gain(code) * UNIT * scale)
    return figures


def leakage(found):
    """Currents drawn from vctrl by the tri-stated pump and the enabled ring at each level, from currents."""
    figures, totals = {}, []
    for level in LEVELS:
        pump, ring = found[(SPO_RATIO, SPO_CODE, "off", level)], found[(SPO_RATIO, SPO_CODE, "ring", level)]
        tag = f"{round(level * 100):03d}"
        figures[f"leak_pump_{tag}_na"] = pump * 1e9
        figures[f"leak_ring_{tag}_na"] = ring * 1e9
        totals.append((level, pump, ring))
    return figures, totals


def filter_leakage(setup):
    """DC current into the loop filter's vctrl pin with the switch open."""
    rows = ["Vdd vdd 0 {vdd}", "Vpre pre 0 0", "Vforce vctrl 0 0.3", "Xlf vctrl vdd pre vdd 0 loop_filter"]
    analysis = f".dc Vforce {LEVELS[0]} {LEVELS[-1]} {LEVELS[1] - LEVELS[0]}"
    waves = simulate(setup, "filter", rows, analysis, ["i(vforce)"])
    if waves["i(vforce)"].size != len(LEVELS):
        raise spice.SimulationError("the filter sweep did not give one point per level")
    # the source's branch current is negative while it feeds the pin
    return dict(zip(LEVELS, -waves["i(vforce)"]))


# pfd in lock conditions: reset pulse, slip, gain near zero error, with the ring running on the filter

def lock(setup):
    vdd, period = setup["vdd"], 1 / setup["fref"]
    first = 1e-9
    edges = [first + period * index + error * 1e-12 for index, error in enumerate(LOCK_ERRORS_PS)]
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 20e-12:.6e} {vdd:g} {edge + period / 2:.6e} {vdd:g} "
                      f"{edge + period / 2 + 20e-12:.6e} 0")
    rows = pump_rows(setup, [(16, 3)], [0], None)
    rows += [f"Vref refsrc 0 pulse(0 {{vdd}} {first:.6e} {{tedge}} {{tedge}} {period / 2 - 20e-12:.6e} {period:.6e})",
             "Rref refsrc ref_in {rsource}", f"Vdiv divsrc 0 pwl({' '.join(points)})", "Rdiv divsrc div {rsource}",
             "Ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})", *PFD_ROWS, "Vpre pre 0 0", "Vcal cal 0 0", "Vrun run 0 {vdd}",
             *ring_rows("run"), ".ic v(vctrl)=0.3 v(xring.n1)=0"]
    stop = first + period * len(LOCK_ERRORS_PS)
    saved = ["v(ref_in)", "v(div)", "v(up)", "v(dn)", "v(slip)", "i(vam)", "v(ring)"]
    waves = simulate_from_reset(setup, "lock", rows, f".tran 1p {stop:.6e} 0 {PFD_STEP:g}", saved)
    t = waves["time"]

    references = measure.crossings(t, waves["v(ref_in)"], vdd / 2)
    errors = measure.phase_errors(references, measure.crossings(t, waves["v(div)"], vdd / 2), period)
    if errors.shape[0] != len(LOCK_ERRORS_PS):
        raise measure.MeasureError(f"{errors.shape[0]} phase errors for {len(LOCK_ERRORS_PS)} cycles")
    pin_errors = errors[:, 1]

    # slip is read as the logic reads it, just before the next rising reference edge; the first cycle is not judged
    readings = [bool(np.interp(edge + period - 50e-12, t, waves["v(slip)"]) > vdd / 2) for edge in references[1:]]
    slip_errors = measure.slip_errors(readings, pin_errors[1:], SLIP_LOW_PS * 1e-12, SLIP_HIGH_PS * 1e-12)

    # reset pulse: the later output's width in the cycles at zero error
    resets = []
    for index, error in enumerate(LOCK_ERRORS_PS):
        if error or index == 0:
            continue
        start = references[index] - 0.5e-9
        widths = [measure.high_pulses(t, waves[name], vdd / 2, start, start + 1e-9) for name in ("v(up)", "v(dn)")]
        if not all(widths):
            raise measure.MeasureError(f"no up or dn pulse in cycle {index}")
        resets.append(min(widths[0][0][1], widths[1][0][1]))

    # charge per cycle, and the gain it gives between opposite errors
    charges = []
    for reference in references:
        start, stop_cycle = reference - 0.4e-9, min(reference + period - 0.4e-9, t[-1])
        charges.append(measure.window_mean(t, waves["i(vam)"], start, stop_cycle) * (stop_cycle - start))

    def slope(size):
        plus = [charges[i] for i, e in enumerate(LOCK_ERRORS_PS) if e == size]
        minus = [charges[i] for i, e in enumerate(LOCK_ERRORS_PS) if e == -size]
        plus_error = np.mean([pin_errors[i] for i, e in enumerate(LOCK_ERRORS_PS) if e == size])
        minus_error = np.mean([pin_errors[i] for i, e in enumerate(LOCK_ERRORS_PS) if e == -size])
        # a lagging div (positive error) turns up on, which sinks charge from vctrl
        return (np.mean(minus) - np.mean(plus)) / (plus_error - minus_error)

    ring_edges = measure.crossings(t, waves["v(ring)"], vdd / 2)
    return {"reset_ps": float(np.mean(resets)) * 1e12, "reset_min_ps": min(resets) * 1e12,
            "reset_max_ps": max(resets) * 1e12, "slip_errors": slip_errors,
            "pin_error_worst_ps": measure.worst(pin_errors - np.array(LOCK_ERRORS_PS) * 1e-12) * 1e12,
            "gain_30_ua": slope(30) * 1e6, "gain_70_ua": slope(70) * 1e6,
            "charge_zero_fc": float(np.mean([charges[i] for i, e in enumerate(LOCK_ERRORS_PS) if e == 0 and i])) * 1e15,
            "lock_ring_ghz": (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0]) / 1e9}


# preset from power-up and the calibration steps, judged at C1's inner node

def preset(setup):
    vdd = setup["vdd"]
    rows = pump_rows(setup, [(20, 3)], [0], None)
    # the run starts with vctrl and C1 at vdd, as after power-up, because the bias start on a supply ramp
    # stopped the run at ff. en stays low, so the pfd is replaced by its reset levels, and every node is
    # named from start_state because a start with uic collapsed its time step at 36 ps at tt.
    rows += ["Vref refsrc 0 0", "Rref refsrc ref_in {rsource}", "Vdiv divsrc 0 0", "Rdiv divsrc div {rsource}",
             "Ven en 0 0", *PFD_ROWS,
             f"Vpre presrc 0 {pwl([0, PRESET_START], [0, vdd])}", "Rpre presrc pre 1k",
             f"Vcal calsrc 0 {pwl([0, CAL_RISE, CAL_FALL], [0, vdd, 0])}", "Rcal calsrc cal 1k",
             *ring_rows("run"), "Vrun run 0 pwl(0 {vdd} 0.1n {vdd} 0.9n 0)",
             f".ic v(vctrl)={vdd:g} v(xlf.mid)={vdd:g}", ".nodeset v(xring.n1)=0"]
    saved = ["v(vctrl)", "v(xlf.mid)", "v(vpre)", "v(vcal)"]
    start = start_state(setup, "preset", rows, shunt=True)
    rows = without_pfd([row for row in rows if not row.startswith(".ic ")]) + [f".ic {start}"]
    waves = simulate(setup, "preset", rows, f".tran 1p {PRESET_STOP:.6e} 0 {PRESET_STEP:g}", saved)
    t, mid, vctrl = waves["time"], waves["v(xlf.mid)"], waves["v(vctrl)"]
    vpre = float(np.interp(CAL_RISE - 1e-9, t, waves["v(vpre)"]))
    vcal = float(np.interp(CAL_FALL - 1e-9, t, waves["v(vcal)"]))

    preset_c1 = measure.settle_time(t, mid, vpre, PRESET_TOLERANCE, PRESET_START, CAL_RISE - 1e-9)
    preset_vctrl = measure.settle_time(t, vctrl, vpre, PRESET_TOLERANCE, PRESET_START, CAL_RISE - 1e-9)
    held_pre = measure.held_level(t, mid, CAL_RISE - 1e-9, HOLD_SPAN, HOLD_DRIFT)
    held_cal = measure.held_level(t, mid, CAL_FALL - 1e-9, HOLD_SPAN, HOLD_DRIFT)
    held_back = measure.held_level(t, mid, PRESET_STOP - 1e-9, HOLD_SPAN, HOLD_DRIFT)
    # a step is timed to the level that C1 comes to hold, and that level's error is printed apart
    cal_up = measure.settle_time(t, mid, held_cal, CAL_TOLERANCE, CAL_RISE, CAL_FALL - 1e-9)
    cal_down = measure.settle_time(t, mid, held_back, CAL_TOLERANCE, CAL_FALL, PRESET_STOP - 1e-9)
    cscale = setup["cscale"]
    slew = measure.largest_slope(t, mid, PRESET_START, CAL_RISE - 1e-9, 10e-9) * 70e-12 * cscale
    tau = measure.decay_time_constant(t, mid, held_cal, 0.030, 0.005, start=CAL_RISE)
    return {"vpre_v": vpre, "vcal_v": vcal, "cal_step_v": vcal - vpre, "preset_c1_ns": preset_c1 * 1e9,
            "preset_vctrl_ns": preset_vctrl * 1e9, "preset_error_mv": (held_pre - vpre) * 1e3,
            "cal_error_mv": (held_cal - vcal) * 1e3, "return_error_mv": (held_back - vpre) * 1e3,
            "cal_up_ns": cal_up * 1e9, "cal_down_ns": cal_down * 1e9, "cal_step_ns": max(cal_up, cal_down) * 1e9,
            "preset_slew_ua": slew * 1e6, "preset_tau_ns": tau * 1e9}


def main():
    setup = corner()
    started = time.process_time()
    found = currents(setup)
    figures = current_figures(setup, found)

    leak, totals = leakage(found)
    figures |= leak
    through_filter = filter_leakage(setup)
    worst = []
    for level, pump, ring in totals:
        tag = f"{round(level * 100):03d}"
        figures[f"leak_filter_{tag}_na"] = through_filter[level] * 1e9
        total = (pump + ring + through_filter[level]) * 1e9
        figures[f"leak_{tag}_na"] = total
        worst.append(total)
    figures["leak_na"] = abs(measure.worst(worst))
    icp = (found[(SPO_RATIO, SPO_CODE, "up", 0.30)] + found[(SPO_RATIO, SPO_CODE, "dn", 0.30)]) / 2
    figures["spo_ps"] = measure.static_phase_offset(figures["leak_na"] * 1e-9, icp, setup["fref"]) * 1e12

    figures |= lock(setup)
    figures |= preset(setup)

    figures["cpu_s"] = bench.cpu_seconds(started)
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise measure.MeasureError(f"no finite value for {', '.join(broken)}")
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"pump: {error}") from None
