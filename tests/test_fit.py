import math

import numpy as np
import pytest

from model import fit


def square(period, stop, delay=0.0, step=1e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    return time, vdd * ((((time - delay) / period) % 1) < 0.5)


def test_frequency_and_rising_edges():
    time, volts = square(200e-12, 3e-9, delay=30e-12)
    edges = fit.rising(time, volts, 0.35)
    assert edges[0] == pytest.approx(30e-12, abs=1.1e-12)
    assert fit.frequency(edges, 10) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.frequency(edges[:3], 10)
    with pytest.raises(fit.FitError):
        fit.rising(time, volts[:-1], 0.35)


def test_delay_takes_the_latest_cause():
    cause = np.arange(10) * 200e-12
    effect = cause[1::4] + 31e-12
    assert fit.delay_after(cause, effect) == pytest.approx(31e-12)
    # an effect before the first cause is dropped, not measured from nothing
    assert fit.delay_after(cause + 50e-12, effect) == pytest.approx(181e-12)
    with pytest.raises(fit.FitError):
        fit.delay_after([], effect)


def test_filter_values_from_impedance():
    r, c1, c2 = 2.7e3 * 1.2, 70e-12 * 0.8, 1.6e-12 * 0.8
    freqs = np.logspace(3, 10, 71)
    s = 2j * np.pi * freqs
    impedance = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    found = fit.filter_values(freqs, impedance)
    assert found == pytest.approx((r, c1, c2), rel=1e-4)
    # swapped capacitors read as what they are
    swapped = 1 / (s * c1 + s * c2 / (1 + s * r * c2))
    assert fit.filter_values(freqs, swapped)[2] == pytest.approx(c1, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.filter_values(freqs, np.full(freqs.size, 1e3 + 0j))
    garbled = impedance.copy()
    garbled[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.filter_values(freqs, garbled)
    with pytest.raises(fit.FitError):
        fit.filter_values(freqs[:5], impedance[:5])


def test_preset_driver_limit_and_time_constant():
    capacitance, limit, tau, target = 71.6e-12, 170e-6, 10e-9, 0.3
    time = np.arange(0, 400e-9, 0.1e-9)
    reach = limit * tau / capacitance
    slew_end = (0.7 - target - reach) / (limit / capacitance)
    volts = np.where(time < slew_end, 0.7 - limit / capacitance * time,
                     target + reach * np.exp(-(time - slew_end) / tau))
    found = fit.preset_driver(time, volts, target, capacitance, 0.0)
    assert found[0] == pytest.approx(limit, rel=0.01)
    assert found[1] == pytest.approx(tau, rel=0.03)
    with pytest.raises(fit.FitError):
        fit.preset_driver(time, np.full_like(time, 0.7), target, capacitance, 0.0)


def test_settle_time():
    time = np.linspace(0, 100e-9, 1001)
    volts = 0.3 + 0.1 * np.exp(-time / 10e-9)
    assert fit.settle_time(time, volts, 0.3, 0.1 * math.exp(-3), 0.0) == pytest.approx(30e-9, abs=0.2e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, volts, 0.2, 1e-3, 0.0)


def test_slip_threshold_in_both_orders():
    offsets = [30e-12, 40e-12, 50e-12, 60e-12, -30e-12, -40e-12, -50e-12, -60e-12]
    slips = [0, 0, 1, 1, 0, 1, 1, 1]
    threshold, sides = fit.slip_threshold(offsets, slips)
    assert sides == pytest.approx([45e-12, 35e-12])
    assert threshold == pytest.approx(40e-12)
    assert fit.slip_threshold(offsets[::-1], slips[::-1])[0] == pytest.approx(40e-12)
    with pytest.raises(fit.FitError):
        fit.slip_threshold(offsets, [0] * 8)
    with pytest.raises(fit.FitError):
        fit.slip_threshold(offsets, [1, 0, 0, 0, 0, 1, 1, 1])


def test_count_difference():
    period = 4e-9
    fast = np.arange(0, 600e-9, 0.8e-9)
    slow = 600e-9 + np.arange(0, 400e-9, 0.9e-9)
    pclk = np.concatenate([fast, slow])
    a, b = fit.count_difference(pclk, 580e-9, 900e-9, period)
    assert a == 320
    assert b == round(256e-9 / 0.9e-9) or b == round(256e-9 / 0.9e-9) + 1
    with pytest.raises(fit.FitError):
        fit.count_difference(pclk, 900e-9, 580e-9, period)
    with pytest.raises(fit.FitError):
        fit.count_difference(pclk, 100e-9, 900e-9, period)
