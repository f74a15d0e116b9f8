#!/usr/bin/env python3
"""Model bench of cuyclock at one corner."""

import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# the bench writes nothing outside its run's folder, compiled Python included
sys.dont_write_bytecode = True

import model  # noqa: E402
from cuyclock import bench, blocks, spice  # noqa: E402
from model import fit  # noqa: E402


def linear_figures(params, runs):
    """Per ratio: the RTL's choices, the Kvco estimate from its count difference against the slope of the
    measured tuning curve at the lock point, and the linear loop with the g that the RTL chose."""
    rows = {}
    loop = model.Loop(params, model.Reference())
    for key, run in runs.items():
        n = int(key)
        slope = loop.tuning[run["band"]].slope(run["vctrl"])
        # the sequencer's own difference where it can be read, else the model's pclk edges in the same windows
        difference = run.get("d_rtl", run["a"] - run["b"])
        estimate = model.kvco_estimate(difference, 0, n, n // 4, params.fref, params.dv)
        figures = model.loop_figures(params, slope, run["g"], n)
        rows[n] = {"band": run["band"], "g": run["g"], "d": difference, "d_edges": run["a"] - run["b"],
                   "vctrl_v": run["vctrl"], "lock_time_us": run["lock_time"] * 1e6, "kvco_ghz": abs(slope) / 1e9,
                   "kvco_est_ghz": estimate / 1e9, "kvco_error_pct": 100 * (estimate / abs(slope) - 1),
                   "gk_ghz": model.gain(run["g"]) * abs(slope) / 1e9,
                   "bandwidth_mhz": figures["bandwidth"] / 1e6, "pm_deg": figures["phase_margin"]}
        if "gate_time" in run:
            rows[n]["gate_time_us"] = run["gate_time"] * 1e6
    return rows


def main():
    setup = bench.corner("model")
    started = time.process_time()
    found = blocks.block_benches(setup)
    params = blocks.fitted(setup, found)
    figures = {"vpre_v": params.vpre, "vcal_v": params.vcal, "r_kohm": params.r / 1e3, "c1_pf": params.c1 * 1e12,
               "c2_pf": params.c2 * 1e12, "icp_up_k3_ua": params.up[3] * blocks.PUMP_RATIO * 1e6,
               "icp_dn_k3_ua": params.dn[3] * blocks.PUMP_RATIO * 1e6, "icp_up_k7_ua": params.up[7] * blocks.PUMP_RATIO * 1e6,
               "icp_dn_k0_ua": params.dn[0] * blocks.PUMP_RATIO * 1e6,
               "ratio_error_pct": 100 * max(abs(value - 1) for value in params.ratio_scale),
               "first_dn_error_pct": found["first_dn_error"], "first_up_error_pct": found["first_up_error"],
               "first_pulse_error_pct": max(abs(found["first_dn_error"]), abs(found["first_up_error"])),
               "leak_vpre_na": float(np.interp(params.vpre, params.leak_volts, params.leak_amps)) * 1e9,
               "pfd_reset_ps": params.pfd_reset * 1e12, "slip_threshold_ps": params.slip_threshold * 1e12,
               "prescaler_delay_ps": params.prescaler_delay * 1e12, "divider_delay_ps": params.divider_delay * 1e12,
               "divider_ratio": found["divider_ratio"], "ring_load_effect_pct": found["load_effect"] * 100,
               "preset_current_ua": params.preset_current * 1e6, "preset_tau_ns": params.preset_tau * 1e9,
               "preset_settle_ns": found["preset_settle"] * 1e9,
               "model_preset_settle_ns": blocks.model_preset_settle(params) * 1e9,
               "first_count_ns": blocks.FIRST_COUNT / params.fref * 1e9,
               "cal_error_mv": found["cal_error"] * 1e3,
               "fvpre_band0_ghz": loop_at(params, 0) / 1e9, "fvpre_band15_ghz": loop_at(params, blocks.BANDS - 1) / 1e9}
    if found["cal_settle"] is not None:
        figures["cal_settle_ns"] = found["cal_settle"] * 1e9
    results = blocks.cold_starts(setup, params)
    rows = linear_figures(params, results["runs"])
    for n, row in sorted(rows.items()):
        for name, value in row.items():
            figures[f"n{n}_{name}"] = value
    missing = sorted(set(range(16, 25)) - set(rows))
    failed = [int(n) for n in results.get("unlocked", [])]
    if rows:
        figures["lock_time_us"] = max(row["lock_time_us"] for row in rows.values())
        figures["bandwidth_min_mhz"] = min(row["bandwidth_mhz"] for row in rows.values())
        figures["bandwidth_max_mhz"] = max(row["bandwidth_mhz"] for row in rows.values())
        figures["phase_margin_min_deg"] = min(row["pm_deg"] for row in rows.values())
    shifted = [row for row in results["shifted"] if math.isfinite(row["vctrl"])]
    if shifted:
        figures["shift_vctrl_min_v"] = min(row["vctrl"] for row in shifted)
        figures["shift_vctrl_max_v"] = max(row["vctrl"] for row in shifted)
    figures["shift_out_of_range"] = len(results["shifted"]) - len(shifted)
    figures["cpu_s"] = bench.cpu_seconds(started)
    bench.report(figures)
    if missing or failed:
        ratios = ", ".join(map(str, sorted(set(missing) | set(failed))))
        raise SystemExit(f"model: the RTL did not lock at N = {ratios}")
    if figures["shift_out_of_range"]:
        raise SystemExit(f"model: {figures['shift_out_of_range']} shifted band grids leave N x fref beyond the "
                         "chosen band's reach at any vctrl")


def loop_at(params, band):
    loop = model.Loop(params, model.Reference())
    return loop.tuning[band](params.vpre)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fit.FitError, ValueError) as error:
        raise SystemExit(f"model: {error}") from None
