import numpy as np
import pytest

from cuyclock.measure import MeasureError
from cuyclock.ring import largest_move, margin, nearest_band, vctrl_for

BANDS = 8.2e9 * 0.935 ** np.arange(16)
VOLTS = np.array([0.15, 0.25, 0.30, 0.35, 0.45])


def test_nearest_band_is_the_one_the_search_keeps():
    assert nearest_band(BANDS, 5.0e9) == int(np.argmin(np.abs(BANDS - 5.0e9)))
    assert nearest_band(BANDS, 9.0e9) == 0
    assert nearest_band(BANDS, 1.0e9) == 15
    # halfway between bands 3 and 4 on the low side of the middle keeps band 4
    middle = (BANDS[3] + BANDS[4]) / 2
    assert nearest_band(BANDS, middle - 1e6) == 4
    assert nearest_band(BANDS, middle + 1e6) == 3


def test_band_frequencies_in_the_wrong_order_or_garbled_fail():
    with pytest.raises(MeasureError):
        nearest_band(BANDS[::-1], 5e9)
    with pytest.raises(MeasureError):
        nearest_band([8e9, np.nan, 6e9], 5e9)
    with pytest.raises(MeasureError):
        nearest_band([], 5e9)


def test_vctrl_of_a_straight_tuning_curve():
    frequencies = 6.0e9 - 4.0e9 * VOLTS
    assert vctrl_for(VOLTS, frequencies, 5.0e9) == pytest.approx(0.25, abs=1e-6)
    assert vctrl_for(VOLTS, frequencies, 4.6e9) == pytest.approx(0.35, abs=1e-6)
    # twice the gain needs half the swing from the same top
    steeper = 6.0e9 - 8.0e9 * VOLTS
    assert vctrl_for(VOLTS, steeper, 5.0e9) == pytest.approx(0.125, abs=1e-6)


def test_vctrl_of_a_curved_tuning_curve_in_any_point_order():
    volts = np.linspace(0.10, 0.50, 9)
    frequencies = 5.8e9 - 5.0e9 * volts + 3.0e9 * volts ** 2
    exact = (5.0 - np.sqrt(25 - 12 * 0.8)) / 6
    shuffled = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert vctrl_for(volts[shuffled], frequencies[shuffled], 5.0e9) == pytest.approx(exact, abs=2e-4)


def test_target_out_of_reach_lands_outside_the_span():
    frequencies = 6.0e9 - 4.0e9 * VOLTS
    assert vctrl_for(VOLTS, frequencies, 5.8e9) == pytest.approx(0.05, abs=1e-6)
    assert vctrl_for(VOLTS, frequencies, 4.0e9) == pytest.approx(0.50, abs=1e-6)


def test_tuning_curve_with_the_wrong_sign_or_garbled_fails():
    with pytest.raises(MeasureError):
        vctrl_for(VOLTS, 4.0e9 + 4.0e9 * VOLTS, 5.0e9)
    with pytest.raises(MeasureError):
        vctrl_for(VOLTS, [6e9, 5.5e9, 5.6e9, 5e9, 4e9], 5.0e9)
    with pytest.raises(MeasureError):
        vctrl_for(VOLTS[:3], [6e9, 5e9], 5.5e9)
    with pytest.raises(MeasureError):
        vctrl_for([0.15, np.nan], [6e9, 5e9], 5.5e9)


def test_margin_is_the_least_distance_from_either_end():
    assert margin([0.20, 0.44], 0.15, 0.45) == pytest.approx(0.01)
    assert margin([0.44, 0.20], 0.15, 0.45) == pytest.approx(0.01)
    assert margin([0.16, 0.30], 0.15, 0.45) == pytest.approx(0.01)
    assert margin([0.30, 0.47], 0.15, 0.45) == pytest.approx(-0.02)
    assert margin([0.12, 0.30], 0.15, 0.45) == pytest.approx(-0.03)
    with pytest.raises(MeasureError):
        margin([], 0.15, 0.45)
    with pytest.raises(MeasureError):
        margin([0.3, np.nan], 0.15, 0.45)


def test_largest_move_keeps_its_sign_in_either_order():
    cold = np.array([5.0e9, 4.0e9])
    hot = np.array([5.075e9, 3.92e9])
    assert largest_move(cold, hot) == pytest.approx(-2.0)
    assert largest_move(cold[::-1], hot[::-1]) == pytest.approx(-2.0)
    assert largest_move(hot, cold) == pytest.approx(2.0 / 0.98, rel=1e-9)
    with pytest.raises(MeasureError):
        largest_move([5e9], [5e9, 4e9])
    with pytest.raises(MeasureError):
        largest_move([5e9, 0.0], [5e9, 4e9])
