import dataclasses

import numpy as np
import pytest

import model

LOCKED = model.Controls(run=1, en=1, band=7, g=3, n=20, m=5, s=0)
STEP_AT, STEP = 100e-9, 100e-12


def step_response(pump=True):
    params = dataclasses.replace(model.nominal(), leak_amps=(0.0, 0.0))
    if not pump:
        params = dataclasses.replace(params, up=(0.0,) * model.GAIN_CODES, dn=(0.0,) * model.GAIN_CODES)
    loop = model.Loop.in_lock(params, model.Reference(steps=[(STEP_AT, STEP)]), LOCKED)
    while loop.t < 600e-9:
        loop.advance(loop.t + 0.5e-9, LOCKED)
    return loop.phase_errors()


def test_a_run_agrees_with_itself_and_with_a_small_offset():
    closed = step_response()
    assert model.agreement_pct(closed, closed, STEP_AT, STEP, 4e-9) == 0
    shifted = closed + np.array([0.0, 5e-12])
    assert model.agreement_pct(shifted, closed, STEP_AT, STEP, 4e-9) == pytest.approx(5.0)
    assert model.agreement_pct(closed, shifted, STEP_AT, STEP, 4e-9) == pytest.approx(5.0)


def test_an_open_loop_fails_agreement():
    closed = step_response()
    open_loop = step_response(pump=False)
    # the step never decays without the pump, so the runs part by most of the step
    assert model.agreement_pct(open_loop, closed, STEP_AT, STEP, 4e-9) > 80
    assert model.agreement_pct(closed, open_loop, STEP_AT, STEP, 4e-9) > 80


def test_the_worst_cycle_is_found_in_either_order():
    rows = np.column_stack([1e-9 + 4e-9 * np.arange(12), np.zeros(12)])
    late = rows.copy()
    late[2, 1], late[9, 1] = 3e-12, -12e-12
    assert model.agreement_pct(late, rows, 0, STEP, 4e-9) == pytest.approx(12.0)
    late[2, 1], late[9, 1] = -12e-12, 3e-12
    assert model.agreement_pct(late, rows, 0, STEP, 4e-9) == pytest.approx(12.0)


def test_garbled_or_missing_cycles_fail():
    rows = np.column_stack([1e-9 + 4e-9 * np.arange(12), np.zeros(12)])
    with pytest.raises(ValueError):
        model.agreement_pct(rows, rows[:6], 0, STEP, 4e-9)
    with pytest.raises(ValueError):
        model.agreement_pct(rows[:5], rows, 0, STEP, 4e-9)
    bad = rows.copy()
    bad[3, 1] = np.nan
    with pytest.raises(ValueError):
        model.agreement_pct(bad, rows, 0, STEP, 4e-9)
    with pytest.raises(ValueError):
        model.agreement_pct(rows, rows, 0, 0.0, 4e-9)
    with pytest.raises(ValueError):
        model.agreement_pct([], rows, 0, STEP, 4e-9)
