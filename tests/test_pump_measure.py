import numpy as np
import pytest

from cuyclock.measure import (MeasureError, cycle_mean, decay_time_constant, held_level, high_pulses, largest_slope,
                              match_error, settle_time, slip_errors, static_phase_offset, sweep_cases, window_mean)


def approach(start, final, tau, stop=400e-9, step=0.1e-9):
    time = np.arange(0, stop, step)
    return time, final + (start - final) * np.exp(-time / tau)


def test_window_mean_of_a_step():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-6, 3e-6)
    assert window_mean(time, current, 2e-9, 4e-9) == pytest.approx(1e-6, rel=1e-9)
    assert window_mean(time, current, 6e-9, 9e-9) == pytest.approx(3e-6, rel=1e-9)
    assert window_mean(time, current, 3e-9, 7e-9) == pytest.approx(2e-6, rel=5e-3)


def test_window_mean_fails_outside_the_run_or_on_garbage():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(101), 8e-9, 12e-9)
    bad = np.ones(101)
    bad[40] = np.inf
    with pytest.raises(MeasureError):
        window_mean(time, bad, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.ones(100), 1e-9, 2e-9)


def test_cycle_mean_removes_a_large_ripple():
    # 2 uA of ripple at 5 GHz on a 20 nA mean; a 1 ns window that is not whole cycles misses by far more
    time = np.arange(0, 4e-9, 0.2e-12)
    current = 20e-9 + 2e-6 * np.sin(2 * np.pi * 5e9 * time)
    edges = 0.1e-9 + 0.2e-9 * np.arange(19)
    assert cycle_mean(time, current, edges, 0.5e-9, 3.6e-9) == pytest.approx(20e-9, abs=0.5e-9)
    assert abs(window_mean(time, current, 0.55e-9, 1.6e-9) - 20e-9) > 50e-9
    with pytest.raises(MeasureError):
        cycle_mean(time, current, edges, 0.5e-9, 0.8e-9)


def test_settle_time_from_above_and_below():
    # 0.4 V to within 20 mV of the target takes tau x ln(20)
    time, falling = approach(0.7, 0.3, 20e-9)
    assert settle_time(time, falling, 0.3, 0.02, 0, 300e-9) == pytest.approx(20e-9 * np.log(20), rel=1e-3)
    time, rising = approach(0.1, 0.3, 10e-9)
    assert settle_time(time, rising, 0.3, 0.02, 0, 300e-9) == pytest.approx(10e-9 * np.log(10), rel=1e-3)
    # counted from start, not from the beginning of the run
    assert settle_time(time, rising, 0.3, 0.02, 5e-9, 300e-9) == pytest.approx(10e-9 * np.log(10) - 5e-9, rel=1e-3)


def test_settle_time_takes_the_last_entry_into_the_band():
    time = np.linspace(0, 100e-9, 1001)
    # in the band from 10 to 30 ns, out again until 60 ns
    signal = np.where((time > 10e-9) & (time < 30e-9), 0.30, 0.40)
    signal = np.where(time >= 60e-9, 0.30, signal)
    assert settle_time(time, signal, 0.3, 0.02, 0, 100e-9) == pytest.approx(60e-9, abs=0.1e-9)


def test_settle_time_fails_when_not_settled():
    time, signal = approach(0.7, 0.3, 200e-9)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.3, 0.02, 0, 300e-9)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.3, 0.02, 0, 500e-9)


def test_held_level_of_a_settled_and_a_moving_signal():
    time, signal = approach(0.45, 0.30, 10e-9)
    assert held_level(time, signal, 200e-9, 20e-9, 1e-3) == pytest.approx(0.30, abs=1e-6)
    time, signal = approach(0.15, 0.30, 30e-9)
    # 10 mV short of 0.30 V and still rising 10 mV over the last 20 ns
    with pytest.raises(MeasureError):
        held_level(time, signal, 80e-9, 20e-9, 1e-3)
    assert held_level(time, signal, 300e-9, 20e-9, 1e-3) == pytest.approx(0.30, abs=1e-5)
    with pytest.raises(MeasureError):
        held_level(time, signal, 500e-9, 20e-9, 1e-3)


def test_high_pulses_give_rise_and_width():
    time = np.arange(0, 3e-9, 0.5e-12)
    signal = np.zeros_like(time)
    for rise, width in [(0.5e-9, 40e-12), (1.5e-9, 55e-12), (2.98e-9, 100e-12)]:
        signal[(time >= rise) & (time < rise + width)] = 0.7
    pulses = high_pulses(time, signal, 0.35, 0, 3e-9)
    # the last pulse has no fall inside the run and is left out
    assert len(pulses) == 2
    assert pulses[0][0] == pytest.approx(0.5e-9, abs=1e-12)
    assert [width for _, width in pulses] == pytest.approx([40e-12, 55e-12], abs=1e-12)
    assert high_pulses(time, signal, 0.35, 1e-9, 1.4e-9) == []


def test_decay_time_constant_of_both_signs():
    time, falling = approach(0.45, 0.30, 15e-9)
    assert decay_time_constant(time, falling, 0.30, 0.03, 0.005) == pytest.approx(15e-9, rel=0.02)
    time, rising = approach(0.15, 0.30, 30e-9)
    assert decay_time_constant(time, rising, 0.30, 0.03, 0.005) == pytest.approx(30e-9, rel=0.02)


def test_decay_time_constant_fails_without_an_approach():
    time, signal = approach(0.45, 0.40, 15e-9)
    with pytest.raises(MeasureError):
        decay_time_constant(time, signal, 0.30, 0.03, 0.005)
    with pytest.raises(MeasureError):
        decay_time_constant(time, signal, 0.40, 0.005, 0.03)


def test_largest_slope_in_both_orders():
    time = np.linspace(0, 100e-9, 1001)
    # 1 V/us from 10 to 30 ns, then -3 V/us from 50 to 60 ns
    first = np.interp(time, [0, 10e-9, 30e-9, 50e-9, 60e-9, 100e-9], [0, 0, 0.02, 0.02, -0.01, -0.01])
    assert largest_slope(time, first, 0, 100e-9, 5e-9) == pytest.approx(3e6, rel=0.01)
    second = np.interp(time, [0, 10e-9, 20e-9, 50e-9, 70e-9, 100e-9], [0, 0, -0.03, -0.03, -0.01, -0.01])
    assert largest_slope(time, second, 0, 100e-9, 5e-9) == pytest.approx(3e6, rel=0.01)
    with pytest.raises(MeasureError):
        largest_slope(time, first, 0, 100e-9, 200e-9)


def test_match_error_in_both_orders():
    assert match_error(20e-6, 19e-6) == pytest.approx(200 / 39, rel=1e-9)
    assert match_error(19e-6, 20e-6) == pytest.approx(200 / 39, rel=1e-9)
    assert match_error(48e-6, 48e-6) == 0
    with pytest.raises(MeasureError):
        match_error(20e-6, -19e-6)


def test_static_phase_offset():
    # 140 nA against 19 uA over a 4 ns reference period
    assert static_phase_offset(140e-9, 19e-6, 250e6) == pytest.approx(29.47e-12, rel=1e-3)
    assert static_phase_offset(-140e-9, 19e-6, 250e6) == pytest.approx(29.47e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        static_phase_offset(140e-9, 0, 250e6)


def test_slip_errors_judge_each_side():
    errors = np.array([0, 30, -30, 70, -70, 50]) * 1e-12
    right = [False, False, False, True, True, True]
    assert slip_errors(right, errors, 30e-12, 70e-12) == 0
    # the 50 ps cycle lies between the bounds and is not judged
    assert slip_errors([False, False, False, True, True, False], errors, 30e-12, 70e-12) == 0
    assert slip_errors([True, False, False, True, False, True], errors, 30e-12, 70e-12) == 2
    assert slip_errors([False, False, True, False, True, True], errors, 30e-12, 70e-12) == 2


def test_slip_errors_count_a_missing_reading_and_fail_on_a_short_list():
    errors = np.array([0, 70]) * 1e-12
    assert slip_errors([None, True], errors, 30e-12, 70e-12) == 1
    with pytest.raises(MeasureError):
        slip_errors([False], errors, 30e-12, 70e-12)
    with pytest.raises(MeasureError):
        slip_errors([], [], 30e-12, 70e-12)


def test_sweep_cases_finds_each_whole_case_once():
    # ngspice's sum of steps lands a little off the whole cases
    sweep = np.arange(0, 60.5) * 0.05 + 1e-9
    assert sweep_cases(sweep, 3, 20) == [0, 20, 40]
    assert sweep_cases(sweep[::-1], 3, 20) == [60, 40, 20]


def test_sweep_cases_fails_on_a_short_or_garbled_sweep():
    sweep = np.arange(0, 40) * 0.05
    with pytest.raises(MeasureError):
        sweep_cases(sweep, 3, 20)
    with pytest.raises(MeasureError):
        sweep_cases(np.concatenate([sweep, sweep]), 2, 20)
    bad = np.arange(0, 41) * 0.05
    bad[20] = np.nan
    with pytest.raises(MeasureError):
        sweep_cases(bad, 3, 20)
