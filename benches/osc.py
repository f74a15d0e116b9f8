#!/usr/bin/env python3
"""Oscillator bench of ring_vco and bias_beta at one corner, every band over vctrl 0.15 to 0.45 V."""

import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyclock import bench, spice  # noqa: E402
from cuyclock.measure import MeasureError  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
BIAS_FIGURES = ("vpre_v", "vcal_v", "iunit_ua", "ibias_ua", "bias_start_ns")
RING_FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "step_max_pct", "kvco_lock_min_ghz_per_v",
                "kvco_lock_max_ghz_per_v", "leak_na")
BANDS, LEVELS = 16, 7
TUNING = re.compile(r"(?m)^tuning (\d+) (\S+) (\S+)\s*$")


def compose(setup, deck, params=()):
    """A deck of benches/ with the corner's header and netlist, and params, placed after its title line."""
    title, _, body = (HERE / deck).read_text().partition("\n")
    lines = [title, f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [f".param {name}={value:.10g}" for name, value in params]
    return "\n".join(lines) + "\n" + body


def figures(text, names):
    """The named figures of a log, every one of them required."""
    found = spice.values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return found


def tuning(text):
    """The tuning lines of the ring deck, one for every band and level, in order."""
    lines = TUNING.findall(text)
    expected = [(band, level) for band in range(BANDS) for level in range(LEVELS)]
    if len(lines) != len(expected) or [int(band) for band, _, _ in lines] != [band for band, _ in expected]:
        raise MeasureError(f"the ring deck printed {len(lines)} tuning lines, not {len(expected)} in band order")
    try:
        for _, vctrl, ghz in lines:
            float(vctrl), float(ghz)
    except ValueError:
        raise MeasureError("a tuning line holds a value that is not a number") from None
    return [f"tuning {band} {vctrl} {ghz}" for band, vctrl, ghz in lines]


def main():
    setup = bench.corner("osc")
    started = time.process_time()

    # the bias alone, so that the band sweep carries no unpowered bias devices
    bias = figures(spice.run(compose(setup, "osc_bias.sp"), setup["folder"], "bias"), BIAS_FIGURES)

    ring = spice.run(compose(setup, "osc_ring.sp", [("vpre", bias["vpre_v"])]), setup["folder"], "ring")
    found = figures(ring, RING_FIGURES)
    curves = tuning(ring)

    for name in BIAS_FIGURES:
        print(f"{name} = {bias[name]:.10g}")
    for name, value in found.items():
        if name != "cuyclock_run_finished":
            print(f"{name} = {value:.10g}")
    print("\n".join(curves))
    print(f"cpu_s = {bench.cpu_seconds(started):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        raise SystemExit(f"osc: {error}") from None
