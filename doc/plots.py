#!/usr/bin/env python3
"""Plots for the documents, written from the runs that the arguments name."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from cuyclock import measure, spice  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def lock_transient(loop, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    for name, label in (("settle", "settling run, behavioural ring and divider"),
                        ("lock", "whole transistor deck in lock, 100 ps step")):
        waves = spice.read_raw(loop / f"{name}.raw")
        errors = measure.reference_phase_errors(waves, 0.7, 250e6)
        axis = top if name == "settle" else bottom
        axis.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, marker=".", label=label)
        axis.set_ylabel("div - ref (ps)")
        axis.set_xlabel("time (us)")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle("Lock at tt, N = 20, schematic transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def band_map(osc_folder, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("ss", "tt", "ff"):
        log = osc_folder / corner / "command.log"
        found = sorted((int(band), float(value)) for band, value in re.findall(r"(?m)^fpre_b(\d+)_ghz = (\S+)$",
                                                                                log.read_text()))
        if len(found) != 16:
            raise SystemExit(f"plots: {log} has {len(found)} band frequencies, not 16")
        axis.plot([band for band, _ in found], [value for _, value in found], marker="o", label=corner)
    axis.axhspan(4.0, 6.0, color="grey", alpha=0.15, label="4 to 6 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency at vpre (GHz)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.suptitle("Band frequencies at vpre, osc bench, schematic transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_table(log):
    """Frequency against vctrl for every band, {band: [(vctrl, GHz), ...]}, from the tuning lines of an osc run."""
    text = pathlib.Path(log).read_text(errors="replace")
    curves = {}
    for band, vctrl, ghz in re.findall(r"(?m)^tuning (\d+) (\S+) (\S+)\s*$", text):
        curves.setdefault(int(band), []).append((float(vctrl), float(ghz)))
    if sorted(curves) != list(range(16)) or any(len(points) != 7 for points in curves.values()):
        raise SystemExit(f"plots: {log} does not hold seven tuning points for each of 16 bands")
    return {band: sorted(points) for band, points in curves.items()}


def tuning_curves(wire2, out):
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 2.8), sharey=True)
    for axis, corner in zip(axes, ("ss", "tt", "ff")):
        for name, doubled in ((corner, False), (f"{corner}_wire2", True)):
            curves = tuning_table(wire2 / f"{name}-osc" / "spec/osc" / name / "command.log")
            for band, points in curves.items():
                volts, ghz = np.array(points).T
                color = "black" if doubled else plt.cm.viridis(band / 15)
                axis.plot(volts, ghz, "--" if doubled else "-", color=color, linewidth=0.6 if doubled else 1.2)
        axis.axhspan(4.0, 6.0, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[0].plot([], [], "-", color=plt.cm.viridis(0.5), linewidth=1.2, label="cwire_fast 0.15 fF")
    axes[0].plot([], [], "k--", linewidth=0.6, label="0.30 fF")
    axes[0].legend(fontsize=7)
    figure.suptitle("Tuning curves of the 16 bands, osc bench, schematic transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=pathlib.Path, help="a signoff run's folder, build/signoff/cuyclock")
    parser.add_argument("--loop", type=pathlib.Path, help="the tt folder of a loop run")
    parser.add_argument("--wire2", type=pathlib.Path, help="the runs of make wire2, build/wire2")
    args = parser.parse_args()
    if not (args.signoff or args.loop or args.wire2):
        parser.error("name at least one run")
    try:
        if args.loop:
            lock_transient(args.loop, HERE / "lock_transient.png")
        if args.signoff:
            band_map(args.signoff / "spec/osc", HERE / "bands.png")
        if args.wire2:
            tuning_curves(args.wire2, HERE / "tuning_wire2.png")
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
