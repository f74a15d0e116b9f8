import re

import numpy as np
import pytest

from cuyclock import duty
from cuyclock.measure import MeasureError

VDD = 0.7
PERIOD = 250e-12


def train(high, edge=10e-12, periods=4, step=0.5e-12, first=20e-12):
    """Trapezoid pulses whose width at half swing is high x PERIOD."""
    time = np.arange(0, periods * PERIOD, step)
    phase = (time - first + edge) % PERIOD - edge
    width = high * PERIOD
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((width + edge / 2 - phase) / edge, 0, 1)
    return time, VDD * np.minimum(rise, fall) * (time >= first - edge / 2)


NETLIST = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=1
.ends inv

.subckt wide a y vdd vss
""" + "\n".join(f"Nn{index} y a vss vss nmos_lvt nfin=1" for index in range(400)) + """
.ends wide

.subckt res a b
R1 a b 1k
.ends res
"""


def test_pulse_duty_and_mean():
    time, signal = train(0.40)
    value, mean = duty.pulse(time, signal, VDD / 2, 100e-12, PERIOD)
    assert value == pytest.approx(0.40, abs=1e-4)
    assert mean == pytest.approx(0.40 * VDD, rel=1e-3)


def test_pulse_of_the_inverse_reads_the_other_phase():
    time, signal = train(0.40)
    value, mean = duty.pulse(time, VDD - signal, VDD / 2, 100e-12, PERIOD)
    assert value == pytest.approx(0.60, abs=1e-3)
    assert mean == pytest.approx(0.60 * VDD, rel=2e-3)


def test_pulse_needs_the_right_period():
    time, signal = train(0.40)
    with pytest.raises(MeasureError):
        duty.pulse(time, signal, VDD / 2, 100e-12, 2 * PERIOD)
    value, mean = duty.pulse(time, signal, VDD / 2, 200e-12, PERIOD / 2)
    assert value == pytest.approx(0.80, abs=1e-4)


def test_pulse_fails_past_the_waveform():
    time, signal = train(0.40)
    with pytest.raises(MeasureError):
        duty.pulse(time, signal, VDD / 2, time[-1] - 10e-12, PERIOD)


def test_a_vanished_pulse_reads_as_a_level():
    time, signal = train(0.40)
    low = np.full_like(time, 0.02)
    assert duty.pulse(time, low, VDD / 2, 0, PERIOD) == pytest.approx((0.0, 0.02))
    assert duty.pulse(time, VDD - low, VDD / 2, 0, PERIOD) == pytest.approx((1.0, VDD - 0.02))
    # a runt below half supply still counts in the mean
    runt = np.where((time > 300e-12) & (time < 320e-12), 0.3, 0.0)
    value, mean = duty.pulse(time, runt, VDD / 2, 250e-12, PERIOD)
    assert value == 0.0 and mean == pytest.approx(0.3 * 20e-12 / PERIOD, rel=0.05)


def test_width_fails_when_the_pulse_comes_a_period_late():
    time, signal = train(0.40)
    signal[time < 500e-12] = 0
    with pytest.raises(MeasureError):
        duty.width(time, signal, VDD / 2, 100e-12, PERIOD)
    assert duty.pulse(time, signal, VDD / 2, 100e-12, PERIOD) == (0.0, 0.0)
    assert duty.width(time, signal, VDD / 2, 400e-12, PERIOD) == pytest.approx(0.40, abs=1e-4)


def test_pulse_longer_than_a_period_reads_high():
    time = np.arange(0, 1e-9, 0.5e-12)
    signal = VDD * ((time > 100e-12) & (time < 500e-12))
    value, mean = duty.pulse(time, signal, VDD / 2, 50e-12, PERIOD)
    assert value == 1.0 and mean == pytest.approx(VDD, rel=0.01)


def test_pulse_fails_on_a_pulse_that_never_falls():
    time = np.arange(0, 1e-9, 1e-12)
    signal = VDD * np.clip((time - 100e-12) / 10e-12, 0, 1)
    with pytest.raises(MeasureError):
        duty.pulse(time, signal, VDD / 2, 0, PERIOD)


def test_pulse_fails_on_a_garbled_waveform():
    time, signal = train(0.40)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(MeasureError):
        duty.pulse(time, signal, VDD / 2, 100e-12, PERIOD)


def test_pulse_of_a_wide_pulse_keeps_its_mean():
    time, signal = train(0.90)
    value, mean = duty.pulse(time, signal, VDD / 2, 100e-12, PERIOD)
    assert value == pytest.approx(0.90, abs=1e-4)
    assert mean == pytest.approx(0.90 * VDD, rel=1e-3)


def test_width_of_a_known_pulse_and_of_its_inverse():
    time, signal = train(0.40)
    assert duty.width(time, signal, VDD / 2, 100e-12, PERIOD) == pytest.approx(0.40, abs=1e-4)
    assert duty.width(time, VDD - signal, VDD / 2, 100e-12, PERIOD) == pytest.approx(0.60, abs=1e-3)
    assert duty.width(time, signal, VDD / 2, 100e-12, 2 * PERIOD) == pytest.approx(0.20, abs=1e-4)


def test_width_fails_without_a_whole_pulse():
    time, signal = train(0.40)
    with pytest.raises(MeasureError):
        duty.width(time, signal, VDD / 2, time[-1] - 10e-12, PERIOD)
    step = VDD * np.clip((time - 200e-12) / 10e-12, 0, 1)
    with pytest.raises(MeasureError):
        duty.width(time, step, VDD / 2, 0, PERIOD)
    garbled = signal.copy()
    garbled[100] = np.inf
    with pytest.raises(MeasureError):
        duty.width(time, garbled, VDD / 2, 0, PERIOD)


def test_pulse_fails_when_a_glitch_sits_beside_it():
    time, signal = train(0.40)
    glitch = (time > 385e-12) & (time < 388e-12)
    signal[glitch] = VDD
    with pytest.raises(MeasureError):
        duty.pulse(time, signal, VDD / 2, 100e-12, PERIOD)


def test_threshold_in_both_senses():
    levels = [-0.010, -0.005, 0.0, 0.005, 0.010]
    assert duty.threshold(levels, [0, 0, 0, 1, 1], rising=True) == pytest.approx(0.0025)
    assert duty.threshold(levels, [1, 1, 1, 0, 0], rising=False) == pytest.approx(0.0025)
    assert duty.threshold(levels[::-1], [1, 1, 0, 0, 0], rising=True) == pytest.approx(0.0025)


def test_threshold_fails_on_the_wrong_sense_or_crossed_decisions():
    levels = [-0.010, -0.005, 0.0, 0.005, 0.010]
    with pytest.raises(MeasureError):
        duty.threshold(levels, [0, 0, 0, 1, 1], rising=False)
    with pytest.raises(MeasureError):
        duty.threshold(levels, [0, 1, 0, 1, 1], rising=True)


def test_threshold_fails_on_missing_or_garbled_decisions():
    with pytest.raises(MeasureError):
        duty.threshold([0.0, 0.01], [1, 1], rising=True)
    with pytest.raises(MeasureError):
        duty.threshold([], [], rising=True)
    with pytest.raises(MeasureError):
        duty.threshold([0.0, 0.01], [0, 2], rising=True)
    with pytest.raises(MeasureError):
        duty.threshold([0.0, 0.01], [0], rising=True)


def test_decision_sense_and_swap():
    assert duty.decision(0.005, 0.0, swap=0) == 1
    assert duty.decision(-0.005, 0.0, swap=0) == 0
    assert duty.decision(0.005, 0.0, swap=1) == 0
    assert duty.decision(-0.005, 0.0, swap=1) == 1
    # a threshold of +8 mV turns a figure of +5 mV into a low reading
    assert duty.decision(0.005, 0.008, swap=0) == 0
    assert duty.decision(0.005, 0.008, swap=1) == 1


def test_forced_offset_reverses_with_the_swap():
    assert duty.decision(0.005, 0.0, swap=0, forced=-0.008) == 0
    assert duty.decision(0.005, 0.0, swap=0, forced=0.008) == 1
    assert duty.decision(0.005, 0.0, swap=1, forced=-0.008) == 0
    assert duty.decision(0.005, 0.0, swap=1, forced=0.008) == 1
    assert duty.boundary(0.002, 0, 0.010) == pytest.approx(-0.008)
    assert duty.boundary(0.002, 1, 0.010) == pytest.approx(0.012)


def complement(time, signal, lead):
    """repb as the complement of a pulse train, its edges lead earlier."""
    return VDD - np.interp(time + lead, time, signal)


def test_pair_means_of_a_known_train():
    time, rep = train(0.40)
    repb = complement(time, rep, 5e-12)
    mean_rep, mean_repb, high = duty.pair_means(time, rep, repb, VDD / 2, VDD, 100e-12, PERIOD)
    assert high == pytest.approx(0.40, abs=1e-4)
    assert mean_rep == pytest.approx(0.40 * VDD, rel=1e-3)
    assert mean_repb == pytest.approx(0.60 * VDD, rel=1e-3)
    # the figure has the sign of rep's duty above 50 %
    time, rep = train(0.60)
    mean_rep, mean_repb, _ = duty.pair_means(time, rep, complement(time, rep, 5e-12), VDD / 2, VDD, 100e-12,
                                             PERIOD)
    assert mean_rep - mean_repb == pytest.approx(0.2 * VDD, rel=5e-3)


def test_pair_means_keeps_neighbours_out():
    # the pulse after the measured one is 60 ps wider and the one before 60 ps narrower
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    widths = [0.40 * PERIOD - 60e-12, 0.40 * PERIOD, 0.40 * PERIOD + 60e-12, 0.40 * PERIOD]
    rep = np.zeros_like(time)
    for index, width in enumerate(widths):
        start = 20e-12 + index * PERIOD
        rep += VDD * np.clip(np.minimum((time - start) / 10e-12 + 0.5, (start + width - time) / 10e-12 + 0.5), 0, 1)
    mean_rep, mean_repb, high = duty.pair_means(time, rep, complement(time, rep, 3e-12), VDD / 2, VDD, 200e-12,
                                                PERIOD)
    assert high == pytest.approx(0.40, abs=1e-3)
    assert mean_rep == pytest.approx(0.40 * VDD, rel=2e-3)
    assert mean_repb == pytest.approx(0.60 * VDD, rel=2e-3)


def test_pair_means_reads_a_merged_pulse_as_a_level():
    time, rep = train(0.40)
    low = np.full_like(time, 0.01)
    mean_rep, mean_repb, high = duty.pair_means(time, low, VDD - low, VDD / 2, VDD, 100e-12, PERIOD)
    assert (mean_rep, mean_repb, high) == pytest.approx((0.01, VDD - 0.01, 0.0))


def test_pair_means_fails_on_missing_or_garbled_input():
    time, rep = train(0.40)
    repb = complement(time, rep, 5e-12)
    with pytest.raises(MeasureError):
        duty.pair_means(time, rep, repb[:-1], VDD / 2, VDD, 100e-12, PERIOD)
    with pytest.raises(MeasureError):
        duty.pair_means(time, rep, repb, VDD / 2, VDD, time[-1] - 10e-12, PERIOD)
    # repb that never falls near rep's rise
    with pytest.raises(MeasureError):
        duty.pair_means(time, rep, np.full_like(time, VDD), VDD / 2, VDD, 100e-12, PERIOD)
    garbled = rep.copy()
    garbled[700] = np.nan
    with pytest.raises(MeasureError):
        duty.pair_means(time, garbled, repb, VDD / 2, VDD, 100e-12, PERIOD)


def test_null_code_between_adjacent_codes():
    assert duty.null_code({60: -0.030, 70: -0.006, 71: 0.002, 90: 0.1}) == pytest.approx(70.75)
    assert duty.null_code({71: 0.002, 70: -0.006}) == pytest.approx(70.75)
    with pytest.raises(MeasureError):
        duty.null_code({60: -0.030, 70: 0.010})
    with pytest.raises(MeasureError):
        duty.null_code({60: 0.010, 61: 0.020})
    # a falling figure has no null for a rising search
    with pytest.raises(MeasureError):
        duty.null_code({60: 0.010, 61: -0.020})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    cases = [{"duty": 0.48}, {"duty": 0.53}, {"duty": 0.505}][::order]
    assert duty.worst_case(cases, lambda case: case["duty"] - 0.5)["duty"] == 0.53
    cases = [{"duty": 0.47}, {"duty": 0.52}][::order]
    assert duty.worst_case(cases, lambda case: case["duty"] - 0.5)["duty"] == 0.47


def test_worst_case_of_nothing_fails():
    with pytest.raises(MeasureError):
        duty.worst_case([], lambda case: case)


def test_mismatch_copies_every_device_with_its_seed():
    first = duty.with_mismatch(NETLIST, ["inv", "wide"], 3, 0.015, "_s3")
    again = duty.with_mismatch(NETLIST, ["inv", "wide"], 3, 0.015, "_s3")
    other = duty.with_mismatch(NETLIST, ["inv", "wide"], 4, 0.015, "_s4")
    assert first == again and first != other.replace("_s4", "_s3")
    assert ".subckt inv_s3 a y vdd vss" in first and ".ends wide_s3" in first
    draws = [float(value) for value in re.findall(r"delvtrand=(\S+)", first)]
    assert len(draws) == 402
    assert np.std(draws) == pytest.approx(0.015, rel=0.15)
    assert "nfin=2 delvtrand=" in first


def test_mismatch_fails_on_a_missing_cell_or_one_without_transistors():
    with pytest.raises(MeasureError):
        duty.with_mismatch(NETLIST, ["inv", "nand"], 1, 0.015, "_s1")
    with pytest.raises(MeasureError):
        duty.with_mismatch(NETLIST, ["res"], 1, 0.015, "_s1")
