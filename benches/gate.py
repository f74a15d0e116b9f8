#!/usr/bin/env python3
"""Gate bench of cuyclock at one corner."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import bench, gate, measure, spice  # noqa: E402

# a band and a held vctrl at which the ring runs near 6 GHz in each corner (osc bench), so that the search
# at N = 24 picks that band and the gate opens on the fastest output
TARGET = {"tt": (3, 0.30), "ss": (0, 0.16), "ff": (9, 0.32)}
OPENING_GHZ = (5.4, 6.6)
# reference period of the logic's own clocks before the hand-over
COMPRESSED_PS = 1.0
# the live reference rises this long after the wrapper asks for it
LEAD = 0.5e-9
STEP = 3e-12
SIMULTANEOUS = 2
# d_cosim cannot take back a time step, so when ngspice rejects one the logic is up to that step ahead and
# reports it. The bench bounds it by one step, far below the 4 ns between the logic's live clock edges.
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.eE0-9]+)->([-+.eE0-9]+)\) in Icarus Shim VPI!\s*$")

# window number in the wrapper, and the live time that it may need after the hand-over
WINDOWS = {"step0": (0, 5e-9), "step1": (1, 5e-9), "step2": (2, 5e-9), "step3": (3, 5e-9), "choice": (4, 5e-9),
           "opening": (5, 14e-9), "ratio": (6, 26e-9), "startup": (7, 12e-9)}

OUTPUTS = ["run", "band3", "band2", "band1", "band0", "m2", "m1", "m0", "s1", "s0", "gate_en", "gate_rst",
           "code6", "code5", "code4", "code3", "code2", "code1", "code0", "code_half", "live", "done"]
# fins of the inverter that drives each pin: the band lines switch hundreds of fins in the ring
DRIVE = {"run": 2, "band3": 4, "band2": 4, "band1": 4, "band0": 4, "code6": 2}
SAVED = ["out", "gate_en", "gate_rst", "run", "live", "done", "ring", "div", "pclk", "band3", "band2", "band1",
         "band0", "m2", "m1", "m0", "s1", "s0"]


def compile_logic(folder):
    sources = [str(ROOT / "benches" / "gate_tb" / "gate_tb.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", "gate_tb", "-o", "gate_tb.vvp", *sources], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "gate_tb.vvp").is_file():
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")


def arguments(number, band):
    return [f"+window={number}", f"+band={band}", f"+period_ps={COMPRESSED_PS:g}"]


def handover(folder, number, band):
    """Time at which the wrapper asks for the live clocks, from a run of the logic alone."""
    done = subprocess.run(["vvp", "-n", "gate_tb.vvp", *arguments(number, band), "+plan"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    found = re.search(r"handover_ns = ([0-9.]+)", done.stdout)
    if done.returncode != 0 or not found:
        raise spice.SimulationError(f"the plan of window {number} gave no hand-over time: {done.stdout[-300:]}")
    return float(found.group(1)) * 1e-9


def inverter(name, source, fins):
    return [f"Np_{name} {name} {source} vdd vdd pmos_lvt nfin={fins}",
            f"Nn_{name} {name} {source} 0 0 nmos_lvt nfin={fins}", f"Cw_{name} {name} 0 {{cwire}}"]


def deck(setup, name, number, band, vctrl, reference_delay, stop, stored_ones):
    vdd, period = setup["vdd"], 1 / setup["fref"]
    rows = [f"* gate bench window {name}", f".include {setup['header']}", f".include {setup['netlist']}",
            "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:g}",
            "* reference through the source impedance, the receiver inverter and a buffer",
            f"Vref refsrc 0 pulse(0 {{vdd}} {reference_delay:.6e} {{tedge}} {{tedge}} "
            f"{period / 2 - setup['tedge']:.6e} {period:.6e})",
            "Rref refsrc ref_in {rsource}", "Cw_ref_in ref_in 0 {cwire}",
            *inverter("refb", "ref_in", 2), *inverter("refr", "refb", 1),
            "* the logic's clock pins on div and pclk, and the pfd receiver on div",
            *inverter("div_logic", "div", 1), *inverter("pclk_logic", "pclk", 1), *inverter("div_pfd", "div", 2),
            "* logic",
            "Areceive [refr div pclk] [d_ref d_div d_pclk] receive",
            f".model receive adc_bridge in_low={vdd / 2 - 1e-4:.6g} in_high={vdd / 2 + 1e-4:.6g} "
            "rise_delay=1e-12 fall_delay=1e-12",
            f"Alogic [d_ref d_div d_pclk] [{' '.join('d_' + o for o in OUTPUTS)}] logic",
            ".model logic d_cosim simulation=\"ivlng\" delay=1e-12 sim_args=[\"gate_tb.vvp\" "
            + " ".join(f'"{a}"' for a in arguments(number, band)) + "]",
            f"Adrive [{' '.join('d_' + o for o in OUTPUTS)}] [{' '.join('a_' + o for o in OUTPUTS)}] drive",
            # the bridges drive the inverse, so that one inverter restores each output
            f".model drive dac_bridge out_low={vdd:.6g} out_high=0 t_rise={setup['tedge']:.6g} "
            f"t_fall={setup['tedge']:.6g}"]
    for output in OUTPUTS:
        rows += inverter(output, f"a_{output}", DRIVE.get(output, 1))
    rows += ["* blocks as wired in cuyclock_top",
             "Xring vctrl band3 band2 band1 band0 run ring vdd 0 ring_vco",
             "Xpre ring mc pclk vdd 0 prescaler45",
             "Xswallow pclk m2 m1 m0 s1 s0 mc div vdd 0 pulse_swallow",
             "Xdcc ring code6 code5 code4 code3 code2 code1 code0 code_half dclk vdd 0 dcc_delay",
             "Xout dclk gate_en gate_rst out rep repb vdd 0 out_buffer",
             "Cout out 0 {50f*cscale}",
             "Cw_ring ring 0 {cwire_fast}", "Cw_mc mc 0 {cwire_fast}", "Cw_pclk pclk 0 {cwire_fast}",
             "Cw_div div 0 {cwire}", "Cw_dclk dclk 0 {cwire}", "Cw_rep rep 0 {cwire}",
             # the operating point fails in the dcc_delay varactor banks, so the run starts with uic
             f".ic v(vdd)={vdd:g}"]
    # uic starts every node at zero, so the clock path starts at its levels for a parked ring to avoid a
    # power-up glitch that no supply ramp would make
    high = ["xring.o1", "xdcc.n0", "xdcc.ys1", "xdcc.yl1", "xdcc.ys2", "xdcc.yl2", "xdcc.ys3", "xout.clkb", "xout.ca",
            "repb"]
    if stored_ones:
        # both synchroniser stages and the latch hold the open state, as flops that power up at 1
        high += ["xout.q1", "xout.q2", "xout.en"]
    else:
        high += ["xout.lqb", "xout.enb"]
    rows.append(".ic " + " ".join(f"v({node})={vdd:g}" for node in high))
    saved = " ".join(f"v({node})" for node in SAVED)
    rows += [".control", "set num_threads=1", f"stop when v(done) gt {vdd / 2:.6g}",
             f"tran 1p {stop:.6e} 0 {STEP:g} uic",
             f"let window_done = v(done)[length(time) - 1] gt {vdd / 2:.6g}",
             "echo \"window_done = $&window_done\"",
             "set filetype=binary", f"write {name}.raw {saved}",
             "if window_done eq 1", "  echo \"cuyclock_run_finished = 1\"", "end", ".endc", ".end", ""]
    return "\n".join(rows)


def window(setup, name, band, vctrl):
    folder = setup["folder"]
    number, live = WINDOWS[name]
    period = 1 / setup["fref"]
    start = handover(folder, number, band)
    reference_delay = (start + LEAD - setup["tedge"] / 2) % period
    text = deck(setup, name, number, band, vctrl, reference_delay, start + live, name == "startup")
    log = spice.run(text, folder, name, stopped=True, tolerated=REVERSAL)
    if spice.values(log).get("window_done") != 1:
        raise spice.SimulationError(f"window {name} did not reach its end; see {folder / (name + '.log')}")
    reversal = max([float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(log)], default=0.0)
    if reversal > STEP:
        raise spice.SimulationError(f"the logic ran {reversal * 1e12:.3g} ps ahead of ngspice in window {name}")
    waves = spice.read_raw(folder / f"{name}.raw")
    return name, start, waves, reversal


def judge(setup, name, start, waves, reversal):
    half = setup["vdd"] / 2
    t = waves["time"]
    out, gate_en = waves["v(out)"], waves["v(gate_en)"]
    figures = {f"{name}_early_pulses": gate.stray_pulses(t, out, gate_en, half, half),
               f"{name}_reversal_ps": reversal * 1e12}
    shortest = gate.shortest_phase(t, out, gate_en, half)
    if shortest is not None:
        figures[f"{name}_min_phase_ps"] = shortest * 1e12
    live = measure.crossings(t, waves["v(live)"], half)
    figures[f"{name}_handover_ns"] = (live[0] if live.size else start) * 1e9
    if name == "opening":
        rises = measure.crossings(t, out, half)
        opened = gate.gate_intervals(t, gate_en, half)
        if not opened or shortest is None:
            raise measure.MeasureError("the gate did not open in the opening window")
        inside = rises[(rises > opened[0][0]) & (rises < opened[0][1])]
        if inside.size < 4:
            raise measure.MeasureError(f"{inside.size} output pulses while the gate was open")
        ghz = (inside.size - 1) / (inside[-1] - inside[0]) / 1e9
        figures["opening_out_ghz"] = ghz
        if not OPENING_GHZ[0] <= ghz <= OPENING_GHZ[1]:
            raise measure.MeasureError(f"the output ran at {ghz:.3f} GHz when the gate opened, not near 6 GHz; "
                                       "the target band of this corner needs updating from the osc bench")

        # the ring may stop only once the gate has closed
        stops = measure.crossings(t, waves["v(run)"], half, rising=False)
        stops = stops[stops > opened[0][1]]
        if not np.isfinite(opened[0][1]) or not stops.size:
            raise measure.MeasureError("the ring did not stop after the gate closed")
        figures["opening_stop_after_close_ns"] = (stops[0] - opened[0][1]) * 1e9
    if name == "ratio":
        ratio_change = measure.crossings(t, waves["v(m1)"], half, rising=False)
        if not ratio_change.size:
            raise measure.MeasureError("the divider never received the new ratio")
        figures["ratio_reload_ns"] = ratio_change[0] * 1e9
    return figures


def main():
    setup = bench.corner("gate")
    started = time.process_time()
    # keyed by process, so that a corner that only changes params (the wire-load study) takes its
    # process corner's target
    band, vctrl = TARGET[os.environ["SIGNOFF_PROCESS"]]
    compile_logic(setup["folder"])

    # the longest windows start first
    names = sorted(WINDOWS, key=lambda n: -WINDOWS[n][1])
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        runs = list(pool.map(lambda n: window(setup, n, band, vctrl), names))

    figures = {}
    for name, start, waves, reversal in runs:
        figures |= judge(setup, name, start, waves, reversal)
    phases = {name: figures[f"{name}_min_phase_ps"] for name in WINDOWS if f"{name}_min_phase_ps" in figures}
    if "opening" not in phases:
        raise measure.MeasureError("no output phase was measured")
    worst = min(phases, key=phases.get)
    figures["min_phase_ps"] = phases[worst]
    figures["min_phase_window"] = list(WINDOWS).index(worst)
    figures["early_pulses"] = sum(figures[f"{name}_early_pulses"] for name in WINDOWS)
    figures["windows"] = len(runs)
    figures["target_band"] = band
    figures["vctrl_v"] = vctrl
    figures["cpu_s"] = bench.cpu_seconds(started)
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise measure.MeasureError(f"no finite value for {', '.join(broken)}")
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"gate: {error}") from None
