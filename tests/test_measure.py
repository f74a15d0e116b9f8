import numpy as np
import pytest

from cuyclock.measure import MeasureError, crossings, grid_deviation, grid_error, mean_power, phase_errors, reference_phase_errors, worst

PERIOD = 200e-12


def square(edges_rise, edges_fall, stop, step=0.5e-12, vdd=0.7, edge=10e-12):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise, fall in zip(edges_rise, edges_fall):
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return time, vdd * level


def test_crossings_find_rising_and_falling_edges_apart():
    rises = 50e-12 + PERIOD * np.arange(10)
    falls = rises + 80e-12
    time, volts = square(rises, falls, 2.1e-9)
    assert np.allclose(crossings(time, volts, 0.35, rising=True), rises, atol=0.05e-12)
    assert np.allclose(crossings(time, volts, 0.35, rising=False), falls, atol=0.05e-12)


def test_grid_error_of_one_late_edge():
    edges = 50e-12 + PERIOD * np.arange(200)
    edges[120] += 3e-12
    # the mean of the deviations is 3 ps / 200, which the grid removes
    assert grid_error(edges, PERIOD, 0, 40e-9) == pytest.approx(3e-12 - 3e-12 / 200, abs=1e-16)
    deviation = grid_deviation(edges, PERIOD, 0, 40e-9)
    assert deviation[120] > 0 and deviation[119] < 0


def test_grid_error_of_early_edge_has_the_other_sign():
    edges = 50e-12 + PERIOD * np.arange(200)
    edges[7] -= 4e-12
    assert grid_deviation(edges, PERIOD, 0, 40e-9)[7] == pytest.approx(-4e-12 + 4e-12 / 200, abs=1e-16)
    assert grid_error(edges, PERIOD, 0, 40e-9) == pytest.approx(4e-12 - 4e-12 / 200, abs=1e-16)


def test_frequency_error_shows_as_a_ramp():
    # 0.01 % fast: 200 edges drift 4 ps end to end, so the worst is 2 ps from the mean
    edges = 50e-12 + PERIOD * (1 - 1e-4) * np.arange(200)
    assert grid_error(edges, PERIOD, 0, 40e-9) == pytest.approx(2e-12, rel=0.02)


def test_grid_error_fails_on_a_missing_edge_or_wrong_period():
    edges = 50e-12 + PERIOD * np.arange(200)
    with pytest.raises(MeasureError):
        grid_error(np.delete(edges, [50, 51]), PERIOD, 0, 40e-9)
    with pytest.raises(MeasureError):
        grid_error(edges, PERIOD / 2, 0, 40e-9)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -2e-3)
    current[500:] = -4e-3
    assert mean_power(time, current, 0.7, 0, 50e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert mean_power(time, current, 0.7, 50e-9, 100e-9) == pytest.approx(2.8e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_power(time, current, 0.7, 50e-9, 120e-9)


def test_worst_in_both_orders():
    assert worst([1.0, -5.0, 3.0]) == -5.0
    assert worst([3.0, -5.0, 1.0]) == -5.0
    assert worst([2.0, 7.0]) == 7.0
    assert worst([7.0, 2.0]) == 7.0
    with pytest.raises(MeasureError):
        worst([])


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(time, np.full(10, 0.3), 0.35)
    bad = np.full(11, 0.3)
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, bad, 0.35)


def test_phase_errors_sign_and_size():
    reference = 1e-9 + 4e-9 * np.arange(6)
    late = reference + 7e-12
    early = reference - 12e-12
    errors = phase_errors(reference, late, 4e-9)
    assert np.allclose(errors[:, 1], 7e-12, atol=1e-18)
    assert np.allclose(errors[:, 0], reference)
    assert np.allclose(phase_errors(reference, early, 4e-9)[:, 1], -12e-12, atol=1e-18)


def test_phase_errors_pick_the_nearest_edge_in_both_orders():
    reference = np.array([1e-9, 5e-9, 9e-9])
    divided = np.array([0.99e-9, 1.5e-9, 4.9e-9, 5.02e-9, 9.3e-9])
    errors = phase_errors(reference, divided, 4e-9)
    assert np.allclose(errors[:, 1], [-10e-12, 20e-12, 300e-12], atol=1e-18)


def test_phase_errors_fail_without_edges():
    with pytest.raises(MeasureError):
        phase_errors(np.array([1e-9]), np.array([1e-9, 5e-9]), 4e-9)
    with pytest.raises(MeasureError):
        phase_errors(np.array([1e-9, 5e-9]), np.array([30e-9, 40e-9]), 4e-9)


def test_reference_phase_errors_from_waveforms():
    time, ref = square(1e-9 + 4e-9 * np.arange(4), 3e-9 + 4e-9 * np.arange(4), 16e-9)
    _, div = square(1.008e-9 + 4e-9 * np.arange(4), 1.8e-9 + 4e-9 * np.arange(4), 16e-9)
    errors = reference_phase_errors({"time": time, "v(ref_in)": ref, "v(div)": div}, 0.7, 250e6)
    assert np.allclose(errors[:, 1], 8e-12, atol=0.05e-12)
    with pytest.raises(KeyError):
        reference_phase_errors({"time": time, "v(ref_in)": ref}, 0.7, 250e6)
