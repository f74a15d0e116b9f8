"""Ratio writes from either end of vctrl through the RTL on the fitted model, against a cold start."""

import dataclasses
import json
import pathlib

import model
from cuyclock import spice

RATIOS = (16, 20, 24)
VCTRL = (0.15, 0.45)


class RatioWriteError(spice.SimulationError):
    pass


def quantum(params, n):
    """One count of a 16-cycle search window, in ring frequency."""
    return n * params.fref / (16 * (n // 4))


def band_errors(params, runs, ratios=RATIOS, levels=VCTRL):
    """Ratio writes that left another ratio in use, or whose search kept another band than the cold start at the
    same ratio.

    Two bands whose distances from N x fref at vpre differ by less than two counts of a 16-cycle window are a tie
    that the counts' quantisation decides, so either one is taken as the cold start's.
    """
    tuning = [model.loop.Tuning(params.ring_volts, row) for row in params.ring_freq]
    by_key = {}
    for run in runs:
        key = (run.get("n"), run.get("vctrl"))
        if key in by_key:
            raise RatioWriteError(f"two runs at N = {key[0]} and vctrl {key[1]}")
        by_key[key] = run
    errors = 0
    for n in ratios:
        cold = by_key.get((n, None))
        if cold is None or not isinstance(cold.get("band"), int):
            raise RatioWriteError(f"no finished cold start at N = {n}")
        target = n * params.fref
        cold_distance = abs(tuning[cold["band"]](params.vpre) - target)
        for volts in levels:
            run = by_key.get((n, volts))
            if run is None or not isinstance(run.get("band"), int):
                raise RatioWriteError(f"no finished search after the write at N = {n} from {volts} V")
            if run.get("loaded") != [n // 4, n % 4, n]:
                errors += 1
                continue
            if run["band"] == cold["band"]:
                continue
            distance = abs(tuning[run["band"]](params.vpre) - target)
            if abs(run["band"] - cold["band"]) != 1 or abs(distance - cold_distance) >= 2 * quantum(params, n):
                errors += 1
    return errors


def vctrl_error(runs):
    """Largest difference of vctrl at the search's start between a ratio write and the cold start at its ratio."""
    cold = {run.get("n"): run.get("search_vctrl") for run in runs if run.get("vctrl") is None}
    written = [(cold.get(run.get("n")), run.get("search_vctrl")) for run in runs if run.get("vctrl") is not None]
    if not written or any(not isinstance(value, float) for pair in written for value in pair):
        raise RatioWriteError("a search never started")
    return max(abs(value - reference) for reference, value in written)


def simulate(folder, params, ratios=RATIOS, levels=VCTRL):
    """The cold start and the writes at each ratio, in cocotb on Icarus, built inside the run's folder."""
    from cuyclock import blocks

    folder = pathlib.Path(folder)
    (folder / "ratio_write_params.json").write_text(json.dumps(dataclasses.asdict(params)))
    results = folder / "ratio_write.json"
    results.unlink(missing_ok=True)
    blocks.run_rtl(folder, "model.ratio_write", "ratio_write",
                   {"MODEL_PARAMS": str(folder / "ratio_write_params.json"), "MODEL_RESULTS": str(results),
                    "RATIO_WRITE_RATIOS": " ".join(map(str, ratios)),
                    "RATIO_WRITE_VCTRL": " ".join(map(str, levels))}, RatioWriteError)
    try:
        return json.loads(results.read_text())["runs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RatioWriteError(f"{results} is not a result file: {error}") from None


def figures(setup, params):
    """The model bench's figures of the ratio writes at this corner."""
    runs = simulate(setup["folder"], params)
    return {"ratio_write_band_errors": band_errors(params, runs),
            "ratio_write_vctrl_error_mv": vctrl_error(runs) * 1e3}
