#!/usr/bin/env python3
"""Loop bench of cuyclock at one corner."""

import concurrent.futures
import dataclasses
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
from model import fit  # noqa: E402
from model.loop import Tuning  # noqa: E402

RATIO, M, S = 20, 5, 0
FIRST_BAND = 8

# settling run: the search's worst frequency error and a phase error, run for a bounded time
START_ERROR = 0.035
START_LAG = 1e-9
SETTLE_STOP = 1.6e-6
SETTLED_WITHIN = 5e-12
FIRST_REFERENCE = 2e-9
EN_AT = 0.5e-9
# the run lasts the model's settling time and this much more, which holds the twenty cycles that judge it
SETTLE_MARGIN = 0.1e-6
# under half a ring period, because the oscillator model queues one edge at each time point
SETTLE_STEP = 80e-12
# the pfd stops any step over about 3 ps that lands on one of its edges, so the step is held short from the start
# of each reference, div and enable edge until the pfd has settled behind it, and grows between them. In a 1 ps
# run of the pfd at tt its last inverter switched 136 ps after the later rising input, 93 ps after a falling
# reference edge (the slip register's clock) and 60 ps after a falling div edge.
PACED_RISE = 150e-12
PACED_REF_FALL = 110e-12
PACED_DIV_FALL = 65e-12
# the shortest delay of an XSPICE digital model
DIGITAL_DELAY = 1e-12
VCO_TABLE_POINTS = 61
VCO_TABLE_SPAN = 0.03

# pump at the lock point: steady currents at every g, and the charge a cycle of short pulses at the chosen g
PULSE_OFFSETS = (0.0, 0.0, 100e-12, 100e-12, -100e-12, -100e-12)

# whole transistor deck
RING_SETTLE = 1e-9
RING_DIV_PERIODS = 2
DIV_LEAD = 0.25e-9
EN_LEAD = 1.5e-9
LOCK_CYCLES = 10
PHASE_STEP = 100e-12
STEP_CYCLES = 10
# 50 steps a cycle of the ring at N x fref
DECK_STEPS_A_CYCLE = 50
RING_NODES = ("xring.", "xpre.", "xswallow.")
RING_PORTS = {"ring": "xtop.ring", "mc": "xtop.mc", "pclk": "pclk", "div": "div"}

# the beta multiplier also has a state without current, which an operating point can be steered away from
BIAS_NODESET = ".nodeset v(xbias.pb)=0.45 v(xbias.na)=0.28"

# set by --measure: the decks of a finished run in $SIGNOFF_DIR are read again, and nothing is simulated
REMEASURE = False

SAVED = ["v(clk_out)", "v(div)", "v(ref_in)", "v(vctrl)", "v(xtop.ring)", "i(vdd)"]
PORTS = ["ref_in", "run", "en", "pre", "cal", "band3", "band2", "band1", "band0", "n4", "n3", "n2", "n1", "n0",
         "g2", "g1", "g0", "m2", "m1", "m0", "s1", "s0", "gate_en", "rst", *[f"code{bit}" for bit in reversed(range(7))],
         "code_half", "swap", "cmp_clk", "clk_out", "div", "pclk", "dec", "slip", "vctrl", "vdd", "0"]


def run(setup, name, title, rows, analysis):
    """Simulate one deck and read its waveforms, or only read them when the bench measures a finished run again."""
    if not REMEASURE:
        bench.simulate(setup, name, title, rows, analysis, raw=True)
    return spice.read_raw(setup["folder"] / f"{name}.raw")


def run_biased(setup, name, title, rows, analysis):
    """run() for a deck that holds the bias, whose operating point converges at some corners only with the
    nodeset BIAS_NODESET and at others only without it: the deck runs with it, and again without it where the
    operating point failed."""
    try:
        return run(setup, name, title, [*rows, BIAS_NODESET], analysis)
    except spice.SimulationError:
        log = (setup["folder"] / f"{name}.log").read_text(errors="replace").lower()
        if "operating point could not be simulated" not in log and "op failed" not in log:
            raise
    return run(setup, name, title, rows, analysis)


def deck_step(setup):
    return 1 / (DECK_STEPS_A_CYCLE * RATIO * setup["fref"])


def logic_levels(band, gain):
    """The logic's outputs in acquire with the gate open, as levels of 0 or 1."""
    levels = {"pre": 0, "cal": 0, "gate_en": 1, "swap": 0, "cmp_clk": 0, "code_half": 0}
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


# the search's bands

def search_path(frequency, target):
    """The bands that the logic's binary search visits in order, where frequency(band) is a band's frequency at
    vpre: three halving steps from band 8, then the neighbour on the side of the target."""
    band = FIRST_BAND
    path = [band]
    for bit in (3, 2, 1):
        faster = frequency(band) > target
        band = (band if faster else band & ~(1 << bit)) | (1 << (bit - 1))
        path.append(band)
    faster = frequency(band) > target
    if not (faster and band == blocks.BANDS - 1):
        path.append((band + 1) % blocks.BANDS if faster else (band - 1) % blocks.BANDS)
    return path


def filled_table(freqs):
    """The ring table with every band left out filled between the bands that were run (log frequency against band,
    held at the ends), so that the model's parameters are complete. A filled band must never be used."""
    freqs = np.array(freqs, dtype=float)
    known = np.nonzero(np.all(np.isfinite(freqs), axis=1))[0]
    if known.size == 0:
        raise measure.MeasureError("no band of the ring table was run")
    for column in range(freqs.shape[1]):
        missing = ~np.isfinite(freqs[:, column])
        freqs[missing, column] = np.exp(np.interp(np.nonzero(missing)[0], known, np.log(freqs[known, column])))
    return freqs


def ring_row(setup, band, start, frequency):
    """One band's frequencies and vctrl currents over blocks.RING_VOLTS, from the running ring (start) of the
    given frequency."""
    title = f"band {band} against vctrl"
    rows, analysis, plateaus = blocks.ring_deck(setup, band, False, start, frequency)
    if not REMEASURE:
        blocks.run_deck(setup, f"ring{band}", title, rows, analysis)
    return blocks.measure_ring(setup, spice.read_raw(setup["folder"] / f"ring{band}.raw"), plateaus)


class Rings:
    """The ring table, filled one band at a time as the search's path asks for a band."""

    def __init__(self, setup):
        self.setup = setup
        if not REMEASURE:
            blocks.run_deck(setup, "start", f"band {blocks.DIVIDER_BAND} from zero, the start of every ring deck",
                            *blocks.start_deck(setup))
        waves = spice.read_raw(setup["folder"] / "start.raw")
        self.start, self.frequency = blocks.running_state(waves), blocks.start_frequency(setup, waves)
        self.freqs = np.full((blocks.BANDS, len(blocks.RING_VOLTS)), np.nan)
        self.leaks = np.full((blocks.BANDS, len(blocks.RING_VOLTS)), np.nan)

    def row(self, band):
        if not np.all(np.isfinite(self.freqs[band])):
            self.freqs[band], self.leaks[band] = ring_row(self.setup, band, self.start, self.frequency)
        return self.freqs[band]

    def bands(self):
        return {int(band) for band in np.nonzero(np.all(np.isfinite(self.freqs), axis=1))[0]}

    def leakage(self):
        """The median over the bands run of the running ring's vctrl current, from the second vctrl level on,
        because the first carries the ring's start."""
        return np.median(self.leaks[sorted(self.bands()), 1:], axis=0)


def run_path(rings, vpre, target):
    path = search_path(lambda band: Tuning(blocks.RING_VOLTS, rings.row(band))(vpre), target)
    rings.row(path[-1])
    return path


def divider_delays(setup, waves):
    """Ring edge to pclk edge and pclk edge to div edge in a ring start deck, after its settling."""
    half = setup["vdd"] / 2
    edges = {name: fit.rising(waves["time"], waves[f"v({name})"], half) for name in ("ring", "pclk", "div")}
    edges = {name: values[values > RING_SETTLE] for name, values in edges.items()}
    return fit.delay_after(edges["ring"], edges["pclk"][1:]), fit.delay_after(edges["pclk"], edges["div"])


def search_blocks(setup):
    """The block decks that the model needs to pick the band and g: the pump, preset and filter decks, the ring
    decks of the search's path one band at a time, and beside them the pfd's pulses and a ring start deck of the
    first band for the divider's delays."""
    target = RATIO * setup["fref"]
    found = blocks.block_benches(setup, bands=[], decks=("pump", "preset", "filter"))
    rings = Rings(setup)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        path = pool.submit(run_path, rings, found["vpre"], target)
        pfd = pfd_pulses(setup, found["vpre"])
        first, _ = run_ring_start(setup, "ring_first", "ring and divider from a running ring at vpre", FIRST_BAND,
                                  found["vpre"], rings.start)
        path.result()
    found |= pfd
    found["prescaler_delay"], found["divider_delay"] = divider_delays(setup, first)
    return found, rings


def model_params(setup, found, rings):
    leak = rings.leakage()
    pump_leak = np.interp(blocks.RING_VOLTS[1:], blocks.LEAK_VOLTS, found["pump_leak"])
    found = found | {"ring_freq": filled_table(rings.freqs), "leak_volts": blocks.RING_VOLTS[1:],
                     "leak_amps": tuple(float(value) for value in leak + pump_leak)}
    return blocks.fitted(setup, found)


def pick(setup, found, rings):
    """The band and g that the RTL picks on the model at N = 20. Every band that the ring ran in must have had its
    own deck; a band the path missed is run and the cold start repeated once."""
    for attempt in range(2):
        params = model_params(setup, found, rings)
        chosen = blocks.cold_starts(setup, params, ratios=[RATIO], shifts=False)["runs"]
        picked = chosen.get(str(RATIO), chosen.get(RATIO))
        if picked is None:
            raise measure.MeasureError(f"the logic did not lock at N = {RATIO} on the model")
        missing = set(picked["bands_run"]) - rings.bands()
        if not missing:
            return params, picked
        if attempt:
            raise measure.MeasureError(f"the search ran bands {sorted(missing)} that have no deck of their own")
        for band in sorted(missing):
            rings.row(band)
    raise AssertionError


# pump at the lock point

def pump_levels(setup, gain):
    levels = dict(zip(("n4", "n3", "n2", "n1", "n0"), bench.bits(RATIO, 5)))
    levels |= dict(zip(("g2", "g1", "g0"), bench.bits(gain, 3)))
    return levels


def steady_deck(setup, vctrl):
    """Up and down currents at every g with N = 20 and vctrl held at the lock point, as the operating points of one
    .dc sweep over a slot number that sets the codes and the switches."""
    slots = [(code, direction) for code in range(model.GAIN_CODES) for direction in ("up", "dn")]
    names = ("n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0", "up", "upb", "dn", "dnb")
    codes = {name: [] for name in names}
    for code, direction in slots:
        for name, level in pump_levels(setup, code).items():
            codes[name].append(level)
        for name in ("up", "dn"):
            codes[name].append(int(direction == name))
            codes[name + "b"].append(int(direction != name))

    def table(values):
        return "pwl(v(slot), " + ", ".join(f"{index}, {value:g}" for index, value in enumerate(values)) + ")"

    rows = ["Vdd vdd 0 {vdd}", "Vrun run 0 {vdd}", "Vslot slot 0 0",
            *[f"B_{name} {name} 0 V = {setup['vdd']:g} * {table(values)}" for name, values in codes.items()],
            f"Vhold vctrl 0 {vctrl:.6f}",
            "Xbias run iunit ibias vpre vcal vdd 0 bias_beta",
            "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 0 0 vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            "Cwi iunit 0 {cwire}", "Cwb ibias 0 {cwire}", "Cwp vpre 0 {cwire}", "Cwc vcal 0 {cwire}",
            BIAS_NODESET, ".save i(vhold)"]
    return rows, f".dc Vslot 0 {len(slots) - 1} 1", slots


def steady_currents(currents, slots):
    """Up and down current magnitudes per unit of n at each g. Up sinks current from vctrl, so it reads negative."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != len(slots) or not np.all(np.isfinite(currents)):
        raise measure.MeasureError(f"the steady pump sweep gave {currents.size} currents for {len(slots)} slots")
    up, dn = [0.0] * model.GAIN_CODES, [0.0] * model.GAIN_CODES
    for (code, direction), current in zip(slots, currents):
        magnitude = -current if direction == "up" else current
        if not magnitude > 0:
            raise measure.MeasureError(f"the pump gave no {direction} current at g code {code}")
        (up if direction == "up" else dn)[code] = float(magnitude / RATIO)
    return up, dn


def step_gap(setup):
    """The spacing of the forced time points, a third of an edge, so that each edge's corners fall on them."""
    return setup["tedge"] / 3


def edge_windows(setup, rises=(), falls=(), fall_span=PACED_REF_FALL):
    """Windows of forced time points from one gap before each edge's ramp until the pfd has settled behind it."""
    start = setup["tedge"] / 2 + step_gap(setup)
    return ([(at - start, at - start + PACED_RISE) for at in rises]
            + [(at - start, at - start + fall_span) for at in falls])


def merged_windows(windows, gap):
    """Windows joined where they overlap or their ramps would, each on the grid of gaps from its first start."""
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1] + 2 * gap:
            merged[-1][1] = max(merged[-1][1], merged[-1][0] + gap * np.ceil((stop - merged[-1][0]) / gap))
        else:
            merged.append([start, start + gap * np.ceil((stop - start) / gap)])
    return merged


def envelope(windows, gap):
    """A pwl from 0 to 1 that rises over one gap into each window and falls over one gap after it."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(at, level) for at, level in ((start - gap, 0.0), (start, 1.0), (stop, 1.0), (stop + gap, 0.0))
                   if at > points[-1][0]]
    return bench.pwl(points)


def paced_rows(setup, windows, digital_edges=None):
    """Time points forced every step_gap inside each window, which holds every step there under 0.4 of the gap
    (ngspice cuts the first step after a breakpoint to a tenth of the time to the next and at most doubles each
    step), while the step grows between the windows.

    A digital ring of one gate, which runs while a window is open, drives a dac, whose every change posts a time
    point. The windows are an envelope for edges known in advance and a one-shot behind each edge of
    digital_edges, a digital node. Overlapping windows give one train of points, because points of two trains side
    by side would split every gap."""
    gap = step_gap(setup)
    delay = f"rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g}"
    rows = [f"Vpaced_known paced_known 0 {envelope(merged_windows(windows, gap), gap)}",
            "apaced_adc [paced_known] [paced_known_d] paced_adc",
            f".model paced_adc adc_bridge(in_low=0.5 in_high=0.5 {delay})"]
    window = "paced_known_d"
    if digital_edges:
        rows += [f"apaced_hold {digital_edges} paced_late paced_hold",
                 f".model paced_hold d_buffer(rise_delay={PACED_RISE:g} fall_delay={PACED_DIV_FALL:g})",
                 f"apaced_xor [{digital_edges} paced_late] paced_edges paced_xor",
                 f".model paced_xor d_xor({delay})",
                 "apaced_or [paced_known_d paced_edges] paced_window paced_or", f".model paced_or d_or({delay})"]
        window = "paced_window"
    rows += [f"apaced_gate [{window} paced_back_n] paced_ticks paced_gate", f".model paced_gate d_and({delay})",
             "apaced_back paced_ticks paced_back paced_back",
             f".model paced_back d_buffer(rise_delay={gap - 2 * DIGITAL_DELAY:.9e} "
             f"fall_delay={gap - 2 * DIGITAL_DELAY:.9e})",
             "apaced_invert paced_back paced_back_n paced_invert", f".model paced_invert d_inverter({delay})",
             "apaced_dac [paced_ticks] [paced] paced_dac",
             # each ramp lasts one gap, so that it ends close to the next tick
             f".model paced_dac dac_bridge(out_low=0 out_high=1m t_rise={gap:.9e} t_fall={gap:.9e})",
             "Rpaced paced 0 1k"]
    return rows


def pulse_deck(setup, gain, vctrl, offsets):
    """The pfd driving the pump at N = 20 and the given g with vctrl held, div placed at each of the offsets from
    the reference for one cycle."""
    vdd, period, edge = setup["vdd"], 1 / setup["fref"], setup["tedge"]
    rises = FIRST_REFERENCE + period * np.arange(len(offsets))
    div_points = [(0.0, 0.0)]
    for rise, offset in zip(rises, offsets):
        at = rise + offset - edge / 2
        div_points += [(at, 0.0), (at + edge, vdd), (at + period / 2, vdd), (at + period / 2 + edge, 0.0)]
    divs = rises + np.array(offsets)
    windows = (edge_windows(setup, [EN_AT + edge / 2, *rises, *divs], rises + period / 2)
               + edge_windows(setup, falls=divs + period / 2, fall_span=PACED_DIV_FALL))
    stop = rises[-1] + 0.75 * period
    rows = ["Vdd vdd 0 {vdd}", *reference_rows(setup, rises),
            f"V_en en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + edge:g} {vdd:g})",
            *[f"V_{name} {name} 0 {vdd * level:g}" for name, level in pump_levels(setup, gain).items()],
            "V_pre pre 0 0", "V_cal cal 0 0",
            "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta",
            "Xpfd ref_in div en up upb dn dnb slip vdd 0 pfd",
            "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            f"Vhold vctrl 0 {vctrl:.6f}",
            f"Vdiv divsrc 0 {bench.pwl(div_points)}", "Rdiv divsrc div {rsource}", "Cw_div div 0 {cwire}",
            "Cw_slip slip 0 {cwire}",
            *paced_rows(setup, windows),
            ".options klu",
            ".save v(ref_in) v(div) v(up) v(slip) i(vhold)"]
    return rows, f".tran 1p {stop:g} 0 {SETTLE_STEP:g}", rises


def pfd_pulses(setup, vctrl):
    """The pfd's reset pulse and slip threshold, from clean cycles and then div offsets from the reference, at
    g = 3 with vctrl held."""
    offsets = [0.0] * blocks.CLEAN_CYCLES + list(blocks.SLIP_OFFSETS)
    rows, analysis, rises = pulse_deck(setup, 3, vctrl, offsets)
    waves = run_biased(setup, "pfd_pulses", "pfd reset and slip against div offsets", rows, analysis)
    return blocks.pfd_figures(setup, waves, offsets, rises[0], 1 / setup["fref"])


def pulse_currents(time_points, current, rises, offsets, period):
    """Up and down current magnitudes from the charge that each cycle of div offset by x from the reference puts
    into vctrl: q(x) = q(0) - I_up x for x > 0 and q(0) - I_dn x for x < 0. Only the second of two cycles at an
    offset is read, after the first has settled the pulses."""
    charges = {}
    for index, (rise, offset) in enumerate(zip(rises, offsets)):
        if index + 1 < len(offsets) and offsets[index + 1] == offset:
            continue
        window = (time_points >= rise - period / 4) & (time_points <= rise + 0.75 * period)
        if window.sum() < 2:
            raise measure.MeasureError(f"no points in the cycle at {rise * 1e9:.2f} ns")
        charges[offset] = float(np.trapezoid(current[window], time_points[window]))
    late = sorted(offset for offset in charges if offset >= 0)
    early = sorted(offset for offset in charges if offset <= 0)
    if len(late) < 2 or len(early) < 2 or 0.0 not in charges:
        raise measure.MeasureError("the pulse deck needs zero and offsets on both sides")
    up = -np.polyfit(late, [charges[offset] for offset in late], 1)[0]
    dn = -np.polyfit(early, [charges[offset] for offset in early], 1)[0]
    if not (up > 0 and dn > 0):
        raise measure.MeasureError(f"the pulsed pump gave up {up:.3g} A and down {dn:.3g} A")
    return float(up), float(dn), charges[0.0]


def lock_pump(setup, params, gain, vctrl):
    """The model's pump at the lock point: steady currents at every g, and at the chosen g those of pulses as long
    as in lock, from the charge they deliver."""
    rows, analysis, slots = steady_deck(setup, vctrl)
    steady = run(setup, "pump_steady", "pump currents at the lock point", rows, analysis)
    up, dn = steady_currents(steady["i(vhold)"], slots)
    rows, analysis, rises = pulse_deck(setup, gain, vctrl, PULSE_OFFSETS)
    waves = run_biased(setup, "pump_pulses", "pfd and pump pulses at the lock point", rows, analysis)
    pulsed_up, pulsed_dn, rest = pulse_currents(waves["time"], waves["i(vhold)"], rises, PULSE_OFFSETS,
                                                1 / setup["fref"])
    figures = {"pump_vctrl_v": vctrl, "pump_up_steady_ua": up[gain] * RATIO * 1e6,
               "pump_dn_steady_ua": dn[gain] * RATIO * 1e6, "pump_up_pulsed_ua": pulsed_up * 1e6,
               "pump_dn_pulsed_ua": pulsed_dn * 1e6, "pump_rest_charge_fc": rest * 1e15,
               "pump_up_vpre_ua": params.up[gain] * RATIO * 1e6, "pump_dn_vpre_ua": params.dn[gain] * RATIO * 1e6}
    up[gain], dn[gain] = pulsed_up / RATIO, pulsed_dn / RATIO
    return dataclasses.replace(params, up=tuple(up), dn=tuple(dn)), figures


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


def divider_start(frequency, ratio, high, first_rise):
    """The oscillator's initial phase in degrees and the divider's initial count, so that div rises on an edge of
    the oscillator at first_rise and is high at the start."""
    edges = int(np.floor(first_rise * frequency)) + 1
    count = ratio + 1 - edges
    if not 0 < count <= high:
        raise ValueError(f"div cannot be high at the start and rise at {first_rise * 1e9:g} ns")
    # d_osc rises first at (0.5 - phase) / f, for a phase in cycles
    first_edge = first_rise - (edges - 1) / frequency
    phase = (0.5 - first_edge * frequency) % 1.0
    return phase * 360.0, count


def settle(setup, params, pump_params, ring_leak, band, gain, scale):
    vdd, fref = setup["vdd"], setup["fref"]
    mid = blocks.inner_node(setup)
    fitted = ring_curve(params, band, scale)
    target = RATIO * fref
    lock = fitted.vctrl_for(band, target)
    start = fitted.vctrl_for(band, target * (1 - START_ERROR))
    expected = model_settle(pump_params, band, gain, scale, start)
    stop = min(SETTLE_STOP, expected + SETTLE_MARGIN)
    rises = FIRST_REFERENCE + np.arange(round(stop * fref)) / fref

    # the oscillator's table around the start and the lock point, and div's first rise START_LAG after the
    # reference's, both edges timed at half supply after the dac's ramp
    low, high = min(lock, start) - VCO_TABLE_SPAN, max(lock, start) + VCO_TABLE_SPAN
    volts = np.linspace(low, high, VCO_TABLE_POINTS)
    freqs = [fitted.tuning[band](volt) * scale for volt in volts]
    edge = setup["tedge"]
    phase, count = divider_start(fitted.tuning[band](start) * scale, RATIO, RATIO // 2,
                                 FIRST_REFERENCE + START_LAG - edge / 2 - 2 * DIGITAL_DELAY)
    leak_table = ", ".join(f"{volts:g}, {amps:.6e}" for volts, amps in zip(*ring_leak)) if ring_leak else "0, 0"
    windows = edge_windows(setup, [EN_AT + edge / 2, *rises], rises + 0.5 / fref)
    rows = ["Vdd vdd 0 {vdd}", *reference_rows(setup, rises),
            # en low through the operating point, so that the pfd starts reset
            f"V_en en 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + edge:g} {vdd:g})",
            *loop_blocks(setup, band, gain),
            # the ring's fitted vctrl current stands in for its V-to-I gates, because a parked ring leaks
            # otherwise than a running one and doubles the run's cost
            f"Bleak 0 vctrl I = pwl(v(vctrl), {leak_table})",
            "Cw_vctrl vctrl 0 {cwire}", "Cw_div div 0 {cwire}",
            "* behavioural oscillator and divider, whose edges are events, so the step grows between them",
            "avco vctrl ring_edges vco",
            f".model vco d_osc(cntl_array=[{' '.join(f'{volt:.6f}' for volt in volts)}]",
            f"+ freq_array=[{' '.join(f'{freq:.9e}' for freq in freqs)}]",
            f"+ duty_cycle=0.5 init_phase={phase:.6f} rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
            "adivider ring_edges div_edges divider",
            f".model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count={count}",
            f"+ rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
            "adiv_out [div_edges] [divb] div_out",
            f".model div_out dac_bridge(out_low=0 out_high={vdd:g} t_rise={edge:g} t_fall={edge:g})",
            "Rdiv divb div {rsource}",
            *paced_rows(setup, windows, "div_edges"),
            ".options klu",
            f".ic v(vctrl)={start:.6f} v(xfilter.{mid})={start:.6f}",
            f".save v(div) v(ref_in) v(vctrl) v(xfilter.{mid})"]
    waves = run_biased(setup, "settle", "settling run", rows, f".tran 1p {stop:g} 0 {SETTLE_STEP:g}")
    errors = measure.reference_phase_errors(waves, vdd, fref)
    settled_at, final = settled_time(errors, stop)
    end = waves["time"] >= waves["time"][-1] - 1 / fref
    return {"settle_time_ns": settled_at * 1e9, "model_settle_time_ns": expected * 1e9, "settle_stop_ns": stop * 1e9,
            "settle_offset_ps": final * 1e12, "settle_start_vctrl_v": start, "settle_points": waves["time"].size,
            "settle_vctrl_v": float(np.mean(waves["v(vctrl)"][end])),
            "settle_mid_v": float(np.mean(waves[f"v(xfilter.{mid})"][end])), "settle_lock_vctrl_v": lock}


# whole transistor deck

def quiescent(setup, name, band, gain, vctrl):
    """Initial conditions for the whole deck's bias, pfd and pump: their operating point with vctrl held and en low.

    From zero the bias and the pump's replica loop take tens of nanoseconds to settle, and their first pulses
    then carry a mismatch that the settled loop never sees (2.4 mV off vctrl at tt)."""
    rows = ["Vdd vdd 0 {vdd}", "Vref ref_in 0 0", "Vdiv div 0 0", "V_en en 0 0", f"Vhold vctrl 0 {vctrl:.6f}",
            *loop_blocks(setup, band, gain)]
    # the first point of a short transient is the operating point, and a raw file needs two points
    waves = run_biased(setup, name, "bias, pfd and pump at rest with vctrl held", rows, ".tran 1p 2p")
    ports = {"iunit", "ibias", "vpre", "vcal", "up", "upb", "dn", "dnb"}
    nodes = {}
    for vector, values in waves.items():
        node = vector[2:-1] if vector.startswith("v(") else None
        if node and (node in ports or node.split(".")[0] in ("xbias", "xpfd", "xpump")):
            nodes[f"xtop.{node}"] = float(values[0])
    if not {"xtop.iunit", "xtop.vpre"} <= set(nodes):
        raise measure.MeasureError(f"{name}: the run at rest wrote no bias nodes")
    return ic_rows(nodes)


def ic_rows(nodes):
    names = sorted(nodes)
    return [".ic " + " ".join(f"v({name})={nodes[name]:.6f}" for name in names[at:at + 8])
            for at in range(0, len(names), 8)]


def ring_start_deck(setup, band, vctrl, start, step, shunt=False):
    """The ring and the divider at a band with vctrl held, from the block decks' running ring (start, .ic rows) for
    RING_SETTLE and then RING_DIV_PERIODS div periods. dcc_delay, the ring's other load, is left out, because it
    moves the ring's frequency by under 0.001 % and costs half the deck's time."""
    vdd = setup["vdd"]
    levels = logic_levels(band, 0)
    band_rows = [f"V_{name} {name} 0 {vdd * levels[name]:g}"
                 for name in ("band3", "band2", "band1", "band0", "m2", "m1", "m0", "s1", "s0")]
    stop = RING_SETTLE + (RING_DIV_PERIODS + 0.5) / setup["fref"]
    rows = ["Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vctrl:.6f}", *band_rows,
            "Xring vctrl band3 band2 band1 band0 vdd ring vdd 0 ring_vco",
            "Xpre ring mc pclk vdd 0 prescaler45",
            "Xswallow pclk m2 m1 m0 s1 s0 mc div vdd 0 pulse_swallow",
            "Cw_ring ring 0 {cwire_fast}", "Cw_mc mc 0 {cwire_fast}", "Cw_pclk pclk 0 {cwire_fast}",
            "Cw_div div 0 {cwire}", "Cw_vctrl vctrl 0 {cwire}",
            # the operating point is solved with the ring's and prescaler's nodes held by .ic, as in the block
            # decks; under uic the ring's inner nodes start at zero, and at ff the run stopped in its first 150 ps
            *start, ".options klu", ".save all"]
    if shunt:
        # a 1 GOhm shunt on every node, as dcc_delay's varactors need in the divider deck at ff, moved the ring
        # by about 400 ppm at tt, so it serves only where the operating point fails without it
        rows.append(".options rshunt=1e9")
    return rows, f".tran 1p {stop:g} 0 {step:.4g}"


def run_ring_start(setup, name, title, band, vctrl, start):
    """A ring start deck at the whole deck's step, so that both time the ring alike, or at the ring decks' step
    where that stops it, as it does at ff, and last with a shunt on every node. It returns the waves and the
    step."""
    tries = ((deck_step(setup), False), (blocks.RING_STEP, False), (blocks.RING_STEP, True))
    for index, (step, shunt) in enumerate(tries):
        try:
            return run(setup, name, title, *ring_start_deck(setup, band, vctrl, start, step, shunt)), step
        except spice.SimulationError:
            log = (setup["folder"] / f"{name}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or index == len(tries) - 1:
                raise
    raise AssertionError


def running_deck_state(waves, at):
    """The ring start deck's node voltages at time at, named as in the whole deck."""
    nodes = {}
    for name, trace in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node is None or "#" in node:
            continue
        if node.startswith(RING_NODES):
            nodes[f"xtop.{node}"] = float(np.interp(at, waves["time"], trace))
        elif node in RING_PORTS:
            nodes[RING_PORTS[node]] = float(np.interp(at, waves["time"], trace))
    if not any(name.startswith("xtop.xring.") for name in nodes) or "div" not in nodes:
        raise measure.MeasureError("the ring start deck saved no ring or divider node")
    return nodes


def start_from_ring(setup, waves):
    """The time in the ring start deck at which the whole deck starts, DIV_LEAD before its second-last div edge,
    the ring's frequency over its last div period and the ring edges in that period."""
    half = setup["vdd"] / 2
    div = measure.crossings(waves["time"], waves["v(div)"], half)
    ring = measure.crossings(waves["time"], waves["v(ring)"], half)
    div = div[div > RING_SETTLE]
    if div.size < 2:
        raise measure.MeasureError(f"the ring start deck gave {div.size} div edges after "
                                   f"{RING_SETTLE * 1e9:g} ns")
    counted = int(np.count_nonzero((ring >= div[-2]) & (ring < div[-1])))
    if counted != RATIO:
        raise measure.MeasureError(f"the ring start deck counted {counted} ring edges in a div period")
    return div[-2] - DIV_LEAD, RATIO / (div[-1] - div[-2])


def whole_deck(setup, band, gain, vctrl, vmid, en_at, reference, stop, saved, start, step):
    vdd = setup["vdd"]
    mid = blocks.inner_node(setup)
    rows = [f".include {ROOT / 'cells' / 'cuyclock_top.sp'}", "Vdd vdd 0 {vdd}", *reference,
            "* inputs that the logic drives, set by sources here"]
    rows += [f"Vc_{name} {name} 0 {vdd * value:g}" for name, value in logic_levels(band, gain).items()]
    rows += ["Vc_run run 0 {vdd}",
             f"Vc_en en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 20e-12:.6e} {vdd:g})",
             f"Vc_rst rst 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.52n 0)",
             "Xtop " + " ".join(PORTS) + " cuyclock_top",
             "Cload clk_out 0 {50f*cscale}",
             # the operating point is solved with every node of the bias, pfd, pump, ring and divider held by .ic,
             # which starts the devices' inner nodes consistent with them; under uic they start at zero, and the
             # ring ran 3 % slow for its first 0.5 ns and came 66 ps late to its first div edge (tt)
             f".ic v(vctrl)={vctrl:.6f} v(xtop.xfilter.{mid})={vmid:.6f}",
             f".ic v(xtop.vp)={vdd / 2:g} v(xtop.vn)={vdd / 2:g}", *start,
             ".options klu",
             ".save " + " ".join(saved)]
    return rows, f".tran 1p {stop:.6e} 0 {step:.4g}"


def ring_counts(ring, div):
    """Ring edges in each div period."""
    return np.diff(np.searchsorted(ring, div))


def in_lock(setup, params, band, gain, scale, settled, ring_run):
    """The whole deck started in lock at the settled state, then a reference phase step, against the model."""
    vdd, fref = setup["vdd"], setup["fref"]
    period = 1 / fref
    target = RATIO * fref
    vctrl, vmid, offset = settled["settle_vctrl_v"], settled["settle_mid_v"], settled["settle_offset_ps"] * 1e-12

    # the ring and divider start where the ring start deck was DIV_LEAD before a div edge; the next div edge
    # follows one period later at the frequency that the fit gives for the settled vctrl
    ring_waves, ring_start, ring_frequency, ring_vctrl, ring_step = ring_run
    curve = ring_curve(params, band, scale).tuning[band]
    expected = ring_frequency * curve(vctrl) / curve(ring_vctrl)
    first = DIV_LEAD + RATIO / expected - offset
    rises = first + period * np.arange(LOCK_CYCLES + STEP_CYCLES + 1)
    step_at = rises[LOCK_CYCLES] - period / 2
    rises[LOCK_CYCLES:] += PHASE_STEP
    stop = rises[-1] + period / 4
    start = quiescent(setup, "rest_start", band, gain, vctrl) + ic_rows(running_deck_state(ring_waves, ring_start))
    saved = SAVED + [f"v(xtop.xfilter.{blocks.inner_node(setup)})"]
    title = "whole transistor deck started in lock, then a reference phase step"
    # the whole deck starts at the ring start deck's step, because a step that stopped that deck stops this one
    # as well, after about 75 s of CPU at ff
    steps = [step for step in (deck_step(setup), blocks.RING_STEP) if step <= ring_step]
    for step in steps:
        rows, analysis = whole_deck(setup, band, gain, vctrl, vmid, first - EN_LEAD, reference_rows(setup, rises),
                                    stop, saved, start, step)
        try:
            waves = run(setup, "lock", title, rows, analysis)
            break
        except spice.SimulationError:
            # the ring's enable node stops a step over about 3 ps at ff, as in the ring decks, and the deck then
            # runs again at theirs
            log = (setup["folder"] / "lock.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or step == blocks.RING_STEP:
                raise

    # the deck's own free-running frequency over the div period before the first reference edge, pump idle
    div_edges = measure.crossings(waves["time"], waves["v(div)"], vdd / 2)
    ring = measure.crossings(waves["time"], waves["v(xtop.ring)"], vdd / 2)
    free_div = div_edges[div_edges < first + period / 2][-2:]
    if free_div.size < 2:
        raise measure.MeasureError(f"the whole deck gave {free_div.size} div edges up to its first reference edge")
    counted = np.count_nonzero((ring >= free_div[0]) & (ring < free_div[-1]))
    if counted != RATIO:
        raise measure.MeasureError(f"the whole deck counted {counted} ring edges in its free div period")
    free = counted / (free_div[-1] - free_div[0])
    fitted = curve(vctrl)
    figures = {"deck_free_ghz": free / 1e9, "fitted_free_ghz": fitted * scale / 1e9,
               "deck_against_fit_ppm": (free / (fitted * scale) - 1) * 1e6,
               "free_error_ppm": (free / target - 1) * 1e6, "ring_start_ghz": ring_frequency / 1e9}

    errors = measure.reference_phase_errors(waves, vdd, fref)
    errors = errors[errors[:, 0] > first - period / 2]
    if errors.shape[0] < LOCK_CYCLES + STEP_CYCLES:
        raise measure.MeasureError(f"{errors.shape[0]} reference cycles with a div edge, where "
                                   f"{LOCK_CYCLES + STEP_CYCLES} are expected")
    window_start, window_stop = errors[0, 0], errors[0, 0] + LOCK_CYCLES * period
    out_edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    div_edges = div_edges[div_edges > first - period / 2]
    counts = ring_counts(ring, div_edges)
    figures |= {"grid_error_ps": measure.grid_error(out_edges, 1 / target, window_start, window_stop) * 1e12,
                "count_errors": int(np.count_nonzero(counts != RATIO)), "counted_periods": counts.size,
                "power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], vdd, window_start, window_stop) * 1e3,
                "lock_start_error_ps": errors[0, 1] * 1e12, "deck_points": waves["time"].size,
                "deck_step_ps": step * 1e12}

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
    figures |= agreement(setup, params, band, gain, free / fitted, before, after, waves)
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
    folder = setup["folder"]

    # the blocks that the search needs, the model fitted to them, and the band and gain that the logic picks
    if REMEASURE:
        params = model.Params(**json.loads((folder / "params.json").read_text()))
        picked = json.loads((folder / "cold_start.json").read_text())["runs"][str(RATIO)]
        saved = json.loads((folder / "blocks.json").read_text())
        ring_leak, bands, start = saved["ring_leak"], saved["bands"], []
    else:
        found, rings = search_blocks(setup)
        params, picked = pick(setup, found, rings)
        ring_leak = (list(blocks.RING_VOLTS[1:]), [float(value) for value in rings.leakage()])
        bands, start = sorted(rings.bands()), rings.start
        (folder / "blocks.json").write_text(json.dumps({"ring_leak": ring_leak, "bands": bands}))
    band, gain = picked["band"], picked["g"]
    figures = {"band": band, "g_code": gain, "vpre_v": params.vpre, "ring_decks": len(bands),
               "search_bands": len(picked["bands_run"])}

    # the chosen band's ring, divider and delay from a running ring at the fitted lock point, whose frequency scales
    # the settling run's oscillator, beside the model's pump at the lock point
    lock = ring_curve(params, band, 1.0).vctrl_for(band, target)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        title = "ring and divider from a running ring at the lock point"
        ring_job = pool.submit(run_ring_start, setup, "ring_start", title, band, lock, start)
        pump_params, pumped = lock_pump(setup, params, gain, lock)
        ring_waves, ring_step = ring_job.result()
    ring_start, ring_frequency = start_from_ring(setup, ring_waves)
    scale = ring_frequency / ring_curve(params, band, 1.0).tuning[band](lock)
    ring_run = (ring_waves, ring_start, ring_frequency, lock, ring_step)
    figures |= {"fitted_lock_vctrl_v": lock, "deck_scale_ppm": (scale - 1) * 1e6,
                "ring_start_step_ps": ring_step * 1e12}
    figures |= pumped

    settled = settle(setup, params, pump_params, ring_leak, band, gain, scale)
    figures |= settled
    figures |= in_lock(setup, pump_params, band, gain, scale, settled, ring_run)
    figures["cpu_s"] = bench.cpu_seconds(started)
    if REMEASURE:
        figures["measured_again"] = 1
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, fit.FitError, ValueError) as error:
        raise SystemExit(f"loop: {error}") from None
