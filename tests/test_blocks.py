import pathlib

import numpy as np
import pytest

from cuyclock.spice import SimulationError
from cuyclock import blocks
from model.fit import FitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_inner_node_of_the_filter(tmp_path):
    assert blocks.inner_node({"netlist": CASES / "filter_netlist.spice"}) == "inner"
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt loop_filter vctrl vtop pre vdd vss\nR1 vctrl vtop 1k\n.ends\n")
    with pytest.raises(SimulationError):
        blocks.inner_node({"netlist": plain})


def test_ring_plateaus_give_frequency_and_leakage():
    step = 1e-12
    time = np.arange(0, 6e-9, step)
    # 5 GHz, then 4 GHz from 3 ns, with 20 nA into the source
    phase = np.where(time < 3e-9, 5e9 * time, 15 + 4e9 * (time - 3e-9))
    waves = {"time": time, "v(ring)": 0.7 * (np.sin(2 * np.pi * phase) > 0), "i(vc)": np.full(time.size, 20e-9)}
    freqs, leaks = blocks.measure_ring({"vdd": 0.7}, waves, [(0.5e-9, 2.9e-9), (3.3e-9, 5.9e-9)])
    assert freqs == pytest.approx([5e9, 4e9], rel=2e-3)
    assert leaks == pytest.approx([20e-9, 20e-9], rel=1e-3)
    with pytest.raises(FitError):
        blocks.measure_ring({"vdd": 0.7}, waves, [(0.5e-9, 0.6e-9)])


def test_ac_raw_round_trip_and_garbled(tmp_path):
    freqs = np.logspace(3, 10, 8)
    values = 1 / (2j * np.pi * freqs * 1e-12)
    header = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 8\nVariables:\n"
              "\t0\tfrequency\tfrequency grid=3\n\t1\tv(vctrl)\tvoltage\nBinary:\n")
    table = np.column_stack([freqs.astype(complex), values]).astype("<c16")
    (tmp_path / "a.raw").write_bytes(header.encode() + table.tobytes())
    found_f, found_v = blocks.read_ac(tmp_path / "a.raw")
    assert found_f == pytest.approx(freqs)
    assert found_v == pytest.approx(values)
    (tmp_path / "b.raw").write_bytes(header.encode() + table.tobytes()[:40])
    with pytest.raises(SimulationError):
        blocks.read_ac(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: t\n")
    with pytest.raises(SimulationError):
        blocks.read_ac(tmp_path / "c.raw")


def test_running_state_holds_ring_and_prescaler_at_the_last_point():
    waves = {"time": np.array([0.0, 1e-9]), "v(xring.bi)": np.array([0.0, 0.35]),
             "v(xring.n1)": np.array([0.1, 0.62]), "v(xpre.q1)": np.array([0.7, 0.0]),
             "v(ring)": np.array([0.0, 0.7]), "v(vc)": np.array([0.15, 0.15]),
             "v(xring.nhead#d)": np.array([0.0, 0.69]), "i(vc)": np.array([1e-9, 2e-9])}
    rows = blocks.running_state(waves)
    text = " ".join(rows)
    assert all(row.startswith(".ic ") for row in rows)
    assert "v(xring.bi)=0.35" in text and "v(xring.n1)=0.62" in text
    assert "v(xpre.q1)=0" in text and "v(ring)=0.7" in text
    # sources' nodes, inner device nodes and currents are left out
    assert "v(vc)" not in text and "#" not in text and "i(vc)" not in text


def test_running_state_without_the_buffer_node_or_with_nan_fails():
    with pytest.raises(SimulationError):
        blocks.running_state({"time": np.array([0.0, 1e-9]), "v(xring.n1)": np.array([0.1, 0.6])})
    with pytest.raises(SimulationError):
        blocks.running_state({"time": np.array([0.0, 1e-9]), "v(xring.bi)": np.array([0.1, np.nan])})


def test_block_benches_refuses_unknown_decks_and_bands():
    setup = {"netlist": CASES / "filter_netlist.spice", "folder": ROOT}
    with pytest.raises(ValueError):
        blocks.block_benches(setup, decks=["ring", "noise"])
    with pytest.raises(ValueError):
        blocks.block_benches(setup, bands=[16])
