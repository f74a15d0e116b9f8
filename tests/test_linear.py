import math

import pytest

import model
from model import linear


def textbook(zeta, fn, delay=0.0):
    """A type II loop without C2: G = wn^2 (1 + s 2 zeta / wn) / s^2."""
    wn = 2 * math.pi * fn
    icp, n, c1 = 40e-6, 20, 70e-12
    kvco = wn ** 2 * n * c1 / icp
    r = 2 * zeta / (wn * c1)
    return linear.open_loop(icp, kvco, r, c1, 0.0, n, delay)


def test_type_ii_bandwidth_is_2_06_wn():
    gain_at = textbook(1 / math.sqrt(2), 2e6)
    assert model.bandwidth(gain_at) == pytest.approx(2.058 * 2e6, rel=2e-3)
    # the crossover lies at 1.554 wn, well apart from the bandwidth
    assert linear.crossover(gain_at) == pytest.approx(1.554 * 2e6, rel=2e-3)


def test_type_ii_phase_margin_and_delay():
    gain_at = textbook(1 / math.sqrt(2), 2e6)
    margin = model.phase_margin(gain_at)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(2) * 1.5538)), abs=0.05)
    # a delay takes 360 x fc x delay degrees at the same crossover
    delayed = model.phase_margin(textbook(1 / math.sqrt(2), 2e6, delay=2e-9))
    assert margin - delayed == pytest.approx(360 * 1.5538 * 2e6 * 2e-9, abs=0.05)


def test_plan_loop():
    figures = model.loop_figures(model.nominal(), 4.1e9, 3, 20)
    assert figures["bandwidth"] == pytest.approx(4.9e6, rel=0.01)
    assert figures["phase_margin"] == pytest.approx(68.7, abs=0.3)
    # twice the gain moves the bandwidth well up, and the sign of Kvco does not matter
    assert model.loop_figures(model.nominal(), 8.2e9, 3, 20)["bandwidth"] > 1.6 * figures["bandwidth"]
    assert model.loop_figures(model.nominal(), -4.1e9, 3, 20)["bandwidth"] == pytest.approx(figures["bandwidth"])


def test_open_loop_refuses_garbled_values():
    with pytest.raises(ValueError):
        linear.open_loop(-40e-6, 4e9, 2.7e3, 70e-12, 1.6e-12, 20)
    with pytest.raises(ValueError):
        linear.open_loop(40e-6, 4e9, 2.7e3, 0.0, 1.6e-12, 20)


def test_kvco_from_two_counts():
    # 39 counts at N / M = 4 over 64 cycles of 250 MHz and 150 mV
    assert model.kvco_estimate(1000, 961, 20, 5, 250e6, 0.15) == pytest.approx(39 * 4 * 250e6 / (64 * 0.15))
    # N / M enters once, not inverted
    assert model.kvco_estimate(1000, 961, 24, 6, 250e6, 0.15) == pytest.approx(4.0625e9)
    assert model.kvco_estimate(1000, 961, 23, 5, 250e6, 0.15) == pytest.approx(39 * 4.6 * 250e6 / 9.6)


def test_kvco_refuses_the_wrong_sign_and_garbled_counts():
    with pytest.raises(ValueError):
        model.kvco_estimate(961, 1000, 20, 5, 250e6, 0.15)
    with pytest.raises(ValueError):
        model.kvco_estimate(1000.5, 961, 20, 5, 250e6, 0.15)
    with pytest.raises(ValueError):
        model.kvco_estimate(None, 961, 20, 5, 250e6, 0.15)
    with pytest.raises(ValueError):
        model.kvco_estimate(1000, 961, 25, 6, 250e6, 0.15)
    with pytest.raises(ValueError):
        model.kvco_estimate(1000, 961, 20, 5, 250e6, -0.15)


def test_gain_code_at_the_table_ends():
    # T = 146 at N / M = 4: D = 36.5 is g = 1
    assert model.gain_code(37, 20, 5, 146) == 3
    assert model.gain_code(36, 20, 5, 146) == 3
    assert model.gain_code(61, 20, 5, 146) == 0
    assert model.gain_code(18, 20, 5, 146) == 7
    assert model.gain_code(44, 20, 5, 146) == 2 and model.gain_code(31, 20, 5, 146) == 4
    # outside T / 2.4 to T / 0.5
    assert model.gain_code(15, 20, 5, 146) is None
    assert model.gain_code(74, 20, 5, 146) is None
