#!/usr/bin/env python3
"""Drift bench of ring_vco at one process corner, from -40 to 125 C with the band held."""

import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import bench, ring, spice  # noqa: E402
from cuyclock.measure import MeasureError  # noqa: E402

TARGETS = {4: 4.0e9, 5: 5.0e9, 6: 6.0e9}
COLD, HOT = -40, 125
LOW, HIGH = 0.15, 0.45
BANDS = 16
GROUP = 4
SPREAD = 0.06
REFINE = 0.02
# the slowest band runs near 2 GHz at ss and hot, the fastest near 11 GHz at ff and cold
SLOWEST, FASTEST = 1.8e9, 12e9
FIRST_RISE, LAST_RISE = 3, 7
# 50 steps a cycle of the fastest ring that a run may hold
STEPS, LONGEST_STEP = 50, 8e-12
# edges are timed on the ring's own node, because the AC-coupled output buffer takes a few ns to find its bias
# after a start and moves the output edges while it does
THRESHOLD = 0.12


def deck(setup, title, temp, body, analysis, control):
    # the header sets the corner's temperature, so the run's own follows it, and a probe prints what took effect
    return "\n".join([f"* {title}", f".include {setup['header']}", f".temp {temp}", f".include {setup['netlist']}",
                      "Btemp tprobe 0 V=temper", "Rtemp tprobe 0 1meg", *body, analysis, ".control", "run",
                      "meas tran temp_probe avg v(tprobe)", "echo temp_c = $&temp_probe", *control,
                      "echo cuyclock_run_finished = 1", ".endc", ".end", ""])


def simulate(setup, name, temp, text):
    found = spice.values(spice.run(text, setup["folder"], name))
    if abs(found.get("temp_c", np.nan) - temp) > 1e-6:
        raise spice.SimulationError(f"{name} ran at {found.get('temp_c')} C, not {temp} C")
    return found


def bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def vpre_at(setup, temp):
    """vpre of the bias after a supply ramp, with the pump's diode inputs on iunit and ibias."""
    rows = ["Vdd vdd 0 pwl(0 0 100n {vdd})", "Xbias vdd iunit ibias vpre vcal vdd 0 bias_beta",
            "Nlu iunit iunit 0 0 nmos_lvt nfin=2", "Nlb ibias ibias 0 0 nmos_lvt nfin=2"]
    control = ["meas tran vpre_end find v(vpre) at=299n", "echo vpre = $&vpre_end"]
    name = f"vpre_{temp_tag(temp)}"
    return simulate(setup, name, temp, deck(setup, name, temp, rows, ".tran 0.1n 300n 0 0.1n uic", control))["vpre"]


def temp_tag(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def frequencies(setup, name, temp, cases, slowest, fastest):
    """Frequency of each (band, vctrl) ring, every vctrl held by its own source and every ring loaded by 3 fF."""
    vdd = setup["vdd"]
    rows = ["Vdd vdd 0 {vdd}", f"Ven en 0 pwl(0 0 20p {vdd:g})", "Vhigh high 0 {vdd}"]
    control = []
    for index, (band, vctrl) in enumerate(cases):
        nodes = " ".join("high" if bit else "0" for bit in bits(band))
        rows += [f"Vc{index} vc{index} 0 {vctrl:.6f}", f"Xring{index} vc{index} {nodes} en ring{index} vdd 0 ring_vco",
                 f"Cload{index} ring{index} 0 3f"]
        control += [f"meas tran ta{index} when v(xring{index}.n3)={THRESHOLD} rise={FIRST_RISE}",
                    f"meas tran tb{index} when v(xring{index}.n3)={THRESHOLD} rise={LAST_RISE}",
                    f"let fr{index} = {LAST_RISE - FIRST_RISE}/(tb{index}-ta{index})", f"echo f{index} = $&fr{index}"]
    rows.append(f".ic v(vdd)={vdd:g}")
    stop = 0.3e-9 + (LAST_RISE + 1) / slowest
    step = min(max(1 / (STEPS * fastest), 1e-12), LONGEST_STEP)
    found = simulate(setup, name, temp, deck(setup, name, temp, rows, f".tran 1p {stop:.4e} 0 {step:.4e} uic", control))
    try:
        return np.array([found[f"f{index}"] for index in range(len(cases))])
    except KeyError as missing:
        raise spice.SimulationError(f"{name} printed no frequency {missing}") from None


def band_frequencies(setup, temp, vpre, guide=None):
    """Every band at vpre, in runs of GROUP neighbouring bands so that each run takes its own length and step.

    The frequencies at the other end of the range, when known, set each run's length and step. Without them the
    slowest group runs first, and every faster group is bounded by the one measured before it: band 0 is the
    fastest, so the group's slowest band is faster than the last group's fastest, and its own fastest band
    lies within the last group's spread again, with a margin.
    """
    groups = [list(range(first, first + GROUP)) for first in range(0, BANDS, GROUP)]
    found = np.full(BANDS, np.nan)
    for group in reversed(groups):
        if guide is not None:
            span = (min(guide[group]) * 0.85, max(guide[group]) * 1.15)
        elif group[-1] == BANDS - 1:
            span = (SLOWEST, FASTEST / 1.7)
        else:
            below = found[group[-1] + 1:group[-1] + 1 + GROUP]
            spread = below[0] / below[-1]
            span = (below[0] * 0.97, below[0] * spread ** (GROUP / (GROUP - 1)) / 0.85)
        name = f"bands_{group[0]}_{temp_tag(temp)}"
        found[group] = frequencies(setup, name, temp, [(band, vpre) for band in group], *span)
    return found


def held(setup, picks, temp, vpre, fpre):
    """The vctrl that gives each target at temp in the band picked at the other end of the range.

    Each band's tuning curve is measured at vpre and 60 mV either side of it, one run a band; a vctrl that lands
    beyond those points gets two more points around it before it is read again.
    """
    bands = sorted(set(picks.values()))
    curves = {band: ([vpre], [fpre[band]]) for band in bands}
    for band in bands:
        cases = [(band, vpre + side * SPREAD) for side in (-1, 1)]
        found = frequencies(setup, f"curve_{band}_{temp_tag(temp)}", temp, cases, fpre[band] * 0.8, fpre[band] * 1.2)
        for (_, volts), frequency in zip(cases, found):
            curves[band][0].append(volts)
            curves[band][1].append(frequency)
    needed = {ghz: ring.vctrl_for(*curves[band], TARGETS[ghz]) for ghz, band in picks.items()}

    far = {ghz: volts for ghz, volts in needed.items() if abs(volts - vpre) > SPREAD}
    if far:
        cases = [(picks[ghz], float(np.clip(volts, 0.02, 0.65)) + side * REFINE) for ghz, volts in far.items()
                 for side in (-1, 1)]
        # these points set the margin where it is least (near 0.45 V at ff), so they keep the finer step of
        # the whole set's bounds
        slowest = min(fpre[band] for band in bands) * 0.8
        fastest = max(fpre[band] for band in bands) * 1.2
        found = frequencies(setup, f"beyond_{temp_tag(temp)}", temp, cases, slowest * 0.7, fastest * 1.3)
        for (band, volts), frequency in zip(cases, found):
            curves[band][0].append(volts)
            curves[band][1].append(frequency)
        needed |= {ghz: ring.vctrl_for(*curves[picks[ghz]], TARGETS[ghz]) for ghz in far}
    return needed


def main():
    setup = bench.corner("drift")
    started = time.process_time()
    figures = {}
    vpre, fpre = {}, {}
    for temp in (COLD, HOT):
        vpre[temp] = vpre_at(setup, temp)
        fpre[temp] = band_frequencies(setup, temp, vpre[temp], fpre.get(COLD))
        figures[f"vpre_{temp_tag(temp)}_v"] = vpre[temp]

    needed, moved = [], []
    for picked, run in ((COLD, HOT), (HOT, COLD)):
        picks = {ghz: ring.nearest_band(fpre[picked], target) for ghz, target in TARGETS.items()}
        volts = held(setup, picks, run, vpre[run], fpre[run])
        for ghz, band in picks.items():
            figures[f"band_{ghz}ghz_{temp_tag(picked)}"] = band
            figures[f"vctrl_{ghz}ghz_{temp_tag(picked)}_to_{temp_tag(run)}_v"] = volts[ghz]
            needed.append(volts[ghz])
            moved.append(band)

    used = sorted(set(moved))
    figures["drift_move_pct"] = ring.largest_move(fpre[COLD][used], fpre[HOT][used])
    figures["drift_pct"] = abs(figures["drift_move_pct"])
    figures["drift_all_pct"] = abs(ring.largest_move(fpre[COLD], fpre[HOT]))
    figures["margin_v"] = ring.margin(needed, LOW, HIGH)
    figures["cpu_s"] = bench.cpu_seconds(started)
    bench.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        raise SystemExit(f"drift: {error}") from None
