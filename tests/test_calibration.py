import dataclasses

import pytest

import model
from model import calibration


def test_target_count_of_the_plan():
    assert calibration.target_count(3.8e9, 250e6) == pytest.approx(145.92)


def test_span_rises_with_the_target():
    corners = [model.nominal()]
    low = calibration.span(corners, 120)
    high = calibration.span(corners, 180)
    assert high["bandwidth_min"] > low["bandwidth_min"] * 1.2
    assert high["bandwidth_max"] > low["bandwidth_max"] * 1.2
    assert low["cal_fail"] == 0 and low["cases"] >= 9 * 5


def test_a_faster_ring_needs_a_lower_gain():
    params = model.nominal()
    # half as steep again about vpre, the fifth point of the plan's table
    steep = dataclasses.replace(params, ring_freq=tuple(tuple(row[4] + 1.5 * (f - row[4]) for f in row)
                                                        for row in params.ring_freq))
    plain = calibration.cases(params, 146, count_error=0)
    fast = calibration.cases(steep, 146, count_error=0)
    assert min(row["code"] for row in fast) < min(row["code"] for row in plain)
    # with exact counts g x Kvco lands within a g step and the secant's error of the target either way
    for row in plain + fast:
        assert 0.8 < model.gain(row["code"]) * row["kvco"] / 3.8e9 < 1.3
