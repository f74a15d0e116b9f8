"""Block decks of the model and loop benches at one corner, read into the model's parameters."""

import concurrent.futures
import dataclasses
import json
import pathlib
import re
import shutil
import subprocess

import numpy as np

import model
from cuyclock import spice
from cuyclock.bench import bits, deck, pwl
from model import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]

BANDS = model.BANDS
RING_VOLTS = (0.15, 0.25, 0.35, 0.45, 0.55)
SUPPLY_RAMP = 100e-12
# every ring deck starts from the last point of a start deck, the divider band run from zero at the first vctrl
# level for RING_WARMUP, which the output buffer's coupled node needs; RING_START then holds the step from the
# start band to the deck's own band
RING_WARMUP = 6e-9
RING_START = 1e-9
RING_RAMP = 50e-12
RING_SETTLE = 0.25e-9
# each level of vctrl holds RING_PERIODS periods after the settling at the band's lowest frequency, estimated
# from the start deck's frequency (band 7 at 0.15 V), each band's frequency at 0.15 V over band 7's (ring decks
# at ff) and LEVEL_SPAN; with a span of 0.7 the estimate was within 4 % of every band's lowest frequency at tt,
# ss and ff, and 0.65 leaves room for that
BAND_RATIOS = (1.435, 1.365, 1.294, 1.231, 1.166, 1.109, 1.052, 1.0,
               0.949, 0.902, 0.855, 0.812, 0.768, 0.729, 0.688, 0.652)
LEVEL_SPAN = 0.65
RING_PERIODS = 2
# no level is shorter than the 0.95 ns that the faster bands always had, because the vctrl current over whole
# periods still carries the V-to-I's charge from the last step: with the faster bands at 0.64 to 0.82 ns the
# median at 0.25 V read -19 nA at tt against -9 nA
RING_DWELL_MIN = 0.95e-9
# the ring decks stopped with a step too small at the enable's node (enb) at 3.3 ps (band 12 at ff), 5.3 ps
# (band 14 at tt) and 5 ps (band 0 at tt), so every band keeps 2.5 ps, about 50 steps a cycle at tt's fastest
RING_STEP = 2.5e-12
RING_PERIODS_MIN = 1
# the divider deck holds the first level for this many div periods at the start deck's frequency, which gives two
# div edges whatever state the counters start in
DIVIDER_PERIODS = 2.5
PUMP_RATIO = 20
CODE_MIDDLE = 64
DIVIDER_BAND = 7
DIVIDER_M, DIVIDER_S = 5, 0
SIMULTANEOUS = 2
SHIFT_STEPS = 8

# preset deck: the supply ramps up over PRESET_RAMP with C1 and vctrl carried up to vdd by the filter's
# capacitors, run and pre rise at RUN_AT and cal is high from CAL_AT to CAL_END
PRESET_RAMP = 20e-9
RUN_AT = 25e-9
# the preset settles within 62 ns of run at every corner and crossing, and one that has not held C1 within
# PRESET_HELD of vpre by CAL_AT fails the deck
CAL_AT = 185e-9
CAL_END = 285e-9
PRESET_STOP = 286e-9
PRESET_HELD = 20e-3
# the ramp stopped at ff with a maximum step of 250 ps
PRESET_STEP = 100e-12
FIRST_COUNT = 64

# first-pulse deck: the bias starts from zero with run at RUN_AT and pre stays high for FIRST_COUNT reference
# cycles, then one down and one up slot follow at the smallest ratio, each read over its last FIRST_READ
FIRST_RATIO = 16
FIRST_GAP = 4e-9
FIRST_SLOT = 10e-9
FIRST_READ = 5e-9

# pfd deck: clean cycles for the reset pulse, then div offsets against the reference
CLEAN_CYCLES = 2
# the pfd and the parked ring start as a held deck left them after HELD_TIME, because from zero at full supply
# the pfd deck stopped at ff_rc_high at 9 ps and, with the first reference edge at 4 ns, at ff at that edge
HELD_TIME = 2e-9
PFD_FIRST = 4e-9
PFD_STEP = 5e-12
SLIP_OFFSETS = (30e-12, 50e-12, 70e-12, -30e-12, -50e-12, -70e-12)

PUMP_VCTRL = 0.30
LEAK_VOLTS = (0.15, 0.30, 0.45)


def level_sources(setup, levels):
    return [f"V_{name} {name} 0 {setup['vdd'] * value:g}" for name, value in levels.items()]


def steps(setup, changes, start=0, ramp=SUPPLY_RAMP):
    """A pwl of logic levels that changes at the given times with {tedge} edges."""
    vdd, edge = setup["vdd"], setup["tedge"]
    points, level = [(0, 0), (ramp, start * vdd)], start
    for at, value in changes:
        points += [(at, level * vdd), (at + edge, value * vdd)]
        level = value
    return pwl(points)


def inner_node(setup):
    """The node between R and C1 inside loop_filter, read from the corner's netlist."""
    text = setup["netlist"].read_text()
    found = re.search(r"(?ims)^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise spice.SimulationError("loop_filter is not in the netlist")
    ports = found.group(1).split()
    for line in found.group(2).splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "c" and len(fields) >= 4 and ports[1] in fields[1:3]:
            other = fields[2] if fields[1] == ports[1] else fields[1]
            if other not in ports:
                return other
    raise spice.SimulationError("no capacitor of loop_filter runs from an inner node to vtop")


# decks

def band_nodes(band):
    return " ".join("vdd" if bit else "lo" for bit in bits(band, 4))


def start_deck(setup):
    """The divider band from zero at the first vctrl level, loaded by the prescaler, every node saved."""
    vdd = setup["vdd"]
    rows = [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})", "Vlo lo 0 0", f"Vc vc 0 {RING_VOLTS[0]:g}",
            f"Xring vc {band_nodes(DIVIDER_BAND)} vdd ring vdd 0 ring_vco", "Xpre ring lo pclk vdd 0 prescaler45",
            "Cwr ring 0 {cwire_fast}", "Cwp pclk 0 {cwire_fast}", "Cwv vc 0 {cwire}"]
    # a supply ramp from zero (uic), because the operating point of a parked ring can fail at ff
    return rows, f".tran 1p {RING_WARMUP + RING_STEP / 2:.6g} 0 {RING_STEP:g} uic"


def running_state(waves):
    """.ic rows that hold every node of the ring and the prescaler at the start deck's last point."""
    nodes = []
    for name, trace in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node is None or "#" in node or not (node in ("ring", "pclk") or node.startswith(("xring.", "xpre."))):
            continue
        if trace.size == 0 or not np.isfinite(trace[-1]):
            raise spice.SimulationError(f"the start deck gave no finite value for {node}")
        nodes.append(f"v({node})={trace[-1]:.6g}")
    if not any(node.startswith("v(xring.bi)") for node in nodes):
        raise spice.SimulationError("the start deck saved no node of the ring's output buffer")
    return [".ic " + " ".join(nodes[at:at + 8]) for at in range(0, len(nodes), 8)]


def start_frequency(setup, waves):
    """The start deck's ring frequency over its last nanosecond."""
    edges = fit.rising(waves["time"], waves["v(ring)"], setup["vdd"] / 2)
    edges = edges[edges >= waves["time"][-1] - 1e-9]
    if edges.size < 3:
        raise fit.FitError(f"the start deck's ring gave {edges.size} edges in its last nanosecond")
    return fit.frequency(edges, edges.size - 1)


def dwell(band, frequency):
    """Time on each level of vctrl for the band, from the start deck's frequency."""
    return max(RING_DWELL_MIN, RING_SETTLE + RING_PERIODS / (frequency * BAND_RATIOS[band] * LEVEL_SPAN))


def ring_deck(setup, band, with_divider, start, frequency):
    """One band over a staircase of vctrl, loaded by the prescaler and started from the running state (start, the
    rows of running_state) with the start deck's frequency. The divider deck holds the divider band at the first
    level with the whole divider into the PFD and the corrector's delay as well, for the divider's delays and the
    effect of the full load.

    A deck a ring is cheaper than many rings in one deck, whose unrelated edges keep every time step short.
    """
    vdd = setup["vdd"]
    if with_divider:
        levels, hold = RING_VOLTS[:1], DIVIDER_PERIODS * (DIVIDER_M * 4 + DIVIDER_S) / frequency
    else:
        levels, hold = RING_VOLTS, dwell(band, frequency)
    points, plateaus = [(0, levels[0])], []
    at = RING_START
    for index, volts in enumerate(levels):
        if index:
            points += [(at, levels[index - 1]), (at + RING_RAMP, volts)]
        plateaus.append((at + RING_SETTLE, at + hold))
        at += hold
    rows = ["Vdd vdd 0 {vdd}", "Vlo lo 0 0", f"Vc vc 0 {pwl(points)}",
            f"Xring vc {band_nodes(band)} vdd ring vdd 0 ring_vco",
            "Cwr ring 0 {cwire_fast}", "Cwp pclk 0 {cwire_fast}", "Cwv vc 0 {cwire}"]
    saved = ["v(ring)", "i(vc)"]
    if with_divider:
        code = " ".join("vdd" if bit else "lo" for bit in bits(CODE_MIDDLE, 7))
        ratio = " ".join("vdd" if bit else "lo" for bit in bits(DIVIDER_M, 3) + bits(DIVIDER_S, 2))
        # dcc_delay's varactors leave inner nodes singular, and at ff the operating point needs a 1 GOhm shunt on
        # every node, 0.7 nA, where 1 TOhm served at tt
        rows += [".options rshunt=1e9", "Xpre ring mc pclk vdd 0 prescaler45",
                 f"Xswallow pclk {ratio} mc div vdd 0 pulse_swallow",
                 "Xpfd lo div lo up upb dn dnb slip vdd 0 pfd",
                 f"Xdcc ring {code} lo dclk vdd 0 dcc_delay",
                 "Cwmc mc 0 {cwire_fast}", "Cwdiv div 0 {cwire}", "Cwd dclk 0 {cwire}"]
        saved += ["v(pclk)", "v(div)"]
    else:
        rows += ["Xpre ring lo pclk vdd 0 prescaler45"]
    # the operating point is solved with the ring's nodes held by .ic, which starts every device's inner nodes
    # consistent with them; a start under uic ran the ring 3 % slow for its first 0.5 ns
    rows += [*start, ".save " + " ".join(saved)]
    # every transient ends half a maximum step after its last reading, because a stop time that is a whole
    # number of maximum steps left a last step of 4e-23 s, which ngspice reports as a step too small (divider
    # deck at ss, 4 ps)
    return rows, f".tran 1p {at + RING_STEP / 2:.6g} 0 {RING_STEP:g}", plateaus


def pump_deck(setup):
    """Pump currents with vctrl held at vpre's nominal level, at every n with k = 3 and at every k with n = 20, then
    the off-state leakage at LEAK_VOLTS. Each is an operating point of one .dc sweep over a slot number that sets
    the codes, the switches and vctrl."""
    names = ("n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0")
    settings = [(n, 3) for n in model.params.RATIOS] + [(PUMP_RATIO, code) for code in range(model.GAIN_CODES)]
    slots = [(n, code, direction) for n, code in settings for direction in ("up", "dn")]
    # leakage at the largest g, whose off switches leak most
    slots += [(PUMP_RATIO, model.GAIN_CODES - 1, volt) for volt in LEAK_VOLTS]
    codes = {name: [] for name in names + ("up", "upb", "dn", "dnb")}
    volts = []
    for n, code, kind in slots:
        for name, level in zip(names, bits(n, 5) + bits(code, 3)):
            codes[name].append(level)
        for name in ("up", "dn"):
            codes[name].append(int(kind == name))
            codes[name + "b"].append(int(kind != name))
        volts.append(PUMP_VCTRL if kind in ("up", "dn") else kind)

    def table(values):
        return "pwl(v(slot), " + ", ".join(f"{index}, {value:g}" for index, value in enumerate(values)) + ")"

    vdd = setup["vdd"]
    rows = ["Vdd vdd 0 {vdd}", "Vrun run 0 {vdd}", "Vslot slot 0 0",
            *[f"B_{name} {name} 0 V = {vdd:g} * {table(values)}" for name, values in codes.items()],
            f"B_ctrl vset 0 V = {table(volts)}", "Vctrl vctrl vset 0",
            "Xbias run iunit ibias vpre vcal vdd 0 bias_beta",
            "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 0 0 vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            "Cwi iunit 0 {cwire}", "Cwb ibias 0 {cwire}", "Cwp vpre 0 {cwire}", "Cwc vcal 0 {cwire}",
            # the beta multiplier also has a state without current, which the solve is steered away from
            ".nodeset v(xbias.pb)=0.45 v(xbias.na)=0.28",
            ".save i(vctrl) v(vpre) v(vcal) v(iunit)"]
    return rows, f".dc Vslot 0 {len(slots) - 1} 1", slots


def first_deck(setup):
    """The first down and up pulses after the preset, with vctrl held at PUMP_VCTRL. The ratio and gain codes stand
    from the start, as the logic holds n at 20 from reset and loads the ratio before the preset ends."""
    vdd = setup["vdd"]
    preset_end = RUN_AT + FIRST_COUNT / setup["fref"]
    down = preset_end + FIRST_GAP
    up = down + FIRST_SLOT
    stop = up + FIRST_SLOT
    codes = dict(zip(("n4", "n3", "n2", "n1", "n0", "g2", "g1", "g0"), bits(FIRST_RATIO, 5) + bits(3, 3)))
    switches = {"dn": [(down, 1), (up - 0.5e-9, 0)], "up": [(up, 1), (stop - 0.5e-9, 0)]}
    ramp = PRESET_RAMP
    rows = [f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})", f"Vrun run 0 {steps(setup, [(RUN_AT, 1)], ramp=ramp)}",
            f"Vpre pre 0 {steps(setup, [(RUN_AT, 1), (preset_end, 0)], ramp=ramp)}", "Vcal cal 0 0",
            *[f"V_{name} {name} 0 {steps(setup, [], start=level, ramp=ramp)}" for name, level in codes.items()],
            *[f"V_{name} {name} 0 {steps(setup, changes, ramp=ramp)}" for name, changes in switches.items()],
            *[f"V_{name}b {name}b 0 {steps(setup, [(at, 1 - level) for at, level in changes], start=1, ramp=ramp)}"
              for name, changes in switches.items()],
            "Xbias run iunit ibias vpre vcal vdd 0 bias_beta",
            "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd 0 charge_pump",
            f"Vctrl vctrl 0 {PUMP_VCTRL:g}",
            "Cwi iunit 0 {cwire}", "Cwb ibias 0 {cwire}", "Cwp vpre 0 {cwire}", "Cwc vcal 0 {cwire}",
            ".save i(vctrl)"]
    windows = {"dn": (up - 0.5e-9 - FIRST_READ, up - 0.5e-9), "up": (stop - 0.5e-9 - FIRST_READ, stop - 0.5e-9)}
    # the supply ramps up as in the preset deck, because at ff a start at full supply stopped at 50 ps in the bias
    return rows, f".tran 10p {stop + PRESET_STEP / 2:.6g} 0 {PRESET_STEP:g} uic", windows


# bias, pfd, pump and filter with a parked ring on vctrl, as the preset and pfd decks hold them
LOOP_CORE = ["Xbias run iunit ibias vpre vcal vdd 0 bias_beta", "Xpfd ref_in div en up upb dn dnb slip vdd 0 pfd",
             "Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd 0 charge_pump",
             "Xfilter vctrl vdd pre vdd 0 loop_filter", "Xring vctrl lo lo lo lo lo ring vdd 0 ring_vco",
             "Cwi iunit 0 {cwire}", "Cwb ibias 0 {cwire}", "Cwp vpre 0 {cwire}", "Cwc vcal 0 {cwire}",
             "Cwu up 0 {cwire}", "Cwub upb 0 {cwire}", "Cwd dn 0 {cwire}", "Cwdb dnb 0 {cwire}"]


def preset_deck(setup, mid):
    """Cold start of the preset: vctrl and C1 at vdd after the supply ramp, run and pre rise together, then a
    calibration step.

    The ring is attached with its enable low, so the V-to-I gates load vctrl while the time step stays long.
    """
    vdd = setup["vdd"]
    ratio = dict(zip(("n4", "n3", "n2", "n1", "n0"), bits(PUMP_RATIO, 5)))
    gains = dict(zip(("g2", "g1", "g0"), bits(3, 3)))
    # the pfd, held in reset by en, is replaced by its output levels
    levels = ratio | gains | {"lo": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    rows = [f"Vdd vdd 0 pwl(0 0 {PRESET_RAMP:g} {vdd:g})",
            f"Vrun run 0 {steps(setup, [(RUN_AT, 1)], ramp=PRESET_RAMP)}",
            f"Vpre pre 0 {steps(setup, [(RUN_AT, 1), (PRESET_STOP + 1e-9, 0)], ramp=PRESET_RAMP)}",
            f"Vcal cal 0 {steps(setup, [(CAL_AT, 1), (CAL_END, 0)], ramp=PRESET_RAMP)}",
            *[f"V_{name} {name} 0 {steps(setup, [], start=value, ramp=PRESET_RAMP)}" for name, value in levels.items()],
            *[row for row in LOOP_CORE if not row.startswith("Xpfd ")],
            "Cwv vctrl 0 {cwire}", "Cwr ring 0 {cwire_fast}",
            f".save v(vctrl) v(xfilter.{mid}) v(vpre) v(vcal)"]
    return rows, f".tran 10p {PRESET_STOP + PRESET_STEP / 2:.6g} 0 {PRESET_STEP:g} uic"


def rest_deck(setup):
    """Bias, pump and filter with vctrl held at PUMP_VCTRL and the pfd's outputs at their reset levels. The first
    point of a short transient is their operating point."""
    ratio = dict(zip(("n4", "n3", "n2", "n1", "n0"), bits(PUMP_RATIO, 5)))
    gains = dict(zip(("g2", "g1", "g0"), bits(3, 3)))
    levels = ratio | gains | {"pre": 0, "cal": 0, "run": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    rows = ["Vdd vdd 0 {vdd}", *level_sources(setup, levels), f"Vhold vctrl 0 {PUMP_VCTRL:g}",
            *[row for row in LOOP_CORE if row.split()[0] in ("Xbias", "Xpump", "Xfilter")],
            ".nodeset v(xbias.pb)=0.45 v(xbias.na)=0.28"]
    # a raw file needs two points
    return rows, ".tran 1p 2p"


def held_deck(setup):
    """The pfd held in reset and the parked ring on a held vctrl, from a supply ramp, every node saved."""
    vdd = setup["vdd"]
    levels = {"en": 0, "ref_in": 0, "div": 0, "lo": 0}
    rows = [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd:g})", f"Vhold vctrl 0 {PUMP_VCTRL:g}",
            *[f"V_{name} {name} 0 {steps(setup, [], start=value)}" for name, value in levels.items()],
            *[row for row in LOOP_CORE if row.split()[0] in ("Xpfd", "Xring")],
            "Cwu up 0 {cwire}", "Cwub upb 0 {cwire}", "Cwd dn 0 {cwire}", "Cwdb dnb 0 {cwire}",
            "Cws slip 0 {cwire}", "Cwr ring 0 {cwire_fast}"]
    return rows, f".tran 1p {HELD_TIME + PFD_STEP / 2:.6g} 0 {PFD_STEP:g} uic"


def node_state(waves, deck, ports, prefixes, at):
    """.ic rows for the named ports and the nodes under the given instances at one point of a deck's vectors."""
    nodes = []
    for name, trace in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node is None or "#" in node or not (node in ports or node.startswith(prefixes)):
            continue
        if trace.size == 0 or not np.isfinite(trace[at]):
            raise spice.SimulationError(f"the {deck} deck gave no finite value for {node}")
        nodes.append(f"v({node})={trace[at]:.6g}")
    missing = [port for port in ports if not any(node.startswith(f"v({port})=") for node in nodes)]
    if missing:
        raise spice.SimulationError(f"the {deck} deck saved no {', '.join(missing)}")
    return [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def rest_state(waves):
    """.ic rows for the bias, pump and filter nodes at the rest deck's operating point."""
    return node_state(waves, "rest", ("iunit", "ibias", "vpre", "vcal", "vctrl"), ("xbias.", "xpump.", "xfilter."), 0)


def held_state(waves):
    """.ic rows for the pfd and the parked ring at the held deck's last point."""
    return node_state(waves, "held", ("up", "upb", "dn", "dnb", "slip", "ring"), ("xpfd.", "xring."), -1)


def pfd_deck(setup, rest):
    """The pfd driving the pump, with div placed at each offset from the reference after clean cycles. The bias,
    pump and filter start at rest, and the pfd and the parked ring as the held deck left them (rest holds the
    rows of rest_state and held_state)."""
    vdd = setup["vdd"]
    period = 1 / setup["fref"]
    first = PFD_FIRST
    edge = setup["tedge"]
    offsets = [0.0] * CLEAN_CYCLES + list(SLIP_OFFSETS)
    div_points = [(0, 0)]
    for index, offset in enumerate(offsets):
        rise = first + index * period + offset
        div_points += [(rise, 0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0)]
    stop = first + len(offsets) * period + period / 2
    ratio = dict(zip(("n4", "n3", "n2", "n1", "n0"), bits(PUMP_RATIO, 5)))
    gains = dict(zip(("g2", "g1", "g0"), bits(3, 3)))
    rows = ["Vdd vdd 0 {vdd}", f"Ven en 0 {steps(setup, [(first - period / 2, 1)])}",
            *level_sources(setup, ratio | gains | {"pre": 0, "cal": 0, "lo": 0, "run": 1}),
            f"Vref refsrc 0 pulse(0 {{vdd}} {first:g} {{tedge}} {{tedge}} {period / 2 - edge:g} {period:g})",
            "Rref refsrc ref_in {rsource}",
            f"Vdiv divsrc 0 {pwl(div_points)}", "Rdiv divsrc div {rsource}",
            *LOOP_CORE,
            "Cwv vctrl 0 {cwire}", "Cws slip 0 {cwire}", "Cwr ring 0 {cwire_fast}",
            "Cwref ref_in 0 {cwire}", "Cwdiv div 0 {cwire}",
            f".ic v(vdd)={vdd:g}", *rest,
            ".save v(ref_in) v(div) v(up) v(dn) v(slip)"]
    return rows, f".tran 1p {stop + PFD_STEP / 2:.6g} 0 {PFD_STEP:g} uic", offsets, first, period


def filter_deck(setup):
    rows = ["Vdd vdd 0 {vdd}", "Vtop vtop 0 {vdd}", "Vpre pre 0 0",
            "Xfilter vctrl vtop pre vdd 0 loop_filter",
            # a DC path for the operating point, far above any impedance of the sweep
            "Rdc vctrl vtop 1e13",
            "Iac 0 vctrl dc 0 ac 1", ".save v(vctrl)"]
    return rows, ".ac dec 10 1k 10g"


# runs

def run_deck(setup, name, title, rows, analysis, write=True):
    control = ["set filetype=binary", f"write {name}.raw"] if write else []
    text = spice.run(deck(setup, title, rows, analysis, control), setup["folder"], name)
    return text


def read_ac(path):
    """Frequency and complex v(vctrl) of a binary ngspice AC raw file."""
    data = pathlib.Path(path).read_bytes()
    at = data.find(b"Binary:\n")
    header = data[:max(at, 0)].decode("ascii", errors="replace")
    count = re.search(r"No. Variables:\s*(\d+)", header)
    points = re.search(r"No. Points:\s*(\d+)", header)
    if at < 0 or not count or not points:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    count, points = int(count.group(1)), int(points.group(1))
    names = [name.lower() for name in re.findall(r"(?m)^\t\d+\t(\S+)\t", header.split("\nVariables:")[-1])]
    body = data[at + 8:]
    body = np.frombuffer(body[:len(body) // 16 * 16], dtype="<c16")
    if body.size < count * points or len(names) != count or not {"frequency", "v(vctrl)"} <= set(names):
        raise spice.SimulationError(f"{path} is cut short or lacks v(vctrl)")
    table = body[:count * points].reshape(points, count)
    return table[:, names.index("frequency")].real, table[:, names.index("v(vctrl)")]


def measure_ring(setup, waves, plateaus):
    """Frequency and leakage into vctrl on every plateau, over the whole periods inside it."""
    edges = fit.rising(waves["time"], waves["v(ring)"], setup["vdd"] / 2)
    freqs, leaks = [], []
    for start, stop in plateaus:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < RING_PERIODS_MIN + 1:
            raise fit.FitError(f"{inside.size} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        freqs.append(fit.frequency(inside, inside.size - 1))
        window = (waves["time"] >= inside[0]) & (waves["time"] <= inside[-1])
        leaks.append(np.trapezoid(waves["i(vc)"][window], waves["time"][window]) / (inside[-1] - inside[0]))
    return freqs, leaks


DECKS = ("ring", "divider", "pump", "first", "preset", "pfd", "filter")


def block_benches(setup, bands=None, decks=None):
    """Run the block decks at the corner and read them. bands names the ring decks (every band by default) and
    decks the kinds of deck among DECKS (all by default). Only what was run is returned: ring_freq holds NaN
    for a band left out, and the vctrl leakage, which combines the ring and pump decks, needs both."""
    bands = sorted(set(range(BANDS) if bands is None else bands))
    kinds = set(DECKS if decks is None else decks)
    if not kinds <= set(DECKS) or not set(bands) <= set(range(BANDS)):
        raise ValueError(f"decks must come from {', '.join(DECKS)} and bands from 0 to {BANDS - 1}")
    needs = {"first": {"pump"}, "preset": {"pump", "filter"}}
    for kind, others in needs.items():
        if kind in kinds and not others <= kinds:
            raise ValueError(f"the {kind} deck is read against the {' and '.join(sorted(others))} deck")
    if "ring" not in kinds:
        bands = []
    mid = inner_node(setup)
    folder = setup["folder"]
    jobs = {}
    if bands or "divider" in kinds:
        title = f"band {DIVIDER_BAND} from zero, the start of every ring deck"
        run_deck(setup, "start", title, *start_deck(setup))
        waves = spice.read_raw(folder / "start.raw")
        start, frequency = running_state(waves), start_frequency(setup, waves)
        if "divider" in kinds:
            jobs["divider"] = (f"band {DIVIDER_BAND} into the divider and the corrector",
                               *ring_deck(setup, DIVIDER_BAND, True, start, frequency))
        jobs |= {f"ring{band}": (f"band {band} against vctrl", *ring_deck(setup, band, False, start, frequency))
                 for band in bands}
    if "pump" in kinds:
        pump = pump_deck(setup)
        jobs["pump"] = ("pump currents at every gain code and the off-state leakage", *pump[:2])
    if "first" in kinds:
        first = first_deck(setup)
        jobs["first"] = ("first pulses after the preset", *first[:2])
    if "preset" in kinds:
        jobs["preset"] = ("preset from vdd and a calibration step", *preset_deck(setup, mid))
    if "pfd" in kinds:
        run_deck(setup, "rest", "bias, pump and filter at rest", *rest_deck(setup))
        run_deck(setup, "held", "pfd in reset and the parked ring", *held_deck(setup))
        rest = rest_state(spice.read_raw(folder / "rest.raw")) + held_state(spice.read_raw(folder / "held.raw"))
        pfd = pfd_deck(setup, rest)
        jobs["pfd"] = ("pfd reset and slip against div offsets", *pfd[:2])
    if "filter" in kinds:
        jobs["filter"] = ("loop filter impedance", *filter_deck(setup))
    with concurrent.futures.ThreadPoolExecutor(SIMULTANEOUS) as pool:
        futures = [pool.submit(run_deck, setup, name, job[0], job[1], job[2]) for name, job in jobs.items()]
        for future in futures:
            future.result()
    found = {"bands": bands}
    half = setup["vdd"] / 2

    # ring frequency and leakage
    freqs = np.full((BANDS, len(RING_VOLTS)), np.nan)
    ring_leak = np.full((BANDS, len(RING_VOLTS)), np.nan)
    for band in bands:
        waves = spice.read_raw(folder / f"ring{band}.raw")
        freqs[band], ring_leak[band] = measure_ring(setup, waves, jobs[f"ring{band}"][3])
    found["ring_freq"] = freqs

    if "divider" in kinds:
        found |= divider_figures(setup, spice.read_raw(folder / "divider.raw"), jobs["divider"][3],
                                 freqs[DIVIDER_BAND])

    if "pump" in kinds:
        found |= pump_figures(spice.read_raw(folder / "pump.raw"), pump[2])

    # leakage into vctrl: the ring's median over the bands with the pump's off state. The first step carries the
    # ring's start-up charge, so the leakage is read from the later steps.
    if bands and "pump" in kinds:
        ring_median = np.median(ring_leak[bands, 1:], axis=0)
        pump_at_ring = np.interp(RING_VOLTS[1:], LEAK_VOLTS, found["pump_leak"])
        found["leak_volts"] = RING_VOLTS[1:]
        found["leak_amps"] = tuple(float(value) for value in ring_median + pump_at_ring)
        found["ring_leak_amps"] = tuple(float(value) for value in ring_median)

    if "first" in kinds:
        up, down = found["by_ratio"][FIRST_RATIO]
        found |= first_figures(spice.read_raw(folder / "first.raw"), first[2], up, down)

    if "filter" in kinds:
        found["r"], found["c1"], found["c2"] = fit.filter_values(*read_ac(folder / "filter.raw"))

    if "preset" in kinds:
        found |= preset_figures(spice.read_raw(folder / "preset.raw"), mid, found["c1"] + found["c2"], found["vpre"],
                                found["vcal"])

    if "pfd" in kinds:
        found |= pfd_figures(setup, spice.read_raw(folder / "pfd.raw"), *pfd[2:])
    return found


def divider_figures(setup, waves, plateaus, alone):
    """The divider deck's ratio and delays, and the full load's effect against the divider band's deck at the same
    levels, when that deck was run."""
    half = setup["vdd"] / 2
    found = {}
    loaded, _ = measure_ring(setup, waves, plateaus)
    if np.all(np.isfinite(alone[:len(loaded)])):
        found["load_effect"] = float(np.max(np.abs(np.array(loaded) / alone[:len(loaded)] - 1)))
    ring_edges = fit.rising(waves["time"], waves["v(ring)"], half)
    pclk_edges = fit.rising(waves["time"], waves["v(pclk)"], half)
    div_edges = fit.rising(waves["time"], waves["v(div)"], half)
    if div_edges.size < 2:
        raise fit.FitError(f"the divider gave {div_edges.size} div edges")
    found["divider_ratio"] = int(np.searchsorted(ring_edges, div_edges[-1])
                                 - np.searchsorted(ring_edges, div_edges[-2]))
    found["prescaler_delay"] = fit.delay_after(ring_edges, pclk_edges[1:])
    found["divider_delay"] = fit.delay_after(pclk_edges, div_edges)
    return found


def pump_figures(waves, slots):
    """Currents per unit of n at n = 20 and every k, each n's scale at k = 3, the off-state leakage, vpre and vcal
    from the pump deck's sweep."""
    currents = waves["i(vctrl)"]
    if currents.size != len(slots):
        raise spice.SimulationError(f"the pump sweep gave {currents.size} points for {len(slots)} slots")
    up, dn = [0.0] * model.GAIN_CODES, [0.0] * model.GAIN_CODES
    by_ratio = {}
    pump_leak = []
    for (n, code, kind), current in zip(slots, currents):
        if kind not in ("up", "dn"):
            pump_leak.append(float(current))
            continue
        # up sinks current from vctrl, so its ammeter reads negative
        magnitude = float(-current if kind == "up" else current)
        if not magnitude > 0:
            raise fit.FitError(f"the pump gave no {kind} current at n = {n} and k = {code}")
        if n == PUMP_RATIO:
            (up if kind == "up" else dn)[code] = magnitude / PUMP_RATIO
        if code == 3:
            by_ratio.setdefault(n, []).append(magnitude)
    # each n's mean of up and down over n times that of n = 20
    unit = np.mean(by_ratio[PUMP_RATIO]) / PUMP_RATIO
    return {"up": up, "dn": dn, "pump_leak": pump_leak, "by_ratio": by_ratio,
            "ratio_scale": tuple(float(np.mean(by_ratio[n]) / (n * unit)) for n in model.params.RATIOS),
            "vpre": float(waves["v(vpre)"][-1]), "vcal": float(waves["v(vcal)"][-1])}


def first_figures(waves, windows, up, down):
    """The first pulses' currents against the settled up and down currents (up, down) at the same codes, in %."""
    found = {}
    for kind, settled in (("dn", down), ("up", up)):
        inside = (waves["time"] >= windows[kind][0]) & (waves["time"] <= windows[kind][1])
        if np.count_nonzero(inside) < 2:
            raise fit.FitError(f"the first-pulse deck has no points in its {kind} window")
        # up sinks current from vctrl, so its ammeter reads negative
        current = float(np.mean(waves["i(vctrl)"][inside])) * (-1 if kind == "up" else 1)
        found[f"first_{kind}_error"] = 100 * (current / settled - 1)
    return found


def preset_figures(waves, mid, capacitance, vpre, vcal):
    found = {}
    node = waves[f"v(xfilter.{mid})"]
    before_cal = waves["time"] < CAL_AT
    vpre_held = float(np.mean(node[before_cal & (waves["time"] > CAL_AT - 10e-9)]))
    if abs(vpre_held - vpre) > PRESET_HELD:
        raise fit.FitError(f"the preset held C1 {(vpre_held - vpre) * 1e3:.1f} mV from vpre before the calibration "
                           f"step at {CAL_AT * 1e9:g} ns")
    found["preset_current"], found["preset_tau"] = fit.preset_driver(
        waves["time"][before_cal], node[before_cal], vpre_held, capacitance, RUN_AT)
    found["preset_settle"] = fit.settle_time(waves["time"][before_cal], node[before_cal], vpre_held, 20e-3, RUN_AT)
    # the calibration step, judged at C1's node against vcal from the pump deck
    during_cal = waves["time"] < CAL_END
    found["cal_error"] = float(np.interp(CAL_END, waves["time"], node) - vcal)
    try:
        found["cal_settle"] = fit.settle_time(waves["time"][during_cal], node[during_cal], vcal, 5e-3, CAL_AT)
    except fit.FitError:
        found["cal_settle"] = None
    found["preset_vpre"] = vpre_held
    return found


def pfd_figures(setup, waves, offsets, first, period):
    half = setup["vdd"] / 2
    found = {}
    ref_edges = fit.rising(waves["time"], waves["v(ref_in)"], half)
    up_rise = fit.rising(waves["time"], waves["v(up)"], half)
    up_fall = fit.rising(waves["time"], -waves["v(up)"], -half)
    clean = []
    for index, offset in enumerate(offsets):
        start = first + index * period
        falls = up_fall[(up_fall > start) & (up_fall < start + period / 2)]
        if offset == 0 and falls.size == 1:
            clean.append(falls[0] - up_rise[up_rise < falls[0]][-1])
    if not clean:
        raise fit.FitError("no up pulse in the clean cycles of the pfd deck")
    found["pfd_reset"] = float(np.mean(clean))
    readings = []
    for index, offset in enumerate(offsets):
        if offset != 0:
            # slip is updated at the falling reference edge and read just before the next rising edge
            at = first + (index + 0.9) * period
            readings.append(int(np.interp(at, waves["time"], waves["v(slip)"]) > half))
    measured = [offset for offset in offsets if offset != 0]
    found["slip_threshold"], found["slip_sides"] = fit.slip_threshold(measured, readings)
    found["ref_edges"] = ref_edges.size
    return found


def fitted(setup, found):
    return model.Params(
        source=f"{setup['name']} block benches", fref=setup["fref"], vdd=setup["vdd"],
        r=found["r"], c1=found["c1"], c2=found["c2"], up=tuple(found["up"]), dn=tuple(found["dn"]),
        leak_volts=tuple(found["leak_volts"]), leak_amps=tuple(found["leak_amps"]),
        pfd_reset=found["pfd_reset"], slip_threshold=found["slip_threshold"],
        vpre=found["vpre"], vcal=found["vcal"], preset_current=found["preset_current"],
        preset_tau=found["preset_tau"], ring_volts=RING_VOLTS,
        ring_freq=tuple(tuple(float(f) for f in row) for row in found["ring_freq"]),
        prescaler_delay=found["prescaler_delay"], divider_delay=found["divider_delay"],
        ratio_scale=found["ratio_scale"])


def model_preset_settle(params):
    """Time for the model's cold start to bring vctrl within 20 mV of vpre."""
    loop = model.Loop(params, model.Reference())
    controls = model.Controls(run=1, pre=1)
    step = 1e-9
    for index in range(2000):
        loop.advance(loop.t + step, controls)
        if abs(loop.v - params.vpre) <= 20e-3:
            return loop.t
    raise fit.FitError("the model's preset never came within 20 mV of vpre")


# cold start through the RTL

def run_rtl(folder, test_module, name, env, error=spice.SimulationError):
    """Build the RTL in folder/NAME_build and run one cocotb module of the model on it, logged in folder/NAME.log."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise error("no RTL under rtl/")
    build = folder / f"{name}_build"
    if build.exists():
        shutil.rmtree(build)
    log = folder / f"{name}.log"
    env = {"PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1", **env}
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="cuyclock_ctrl", build_dir=build, always=True,
                     log_file=folder / f"{name}_build.log")
        runner.test(test_module=test_module, hdl_toplevel="cuyclock_ctrl", build_dir=build, test_dir=build,
                    seed=1, log_file=log, extra_env=env)
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as failure:
        raise error(f"the cocotb run failed ({failure}); see {log}") from None
    results = pathlib.Path(env["MODEL_RESULTS"])
    if not results.is_file():
        raise error(f"the cocotb run wrote no results; see {log}")


def cold_starts(setup, params, ratios=range(16, 25), shifts=True):
    """Cold starts of the RTL through the model in cocotb on Icarus, built inside the run's folder."""
    folder = setup["folder"]
    (folder / "params.json").write_text(json.dumps(dataclasses.asdict(params)))
    results = folder / "cold_start.json"
    results.unlink(missing_ok=True)
    scales = " ".join(f"{step / 100:g}" for step in range(SHIFT_STEPS)) if shifts else ""
    run_rtl(folder, "model.cold_start", "cocotb",
            {"MODEL_PARAMS": str(folder / "params.json"), "MODEL_RESULTS": str(results), "MODEL_SHIFTS": scales,
             "MODEL_RATIOS": " ".join(map(str, ratios))})
    return json.loads(results.read_text())
