#!/usr/bin/env python3
"""Loop bench of cuyclock at one corner."""

import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import measure, spice  # noqa: E402

RATIO, M, S = 20, 5, 0
GAIN_CODE = 3
CODE_MIDDLE = 64
BANDS = 16

SETTLE_TIME = 1.0e-6
WHOLE_TIME = 1.2e-6
SETTLE_VCTRL_OFFSET = 0.015
SETTLE_PHASE_LAG = 1e-9
LOCK_LEAD = 5e-12
PROBES = 3
SETTLE_AFTER = 20e-9
WINDOW_CYCLES = 10
# a larger step stops the PFD's reset edge with "timestep too small" (3 ps already does at ff in the whole deck)
MAX_STEP = 3e-12
LOCK_MAX_STEP = 2e-12

SAVED = ["v(clk_out)", "v(div)", "v(ref_in)", "v(vctrl)", "i(vdd)"]
PORTS = ["ref_in", "run", "en", "pre", "cal", "band3", "band2", "band1", "band0", "n4", "n3", "n2", "n1", "n0", "g2", "g1",
         "g0", "m2", "m1", "m0", "s1", "s0", "gate_en", "rst", *[f"code{bit}" for bit in reversed(range(7))], "swap",
         "cmp_clk", "clk_out", "div", "pclk", "dec", "slip", "vctrl", "vdd", "0"]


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


def deck(setup, title, body, analysis, control=()):
    return "\n".join([f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}", *body,
                      analysis, ".control", "run", *control, "echo cuyclock_run_finished = 1", ".endc", ".end", ""])


def simulate(setup, name, text):
    return spice.values(spice.run(text, setup["folder"], name))


# oscillator preset

def band_nodes(band):
    return " ".join(f"b{bit}" for bit in bits(band, 4))


def ring_rows(bands, vctrl_nodes, loaded):
    rows = []
    for index, (band, node) in enumerate(zip(bands, vctrl_nodes)):
        rows.append(f"Xring{index} {node} {band_nodes(band)} en ring{index} vdd 0 ring_vco")
        if loaded:
            code = " ".join(f"b{bit}" for bit in bits(CODE_MIDDLE, 7))
            rows += [f"Xpre{index} ring{index} 0 pclk{index} vdd 0 prescaler45",
                     f"Xdcc{index} ring{index} {code} dclk{index} vdd 0 dcc_delay"]
        else:
            # 3 fF stands for the prescaler and corrector inputs in the coarse band pick
            rows.append(f"Cload{index} ring{index} 0 3f")
    return rows


def ring_frequencies(setup, name, bands, volts, loaded, max_step=1e-12, periods=(8, 16), stop=6e-9):
    """Frequency of each ring over the given rising edges, with every ring's vctrl held by its own source.

    The rings start from zero (uic), because the operating point of many parked rings fails at ff; the first edges
    are skipped while the output buffer's coupling settles.
    """
    vdd = setup["vdd"]
    first, last = periods
    rows = ["Vdd vdd 0 {vdd}", "Vb1 b1 0 {vdd}", "Vb0 b0 0 0", f"Ven en 0 pwl(0 0 20p {vdd:g})"]
    rows += [f"Vc{index} vc{index} 0 {value:.6f}" for index, value in enumerate(volts)]
    rows += ring_rows(bands, [f"vc{index}" for index in range(len(volts))], loaded)
    rows += [f".ic v(vdd)={vdd:g}"]
    control = []
    for index in range(len(volts)):
        control += [f"meas tran ta{index} when v(ring{index})={vdd / 2:g} rise={first}",
                    f"meas tran tb{index} when v(ring{index})={vdd / 2:g} rise={last}",
                    f"let fr{index} = {last - first}/(tb{index}-ta{index})", f"echo f{index} = $&fr{index}"]
    found = simulate(setup, name, deck(setup, name, rows, f".tran 1p {stop:g} 0 {max_step:g} uic", control))
    return np.array([found[f"f{index}"] for index in range(len(volts))])


def vpre_of(setup):
    # the pump's diode inputs load iunit and ibias
    rows = ["Vdd vdd 0 {vdd}", "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta", "Nlu iunit iunit 0 0 nmos_lvt nfin=2",
            "Nlb ibias ibias 0 0 nmos_lvt nfin=2"]
    return simulate(setup, "vpre", deck(setup, "vpre", rows, ".op", ["echo vpre = $&v(vpre)"]))["vpre"]


def preset(setup, target):
    """The band nearest the target at vpre, a fit of its tuning curve, and the vctrl that gives the target."""
    vpre = vpre_of(setup)
    # the slowest band runs near 2 GHz at ss
    at_vpre = ring_frequencies(setup, "bands", list(range(BANDS)), [vpre] * BANDS, loaded=False, max_step=2e-12,
                               periods=(5, 11), stop=7e-9)
    band = int(np.argmin(np.abs(at_vpre - target)))

    grid = np.linspace(0.15, 0.45, 5)
    swept = ring_frequencies(setup, "sweep", [band] * grid.size, grid, loaded=False, max_step=2e-12)
    if not swept.min() < target < swept.max():
        raise spice.SimulationError(f"band {band} spans {swept.min() / 1e9:.3f} to {swept.max() / 1e9:.3f} GHz, "
                                    f"which does not hold {target / 1e9:.3f} GHz")
    order = np.argsort(swept)
    vctrl = float(np.interp(target, swept[order], grid[order]))

    # a parabola through three loaded rings
    step = 0.004
    points = vctrl + step * np.array([-1.0, 0.0, 1.0])
    near = ring_frequencies(setup, "refine", [band] * 3, points, loaded=True)
    local = np.polynomial.Polynomial.fit(points, near - target, 2)
    roots = [root.real for root in local.roots() if abs(root.imag) < 1e-12 and abs(root.real - vctrl) < 3 * step]
    if not roots:
        raise spice.SimulationError(f"no vctrl near {vctrl:.4f} V gives {target / 1e9:.3f} GHz in band {band}")
    vctrl = min(roots, key=lambda root: abs(root - vctrl))
    return {"band": band, "vpre": vpre, "fvpre": at_vpre[band], "vctrl": vctrl,
            "curve": np.polynomial.Polynomial.fit(grid, swept, 2)}


# settling run: transistor bias, PFD, pump and filter around a behavioural oscillator and divider

def settle(setup, found, target):
    vdd, fref = setup["vdd"], setup["fref"]
    curve = found["curve"]
    # the fit is shifted so that it gives the target exactly at the refined vctrl
    shift = target - curve(found["vctrl"])
    # coefficients of div's excess frequency over fref, in GHz so that the phase node's current stays small
    a0, a1, a2 = ((curve.convert().coef + np.array([shift, 0, 0])) / RATIO - np.array([fref, 0, 0])) / 1e9
    start = found["vctrl"] + SETTLE_VCTRL_OFFSET
    lag_cycles = SETTLE_PHASE_LAG * fref
    sources, controls = pump_controls(setup)
    rows = ["Vdd vdd 0 {vdd}", *reference_rows(setup, 1e-9), *sources,
            "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta", "Xpfd ref_in div vdd up upb dn dnb slip vdd 0 pfd",
            f"Xpump up upb dn dnb {' '.join(controls)} 0 0 vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            "Xfilter vctrl vdd 0 vdd 0 loop_filter",
            "* behavioural oscillator and divider: excess phase of div in cycles, against an ideal N x fref",
            f"Bexcess 0 excess I = {a0:.9e} + {a1:.9e}*v(vctrl) + {a2:.9e}*v(vctrl)*v(vctrl)",
            "Cexcess excess 0 1n",
            # the rising edge of div sits where the sine crosses zero upward, a PFD input of about 20 ps edges
            f"Bdiv div 0 V = {vdd / 2:g}*(1 + tanh(40*sin(6.283185307*({fref:.9e}*time - 0.25 + v(excess)))))",
            "Cdiv div 0 1f",
            f".ic v(vdd)={vdd:g} v(vctrl)={start:.6f} v(xfilter.mid)={start:.6f} v(excess)={-lag_cycles:.6f}",
            ".save v(div) v(ref_in) v(vctrl)"]
    text = deck(setup, "settling run", rows, f".tran 1p {SETTLE_TIME:g} 0 {MAX_STEP:g} uic",
                ["set filetype=binary", "write settle.raw"])
    simulate(setup, "settle", text)
    waves = spice.read_raw(setup["folder"] / "settle.raw")
    errors = measure.reference_phase_errors(waves, setup["vdd"], setup["fref"])
    final = errors[-WINDOW_CYCLES:, 1].mean()
    outside = np.nonzero(np.abs(errors[:, 1] - final) > 5e-12)[0]
    settled_at = errors[outside[-1] + 1, 0] if outside.size else errors[0, 0]
    return {"settle_time_ns": settled_at * 1e9, "settle_offset_ps": final * 1e12,
            "settle_start_error_ps": errors[0, 1] * 1e12, "settle_vctrl_v": float(waves["v(vctrl)"][-1])}


# ten reference cycles of the whole transistor deck, started in lock

def pump_controls(setup):
    """Sources for the pump's ratio and gain inputs, and their nodes in port order."""
    names = ["n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0"]
    levels = bits(RATIO, 5) + bits(GAIN_CODE, 3)
    return [f"Vc_{name} {name} 0 {setup['vdd'] * level:g}" for name, level in zip(names, levels)], names


def reference_rows(setup, first_edge):
    period = 1 / setup["fref"]
    return [f"Vref refsrc 0 pulse(0 {{vdd}} {first_edge:.6e} {{tedge}} {{tedge}} {period / 2:g} {period:g})",
            "Rref refsrc ref_in {rsource}", "Cpad ref_in 0 {cwire}"]


def whole_deck(setup, band, vctrl, en_at, first_edge, stop, saved, max_step=LOCK_MAX_STEP):
    vdd = setup["vdd"]
    levels = {"pre": 0, "cal": 0, "gate_en": 1, "swap": 0}
    levels |= dict(zip(["band3", "band2", "band1", "band0"], bits(band, 4)))
    levels |= dict(zip(["n4", "n3", "n2", "n1", "n0"], bits(RATIO, 5)))
    levels |= dict(zip(["g2", "g1", "g0"], bits(GAIN_CODE, 3)))
    levels |= dict(zip(["m2", "m1", "m0"], bits(M, 3)))
    levels |= dict(zip(["s1", "s0"], bits(S, 2)))
    levels |= dict(zip([f"code{bit}" for bit in reversed(range(7))], bits(CODE_MIDDLE, 7)))
    period = 1 / setup["fref"]
    rows = [f".include {ROOT / 'cells' / 'cuyclock_top.sp'}", "Vdd vdd 0 {vdd}"]
    rows += reference_rows(setup, first_edge) if first_edge else ["Vref ref_in 0 0"]
    rows += ["* inputs that the logic will drive, set by sources here"]
    rows += [f"Vc_{name} {name} 0 {vdd * value:g}" for name, value in levels.items()]
    rows += [f"Vc_run run 0 pwl(0 0 20p {vdd:g})",
             f"Vc_en en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {vdd:g})",
             f"Vc_rst rst 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.52n 0)",
             f"Vc_cmp cmp_clk 0 pulse(0 {vdd:g} 2n 20p 20p {period:g} {2 * period:g})",
             "Xtop " + " ".join(PORTS) + " cuyclock_top",
             "Cload clk_out 0 {50f*cscale}",
             # uic starts every node at zero but these, so the filter capacitors hold vctrl against vdd
             f".ic v(vdd)={vdd:g} v(vctrl)={vctrl:.6f} v(xtop.xfilter.mid)={vctrl:.6f}",
             ".save " + " ".join(saved)]
    return rows, f".tran 1p {stop:.6e} 0 {max_step:g} uic"


def probe(setup, found, vctrl, name):
    """Divider edges of the whole deck with the pump off, and the ring frequency over its last three div periods."""
    vdd, fref = setup["vdd"], setup["fref"]
    stop = SETTLE_AFTER + 3 / fref
    rows, analysis = whole_deck(setup, found["band"], vctrl, stop, 0, stop, ["v(div)"])
    simulate(setup, name, deck(setup, "divider phase with the pump off", rows, analysis,
                               ["set filetype=binary", f"write {name}.raw"]))
    waves = spice.read_raw(setup["folder"] / f"{name}.raw")
    div = measure.crossings(waves["time"], waves["v(div)"], vdd / 2)
    if div.size < 5 or div[-1] < SETTLE_AFTER:
        raise measure.MeasureError(f"the divider gave {div.size} edges in {stop * 1e9:.1f} ns")
    return div, RATIO * 3 / (div[-1] - div[-4])


def in_lock(setup, found, target, offset):
    """Ten reference cycles of the whole deck, started on a div edge at the settled phase offset less a small lead.

    The ring in the whole deck runs a little off the preset's frequency at the same vctrl, so the start of vctrl is
    corrected from the pump-off probes before the reference is started.
    """
    vdd, fref = setup["vdd"], setup["fref"]
    slope = found["curve"].deriv()(found["vctrl"])
    vctrl, tried = found["vctrl"], []
    for index in range(PROBES):
        div, frequency = probe(setup, found, vctrl, f"probe{index}")
        tried.append((vctrl, frequency))
        if index == PROBES - 1:
            break
        # a secant through the last two probes, once there are two
        if len(tried) > 1:
            (v0, f0), (v1, f1) = tried[-2:]
            slope = (f1 - f0) / (v1 - v0)
        vctrl -= (frequency - target) / slope
    align = div[div > SETTLE_AFTER][0]
    # the source edge crosses half supply about half an edge after it starts
    first_edge = align - offset - LOCK_LEAD - 10e-12
    stop = align + WINDOW_CYCLES / fref + 0.5e-9
    rows, analysis = whole_deck(setup, found["band"], vctrl, align - 1.5e-9, first_edge, stop, SAVED)
    simulate(setup, "lock", deck(setup, "whole transistor deck started in lock", rows, analysis,
                                 ["set filetype=binary", "write lock.raw"]))
    waves = spice.read_raw(setup["folder"] / "lock.raw")

    errors = measure.reference_phase_errors(waves, setup["vdd"], setup["fref"])
    errors = errors[errors[:, 0] > align - 1e-9]
    start = errors[0, 0]
    window_stop = start + WINDOW_CYCLES / fref
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    inside = edges[(edges >= start) & (edges < window_stop)]
    div_inside = measure.crossings(waves["time"], waves["v(div)"], vdd / 2)
    div_inside = div_inside[(div_inside >= start - 1e-9) & (div_inside < window_stop - 1e-9)]
    vctrl_start = float(np.interp(start, waves["time"], waves["v(vctrl)"]))
    vctrl_end = float(np.interp(window_stop, waves["time"], waves["v(vctrl)"]))
    # div lagging the reference on average needs a faster ring, which is a lower vctrl here
    mean_error = errors[:WINDOW_CYCLES, 1].mean() - offset
    right_sign = int(np.sign(vctrl_end - vctrl_start) == -np.sign(mean_error))
    return {"grid_error_ps": measure.grid_error(edges, 1 / target, start, window_stop) * 1e12,
            "edges_in_window": inside.size, "div_edges_in_window": div_inside.size,
            "probe_error_ppm": (frequency / target - 1) * 1e6, "vctrl_start_v": vctrl,
            "fout_ghz": (inside.size - 1) / (inside[-1] - inside[0]) / 1e9,
            "lock_start_error_ps": errors[0, 1] * 1e12, "lock_end_error_ps": errors[-1, 1] * 1e12,
            "vctrl_step_mv": (vctrl_end - vctrl_start) * 1e3, "correction_right_sign": right_sign,
            "power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], vdd, start, window_stop) * 1e3}


def whole(setup, found, target):
    """The whole transistor deck for 1.2 us from the preset band, a vctrl offset and a phase error."""
    vdd, fref = setup["vdd"], setup["fref"]
    start = found["vctrl"] + SETTLE_VCTRL_OFFSET
    rows, analysis = whole_deck(setup, found["band"], start, 1e-9, SETTLE_AFTER, WHOLE_TIME + SETTLE_AFTER, SAVED)
    simulate(setup, "whole", deck(setup, "whole transistor deck", rows, analysis,
                                  ["set filetype=binary", "write whole.raw"]))
    waves = spice.read_raw(setup["folder"] / "whole.raw")
    stop = waves["time"][-1]
    window = stop - WINDOW_CYCLES / fref
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    errors = measure.reference_phase_errors(waves, setup["vdd"], setup["fref"])
    return {"whole_grid_error_ps": measure.grid_error(edges, 1 / target, window, stop) * 1e12,
            "whole_start_error_ps": errors[0, 1] * 1e12, "whole_end_error_ps": errors[-1, 1] * 1e12,
            "whole_vctrl_start_v": start, "whole_vctrl_end_v": float(waves["v(vctrl)"][-1]),
            "whole_power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], vdd, window, stop) * 1e3}


def main():
    setup = corner()
    started = time.process_time()
    target = RATIO * setup["fref"]
    found = preset(setup, target)
    figures = {"band": found["band"], "vpre_v": found["vpre"], "fvpre_ghz": found["fvpre"] / 1e9,
               "vctrl_lock_v": found["vctrl"]}
    if "--whole" in sys.argv[1:]:
        figures |= whole(setup, found, target)
    else:
        figures |= settle(setup, found, target)
        figures |= in_lock(setup, found, target, figures["settle_offset_ps"] * 1e-12)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"loop: {error}") from None
