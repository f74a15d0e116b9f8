#!/usr/bin/env python3
"""Duty bench of cuyclock at one corner."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "duty_tb"
sys.path[:0] = [str(ROOT), str(TESTBENCH)]

from cuyclock import bench, duty, measure, spice  # noqa: E402

CORRECTOR = ("dcc_delay", "out_buffer", "chop_comparator")
CODE_PINS = [f"code{bit}" for bit in reversed(range(7))]
SIMULTANEOUS = 3

SEEDS = tuple(range(1, 9))
FREQUENCIES = (4e9, 6e9)
INPUTS = (0.40, 0.50, 0.60)
# the forced offset runs on the plain cells at 4 GHz, where the reach is hardest
FORCED_FREQUENCY, FORCED_INPUTS = 4e9, (0.40, 0.60)
FORCED_SIGMAS = 3
OFFSET_SIGMA = 0.026

# the logic's comparator timing: one clock of a reference cycle a decision, 38 cycles apart
REFERENCE = 4e-9
SPACING = 38 * REFERENCE

# Threshold runs: one transient for every seed, in which behavioural sources step the levels at rep and repb by
# halving amounts after each decision, read from dec, as a successive approximation. A register per swap and chop
# state holds each approximation, and each read follows the decision that the schedule put 152 ns before it.
READS = 8
FIRST_STEP = 0.064
# the plain comparator's kick is read from +-32 mV in finer steps, so that the move between two thresholds is
# known to 0.25 mV
KICK_STEP = 0.016
KICK_LEVEL = 0.020
FIRST_DECISION = 8e-9
# the level moves when dec is read, one reference cycle after the clock rises
UPDATE_AT, UPDATE_TOP, UPDATE_RAMP = REFERENCE, 0.4e-9, 0.05e-9
THRESHOLD_STEP = 1e-9
CHARGE_TOLERANCE = 1e-17
GRID_SPACING, GRID_BEFORE, GRID_AFTER = 10e-12, 2, 0.3e-9

# Code runs: a code moves MOVE_AFTER after the source's falling edge of the pulse measured before it, which is
# checked against dcc_delay's output in every run. At ss a falling edge leaves dcc_delay up to about 240 ps after
# the source's, and the decoders settle within 63 ps. The first pulse that enters after a move still lags the
# settled figure by about 0.13 % of vdd for every code of the move (ss, seed 1, 6 GHz, 60 %: 2.5 % from code 64 to
# 48, 0.3 % from 40 to 44), and the second lies within 0.15 %. The pulse read is the first after a move of at
# most JUMP codes and the second after a larger one. After a change of the input's duty the third is read (the
# first 50 % pulse after a 60 % input read 1.4 % long and the second 0.25 %, tt, 6 GHz).
MOVE_AFTER = 270e-12
JUMP = 2
INPUT_SETTLE = 2
LEAD_PERIODS = 3
GATE_PERIODS = 8
# a rep or dclk pulse is taken as the source pulse's own from this long before the lead's delay
DELAY_SLACK = 25e-12
# A 5 ps maximum step read pulse widths at rep up to 0.9 ps short and alternating from period to period, 1 % of
# duty at 6 GHz (seed 8, tt, code 62: -9.6 % of vdd against -7.49 % at 2 ps and -7.62 % at 1 ps). Eighty steps a
# period keep every figure within about 0.2 % of duty of a 1 ps run.
STEPS_A_PERIOD = 80
SOURCE_START = 0.2e-9
TAIL = 0.3e-9

# Rounds: probe codes first, then the codes that the RTL's searches visit where the figure was not interpolated
# or lies within the case's margin of the decision's boundary, and the two codes around the predicted null.
# Figures are interpolated only within a segment between dcc_delay's middle and its 32-step carries (32 to 33 and
# 95 to 96), where read settled at eighty steps a period they lie on a line to within about 1 mV (code 52 against
# codes 48 and 63 at ss, seed 1, 6 GHz, 50 %: 0.1 mV). A case's margin is MARGIN or twice its largest miss of an
# interpolated figure, whichever is larger.
PROBE_CODES = (33, 63, 64, 95)
SEGMENT_ENDS = (32, 63, 95)
MARGIN = 0.006
ROUNDS = 10

# closed trim: one seed and one case
CLOSED_SEED, CLOSED_FREQUENCY, CLOSED_DUTY = 1, 4e9, 0.40
RESET_RELEASE, TRIM_START = 6e-9, 14e-9
CLOSED_DECISIONS = 14
OUT_PERIODS = 16


class Costs:
    """CPU seconds of the simulators by part, each child's own from wait4."""

    def __init__(self):
        self.lock = threading.Lock()
        self.parts = {}

    def add(self, part, seconds):
        with self.lock:
            self.parts[part] = self.parts.get(part, 0.0) + seconds


COSTS = Costs()


def corner():
    setup = bench.corner("duty")
    try:
        return setup | {"sigma_vth": float(os.environ["SIGNOFF_SIGMA_VTH"])}
    except KeyError as missing:
        raise SystemExit(f"duty: {missing} is not set; run this bench through signoff") from None


def seed_cells(setup, seed):
    """Include line and subcircuit suffix of a seed's mismatch copy of the corrector, or of the plain cells."""
    if seed == 0:
        return "", ""
    text = duty.with_mismatch(setup["netlist"].read_text(), CORRECTOR, seed, setup["sigma_vth"], f"_s{seed}")
    path = setup["folder"] / f"seed{seed}.spice"
    path.write_text(text)
    return f".include {path}", f"_s{seed}"


def simulate(setup, part, name, rows, stop, step, saved):
    """One transient from initial conditions, its CPU time booked to part, as {vector: array}."""
    body = "\n".join([f"* {name}", f".include {setup['header']}", f".include {setup['netlist']}", *rows,
                      f".tran {min(step / 4, 10e-12):g} {stop:.6e} 0 {step:g} uic", ".control",
                      "set num_threads=1", "run", "set filetype=binary", f"write {name}.raw {' '.join(saved)}",
                      "echo cuyclock_run_finished = 1", ".endc", ".end", ""])
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(body)
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    COSTS.add(part, usage.ru_utime + usage.ru_stime)
    spice.check_log((folder / f"{name}.log").read_text(errors="replace"), child.returncode, folder / f"{name}.log")
    waves = spice.read_raw(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    if waves["time"][-1] < float(f"{stop:.6e}") * (1 - 1e-9):
        raise spice.SimulationError(f"{name} stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves


def transient(setup, part, name, rows, stop, step, saved):
    # a run that gives up on a code edge runs again at half the step (two probe runs at ff and 4 GHz at 4a6ec10)
    try:
        return simulate(setup, part, name, rows, stop, step, saved)
    except spice.SimulationError:
        return simulate(setup, part, f"{name}_half", rows, stop, step / 2, saved)


def sample(waves, node, at):
    return float(np.interp(at, waves["time"], waves[f"v({node})"]))


# chop rule: whether the comparator's chop state follows its clock or swap's falling edge

def edge_grid(edges, spacing):
    """A source whose corners put time points every spacing from just before each edge to well after it."""
    times = set()
    for edge in edges:
        for index in range(-GRID_BEFORE, int(GRID_AFTER / spacing) + 1):
            times.add(round((edge + index * spacing) / 1e-13))
    points, value = [(0, 0.0)], 0.0
    for at in sorted(times):
        if at > 0:
            value = 1e-3 - value
            points.append((at * 1e-13, value))
    return [f"Vgrid grid 0 {bench.pwl(points)}", "Rgrid grid 0 1k"]


def comparator_run(setup, name, rows, edges, stop, saved):
    """A comparator transient, run again on a fine grid around the edges if ngspice gives up."""
    # With the default chgtol of 1e-14 C the fF nodes never limit the step, and every comparator run with a
    # maximum step above about 10 ps stopped with 'timestep too small' in a decision. At 1e-17 C the steps shrink
    # ahead of the latch's regeneration and the runs finish with 1 ns steps between decisions.
    try:
        return simulate(setup, "thresholds", name, rows + [f".options chgtol={CHARGE_TOLERANCE:g}"], stop,
                        THRESHOLD_STEP, saved)
    except spice.SimulationError:
        return simulate(setup, "thresholds", f"{name}_grid", rows + [f".options chgtol={CHARGE_TOLERANCE:g}"] +
                        edge_grid(edges, GRID_SPACING), stop, THRESHOLD_STEP, saved)


def chop_rule(setup):
    vdd = setup["vdd"]
    clocks = [4e-9 + 12e-9 * index for index in range(4)]
    fall = clocks[1] + 6e-9
    rows = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
            f"Vclk clk 0 {bench.pwl(clock_points(vdd, clocks))}",
            "Vswap swap 0 " + bench.pwl([(0, 0), (fall - 2e-9, 0), (fall - 1.98e-9, vdd), (fall, vdd),
                                         (fall + 20e-12, 0)]),
            f"Vp rep 0 {vdd / 2 + 0.01:.6g}", f"Vn repb 0 {vdd / 2 - 0.01:.6g}",
            "Xd rep repb vp vn vdd vss duty_detector",
            "Xc vp vn swap clk dec vdd vss chop_comparator", "Cd dec vss {cwire}",
            ".options rshunt=1e12 klu",
            f".ic v(vp)={vdd / 2 + 0.01:.6g} v(vn)={vdd / 2 - 0.01:.6g}"]
    edges = clocks + [at + REFERENCE for at in clocks] + [fall - 2e-9, fall]
    waves = comparator_run(setup, "chop_rule", rows, edges, clocks[-1] + 5e-9, ["v(xc.chop)"])
    states = [int(sample(waves, "xc.chop", at) > vdd / 2) for at in clocks]
    if states[0] != states[1] and states[1] != states[2] and states[2] != states[3]:
        return "clock"
    if states[0] == states[1] and states[1] != states[2] and states[2] == states[3]:
        return "swap"
    raise measure.MeasureError(f"chop_comparator's chop state went {states} over four clocks and a swap fall")


def clock_points(vdd, times):
    points = [(0, 0)]
    for at in times:
        points += [(at, 0), (at + 20e-12, vdd), (at + REFERENCE, vdd), (at + REFERENCE + 20e-12, 0)]
    return points


# comparator thresholds

def schedule(rule, blocks, order):
    """Decisions of one comparator for reads of the given blocks in the given order.

    A block is (swap, chop, first step, way). Every read of a block is made in its chop state (0 or 1, relative to
    the first decision), and with a way it follows a decision whose level lies KICK_LEVEL above (+1) or below (-1)
    the read's own. The chop state is moved on by a decision that nothing reads (clock rule) or by a swap fall
    (swap rule). Each decision is (swap, block, kind, swap fall before it), kind being read, kick or idle.
    """
    decisions = [(blocks[order[0]][0], order[0], "idle", False)]
    state = 0 if rule == "swap" else 1

    def reach(needed, swap, block):
        nonlocal state
        if state == needed:
            return False
        state = 1 - state
        if rule == "swap":
            return True
        decisions.append((swap, block, "idle", False))
        return False

    for block in order:
        swap, chop, _, way = blocks[block]
        if way:
            fall = reach(chop if rule == "swap" else 1 - chop, swap, block)
            decisions.append((swap, block, "kick", fall))
            if rule == "clock":
                state = 1 - state
        fall = reach(chop, swap, block)
        decisions.append((swap, block, "read", fall))
        if rule == "clock":
            state = 1 - state
    return decisions


def chop_states(rule, decisions):
    """The chop state at each decision, relative to the first."""
    states, state = [], 0
    for _, _, _, fall in decisions:
        if rule == "swap" and fall:
            state = 1 - state
        states.append(state)
        if rule == "clock":
            state = 1 - state
    return states


def instance_rows(setup, tag, include, suffix, blocks, decisions, times):
    """Sources, detector and comparator of one comparator instance driven by its own schedule."""
    vdd = setup["vdd"]
    rows = [include]
    level = decisions[0][0] * vdd
    points = [(0, level)]
    for at, (swap, _, _, fall) in zip(times, decisions):
        change = at - SPACING + UPDATE_AT + 2e-9
        if fall:
            points += [(change, level), (change + 20e-12, vdd), (change + 1e-9, vdd), (change + 1.02e-9, 0)]
            level, change = 0, change + 2e-9
        if swap * vdd != level:
            points += [(change, level), (change + 20e-12, swap * vdd)]
            level = swap * vdd
    rows.append(f"Vswap{tag} swap{tag} 0 {bench.pwl(points)}")

    # each block's register sets the level ahead of its decisions, and moves by its step after each read
    selectors = {index: [(0, float(index == decisions[0][1]))] for index in range(len(blocks))}
    offset = [(0, 0.0)]
    steps = {index: [(0, 0.0)] for index in range(len(blocks))}
    count = {index: 0 for index in range(len(blocks))}
    for number, (at, (_, block, kind, _)) in enumerate(zip(times, decisions)):
        if kind == "read":
            height = blocks[block][2] / 2 ** count[block] / (UPDATE_TOP + UPDATE_RAMP)
            count[block] += 1
            start = at + UPDATE_AT
            steps[block] += [(start, 0), (start + UPDATE_RAMP, height), (start + UPDATE_RAMP + UPDATE_TOP, height),
                             (start + 2 * UPDATE_RAMP + UPDATE_TOP, 0)]
        if number + 1 < len(decisions):
            switch = at + UPDATE_AT
            following = decisions[number + 1]
            for index in selectors:
                now = float(index == following[1])
                if selectors[index][-1][1] != now:
                    selectors[index] += [(switch, selectors[index][-1][1]), (switch + 20e-12, now)]
            value = blocks[following[1]][3] * KICK_LEVEL if following[2] == "kick" else 0.0
            if offset[-1][1] != value:
                offset += [(switch, offset[-1][1]), (switch + 20e-12, value)]
    total = []
    for index, (swap, _, _, _) in enumerate(blocks):
        # with swap low a high dec puts the threshold below the level, so the level goes down
        sense = -1 if swap == 0 else 1
        rows += [f"Vsel{tag}_{index} sel{tag}_{index} 0 {bench.pwl(selectors[index])}",
                 f"Vstep{tag}_{index} step{tag}_{index} 0 {bench.pwl(steps[index])}",
                 f"Bl{tag}_{index} 0 lv{tag}_{index} I = v(step{tag}_{index}) * "
                 f"(v(dec{tag}) > {vdd / 2:.6g} ? {sense} : {-sense})",
                 f"Cl{tag}_{index} lv{tag}_{index} 0 1"]
        total.append(f"v(sel{tag}_{index}) * v(lv{tag}_{index})")
    level = " + ".join(total) + f" + v(kick{tag})"
    rows += [f"Vkick{tag} kick{tag} 0 {bench.pwl(offset)}",
             f"Brep{tag} rep{tag} 0 V = {vdd / 2:.6g} + 0.5 * ({level})",
             f"Brepb{tag} repb{tag} 0 V = {vdd / 2:.6g} - 0.5 * ({level})",
             f"Xd{tag} rep{tag} repb{tag} vp{tag} vn{tag} vdd vss duty_detector",
             f"Xc{tag} vp{tag} vn{tag} swap{tag} clk dec{tag} vdd vss chop_comparator{suffix}",
             f"Cd{tag} dec{tag} vss {{cwire}}"]
    held = [f"v(lv{tag}_{index})=0" for index in range(len(blocks))]
    held += [f"v(vp{tag})={vdd / 2:.6g}", f"v(vn{tag})={vdd / 2:.6g}"]
    return rows, held, [at for at, (_, _, _, fall) in zip(times, decisions) if fall] + \
        [at - SPACING + UPDATE_AT + 2e-9 for at, _ in zip(times, decisions)]


def thresholds(setup, rule, instances):
    """Thresholds in volts of vp - vn of every instance, {tag: {block: volts}}, and each instance's absolute chop
    state at its first decision.

    instances maps a tag to (include, suffix, blocks, order). All instances share one clock, so that their
    decisions share the simulator's fine steps.
    """
    vdd = setup["vdd"]
    plans = {tag: schedule(rule, blocks, order) for tag, (_, _, blocks, order) in instances.items()}
    count = max(len(plan) for plan in plans.values())
    for tag, plan in plans.items():
        plan += [(plan[-1][0], plan[-1][1], "idle", False)] * (count - len(plan))
    times = [FIRST_DECISION + SPACING * index for index in range(count)]
    rows = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vclk clk 0 {bench.pwl(clock_points(vdd, times))}",
            ".options rshunt=1e12 klu"]
    held, edges = [], times + [at + REFERENCE for at in times]
    for tag, (include, suffix, blocks, _) in instances.items():
        more, start, swaps = instance_rows(setup, tag, include, suffix, blocks, plans[tag], times)
        rows += more
        held += start
        edges += [at for at in swaps if at > 0]
    rows.append(".ic " + " ".join(held))
    saved = [f"v({node}{tag})" for tag in instances for node in ("rep", "repb", "dec")]
    saved += [f"v(xc{tag}.chop)" for tag in instances]
    waves = comparator_run(setup, "thresholds", rows, sorted(set(edges)), times[-1] + 2 * REFERENCE, saved)

    found, states = {}, {}
    for tag, (_, _, blocks, order) in instances.items():
        plan = plans[tag]
        expected = chop_states(rule, plan)
        chops = [int(sample(waves, f"xc{tag}.chop", at) > vdd / 2) for at in times]
        if [chop ^ chops[0] for chop in chops] != expected:
            raise measure.MeasureError(f"the chop state of comparator {tag} did not follow the {rule} rule")
        readings = {index: ([], []) for index in range(len(blocks))}
        for at, (_, block, kind, _) in zip(times, plan):
            if kind == "read":
                readings[block][0].append(sample(waves, f"rep{tag}", at) - sample(waves, f"repb{tag}", at))
                readings[block][1].append(int(sample(waves, f"dec{tag}", at + REFERENCE - 0.1e-9) > vdd / 2))
        found[tag] = {}
        for index, (swap, _, first, _) in enumerate(blocks):
            levels, decs = readings[index]
            planned = first / 2 ** np.arange(len(levels) - 1)
            if len(levels) != order.count(index) or np.any(np.abs(np.abs(np.diff(levels)) - planned) > 1e-4):
                raise measure.MeasureError(f"comparator {tag}: the levels of block {index} did not follow the "
                                           f"approximation ({np.round(np.array(levels) * 1e3, 2)} mV)")
            found[tag][index] = duty.threshold(levels, decs, rising=swap == 0)
        states[tag] = chops[0]
    return found, states


def comparator(setup, cells, rule):
    """Thresholds by seed as {(swap, chop): volts} with the chop state absolute, and the move of the plain
    comparator's threshold between a previous decision above and one below."""
    blocks = [(0, 0, FIRST_STEP, 0), (1, 0, FIRST_STEP, 0), (0, 1, FIRST_STEP, 0), (1, 1, FIRST_STEP, 0)]
    if rule == "swap":
        order = [0] * READS + [1] * READS + [2] * READS + [3] * READS
    else:
        order = [0, 2] * READS + [1, 3] * READS
    instances = {f"s{seed}": (*cells[seed], blocks, order) for seed in cells}
    # the kick case: the plain comparator with swap low, in the chop state of its first decision
    instances["kick"] = (*cells[0], [(0, 0, KICK_STEP, 1), (0, 0, KICK_STEP, -1)], [0] * READS + [1] * READS)
    found, states = thresholds(setup, rule, instances)
    limits = {seed: {(swap, chop ^ states[f"s{seed}"]): found[f"s{seed}"][index]
                     for index, (swap, chop, _, _) in enumerate(blocks)} for seed in cells}
    return limits, found["kick"][0] - found["kick"][1]


# code runs

def slot_layout(frequency, closed, opened):
    """Source pulse measured for each slot, the time at which each slot's code moves in, and the input's duty of
    every source pulse up to the last one measured."""
    period = 1 / frequency
    slots = list(closed) + list(opened)
    measured, moves = [], []
    highs = [slots[0][0]] * LEAD_PERIODS
    last, code = LEAD_PERIODS - 1, 64
    for number, slot in enumerate(slots):
        move = SOURCE_START + (last + highs[last]) * period + MOVE_AFTER
        entering = int(np.ceil((move - SOURCE_START) / period - 1e-6))
        highs += [highs[last]] * (entering - len(highs))
        after = 1 if abs(slot[1] - code) > JUMP else 0
        if slot[0] != highs[last]:
            after = max(after, INPUT_SETTLE)
        if number == len(closed):
            after = max(after, GATE_PERIODS - (entering - last))
        last = entering + after
        highs += [slot[0]] * (last + 1 - len(highs))
        measured.append(last)
        moves.append(move)
        code = slot[1]
    return measured, moves, highs


def stepped_source(setup, frequency, highs):
    vdd, edge, period = setup["vdd"], setup["tedge"], 1 / frequency
    points = [(0, 0)]
    for index, high in enumerate(highs):
        rise = SOURCE_START + index * period
        points += [(rise, 0), (rise + edge, vdd), (rise + high * period, vdd), (rise + high * period + edge, 0)]
    return bench.pwl(points)


def code_rows(setup, include, suffix, frequency, closed, opened):
    vdd = setup["vdd"]
    slots = list(closed) + list(opened)
    _, moves, highs = slot_layout(frequency, closed, opened)
    highs.append(slots[-1][0])
    gate = [(0, 0)]
    if opened:
        at = moves[len(closed)]
        gate += [(at, 0), (at + setup["tedge"], vdd)]
    rows = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", include,
            f"Vin clksrc 0 {stepped_source(setup, frequency, highs)}",
            "Rin clksrc src {rsource}",
            "Np_a1 ck1 src vdd vdd pmos_lvt nfin=2", "Nn_a1 ck1 src vss vss nmos_lvt nfin=2",
            "Np_a2 ck2 ck1 vdd vdd pmos_lvt nfin=3", "Nn_a2 ck2 ck1 vss vss nmos_lvt nfin=3",
            f"Xdcc ck2 {' '.join(CODE_PINS)} half dclk vdd vss dcc_delay{suffix}",
            f"Xob dclk gate_en rst out rep repb vdd vss out_buffer{suffix}",
            "Cout out vss {50f*cscale}",
            "Xdd rep repb vp vn vdd vss duty_detector",
            f"Vge gate_en 0 {bench.pwl(gate)}",
            f"Vrst rst 0 {bench.pwl([(0, vdd), (0.1e-9, vdd), (0.1e-9 + 20e-12, 0)])}",
            ".options rshunt=1e12 klu",
            f".ic v(vp)={vdd / 2:.4g} v(vn)={vdd / 2:.4g}"]
    # the lead runs at code 64, so that its delay is the shortest that a rising edge sees
    values = [(64, 0)] + [(code, half) for _, code, half in slots]
    for index, pin in enumerate([*CODE_PINS, "half"]):
        levels = [vdd * (half if pin == "half" else bench.bits(code, 7)[index]) for code, half in values]
        points = [(0, levels[0])]
        for move, before, after in zip(moves, levels, levels[1:]):
            if before != after:
                points += [(move, before), (move + setup["tedge"], after)]
        rows.append(f"V{pin} {pin} 0 {bench.pwl(points)}")
    return rows


def code_run(setup, part, name, include, suffix, frequency, closed, opened=()):
    """Figures of each slot (input high, code, half): closed slots give (mean rep, mean repb, duty at rep) with the
    gate closed, opened slots give (duty at out, mean rep, mean repb) with it open."""
    vdd, period = setup["vdd"], 1 / frequency
    measured, moves, _ = slot_layout(frequency, closed, opened)
    # the last pulse reaches rep up to 230 ps after its source edge at ss
    stop = SOURCE_START + (measured[-1] + 1) * period + TAIL
    rows = code_rows(setup, include, suffix, frequency, closed, opened)
    saved = ["v(out)", "v(rep)", "v(repb)", "v(dclk)", "v(clksrc)"]
    waves = transient(setup, part, name, rows, stop, period / STEPS_A_PERIOD, saved)
    t = waves["time"]
    source_rises = measure.crossings(t, waves["v(clksrc)"], vdd / 2)
    # every pulse of the lead reaches each node, so the node's rises count off the source's from the start
    delays = {}
    for node in ("dclk", "rep"):
        rises = measure.crossings(t, waves[f"v({node})"], vdd / 2)
        rises = rises[rises > SOURCE_START]
        if rises.size < LEAD_PERIODS:
            raise measure.MeasureError(f"{name}: {rises.size} edges at {node} in the lead")
        delays[node] = rises[LEAD_PERIODS - 1] - source_rises[LEAD_PERIODS - 1]
    figures = {}
    ends = list(moves[1:]) + [stop]
    slots = list(closed) + list(opened)
    dclk_rises = measure.crossings(t, waves["v(dclk)"], vdd / 2)
    dclk_falls = measure.crossings(t, waves["v(dclk)"], vdd / 2, rising=False)
    for number, (slot, pulse, move, end) in enumerate(zip(slots, measured, moves, ends)):
        source = SOURCE_START + pulse * period
        start = source + delays["dclk"] - DELAY_SLACK
        rise = dclk_rises[(dclk_rises > start) & (dclk_rises < start + period)]
        if rise.size == 1:
            fall = dclk_falls[dclk_falls > rise[0]]
            if rise[0] < move or fall.size == 0 or fall[0] > end:
                raise measure.MeasureError(f"{name}: the pulse measured for code {slot[1]} does not lie at "
                                           "dcc_delay's output between its own code move and the next")
        after = source + delays["rep"] - DELAY_SLACK
        if number < len(closed):
            figures[("closed", slot)] = duty.pair_means(t, waves["v(rep)"], waves["v(repb)"], vdd / 2, vdd, after,
                                                        period)
        else:
            out = duty.width(t, waves["v(out)"], vdd / 2, after, period)
            rep, repb, _ = duty.pair_means(t, waves["v(rep)"], waves["v(repb)"], vdd / 2, vdd, after, period)
            figures[("open", slot)] = (out, rep, repb)
    return figures


# the RTL's searches in Icarus under cocotb

def build_logic(setup):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(ROOT / "rtl" / "duty_trim.sv")], hdl_toplevel="duty_trim",
                 build_dir=setup["folder"] / "cocotb", timescale=("1ns", "1ps"), always=True,
                 log_file=setup["folder"] / "cocotb_build.log")
    return runner


def searches(setup, runner, scenarios, name):
    """Run every scenario's trim in duty_trim and return its record, by scenario name."""
    folder = setup["folder"]
    source, records = folder / f"{name}_scenarios.json", folder / f"{name}_results.json"
    source.write_text(json.dumps(scenarios))
    records.unlink(missing_ok=True)
    try:
        runner.test(hdl_toplevel="duty_trim", test_module="trim_search", build_dir=folder / "cocotb",
                    test_dir=folder / "cocotb", results_xml=str(folder / "cocotb" / f"{name}.xml"),
                    extra_env={"DUTY_SCENARIOS": str(source), "DUTY_RESULTS": str(records)},
                    log_file=folder / f"{name}_cocotb.log")
    except (RuntimeError, OSError) as error:
        raise measure.MeasureError(f"the cocotb run {name} failed ({error})") from None
    if not records.is_file():
        raise measure.MeasureError(f"the cocotb run {name} wrote no results; see {name}_cocotb.log")
    found = {record["name"]: record for record in json.loads(records.read_text())}
    if sorted(found) != sorted(scenario["name"] for scenario in scenarios):
        raise measure.MeasureError(f"the cocotb run {name} returned other scenarios than it was given")
    for record in found.values():
        if not record["finished"] or None in record["results"]:
            raise measure.MeasureError(f"the trim of {record['name']} did not finish with both search results")
    return found


# rounds of code runs and searches

def segment(code):
    """The run of codes between dcc_delay's largest carries and its middle, within which figures are
    interpolated."""
    return int(np.searchsorted(SEGMENT_ENDS, code))


def predicted(measured):
    """The figure at every code, and whether it is known: measured, or interpolated between measured codes of its
    own segment. Elsewhere the figure is extended from the nearest measured code and decides nothing."""
    table = np.zeros(duty.CODES)
    known = np.zeros(duty.CODES, dtype=bool)
    codes = np.array(sorted(measured))
    figures = np.array([measured[code] for code in codes])
    # the carries make neighbouring codes a poor guide to the slope, so the fit over all of them is used
    slope = np.polyfit(codes, figures, 1)[0]
    for code in range(duty.CODES):
        own = codes[[segment(other) == segment(code) for other in codes]]
        below, above = own[own <= code], own[own >= code]
        known[code] = below.size > 0 and above.size > 0
        if known[code]:
            table[code] = np.interp(code, own, [measured[other] for other in own])
        else:
            nearest = codes[np.argmin(np.abs(codes - code))]
            table[code] = measured[nearest] + slope * (code - nearest)
    return table, known


def case_name(case):
    seed, frequency, high = case
    return f"s{seed}_{frequency / 1e9:.0f}g_{round(high * 100)}"


def run_codes(setup, cells, pool, wanted, name):
    """Figures (mean rep, mean repb, duty at rep) of the wanted codes of every case, one run for each seed and
    frequency, as {case: {code: figures}}."""
    groups = {}
    for (seed, frequency, high), codes in wanted.items():
        groups.setdefault((seed, frequency), []).extend((high, code, 0) for code in sorted(codes))
    jobs = {key: pool.submit(code_run, setup, "codes", f"s{key[0]}_{key[1] / 1e9:.0f}g_{name}", *cells[key[0]],
                             key[1], slots)
            for key, slots in groups.items() if slots}
    found = {}
    for (seed, frequency), job in jobs.items():
        for (_, (high, code, _)), figures in job.result().items():
            found.setdefault((seed, frequency, high), {})[code] = figures
    return found


def scenarios_of(setup, cases, limits, tables, rule, sigma):
    found = []
    for case in cases:
        seed = case[0]
        offsets = (FORCED_SIGMAS * sigma, -FORCED_SIGMAS * sigma) if seed == 0 else (0.0,)
        thresholds = [[limits[seed][(swap, chop)] for chop in (0, 1)] for swap in (0, 1)]
        for offset in offsets:
            for chop in (0, 1):
                name = f"{case_name(case)}_c{chop}" + (f"_f{'+' if offset > 0 else '-'}" if offset else "")
                found.append({"name": name, "case": list(case), "chop": chop, "rule": rule, "forced": offset,
                              "thresholds": thresholds, "figures": [float(value) for value in tables[case]]})
    return found


def null_or_none(figures):
    """The null code, or None where the figure stays on one side of zero over every code."""
    if min(figures.values()) >= 0 or max(figures.values()) < 0:
        return None
    return duty.null_code(figures)


def outer_ends(code):
    """The codes that make a figure in an outer segment known: the code itself where it is the segment's inner end,
    and both ends of the segment elsewhere, between which its straight figure is interpolated."""
    inner = {0: SEGMENT_ENDS[0], len(SEGMENT_ENDS): SEGMENT_ENDS[-1] + 1}
    outer = {0: 0, len(SEGMENT_ENDS): duty.CODES - 1}
    part = segment(code)
    if part not in inner or code == inner[part]:
        return {code}
    return {inner[part], outer[part]}


def wanted_codes(scenarios, records, tables, knowns, measured, margins):
    """Codes to measure next: those whose figure was interpolated within the case's margin of a decision's
    boundary, the ends of an outer segment in which a search decided on a figure that was not known, and the two
    codes around each predicted null."""
    wanted = {}
    for scenario in scenarios:
        case = tuple(scenario["case"])
        table = tables[case]
        codes = wanted.setdefault(case, set())
        known = knowns[case]
        for code, swap, chop, _ in records[scenario["name"]]["steps"]:
            edge = duty.boundary(scenario["thresholds"][swap][chop], swap, scenario["forced"])
            if code in measured[case]:
                continue
            if not known[code]:
                codes |= outer_ends(code)
            elif abs(table[code] - edge) <= margins[case]:
                codes.add(code)
        # a case whose figure stays on one side of zero is out of reach, and its end codes are read instead
        rising = np.nonzero((table[:-1] < 0) & (table[1:] >= 0))[0]
        ends = {0, duty.CODES - 1} if rising.size == 0 else {int(rising[0]), int(rising[0]) + 1}
        codes |= ends - set(measured[case])
    return {case: codes for case, codes in wanted.items() if codes}


def rounds(setup, cells, pool, cases, found, limits, rule, sigma, runner):
    """Code runs and searches from the probe codes' figures until every decision rests on a measured figure or on
    a prediction clear of its boundary, and each null lies between measured codes."""
    measured = {case: {code: figures[0] - figures[1] for code, figures in found[case].items()} for case in cases}
    details = {case: dict(found[case]) for case in cases}
    margins = {case: MARGIN for case in cases}
    misses = []
    for count in range(1, ROUNDS + 1):
        predictions = {case: predicted(measured[case]) for case in cases}
        tables = {case: table for case, (table, _) in predictions.items()}
        knowns = {case: known for case, (_, known) in predictions.items()}
        scenarios = scenarios_of(setup, cases, limits, tables, rule, sigma)
        records = searches(setup, runner, scenarios, f"round{count}")
        wanted = wanted_codes(scenarios, records, tables, knowns, measured, margins)
        print(f"round {count}: {sum(len(codes) for codes in wanted.values())} codes to measure")
        if not wanted:
            return scenarios, records, measured, details, count, misses
        for case, codes in run_codes(setup, cells, pool, wanted, f"round{count}").items():
            for code, figures in codes.items():
                value = figures[0] - figures[1]
                if knowns[case][code]:
                    miss = abs(value - tables[case][code])
                    misses.append((miss, case_name(case), code))
                    margins[case] = max(margins[case], 2 * miss)
                measured[case][code] = value
                details[case][code] = figures
    raise measure.MeasureError(f"the searches still rested on uncertain predictions after {ROUNDS} rounds")


def applied_runs(setup, cells, pool, trims, details):
    """Duty at out with the gate open and the means of rep and repb with it closed, at every applied code.

    A whole code that the rounds measured keeps its figures from them, and only codes with the half step are read
    again with the gate closed.
    """
    groups = {}
    for trim in trims:
        seed, frequency, high = trim["case"]
        groups.setdefault((seed, frequency), set()).add((high, trim["code"], trim["half"]))
    jobs = {}
    for (seed, frequency), slots in groups.items():
        closed = sorted(slot for slot in slots if slot[2] or slot[1] not in details[(seed, frequency, slot[0])])
        jobs[(seed, frequency)] = pool.submit(code_run, setup, "applied", f"s{seed}_{frequency / 1e9:.0f}g_applied",
                                              *cells[seed], frequency, closed, sorted(slots))
    found = {}
    for (seed, frequency), job in jobs.items():
        found[(seed, frequency)] = job.result()
        for high, code, half in groups[(seed, frequency)]:
            if ("closed", (high, code, half)) not in found[(seed, frequency)]:
                found[(seed, frequency)][("closed", (high, code, half))] = details[(seed, frequency, high)][code]
    return found


def computed(setup):
    started = time.process_time()
    vdd = setup["vdd"]
    cells = {0: ("", "")} | {seed: seed_cells(setup, seed) for seed in SEEDS}
    cases = [(seed, frequency, high) for seed in SEEDS for frequency in FREQUENCIES for high in INPUTS]
    cases += [(0, FORCED_FREQUENCY, high) for high in FORCED_INPUTS]
    runner = build_logic(setup)
    rule = chop_rule(setup)

    with concurrent.futures.ThreadPoolExecutor(SIMULTANEOUS) as pool:
        comparator_job = pool.submit(comparator, setup, cells, rule)
        probes = run_codes(setup, cells, pool, {case: PROBE_CODES for case in cases}, "probe")
        limits, kick = comparator_job.result()
        seeded = np.array([value for seed in SEEDS for value in limits[seed].values()])
        sigma = max(OFFSET_SIGMA, float(np.sqrt(np.mean(seeded ** 2))))
        scenarios, records, measured, details, count, misses = rounds(setup, cells, pool, cases, probes, limits,
                                                                      rule, sigma, runner)
        trims = []
        for scenario in scenarios:
            record = records[scenario["name"]]
            case = tuple(scenario["case"])
            trims.append({"name": scenario["name"], "case": case, "chop": scenario["chop"],
                          "forced": scenario["forced"] != 0, "results": record["results"],
                          "code": record["applied"], "half": record["half"], "trim_end": record["trim_end"],
                          "null": null_or_none(measured[case])})
        opened = applied_runs(setup, cells, pool, trims, details)

    for trim in trims:
        seed, frequency, high = trim["case"]
        slot = (high, trim["code"], trim["half"])
        out, _, _ = opened[(seed, frequency)][("open", slot)]
        rep, repb, _ = opened[(seed, frequency)][("closed", slot)]
        trim["duty"] = out
        trim["step_error"] = None if trim["null"] is None else trim["code"] + trim["half"] / 2 - trim["null"]
        trim["repb_skew"] = (rep + repb) / (2 * vdd) - 0.5
        trim["out_rep"] = out - rep / vdd
        print(f"trim {trim['name']}: chop {trim['chop']}, searches {trim['results'][0]} and {trim['results'][1]}, "
              f"applied {trim['code']} half {trim['half']}, " + (
                  "no null within the codes" if trim["null"] is None else
                  f"null {trim['null']:.2f}, step error {trim['step_error']:+.2f}") +
              f", duty at out {100 * out:.2f} %, out against rep {100 * trim['out_rep']:+.2f} %, "
              f"repb skew {100 * trim['repb_skew']:+.2f} %")

    def worst(group, key):
        return duty.worst_case(group, lambda trim: trim[key])[key]

    forced = [trim for trim in trims if trim["forced"]]
    seeded_trims = [trim for trim in trims if not trim["forced"]]
    for label, frequency in (("4 GHz", 4e9), ("6 GHz", 6e9)):
        group = [trim for trim in trims if trim["case"][1] == frequency]
        group = [trim for trim in group if trim["step_error"] is not None]
        if not group:
            raise measure.MeasureError(f"no trim at {label} has a null within the codes")
        pick = duty.worst_case(group, lambda trim: trim["step_error"])
        print(f"worst step error at {label}, {setup['name']}: {pick['step_error']:+.2f} steps ({pick['name']})")
    for seed in sorted(limits):
        values = "  ".join(f"swap {swap} chop {chop} {1e3 * limits[seed][(swap, chop)]:+.1f}"
                           for swap in (0, 1) for chop in (0, 1))
        print(f"comparator s{seed} thresholds (mV): {values}")
    skew = worst(trims, "repb_skew")
    gap = worst(trims, "out_rep")
    print(f"repb skew worst {100 * skew:+.3f} %, out against rep worst {100 * gap:+.3f} %")
    miss, where, code = max(misses, default=(0.0, "none", 0))
    print(f"chop rule {rule}; largest prediction miss {1e3 * miss:.2f} mV ({where}, code {code}) against a "
          f"{1e3 * MARGIN:.0f} mV margin")

    logic = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulators = sum(COSTS.parts.values())
    for part, seconds in sorted(COSTS.parts.items()):
        print(f"cpu {part}: {seconds:.1f} s")
    print(f"cpu logic and bench: {logic.ru_utime + logic.ru_stime - simulators + time.process_time() - started:.1f} s")
    return {
        "error_pct": 100 * abs(duty.worst_case(trims, lambda trim: trim["duty"] - 0.5)["duty"] - 0.5),
        "seed_error_pct": 100 * abs(duty.worst_case(seeded_trims, lambda trim: trim["duty"] - 0.5)["duty"] - 0.5),
        "forced_error_pct": 100 * abs(duty.worst_case(forced, lambda trim: trim["duty"] - 0.5)["duty"] - 0.5),
        "end_codes": sum(result in (0, duty.CODES - 1) for trim in trims for result in trim["results"]),
        "step_error": abs(worst([trim for trim in trims if trim["step_error"] is not None], "step_error")),
        "out_of_reach": sum(trim["null"] is None for trim in trims),
        "offset_mv": 1e3 * float(np.max(np.abs(seeded))),
        "sigma_mv": 1e3 * sigma,
        "kick_mv": 1e3 * abs(kick),
        "repb_skew_pct": 100 * abs(skew),
        "out_rep_pct": 100 * abs(gap),
        "codes_run": sum(len(codes) for codes in measured.values()),
        "rounds": count,
        "cpu_s": bench.cpu_seconds(started),
    }


# closed trim: the corrector on transistors with duty_trim in Icarus through d_cosim, outside CI for its CPU time

def closed_rows(setup, include, suffix):
    vdd = setup["vdd"]
    codes = " ".join(CODE_PINS)
    logic_codes = " ".join(f"d_{pin}" for pin in CODE_PINS)
    applied = " ".join(f"d_applied{bit}" for bit in reversed(range(7)))
    period = 1 / CLOSED_FREQUENCY
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0", include,
            f"Vin clksrc 0 pulse(0 {{vdd}} {SOURCE_START:.6e} {{tedge}} {{tedge}} "
            f"{CLOSED_DUTY * period - setup['tedge']:.6e} {period:.6e})",
            "Rin clksrc src {rsource}",
            "Np_a1 ck1 src vdd vdd pmos_lvt nfin=2", "Nn_a1 ck1 src vss vss nmos_lvt nfin=2",
            "Np_a2 ck2 ck1 vdd vdd pmos_lvt nfin=3", "Nn_a2 ck2 ck1 vss vss nmos_lvt nfin=3",
            f"Xdcc ck2 {codes} half dclk vdd vss dcc_delay{suffix}",
            f"Xob dclk gate_en rst out rep repb vdd vss out_buffer{suffix}",
            "Cout out vss {50f*cscale}",
            "Xdd rep repb vp vn vdd vss duty_detector",
            f"Xcmp vp vn swap cmp_clk dec vdd vss chop_comparator{suffix}",
            "Cdec dec vss {cwire}",
            f"Vref ref 0 pulse(0 {{vdd}} 2n {{tedge}} {{tedge}} {REFERENCE / 2 - setup['tedge']:.6e} {REFERENCE:.6e})",
            f"Vrstn rst_n 0 {bench.pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 20e-12, vdd)])}",
            f"Vtrim trim 0 {bench.pwl([(0, 0), (TRIM_START, 0), (TRIM_START + 20e-12, vdd)])}",
            f"Vrst rst 0 {bench.pwl([(0, vdd), (1e-9, vdd), (1e-9 + 20e-12, 0)])}",
            "Ain [ref rst_n trim dec] [d_ref d_rst_n d_trim d_dec] to_logic",
            f"Alogic [d_ref d_rst_n d_trim d_dec] [{logic_codes} d_half d_swap d_cmp_clk {applied} d_applied_half "
            "d_trim_end d_finished] trim_logic",
            f"Aout [{logic_codes} d_half d_swap d_cmp_clk d_finished] [{codes} half swap cmp_clk gate_en] to_pins",
            f".model to_logic adc_bridge in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1e-12"
            " fall_delay=1e-12",
            f".model to_pins dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} input_load=1e-15"
            " t_rise=20e-12 t_fall=20e-12",
            '.model trim_logic d_cosim simulation="ivlng" sim_args=["duty_trim.vvp"]',
            ".options rshunt=1e12",
            f".ic v(vdd)={vdd:.4g} v(vp)={vdd / 2:.4g} v(vn)={vdd / 2:.4g}"]


def code_at(waves, at, vdd):
    return sum(int(sample(waves, pin, at) > vdd / 2) << (6 - index) for index, pin in enumerate(CODE_PINS))


def closed(setup):
    """The whole corrector on transistors with duty_trim in Icarus, from the trim's start to the applied code."""
    started = time.process_time()
    vdd, folder = setup["vdd"], setup["folder"]
    image = folder / "duty_trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "duty_trim.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on duty_trim: {build.stderr.strip()}")
    include, suffix = seed_cells(setup, CLOSED_SEED)
    period = 1 / CLOSED_FREQUENCY
    stop = TRIM_START + (CLOSED_DECISIONS * SPACING / REFERENCE + 4) * REFERENCE + (OUT_PERIODS + 8) * period
    saved = ["v(out)", "v(rep)", "v(repb)", "v(vp)", "v(vn)", "v(dec)", "v(cmp_clk)", "v(swap)", "v(half)",
             "v(gate_en)", "v(xcmp.chop)"] + [f"v({pin})" for pin in CODE_PINS]
    waves = simulate(setup, "closed", "closed", closed_rows(setup, include, suffix), stop,
                     period / STEPS_A_PERIOD, saved)
    t = waves["time"]

    clocks = measure.crossings(t, waves["v(cmp_clk)"], vdd / 2)
    if clocks.size != CLOSED_DECISIONS:
        raise measure.MeasureError(f"{clocks.size} comparator clocks, where {CLOSED_DECISIONS} are expected")
    figures, visited = {}, []
    for index, at in enumerate(clocks):
        figures[f"closed_decision{index}_code"] = code_at(waves, at, vdd)
        figures[f"closed_decision{index}_swap"] = int(sample(waves, "swap", at) > vdd / 2)
        figures[f"closed_decision{index}_chop"] = int(sample(waves, "xcmp.chop", at) > vdd / 2)
        figures[f"closed_decision{index}_dec"] = int(sample(waves, "dec", at + REFERENCE - 0.1e-9) > vdd / 2)
        figures[f"closed_decision{index}_vdiff_mv"] = 1e3 * (sample(waves, "vp", at) - sample(waves, "vn", at))
        visited.append(figures[f"closed_decision{index}_code"])
    opened = measure.crossings(t, waves["v(gate_en)"], vdd / 2)
    if opened.size != 1:
        raise measure.MeasureError("the gate did not open once after the trim")
    figures["closed_code"] = code_at(waves, t[-1], vdd)
    figures["closed_half"] = int(sample(waves, "half", t[-1]) > vdd / 2)
    figures["closed_gate_us"] = opened[0] * 1e6
    start = opened[0] + 6 * period
    duties = [duty.width(t, waves["v(out)"], vdd / 2, start + count * period, period) for count in range(OUT_PERIODS)]
    figures["closed_duty_pct"] = 100 * float(np.mean(duties))
    figures["closed_duty_spread_pct"] = 100 * float(np.ptp(duties))
    figures["cpu_s"] = bench.cpu_seconds(started)
    print("closed trim codes: " + " ".join(str(code) for code in visited) +
          f" -> {figures['closed_code']} half {figures['closed_half']}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--closed", action="store_true", help="run the closed transistor trim instead")
    setup = corner()
    bench.report(closed(setup) if parser.parse_args().closed else computed(setup))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"duty: {error}") from None
