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
