"""Ratio checks, speed range and delays of the divider bench's runs."""

import os
import pathlib
import sys

import numpy as np

from cuyclock.measure import MeasureError, crossings
from cuyclock.spice import SimulationError, check_log, read_raw

RUNS = ("slow", "mid", "top")
RATIOS = range(16, 25)
TOLERANCE = 0.25

# a div period counts when the source frequency held for 6 cycles before it and the
# ratio pins were settled 3 cycles after its first edge, inside its first pclk period
STEADY_BEFORE = 6
PINS_AFTER = 3


def ratio_of(m2, m1, m0, s1, s0):
    """N = 4M + S from pin levels given as booleans or 0/1 arrays."""
    m = 4 * np.asarray(m2, dtype=int) + 2 * np.asarray(m1, dtype=int) + np.asarray(m0, dtype=int)
    return 4 * m + 2 * np.asarray(s1, dtype=int) + np.asarray(s0, dtype=int)


class Schedule:
    """The source frequency and the decoded ratio of a run against time.

    cycles is the source phase in cycles, so its slope is the frequency. It is read on a 1 ps
    grid, because the run's own points can lie femtoseconds apart.
    """

    def __init__(self, time, cycles, ratio):
        self.time = np.asarray(time, dtype=float)
        cycles = np.asarray(cycles, dtype=float)
        self.ratio = np.asarray(ratio)
        if not (self.time.shape == cycles.shape == self.ratio.shape) or self.time.size < 3:
            raise MeasureError("time, cycles and ratio must be equal arrays of three points or more")
        if np.any(np.diff(self.time) < 0) or not np.all(np.isfinite(cycles)):
            raise MeasureError("time runs backwards or the phase holds a non-finite value")
        self.grid = np.arange(self.time[0], self.time[-1], 1e-12)
        if self.grid.size < 3:
            raise MeasureError("the run is shorter than 3 ps")
        self.slope = np.diff(np.interp(self.grid, self.time, cycles)) / 1e-12
        if np.any(self.slope <= 0):
            raise MeasureError("the source phase does not rise throughout the run")
        self.kinks = self.grid[1:-1][np.abs(self.slope[1:] / self.slope[:-1] - 1) > 1e-3]
        self.changes = self.time[1:][self.ratio[1:] != self.ratio[:-1]]

    def frequency(self, moment):
        return float(self.slope[min(np.searchsorted(self.grid, moment), self.slope.size - 1)])

    def ratio_at(self, moment):
        return int(self.ratio[min(np.searchsorted(self.time, moment), self.ratio.size - 1)])

    def steady(self, first, last):
        """Whether the frequency held from 6 cycles before first, and the ratio from 3 cycles after it, to last."""
        period = 1 / self.frequency(first)
        if first - STEADY_BEFORE * period < self.time[0]:
            return False
        kinks = self.kinks[(self.kinks >= first - STEADY_BEFORE * period) & (self.kinks <= last)]
        changes = self.changes[(self.changes >= first + PINS_AFTER * period) & (self.changes <= last)]
        return kinks.size == 0 and changes.size == 0


def check_period(first, last, period, ratio, pclk_edges):
    """(passed, length in clock cycles, reason) of one div period.

    It must last the ratio and hold M pclk periods of 4 or 5 clock cycles.
    """
    length = (last - first) / period
    if abs(length - ratio) > TOLERANCE:
        return False, length, f"a div period of {length:.2f} clock cycles"

    # div follows the pclk edge before it, so the pclk periods of this div period start there
    pclk_edges = np.asarray(pclk_edges, dtype=float)
    before = pclk_edges[pclk_edges <= first]
    if before.size == 0:
        return False, length, "no pclk edge before the div edge"
    lag = first - before[-1]
    window = pclk_edges[(pclk_edges >= first - lag - period / 2) & (pclk_edges <= last - lag + period / 2)]
    moduli = np.diff(window) / period
    near = np.round(moduli)
    if moduli.size != ratio // 4 or np.any(np.abs(moduli - near) > TOLERANCE) or np.any((near != 4) & (near != 5)):
        return False, length, f"pclk periods of {np.round(moduli, 2).tolist()} clock cycles"
    return True, length, ""


def check_run(schedule, div_edges, pclk_edges):
    """Every steady div period of a run, as dicts of first, last, ghz, ratio, passed, length and reason."""
    div_edges = np.asarray(div_edges, dtype=float)
    periods = []
    for first, last in zip(div_edges[:-1], div_edges[1:]):
        if not schedule.steady(first, last):
            continue
        frequency = schedule.frequency(first)
        ratio = schedule.ratio_at((first + last) / 2)
        passed, length, reason = check_period(first, last, 1 / frequency, ratio, pclk_edges)
        periods.append(dict(first=first, last=last, ghz=round(frequency / 1e6) / 1e3, ratio=ratio,
                            passed=passed, length=length, reason=reason))
    return periods


def ratio_errors(periods, ghz):
    """Ratios from 16 to 24 that failed at ghz, or were never held there for a whole period."""
    errors = 0
    for ratio in RATIOS:
        chosen = [p["passed"] for p in periods if p["ratio"] == ratio and p["ghz"] == ghz]
        if not chosen or not all(chosen):
            errors += 1
    return errors


def speed_range(results, reference):
    """(lowest, highest) frequency of the unbroken run of passing frequencies around the reference.

    results maps each tested frequency to whether every period at it passed. Both ends are
    None when the reference itself failed.
    """
    if not results.get(reference, False):
        return None, None
    ordered = sorted(results)
    at = ordered.index(reference)
    low = high = at
    while low > 0 and results[ordered[low - 1]]:
        low -= 1
    while high < len(ordered) - 1 and results[ordered[high + 1]]:
        high += 1
    return ordered[low], ordered[high]


def last_before(edges, moment):
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= moment]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {moment:g} s")
    return float(earlier[-1])


def delays(periods, edges):
    """tdiv_ps (ring edge to div edge) and mc_delay_ps (pclk edge to mc rising) over passing periods at N = 21."""
    chosen = [p for p in periods if p["ratio"] == 21 and p["passed"]]
    if not chosen:
        raise MeasureError("no passing div period at N = 21")
    tdiv = []
    mc = []
    for period in chosen:
        div = period["last"]
        tdiv.append(div - last_before(edges["ring"], last_before(edges["pclk"], div)))
        rises = edges["mc"][(edges["mc"] > period["first"]) & (edges["mc"] <= period["last"])]
        if rises.size != 1:
            raise MeasureError(f"mc rose {rises.size} times in a div period at N = 21")
        mc.append(rises[0] - last_before(edges["pclk"], rises[0]))
    return float(np.mean(tdiv)) * 1e12, float(np.mean(mc)) * 1e12


def analyse(vectors):
    """Steady div periods and edges of one run from its raw vectors."""
    time = vectors["time"]
    supply = float(np.median(vectors["v(vdiv)"][time > time[-1] / 2]))
    half = supply / 2
    levels = [vectors[f"v({name})"] for name in ("m2", "m1", "m0", "s1", "s0")]
    if any(np.any((level < -0.2 * supply) | (level > 1.2 * supply)) for level in levels):
        raise MeasureError("a ratio pin left the supply range by more than 20 %")
    pins = [level > half for level in levels]
    schedule = Schedule(time, vectors["v(cycles)"], ratio_of(*pins))
    edges = {name: crossings(time, vectors[f"v({name})"], half) for name in ("ring", "pclk", "div", "mc")}
    return dict(time=time, current=vectors["i(vdiv)"], supply=supply, edges=edges,
                base=round(schedule.frequency(time[0]) / 1e6) / 1e3,
                periods=check_run(schedule, edges["div"], edges["pclk"]))


def power(run):
    """Power of prescaler45 and pulse_swallow in uW over the passing div periods at N = 20."""
    chosen = [p for p in run["periods"] if p["ratio"] == 20 and p["passed"]]
    if not chosen:
        raise MeasureError("no passing div period at N = 20")
    first, last = chosen[0]["first"], chosen[-1]["last"]
    inside = (run["time"] >= first) & (run["time"] <= last)
    charge = np.trapezoid(run["current"][inside], run["time"][inside])
    return float(-charge * run["supply"] / (last - first)) * 1e6


def figures(runs):
    """Bench figures from the analysed runs, keyed by run name, and the reasons for any left out."""
    out = {}
    missing = []
    tested = {}
    for name in RUNS:
        run = runs[name]
        out[f"{name}_ghz"] = run["base"]
        out[f"div_errors_{name}"] = ratio_errors(run["periods"], run["base"])
        for period in run["periods"]:
            tested[period["ghz"]] = tested.get(period["ghz"], True) and period["passed"]
    out["div_errors"] = sum(out[f"div_errors_{name}"] for name in RUNS)

    low, high = speed_range(tested, runs["mid"]["base"])
    if low is None:
        missing.append(f"no speed range, because the divider failed at {runs['mid']['base']} GHz")
    else:
        out["fmin_divider_ghz"] = low
        out["fmax_prescaler_ghz"] = high

    mid = runs["mid"]
    try:
        out["tdiv_ps"], out["mc_delay_ps"] = delays(mid["periods"], mid["edges"])
        out["power_uw"] = power(mid)
    except MeasureError as error:
        missing.append(str(error))
    return out, missing


def main(folder):
    folder = pathlib.Path(folder)
    check_log((folder / "run.log").read_text(errors="replace"), 0, folder / "run.log")
    runs = {name: analyse(read_raw(folder / f"divider_{name}.raw")) for name in RUNS}
    for name in RUNS:
        for period in runs[name]["periods"]:
            if not period["passed"]:
                print(f"{name}: N = {period['ratio']} at {period['ghz']} GHz failed at {period['first'] * 1e9:.3f} ns, "
                      f"{period['reason']}")
    found, missing = figures(runs)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    if missing:
        raise MeasureError("; ".join(missing))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (MeasureError, SimulationError, OSError, KeyError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
