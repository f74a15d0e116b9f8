import argparse
import json
import math
import pathlib

from .linear import COUNT_WINDOW, gain_code, loop_figures
from .loop import Loop
from .params import Params
from .reference import Reference

RATIOS = range(16, 25)
COUNT_ERROR = 2
PLAN_DV = 0.15
# one pclk count of the search's last 64-cycle window, relative
SEARCH_QUANTUM = 1 / (COUNT_WINDOW * 4)


def target_count(k_target, fref, dv=PLAN_DV):
    """The logic's parameter T for a target g x |Kvco| in Hz/V."""
    return k_target * dv * COUNT_WINDOW / fref


def cases(params, target, count_error=COUNT_ERROR, ratios=RATIOS):
    """Bandwidth and phase margin for every ratio, the bands that the search can keep, and the count difference
    off by up to count_error either way."""
    loop = Loop(params, Reference())
    rows = []
    for n in ratios:
        m = n // 4
        wanted = n * params.fref
        # the search keeps the nearer of the bracketing bands, and either one where the counts can't tell them apart
        error = [abs(tune(params.vpre) / wanted - 1) for tune in loop.tuning]
        nearest = min(error)
        bands = [band for band, value in enumerate(error) if value <= nearest + SEARCH_QUANTUM]
        for band in bands:
            tune = loop.tuning[band]
            try:
                vctrl = loop.vctrl_for(band, wanted, 0.05, 0.65)
            except ValueError:
                continue
            slope = abs(tune.slope(vctrl))
            exact = (tune(params.vpre) - tune(params.vcal)) * COUNT_WINDOW * m / (n * params.fref)
            for error in range(-count_error, count_error + 1):
                d = round(exact) + error
                code = gain_code(d, n, m, target)
                row = {"n": n, "band": band, "vctrl": vctrl, "kvco": slope, "d": d, "code": code}
                if code is not None:
                    row |= loop_figures(params, slope, code, n)
                rows.append(row)
    return rows


def span(corners, target, count_error=COUNT_ERROR):
    rows = [row for params in corners for row in cases(params, target, count_error)]
    found = [row for row in rows if row["code"] is not None]
    if not found:
        raise ValueError(f"no case finds a gain code at T = {target}")
    return {"bandwidth_min": min(row["bandwidth"] for row in found),
            "bandwidth_max": max(row["bandwidth"] for row in found),
            "phase_margin_min": min(row["phase_margin"] for row in found),
            "cal_fail": len(rows) - len(found), "cases": len(rows)}


def centred(corners, low=3e6, high=8e6, targets=range(90, 260)):
    """The T whose bandwidth span sits nearest the middle of low to high on a log scale."""
    middle = math.sqrt(low * high)
    best = None
    for target in targets:
        found = span(corners, target)
        offset = abs(math.log(math.sqrt(found["bandwidth_min"] * found["bandwidth_max"]) / middle))
        if best is None or offset < best[0]:
            best = (offset, target, found)
    return best[1], best[2]


def main():
    parser = argparse.ArgumentParser(description="calibration target over the corners of model bench runs")
    parser.add_argument("params", nargs="+", type=pathlib.Path, help="params.json of a model bench run")
    parser.add_argument("--target", type=int, help="report this T rather than the centred one")
    args = parser.parse_args()
    corners = [Params(**json.loads(path.read_text())) for path in args.params]
    if args.target is None:
        target, found = centred(corners)
    else:
        target, found = args.target, span(corners, args.target)
    k_target = target * corners[0].fref / (PLAN_DV * COUNT_WINDOW)
    print(f"T = {target}")
    print(f"k_target_ghz_per_v = {k_target / 1e9:.3f}")
    for name, value in found.items():
        scale = 1e-6 if name.startswith("bandwidth") else 1
        print(f"{name} = {value * scale:.4g}")


if __name__ == "__main__":
    main()
