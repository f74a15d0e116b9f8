import math

import numpy as np

MIN_CYCLES = 10


def _rows(errors, name):
    rows = np.asarray(errors, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] == 0:
        raise ValueError(f"{name} must be rows of (reference edge, phase error)")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"the reference edges of {name} do not rise")
    return rows


def agreement_pct(measured, modelled, step_at, step, period, cycles=None):
    """Largest difference of the per-cycle phase error between two runs from the same start, as a percentage of
    the reference phase step.

    Both take rows of (reference edge, div edge less reference edge). Cycles from the step on are paired by their
    reference edges, which must agree within a quarter period, and every cycle of the measured run must have its
    partner.
    """
    measured = _rows(measured, "the measured errors")
    modelled = _rows(modelled, "the modelled errors")
    if not (step != 0 and math.isfinite(step) and period > 0):
        raise ValueError("the step must be a finite, non-zero time and the period positive")
    measured = measured[measured[:, 0] >= step_at]
    modelled = modelled[modelled[:, 0] >= step_at]
    if cycles is not None:
        measured = measured[:cycles]
    if measured.shape[0] < MIN_CYCLES:
        raise ValueError(f"{measured.shape[0]} measured cycles after the step, fewer than {MIN_CYCLES}")
    partner = np.searchsorted(modelled[:, 0], measured[:, 0] - period / 4)
    if np.any(partner >= modelled.shape[0]) or \
            np.any(np.abs(modelled[np.minimum(partner, modelled.shape[0] - 1), 0] - measured[:, 0]) > period / 4):
        raise ValueError("a measured cycle has no modelled cycle at the same reference edge")
    difference = measured[:, 1] - modelled[partner, 1]
    return float(100 * np.max(np.abs(difference)) / abs(step))
