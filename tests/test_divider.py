import numpy as np
import pytest

from cuyclock import divider
from cuyclock.measure import MeasureError
from cuyclock.spice import SimulationError

PERIOD = 200e-12
PCLK_LAG = 30e-12
DIV_LAG = 45e-12


def divided(ratios, period=PERIOD, start=10):
    """Clock, pclk and div edges of a divider that runs through the given ratios, one div period each.

    Each div period holds S pclk periods of 5 clock cycles and M - S of 4.
    """
    clock = []
    pclk = []
    div = []
    index = start
    for ratio in ratios:
        modulus, swallow = ratio // 4, ratio % 4
        pattern = [4] * (modulus - swallow) + [5] * swallow
        div.append(index * period + PCLK_LAG + DIV_LAG)
        for cycles in pattern:
            pclk.append(index * period + PCLK_LAG)
            index += cycles
    div.append(index * period + PCLK_LAG + DIV_LAG)
    pclk.append(index * period + PCLK_LAG)
    clock = np.arange(0, index + 10) * period
    return clock, np.array(pclk), np.array(div)


def schedule_for(div, ratios, period=PERIOD, step=1e-12):
    """A constant source frequency, with each ratio set half a clock cycle after the div edge that starts its period."""
    time = np.arange(0, div[-1] + 5 * period, step)
    ratio = np.full(time.size, ratios[0])
    for edge, value in zip(div[:-1], ratios):
        ratio[time >= edge + 0.5 * period] = value
    return divider.Schedule(time, time / period, ratio)


def test_pins_decode_to_n():
    assert divider.ratio_of(1, 0, 1, 0, 1) == 21
    assert divider.ratio_of(1, 1, 0, 0, 0) == 24
    assert divider.ratio_of(1, 0, 0, 1, 0) == 18
    assert divider.ratio_of(1, 0, 0, 0, 1) == 17


def test_every_ratio_of_a_working_divider_passes():
    ratios = [16, 16, 16] + list(range(16, 25))
    clock, pclk, div = divided(ratios)
    periods = divider.check_run(schedule_for(div, ratios), div, pclk)
    assert {p["ratio"] for p in periods} == set(range(16, 25))
    assert all(p["passed"] for p in periods)
    assert divider.ratio_errors(periods, 5.0) == 0
    lengths = {p["ratio"]: p["length"] for p in periods}
    assert lengths[23] == pytest.approx(23, abs=1e-6)


def test_one_cycle_too_many_fails_that_ratio_only():
    ratios = [16, 16, 16] + list(range(16, 25))
    clock, pclk, div = divided(ratios[:-2] + [24, 24])
    periods = divider.check_run(schedule_for(div, ratios), div, pclk)
    failed = [p["ratio"] for p in periods if not p["passed"]]
    assert failed == [23]
    assert divider.ratio_errors(periods, 5.0) == 1


def test_a_pclk_period_of_six_fails_even_when_the_div_period_is_right():
    # 6 + 4 + 4 + 4 is 18 clock cycles, but the prescaler divided by 6
    clock, pclk, div = divided([16, 16, 18, 18])
    first = div[2] - DIV_LAG
    pclk = np.sort(np.concatenate([pclk[pclk < first + 1e-12], first + PERIOD * np.array([6, 10, 14]), pclk[pclk > div[-2]]]))
    periods = divider.check_run(schedule_for(div, [16, 16, 18, 18]), div, pclk)
    wrong = [p for p in periods if p["first"] == div[2]]
    assert len(wrong) == 1 and not wrong[0]["passed"]
    assert "pclk" in wrong[0]["reason"]


def test_a_period_with_a_frequency_step_is_not_judged():
    clock, pclk, div = divided([18] * 6)
    time = np.arange(0, div[-1] + 5 * PERIOD, 1e-12)
    cycles = time / PERIOD
    # the source runs 10 % faster from the middle of the fourth period on
    middle = (div[3] + div[4]) / 2
    cycles = np.where(time > middle, middle / PERIOD + (time - middle) / PERIOD * 1.1, cycles)
    schedule = divider.Schedule(time, cycles, np.full(time.size, 18))
    periods = divider.check_run(schedule, div, pclk)
    firsts = [p["first"] for p in periods]
    assert div[3] not in firsts
    assert all(p["passed"] for p in periods if p["first"] < div[3])
    assert len([p for p in periods if p["first"] < div[3]]) == 3


def test_a_ratio_never_held_counts_as_an_error():
    ratios = [16, 16, 16, 17, 18]
    clock, pclk, div = divided(ratios)
    periods = divider.check_run(schedule_for(div, ratios), div, pclk)
    assert divider.ratio_errors(periods, 5.0) == 6
    assert divider.ratio_errors(periods, 1.8) == 9


def test_speed_range_in_both_orders():
    results = {1.8: True, 5.0: True, 15.0: True, 16.0: True, 17.0: False, 18.0: True}
    assert divider.speed_range(results, 5.0) == (1.8, 16.0)
    assert divider.speed_range(dict(reversed(list(results.items()))), 5.0) == (1.8, 16.0)
    results[1.8] = False
    assert divider.speed_range(results, 5.0) == (5.0, 16.0)
    results[5.0] = False
    assert divider.speed_range(results, 5.0) == (None, None)


def test_delays_of_known_edges():
    ratios = [16, 16, 21, 21, 21]
    clock, pclk, div = divided(ratios)
    # mc rises once in each period at N = 21, 20 ps after the pclk edge that ends the first pclk period
    mc = div[2:-1] - DIV_LAG + PERIOD * 4 + 20e-12
    periods = divider.check_run(schedule_for(div, ratios), div, pclk)
    tdiv, mc_delay = divider.delays(periods, dict(ring=clock, pclk=pclk, mc=mc))
    assert tdiv == pytest.approx((PCLK_LAG + DIV_LAG) * 1e12, abs=1e-6)
    assert mc_delay == pytest.approx(20, abs=1e-6)


def test_delays_fail_without_a_period_at_21():
    clock, pclk, div = divided([16, 16, 20, 20])
    periods = divider.check_run(schedule_for(div, [16, 16, 20, 20]), div, pclk)
    with pytest.raises(MeasureError):
        divider.delays(periods, dict(ring=clock, pclk=pclk, mc=pclk + 20e-12))


def test_garbled_schedule_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        divider.Schedule(time, np.zeros(1001), np.full(1001, 18))
    with pytest.raises(MeasureError):
        divider.Schedule(time, time / PERIOD, np.full(1000, 18))
    cycles = time / PERIOD
    cycles[500] = np.nan
    with pytest.raises(MeasureError):
        divider.Schedule(time, cycles, np.full(1001, 18))


def test_missing_or_unfinished_run_fails(tmp_path):
    with pytest.raises(OSError):
        divider.main(tmp_path)
    (tmp_path / "run.log").write_text("cpu_s = 12.0\n")
    with pytest.raises(SimulationError):
        divider.main(tmp_path)
    (tmp_path / "run.log").write_text("cpu_s = 12.0\ncuyclock_run_finished = 1\n")
    with pytest.raises(SimulationError):
        divider.main(tmp_path)
