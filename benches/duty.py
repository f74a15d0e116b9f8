#!/usr/bin/env python3
"""Duty bench of cuyclock at one corner."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "duty_tb"
sys.path[:0] = [str(ROOT), str(TESTBENCH)]

from cuyclock import bench, duty, measure, spice  # noqa: E402

CORRECTOR = ("dcc_delay", "out_buffer", "chop_comparator")
CODE_PINS = [f"code{bit}" for bit in reversed(range(7))]
SIMULTANEOUS = 2

SEEDS = tuple(range(1, 9))
FREQUENCIES = (4e9, 6e9)
INPUTS = (0.40, 0.50, 0.60)
# the 3-sigma comparator offset is forced on the plain cells, where the reach at 4 GHz is hardest
FORCED_FREQUENCY, FORCED_INPUTS = 4e9, (0.40, 0.60)

# Code runs: the gate opens within three periods of the start, and two more are given where out is read. A code
# moves 200 ps after the source's falling edge of the last pulse measured, when that pulse's edges have passed
# every loaded node (its fall leaves the last one up to 143 ps later at tt). The pulse measured for the new code is
# the first whose source edge comes 220 ps or more after the move, because the one-fin decoders take about 200 ps
# to settle the largest varactors: a pulse 110 ps after a move read 1.3 % of duty short at 6 GHz. That is two to
# four periods a code.
LEAD_PERIODS = 3
GATE_PERIODS = 2
CODE_GUARD = 200e-12
CODE_SETTLE = 220e-12
# the measured pulse reaches rep 100 to 170 ps after its source edge, and the one before it earlier than this
PULSE_AFTER = 60e-12

# The search codes are predicted and then filled in: the first run of each case holds two or three codes, and
# every later round runs the RTL on the measured figures with the codes between them interpolated, then runs
# whatever codes it visited or applied that were not measured yet. A round that needs none has used measured
# figures alone.
PROBE_CODES = {0.40: (64, 96), 0.50: (32, 64, 96), 0.60: (32, 64)}
ROUNDS = 6
SPAN_FREQUENCY, SPAN_SLOTS = 4e9, ((0.60, 0), (0.60, 64), (0.40, 64), (0.40, 127))

# comparator thresholds: a bisection over +-128 mV to 1 mV in eight runs, each deck holding a comparator behind
# its own detector for every seed, swap state and chop phase, each deciding once
THRESHOLD_RANGE = 0.128
THRESHOLD_STEPS = 8
COMPARE_FIRST = 0.15e-9
COMPARE_HIGH = 0.25e-9
COMPARE_READ = 0.15e-9

# closed trim: one seed, one case, the corrector on transistors with duty_trim in Icarus
CLOSED_SEED, CLOSED_FREQUENCY, CLOSED_DUTY = 1, 4e9, 0.40
RESET_RELEASE, TRIM_START = 6e-9, 14e-9
DECISION_CYCLES = 31
DECISIONS = 14
OUT_PERIODS = 16
# a larger maximum step moved the duty at rep by up to 0.6 % at tt, and 8 ps stopped at the source
STEP = 5e-12
SOURCE_START = 0.2e-9


def corner():
    setup = bench.corner("duty")
    try:
        return setup | {"sigma_vth": float(os.environ["SIGNOFF_SIGMA_VTH"])}
    except KeyError as missing:
        raise SystemExit(f"duty: {missing} is not set; run this bench through signoff") from None


def seed_cells(setup, seed):
    """A copy of the corrector's cells with the seed's mismatch, or the plain cells for seed 0."""
    if seed == 0:
        return "", ""
    text = duty.with_mismatch(setup["netlist"].read_text(), CORRECTOR, seed, setup["sigma_vth"], f"_s{seed}")
    path = setup["folder"] / f"seed{seed}.spice"
    path.write_text(text)
    return f".include {path}", f"_s{seed}"


def source_rows(setup, frequency, high):
    """The clock into the corrector through {rsource} and the ring's output buffer stand-in."""
    period = 1 / frequency
    width = high * period - setup["tedge"]
    return [f"Vin clksrc 0 pulse(0 {{vdd}} {SOURCE_START:.6e} {{tedge}} {{tedge}} {width:.6e} {period:.6e})",
            "Rin clksrc src {rsource}",
            "Np_a1 ck1 src vdd vdd pmos_lvt nfin=2",
            "Nn_a1 ck1 src vss vss nmos_lvt nfin=2",
            "Np_a2 ck2 ck1 vdd vdd pmos_lvt nfin=3",
            "Nn_a2 ck2 ck1 vss vss nmos_lvt nfin=3"]


def closed_rows(setup, include, suffix):
    vdd = setup["vdd"]
    codes = " ".join(CODE_PINS)
    logic_codes = " ".join(f"d_{pin}" for pin in CODE_PINS)
    applied = " ".join(f"d_applied{bit}" for bit in reversed(range(7)))
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0", include,
            *source_rows(setup, CLOSED_FREQUENCY, CLOSED_DUTY),
            f"Xdcc ck2 {codes} 0 dclk vdd vss dcc_delay{suffix}",
            f"Xob dclk gate_en rst out rep repb vdd vss out_buffer{suffix}",
            "Cout out vss {50f*cscale}",
            "Xdd rep repb vp vn vdd vss duty_detector",
            f"Xcmp vp vn swap cmp_clk dec vdd vss chop_comparator{suffix}",
            "Cdec dec vss {cwire}",
            # the logic: reference clock, reset and trim request, and duty_trim through d_cosim
            f"Vref ref 0 pulse(0 {{vdd}} 2n {{tedge}} {{tedge}} {2e-9 - setup['tedge']:.6e} 4n)",
            f"Vrstn rst_n 0 {bench.pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 20e-12, vdd)])}",
            f"Vtrim trim 0 {bench.pwl([(0, 0), (TRIM_START, 0), (TRIM_START + 20e-12, vdd)])}",
            f"Vrst rst 0 {bench.pwl([(0, vdd), (1e-9, vdd), (1e-9 + 20e-12, 0)])}",
            "Ain [ref rst_n trim dec] [d_ref d_rst_n d_trim d_dec] to_logic",
            f"Alogic [d_ref d_rst_n d_trim d_dec] [{logic_codes} d_swap d_cmp_clk {applied} d_trim_end d_finished]"
            " trim_logic",
            f"Aout [{logic_codes} d_swap d_cmp_clk d_finished] [{codes} swap cmp_clk gate_en] to_pins",
            f".model to_logic adc_bridge in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1e-12"
            " fall_delay=1e-12",
            f".model to_pins dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} input_load=1e-15"
            " t_rise=20e-12 t_fall=20e-12",
            '.model trim_logic d_cosim simulation="ivlng" sim_args=["duty_trim.vvp"]',
            ".options rshunt=1e12",
            f".ic v(vdd)={vdd:.4g} v(vp)={vdd / 2:.4g} v(vn)={vdd / 2:.4g}",
            ".save v(out) v(rep) v(vp) v(vn) v(dec) v(cmp_clk) v(swap) v(gate_en) v(xcmp.chop) "
            + " ".join(f"v({pin})" for pin in CODE_PINS)]


def code_at(waves, at, vdd):
    return sum(int(np.interp(at, waves["time"], waves[f"v({pin})"]) > vdd / 2) << (6 - index)
               for index, pin in enumerate(CODE_PINS))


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
    stop = TRIM_START + (DECISIONS * DECISION_CYCLES + 4) * 4e-9 + (OUT_PERIODS + 8) * period
    rows = closed_rows(setup, include, suffix)
    control = ["set filetype=binary", "write closed.raw"]
    bench.simulate(setup, "closed", "closed duty trim", rows, f".tran 20p {stop:.6e} 0 {STEP:g} uic", control=control)
    waves = spice.read_raw(folder / "closed.raw")
    t = waves["time"]

    # the logic clocks the comparator twice for each decision and reads the second result
    clocks = measure.crossings(t, waves["v(cmp_clk)"], vdd / 2)
    if clocks.size != 2 * DECISIONS:
        raise measure.MeasureError(f"{clocks.size} comparator clocks, where {2 * DECISIONS} are expected")
    figures = {}
    visited = []
    for index, at in enumerate(clocks[1::2]):
        # dec is read one reference cycle after the clock rises, as the logic reads it
        figures[f"closed_decision{index}_code"] = code_at(waves, at, vdd)
        figures[f"closed_decision{index}_swap"] = int(np.interp(at, t, waves["v(swap)"]) > vdd / 2)
        figures[f"closed_decision{index}_chop"] = int(np.interp(at, t, waves["v(xcmp.chop)"]) > vdd / 2)
        figures[f"closed_decision{index}_dec"] = int(np.interp(at + 3.9e-9, t, waves["v(dec)"]) > vdd / 2)
        figures[f"closed_decision{index}_vdiff_mv"] = 1e3 * float(np.interp(at, t, waves["v(vp)"] - waves["v(vn)"]))
        visited.append(figures[f"closed_decision{index}_code"])
    opened = measure.crossings(t, waves["v(gate_en)"], vdd / 2)
    if opened.size != 1:
        raise measure.MeasureError("the gate did not open once after the trim")
    figures["closed_code"] = code_at(waves, t[-1], vdd)
    figures["closed_gate_us"] = opened[0] * 1e6
    start = opened[0] + 6 * period
    duties = []
    for count in range(OUT_PERIODS):
        value, _ = duty.pulse(t, waves["v(out)"], vdd / 2, start + count * period, period)
        duties.append(value)
    figures["closed_duty_pct"] = 100 * float(np.mean(duties))
    figures["closed_duty_spread_pct"] = 100 * float(np.ptp(duties))
    figures["cpu_s"] = bench.cpu_seconds(started)
    print("closed trim codes: " + " ".join(str(code) for code in visited) + f" -> {figures['closed_code']}")
    return figures


def transient(setup, name, rows, stop, saved):
    """A transient from initial conditions, run again at half the step if ngspice gives up."""
    # the time step collapsed at the source node in about one run of twenty at 5 ps, at a code edge
    for step in (STEP, STEP / 2):
        try:
            bench.simulate(setup, name, name, rows, f".tran 20p {stop:.6e} 0 {step:g} uic",
                           control=["set filetype=binary", f"write {name}.raw {' '.join(saved)}"])
        except spice.SimulationError as error:
            failure = error
            continue
        return spice.read_raw(setup["folder"] / f"{name}.raw")
    raise failure


# code runs: the duty at out and the mean of rep at each code of a list, two periods a code

def slot_layout(frequency, slots, gate):
    """Source periods of each slot's measured pulse, and the times at which the codes move."""
    period = 1 / frequency
    measured, moves = [LEAD_PERIODS + (GATE_PERIODS if gate else 0)], [None]
    for high, _ in slots[:-1]:
        move = SOURCE_START + measured[-1] * period + high * period + CODE_GUARD
        measured.append(int(np.ceil((move + CODE_SETTLE - SOURCE_START) / period - 1e-9)))
        moves.append(move)
    return measured, moves


def stepped_source(setup, frequency, highs):
    """The source as one pulse a period with each period's own duty."""
    vdd, edge, period = setup["vdd"], setup["tedge"], 1 / frequency
    points = [(0, 0)]
    for index, high in enumerate(highs):
        rise = SOURCE_START + index * period
        points += [(rise, 0), (rise + edge, vdd), (rise + high * period, vdd), (rise + high * period + edge, 0)]
    return bench.pwl(points)


def code_rows(setup, include, suffix, frequency, slots, gate):
    vdd = setup["vdd"]
    measured, moves = slot_layout(frequency, slots, gate)
    # each slot's input duty holds from the period after the last measured pulse to its own measured pulse
    highs = []
    for (high, _), last in zip(slots, measured):
        highs += [high] * (last + 1 - len(highs))
    highs.append(slots[-1][0])
    rows = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", include,
            f"Vin clksrc 0 {stepped_source(setup, frequency, highs)}",
            *source_rows(setup, frequency, slots[0][0])[1:],
            f"Xdcc ck2 {' '.join(CODE_PINS)} 0 dclk vdd vss dcc_delay{suffix}",
            f"Xob dclk gate_en rst out rep repb vdd vss out_buffer{suffix}",
            "Cout out vss {50f*cscale}",
            "Xdd rep repb vp vn vdd vss duty_detector",
            f"Vge gate_en 0 {vdd if gate else 0:.4g}",
            f"Vrst rst 0 {bench.pwl([(0, vdd), (0.1e-9, vdd), (0.1e-9 + 20e-12, 0)])}",
            ".options rshunt=1e12 klu",
            f".ic v(vdd)={vdd:.4g} v(vp)={vdd / 2:.4g} v(vn)={vdd / 2:.4g}"]
    for index, pin in enumerate(CODE_PINS):
        levels = [vdd * bench.bits(code, 7)[index] for _, code in slots]
        points = [(0, levels[0])]
        for move, before, after in zip(moves[1:], levels, levels[1:]):
            points += [(move, before), (move + setup["tedge"], after)]
        rows.append(f"V{pin} {pin} 0 {bench.pwl(points)}")
    return rows


def code_run(setup, name, include, suffix, frequency, slots, gate=False):
    """{(input duty, code): (duty at out, mean of rep)}, the codes of each input in ascending order, so that each
    step moves the loads little.

    The searches run with the gate closed, as the trim does, because the pin's gate loads the corrector's output
    otherwise: the mean of rep read 1.1 to 1.4 mV higher with the gate open (seed 1, 4 GHz, tt). The duty at out
    is read only with the gate open.
    """
    slots = sorted(set(slots))
    period = 1 / frequency
    measured, _ = slot_layout(frequency, slots, gate)
    starts = [SOURCE_START + index * period for index in measured]
    stop = starts[-1] + period + CODE_GUARD
    rows = code_rows(setup, include, suffix, frequency, slots, gate)
    waves = transient(setup, name, rows, stop, ["v(out)", "v(rep)"])
    found = {}
    for slot, start in zip(slots, starts):
        at = start + PULSE_AFTER
        out = duty.width(waves["time"], waves["v(out)"], setup["vdd"] / 2, at, period) if gate else None
        _, mean = duty.pulse(waves["time"], waves["v(rep)"], setup["vdd"] / 2, at, period)
        found[slot] = (out, mean)
    (setup["folder"] / f"{name}.raw").unlink()
    return found


# comparator thresholds in each swap state and chop phase

def threshold_rows(setup, cells, levels):
    """One comparator for each seed, swap state and chop phase, each behind its own detector from a level at rep."""
    vdd = setup["vdd"]
    rows = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vsl swl 0 0", "Vsh swh 0 {vdd}",
            f"Vclk clk 0 pulse(0 {{vdd}} {COMPARE_FIRST:.6e} {{tedge}} {{tedge}} {COMPARE_HIGH:.6e} 1)",
            ".options rshunt=1e12 klu"]
    held = [f"v(vdd)={vdd:.4g}"]
    saved = []
    for seed, (include, suffix) in cells.items():
        rows.append(include)
        for swap, node in ((0, "swl"), (1, "swh")):
            for phase in (0, 1):
                tag = f"{seed}_{swap}{phase}"
                level = vdd / 2 + levels[(seed, swap, phase)]
                rows += [f"Vr{tag} rep{tag} 0 {level:.6g}", f"Xd{tag} rep{tag} vp{tag} vn{tag} vdd vss duty_detector",
                         f"Xc{tag} vp{tag} vn{tag} {node} clk dec{tag} vdd vss chop_comparator{suffix}",
                         f"Cd{tag} dec{tag} vss {{cwire}}"]
                held += [f"v(vp{tag})={level:.6g}", f"v(vn{tag})={vdd / 2:.6g}"]
                # the chop toggle starts in the wanted phase: chop follows m1 while clk is low
                for toggle, high in (("m1", phase), ("m2", 1 - phase), ("m3", phase), ("s1", 1 - phase),
                                     ("chop", phase), ("s3", 1 - phase)):
                    held.append(f"v(xc{tag}.{toggle})={vdd * high:.4g}")
                saved += [f"v(dec{tag})", f"v(xc{tag}.chop)"]
    rows.append(".ic " + " ".join(held))
    return rows, saved


def thresholds(setup, cells):
    """{seed: [[swap low phase 0, phase 1], [swap high phase 0, phase 1]]} in volts of vp - vn."""
    vdd = setup["vdd"]
    keys = [(seed, swap, phase) for seed in cells for swap in (0, 1) for phase in (0, 1)]
    bounds = {key: [-THRESHOLD_RANGE, THRESHOLD_RANGE] for key in keys}
    readings = {key: ([], []) for key in keys}
    for step in range(THRESHOLD_STEPS):
        levels = {key: sum(bounds[key]) / 2 for key in keys}
        rows, saved = threshold_rows(setup, cells, levels)
        name = f"thresholds{step}"
        waves = transient(setup, name, rows, COMPARE_FIRST + COMPARE_READ + 50e-12, saved)
        t = waves["time"]
        for seed, swap, phase in keys:
            tag = f"{seed}_{swap}{phase}"
            chop = int(np.interp(COMPARE_FIRST, t, waves[f"v(xc{tag}.chop)"]) > vdd / 2)
            if chop != phase:
                raise measure.MeasureError(f"comparator {tag} did not start in chop phase {phase}")
            dec = int(np.interp(COMPARE_FIRST + COMPARE_READ, t, waves[f"v(dec{tag})"]) > vdd / 2)
            level = levels[(seed, swap, phase)]
            readings[(seed, swap, phase)][0].append(level)
            readings[(seed, swap, phase)][1].append(dec)
            # with swap low a high dec puts the threshold below the level, and with swap high a low dec does
            below = dec == (1 - swap)
            bounds[(seed, swap, phase)][1 if below else 0] = level
        (setup["folder"] / f"{name}.raw").unlink()
    return {seed: [[duty.threshold(*readings[(seed, swap, phase)], rising=swap == 0) for phase in (0, 1)]
                   for swap in (0, 1)] for seed in cells}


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
    return found


def predicted(measured):
    """mean(rep) at every code, measured where known and interpolated or extended linearly elsewhere."""
    codes = np.array(sorted(measured))
    means = np.array([measured[code][1] for code in codes])
    table = {}
    for code in range(duty.CODES):
        if code in measured:
            table[code] = measured[code][1]
        elif code < codes[0]:
            table[code] = means[0] + (code - codes[0]) * (means[1] - means[0]) / (codes[1] - codes[0])
        elif code > codes[-1]:
            table[code] = means[-1] + (code - codes[-1]) * (means[-1] - means[-2]) / (codes[-1] - codes[-2])
        else:
            table[code] = float(np.interp(code, codes, means))
    return table


def case_name(case):
    seed, frequency, high = case
    return f"s{seed}_{frequency / 1e9:.0f}g_{round(high * 100)}"


def run_codes(setup, cells, pool, wanted, round_name, gate=False):
    """Run the wanted codes of every case, one deck for each seed and frequency, and add them to measured."""
    groups = {}
    for (seed, frequency, high), codes in wanted.items():
        groups.setdefault((seed, frequency), []).extend((high, code) for code in codes)
    jobs = {key: pool.submit(code_run, setup, f"s{key[0]}_{key[1] / 1e9:.0f}g_{round_name}", *cells[key[0]], key[1],
                             slots, gate)
            for key, slots in groups.items() if slots}
    found = {}
    for (seed, frequency), job in jobs.items():
        for (high, code), figures in job.result().items():
            found.setdefault((seed, frequency, high), {})[code] = figures
    return found


def scenarios_of(setup, cases, limits, measured):
    forced = 3 * np.sqrt(2) * setup["sigma_vth"]
    found = []
    for case in cases:
        table = predicted(measured[case])
        offsets = (forced, -forced) if case[0] == 0 else (0.0,)
        for offset in offsets:
            for phase in (0, 1):
                name = f"{case_name(case)}_p{phase}" + (f"_f{'+' if offset > 0 else '-'}" if offset else "")
                found.append({"name": name, "case": list(case), "vdd": setup["vdd"], "first_phase": phase,
                              "forced": offset, "thresholds": limits[case[0]],
                              "mean_rep": {str(code): value for code, value in table.items()}})
    return found


def computed(setup):
    started = time.process_time()
    cells = {0: ("", "")} | {seed: seed_cells(setup, seed) for seed in SEEDS}
    cases = [(seed, frequency, high) for seed in SEEDS for frequency in FREQUENCIES for high in INPUTS]
    cases += [(0, FORCED_FREQUENCY, high) for high in FORCED_INPUTS]
    runner = build_logic(setup)

    with concurrent.futures.ThreadPoolExecutor(SIMULTANEOUS) as pool:
        limits_job = pool.submit(thresholds, setup, cells)
        measured = run_codes(setup, cells, pool, {case: PROBE_CODES[case[2]] for case in cases}, "probe")
        limits = limits_job.result()

        for count in range(1, ROUNDS + 1):
            scenarios = scenarios_of(setup, cases, limits, measured)
            records = searches(setup, runner, scenarios, f"round{count}")
            wanted = {case: set() for case in cases}
            for scenario in scenarios:
                record = records[scenario["name"]]
                if not record["finished"]:
                    raise measure.MeasureError(f"the trim of {scenario['name']} did not finish")
                case = tuple(scenario["case"])
                wanted[case] |= {step[0] for step in record["steps"]} | {record["applied"]}
                wanted[case] -= set(measured[case])
            if not any(wanted.values()):
                break
            for case, found in run_codes(setup, cells, pool, wanted, f"round{count}").items():
                measured[case] |= found
        else:
            raise measure.MeasureError(f"the searches still visited unmeasured codes after {ROUNDS} rounds")

        # the applied codes again with the gate open, for the duty at out
        applied = {case: set() for case in cases}
        for scenario in scenarios:
            applied[tuple(scenario["case"])].add(records[scenario["name"]]["applied"])
        opened = run_codes(setup, cells, pool, applied, "applied", gate=True)

        # the trims, each on measured figures alone
        trims = []
        for scenario in scenarios:
            record = records[scenario["name"]]
            case = tuple(scenario["case"])
            if None in record["results"]:
                raise measure.MeasureError(f"{scenario['name']} did not give both search results")
            trims.append({"name": scenario["name"], "case": case, "forced": scenario["forced"] != 0,
                          "applied": record["applied"], "results": record["results"],
                          "duty": opened[case][record["applied"]][0]})
        for trim in trims:
            print(f"trim {trim['name']}: searches {trim['results'][0]} and {trim['results'][1]}, code "
                  f"{trim['applied']}, duty at out {100 * trim['duty']:.2f} %")

        # each side's span at the worst seed is read as the reach is, at 4 GHz where a 40 % input needs 25 ps,
        # shortening from a 60 % input and lengthening from a 40 % one, because at 6 GHz code 0 can leave no pulse
        worst = duty.worst_case(trims, lambda trim: trim["duty"] - 0.5)
        seed = worst["case"][0]
        span = code_run(setup, f"s{seed}_span", *cells[seed], SPAN_FREQUENCY, SPAN_SLOTS, gate=True)

    forced = [trim for trim in trims if trim["forced"]]
    seeds = [trim for trim in trims if not trim["forced"]]
    period = 1 / SPAN_FREQUENCY
    figures = {
        "error_pct": 100 * abs(worst["duty"] - 0.5),
        "seed_error_pct": 100 * abs(duty.worst_case(seeds, lambda trim: trim["duty"] - 0.5)["duty"] - 0.5),
        "forced_error_pct": 100 * abs(duty.worst_case(forced, lambda trim: trim["duty"] - 0.5)["duty"] - 0.5),
        "end_codes": sum(result in (0, duty.CODES - 1) for trim in trims for result in trim["results"]),
        "forced_end_codes": sum(result in (0, duty.CODES - 1) for trim in forced for result in trim["results"]),
        "offset_mv": 1e3 * max(abs(value) for seed in SEEDS for pair in limits[seed] for value in pair),
        "span_down_ps": (span[(0.60, 64)][0] - span[(0.60, 0)][0]) * period * 1e12,
        "span_up_ps": (span[(0.40, 127)][0] - span[(0.40, 64)][0]) * period * 1e12,
        "codes_run": sum(len(found) for found in measured.values()),
        "rounds": count,
    }
    figures["span_ps"] = min(figures["span_down_ps"], figures["span_up_ps"])
    for seed in (0, *SEEDS):
        (low0, low1), (high0, high1) = (1e3 * np.array(pair) for pair in limits[seed])
        print(f"comparator s{seed}: thresholds swap low {low0:+.1f} and {low1:+.1f} mV, swap high {high0:+.1f} and "
              f"{high1:+.1f} mV (chop 0 and 1)")
    print(f"worst: {worst['name']}, duty at out {100 * worst['duty']:.2f} % at code {worst['applied']}")
    figures["cpu_s"] = bench.cpu_seconds(started)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--closed", action="store_true", help="run the closed transistor trim instead")
    arguments = parser.parse_args()
    setup = corner()
    if arguments.closed:
        bench.report(closed(setup))
        return
    bench.report(computed(setup))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"duty: {error}") from None
