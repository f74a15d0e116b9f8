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
    with pytest.raises(ValueError):
        blocks.block_benches(setup, decks=["first"])


def pump_waves(currents):
    count = len(currents)
    return {"v-sweep": np.arange(count, dtype=float), "i(vctrl)": np.array(currents, dtype=float),
            "v(vpre)": np.full(count, 0.3), "v(vcal)": np.full(count, 0.45)}


def test_pump_sweep_gives_unit_currents_and_ratio_scale():
    slots = blocks.pump_deck({"vdd": 0.7})[2]
    currents = []
    for n, code, kind in slots:
        if kind in ("up", "dn"):
            # 2 uA x g per unit of n, 1 % more down than up, and n = 16 reading 10 % high
            value = n * 2e-6 * 2 ** ((code - 3) / 4) * (1.01 if kind == "dn" else 1.0) * (1.1 if n == 16 else 1.0)
            currents.append(-value if kind == "up" else value)
        else:
            currents.append(1e-9)
    found = blocks.pump_figures(pump_waves(currents), slots)
    assert found["up"][3] == pytest.approx(2e-6, rel=1e-9)
    assert found["dn"][3] == pytest.approx(2.02e-6, rel=1e-9)
    assert found["up"][7] == pytest.approx(4e-6, rel=1e-9)
    assert found["ratio_scale"][0] == pytest.approx(1.1, rel=1e-9)
    assert found["ratio_scale"][4] == pytest.approx(1.0, rel=1e-9)
    assert found["pump_leak"] == pytest.approx([1e-9] * 3)
    assert found["vpre"] == pytest.approx(0.3)


def test_pump_sweep_with_a_swapped_sign_or_a_short_sweep_fails():
    slots = blocks.pump_deck({"vdd": 0.7})[2]
    currents = [(-1 if kind == "up" else 1) * 40e-6 for _, _, kind in slots]
    # every current with the wrong sign reads as no current
    with pytest.raises(FitError):
        blocks.pump_figures(pump_waves([-value for value in currents]), slots)
    with pytest.raises(SimulationError):
        blocks.pump_figures(pump_waves(currents[:-1]), slots)


def test_first_pulses_against_the_settled_currents():
    time = np.linspace(0, 40e-9, 4001)
    # 24.5 uA down from 10 to 20 ns, 25 uA up from 20 to 30 ns
    current = np.where((time > 10e-9) & (time < 20e-9), 24.5e-6, 0.0)
    current = np.where((time > 20e-9) & (time < 30e-9), -25e-6, current)
    windows = {"dn": (14e-9, 19e-9), "up": (24e-9, 29e-9)}
    found = blocks.first_figures({"time": time, "i(vctrl)": current}, windows, up=24.5e-6, down=24.5e-6)
    assert found["first_dn_error"] == pytest.approx(0.0, abs=1e-9)
    assert found["first_up_error"] == pytest.approx(100 * (25 / 24.5 - 1), rel=1e-6)
    # a down path that has not started reads -96 %
    weak = np.where((time > 10e-9) & (time < 20e-9), 1.0e-6, current)
    found = blocks.first_figures({"time": time, "i(vctrl)": weak}, windows, up=24.5e-6, down=24.5e-6)
    assert found["first_dn_error"] == pytest.approx(100 * (1 / 24.5 - 1), rel=1e-6)
    with pytest.raises(FitError):
        blocks.first_figures({"time": time[:100], "i(vctrl)": current[:100]}, windows, up=24.5e-6, down=24.5e-6)


def test_dwell_holds_two_periods_of_the_slowest_level():
    # band 7 at 3 GHz at 0.15 V: 0.65 x 3 GHz at 0.55 V, two periods after the settling
    assert blocks.dwell(7, 3e9) == pytest.approx(blocks.RING_SETTLE + 2 / (0.65 * 3e9))
    # band 15 runs slower than band 7, so it dwells longer
    assert blocks.dwell(15, 3e9) > blocks.dwell(7, 3e9)
    # a fast band keeps the shortest level
    assert blocks.dwell(0, 8e9) == pytest.approx(blocks.RING_DWELL_MIN)


def test_start_frequency_from_the_last_nanosecond():
    time = np.arange(0, 6e-9, 1e-12)
    phase = np.where(time < 5e-9, 3e9 * time, 15 + 5e9 * (time - 5e-9))
    waves = {"time": time, "v(ring)": 0.7 * (np.sin(2 * np.pi * phase) > 0)}
    assert blocks.start_frequency({"vdd": 0.7}, waves) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(FitError):
        blocks.start_frequency({"vdd": 0.7}, {"time": time, "v(ring)": np.zeros(time.size)})


def test_held_state_takes_the_last_point_of_the_pfd_and_ring():
    waves = {"time": np.array([0.0, 2e-9]), "v(up)": np.array([0.3, 0.0]), "v(upb)": np.array([0.1, 0.7]),
             "v(dn)": np.array([0.2, 0.0]), "v(dnb)": np.array([0.0, 0.7]), "v(slip)": np.array([0.5, 0.0]),
             "v(ring)": np.array([0.0, 0.01]), "v(xpfd.rst)": np.array([0.0, 0.7]), "v(vctrl)": np.array([0.3, 0.3])}
    text = " ".join(blocks.held_state(waves))
    assert "v(up)=0 " in text and "v(upb)=0.7" in text and "v(xpfd.rst)=0.7" in text
    # vctrl belongs to the rest deck's state
    assert "v(vctrl)" not in text
    del waves["v(slip)"]
    with pytest.raises(SimulationError):
        blocks.held_state(waves)


def test_rest_state_takes_the_operating_point():
    waves = {"time": np.array([0.0, 2e-12]), "v(iunit)": np.array([0.25, 0.26]), "v(ibias)": np.array([0.3, 0.3]),
             "v(vpre)": np.array([0.3, 0.3]), "v(vcal)": np.array([0.45, 0.45]), "v(vctrl)": np.array([0.3, 0.3]),
             "v(xpump.vgp)": np.array([0.33, 0.34]), "v(up)": np.array([0.0, 0.0])}
    text = " ".join(blocks.rest_state(waves))
    assert "v(iunit)=0.25" in text and "v(xpump.vgp)=0.33" in text and "v(up)" not in text
    waves["v(iunit)"] = np.array([np.nan, 0.26])
    with pytest.raises(SimulationError):
        blocks.rest_state(waves)
