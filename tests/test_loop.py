import importlib.util
import pathlib

import numpy as np
import pytest

from cuyclock import measure

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

PERIOD = 4e-9


def errors(values):
    values = np.asarray(values, dtype=float)
    return np.column_stack([2e-9 + PERIOD * np.arange(values.size), values])


def test_settled_time_is_the_edge_after_the_last_outlier():
    values = [100e-12, 60e-12, 30e-12, 12e-12, 6e-12] + [2e-12] * 40
    settled, final = loop.settled_time(errors(values), 1e-6)
    assert settled == pytest.approx(2e-9 + 4 * PERIOD)
    assert final == pytest.approx(2e-12)


def test_settled_time_sees_a_negative_approach():
    values = [-100e-12, -40e-12, -9e-12] + [-3e-12] * 40
    settled, final = loop.settled_time(errors(values), 1e-6)
    assert settled == pytest.approx(2e-9 + 3 * PERIOD)
    assert final == pytest.approx(-3e-12)


def test_a_run_still_moving_near_its_end_is_not_settled():
    values = [0.0] * 30 + [8e-12 * (-1) ** index for index in range(12)]
    with pytest.raises(measure.MeasureError):
        loop.settled_time(errors(values), 1e-6)


def test_ring_counts_per_div_period():
    ring = np.arange(0, 100) * 0.2e-9
    div = np.array([0.05e-9, 4.05e-9, 8.05e-9, 12.25e-9])
    assert list(loop.ring_counts(ring, div)) == [20, 20, 21]


def test_finished_run_reads_the_corner_from_its_header(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.os, "environ", {})
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.665\n.param fref=250000000.0\n.param tedge=2e-11\n")
    loop.finished_run(tmp_path)
    assert loop.os.environ["SIGNOFF_CORNER"] == "ss"
    assert float(loop.os.environ["SIGNOFF_VDD"]) == pytest.approx(0.665)
    assert loop.os.environ["SIGNOFF_DIR"] == str(tmp_path.resolve())


def test_finished_run_refuses_a_header_without_vdd(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.os, "environ", {})
    (tmp_path / "header.spice").write_text("* tt\n.param fref=250000000.0\n.param tedge=2e-11\n")
    with pytest.raises(measure.MeasureError):
        loop.finished_run(tmp_path)


def test_search_path_halves_towards_the_target():
    frequency = lambda band: 8e9 * 0.94 ** band  # noqa: E731
    assert loop.search_path(frequency, 5e9) == [8, 4, 6, 7, 8]


def test_search_path_goes_to_each_end():
    assert loop.search_path(lambda band: 1e9, 5e9) == [8, 4, 2, 1, 0]
    assert loop.search_path(lambda band: 9e9, 5e9) == [8, 12, 14, 15]


def test_filled_table_keeps_runs_and_fills_between():
    freqs = np.full((16, 2), np.nan)
    freqs[2] = [8e9, 4e9]
    freqs[4] = [2e9, 1e9]
    filled = loop.filled_table(freqs)
    assert filled[2] == pytest.approx([8e9, 4e9])
    assert filled[3] == pytest.approx([4e9, 2e9])
    assert filled[0] == pytest.approx([8e9, 4e9])
    assert filled[15] == pytest.approx([2e9, 1e9])


def test_filled_table_needs_one_band():
    with pytest.raises(measure.MeasureError):
        loop.filled_table(np.full((16, 2), np.nan))


def test_steady_currents_per_unit_of_n():
    slots = [(code, direction) for code in range(8) for direction in ("up", "dn")]
    currents = [(-1 if direction == "up" else 1) * (code + 1) * 20e-6 * (1.1 if direction == "dn" else 1)
                for code, direction in slots]
    up, dn = loop.steady_currents(currents, slots)
    assert up[0] == pytest.approx(1e-6)
    assert dn[7] == pytest.approx(8.8e-6)


def test_steady_currents_refuse_a_wrong_sign_or_a_short_sweep():
    slots = [(0, "up"), (0, "dn")]
    with pytest.raises(measure.MeasureError):
        loop.steady_currents([20e-6, 20e-6], slots)
    with pytest.raises(measure.MeasureError):
        loop.steady_currents([-20e-6], slots)


def pulse_waves(up, dn, rest, offsets):
    """A current into vctrl that puts rest - up x (x > 0) or rest - dn x (x < 0) into each cycle as one square
    pulse after the reference edge."""
    period = 4e-9
    rises = 2e-9 + period * np.arange(len(offsets))
    time_points = np.arange(0, rises[-1] + period, 1e-12)
    current = np.zeros_like(time_points)
    for rise, offset in zip(rises, offsets):
        charge = rest - (up if offset > 0 else dn) * offset
        picoseconds = np.rint((time_points - rise) * 1e12)
        inside = (picoseconds >= 0) & (picoseconds < 100)
        current[inside] = charge / 100e-12
    return time_points, current, rises, period


def test_pulse_currents_give_up_and_down_unswapped():
    offsets = (0.0, 0.0, 100e-12, 100e-12, -100e-12, -100e-12)
    time_points, current, rises, period = pulse_waves(40e-6, 44e-6, -0.1e-15, offsets)
    up, dn, rest = loop.pulse_currents(time_points, current, rises, offsets, period)
    assert up == pytest.approx(40e-6, rel=1e-3)
    assert dn == pytest.approx(44e-6, rel=1e-3)
    assert rest == pytest.approx(-0.1e-15, rel=1e-2)


def test_pulse_currents_need_both_sides():
    offsets = (0.0, 0.0, 100e-12, 100e-12)
    time_points, current, rises, period = pulse_waves(40e-6, 44e-6, 0.0, offsets)
    with pytest.raises(measure.MeasureError):
        loop.pulse_currents(time_points, current, rises, offsets, period)


def test_pulse_currents_refuse_a_pump_of_the_wrong_sign():
    offsets = (0.0, 0.0, 100e-12, 100e-12, -100e-12, -100e-12)
    time_points, current, rises, period = pulse_waves(-40e-6, 44e-6, 0.0, offsets)
    with pytest.raises(measure.MeasureError):
        loop.pulse_currents(time_points, current, rises, offsets, period)


def test_divider_start_puts_div_rise_on_time():
    frequency, ratio, high = 4.825e9, 20, 10
    phase, count = loop.divider_start(frequency, ratio, high, 2.99e-9)
    # d_osc rises first at (0.5 - phase) / f, and d_fdiv rises when its count passes ratio
    first = ((0.5 - phase / 360) % 1.0) / frequency
    edges = first + np.arange(40) / frequency
    rise = edges[ratio + 1 - count - 1]
    assert rise == pytest.approx(2.99e-9, abs=1e-15)
    assert 0 < count <= high


def test_divider_start_at_half_the_ring_frequency():
    phase, count = loop.divider_start(2.4125e9, 10, 5, 2.99e-9)
    first = ((0.5 - phase / 360) % 1.0) / 2.4125e9
    assert first + (10 - count) / 2.4125e9 == pytest.approx(2.99e-9, abs=1e-15)


def test_divider_start_refuses_an_early_rise():
    with pytest.raises(ValueError):
        loop.divider_start(5e9, 20, 10, 0.5e-9)


def square(time_points, period, first, vdd=0.7):
    return np.where(((time_points - first) % period) < period / 2, vdd, 0.0)


def test_start_from_ring_times_the_last_period():
    time_points = np.arange(0, 12e-9, 1e-12)
    ring_period = 200e-12
    waves = {"time": time_points, "v(ring)": square(time_points, ring_period, 10e-12),
             "v(div)": square(time_points, 20 * ring_period, 1.51e-9)}
    start, frequency = loop.start_from_ring({"vdd": 0.7}, waves)
    assert frequency == pytest.approx(5e9, rel=1e-4)
    assert start == pytest.approx(5.51e-9 - loop.DIV_LEAD, abs=2e-12)


def test_start_from_ring_refuses_a_wrong_count():
    time_points = np.arange(0, 12e-9, 1e-12)
    waves = {"time": time_points, "v(ring)": square(time_points, 210e-12, 10e-12),
             "v(div)": square(time_points, 4e-9, 1.51e-9)}
    with pytest.raises(measure.MeasureError):
        loop.start_from_ring({"vdd": 0.7}, waves)


def test_running_deck_state_names_nodes_as_in_the_whole_deck():
    time_points = np.array([0.0, 1e-9])
    waves = {"time": time_points, "v(xring.n1)": np.array([0.1, 0.3]), "v(div)": np.array([0.0, 0.7]),
             "v(xpre.n1#d)": np.array([0.0, 0.0]), "v(vctrl)": np.array([0.3, 0.3])}
    nodes = loop.running_deck_state(waves, 0.5e-9)
    assert nodes == {"xtop.xring.n1": pytest.approx(0.2), "div": pytest.approx(0.35)}


def test_running_deck_state_needs_the_ring():
    waves = {"time": np.array([0.0, 1e-9]), "v(div)": np.array([0.0, 0.7])}
    with pytest.raises(measure.MeasureError):
        loop.running_deck_state(waves, 0.5e-9)


def test_merged_windows_join_close_windows_on_one_grid():
    gap = 1e-12
    merged = loop.merged_windows([(10e-12, 20.5e-12), (21e-12, 30e-12), (100e-12, 110e-12)], gap)
    assert len(merged) == 2
    assert merged[0][0] == pytest.approx(10e-12)
    assert merged[0][1] == pytest.approx(30e-12)
    assert merged[1] == pytest.approx([100e-12, 110e-12])


def test_envelope_rises_and_falls_once_a_window():
    text = loop.envelope(loop.merged_windows([(10e-12, 20e-12), (21e-12, 30e-12)], 1e-12), 1e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert levels == [0.0, 0.0, 1.0, 1.0, 0.0]
