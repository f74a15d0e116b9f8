import dataclasses

import numpy as np
import pytest

import model

LOCKED = model.Controls(run=1, en=1, band=7, g=3, n=20, m=5, s=0)


def run(loop, stop, controls, chunk=0.5e-9):
    edges = []
    while loop.t < stop - 1e-15:
        edges += loop.advance(min(loop.t + chunk, stop), controls)
    return edges


def without_pump(params):
    return dataclasses.replace(params, up=(0.0,) * model.GAIN_CODES, dn=(0.0,) * model.GAIN_CODES)


def test_nominal_is_the_plan():
    params = model.nominal()
    assert params.source == "plan"
    assert params.icp(24, 7) == pytest.approx(96e-6)
    assert params.icp(20, 3) == pytest.approx(40e-6)
    assert params.dv == pytest.approx(0.15)


def test_params_refuse_garbled_values():
    params = model.nominal()
    with pytest.raises(ValueError):
        dataclasses.replace(params, c1=-70e-12)
    with pytest.raises(ValueError):
        dataclasses.replace(params, up=params.up[:7])
    with pytest.raises(ValueError):
        dataclasses.replace(params, dn=(-1e-6,) + params.dn[1:])
    with pytest.raises(ValueError):
        dataclasses.replace(params, ring_freq=params.ring_freq[:15])
    with pytest.raises(ValueError):
        dataclasses.replace(params, vcal=params.vpre - 0.01)
    with pytest.raises(ValueError):
        dataclasses.replace(params, fref=float("nan"))


def test_reference_steps_stop_and_return():
    reference = model.Reference(steps=[(20e-9, 100e-12)], stop=40e-9, restart=60e-9, first=1e-9)
    assert reference.rise(4) == pytest.approx(17e-9)
    assert reference.rise(5) == pytest.approx(21.1e-9)
    assert reference.present(9) and not reference.present(10) and reference.present(15)
    fast = model.Reference(offset=0.01)
    assert fast.period == pytest.approx(4e-9 / 1.01)
    with pytest.raises(ValueError):
        model.Reference(restart=10e-9)


def test_locked_loop_holds_n_times_fref():
    loop = model.Loop.in_lock(model.nominal(), model.Reference(), LOCKED)
    edges = run(loop, 400e-9, LOCKED)
    pclk = [t for t, name, level in edges if name == "pclk" and level]
    div = [t for t, name, level in edges if name == "div_clk" and level]
    assert np.mean(np.diff(pclk)) == pytest.approx(4 / 5e9, rel=1e-3)
    assert np.mean(np.diff(div)) == pytest.approx(4e-9, rel=1e-4)
    assert all(t0 < t1 for (t0, _, _), (t1, _, _) in zip(edges, edges[1:]))
    # the ring's leakage into vctrl leaves a static offset of I x Tref / Icp, 14 ps at N = 20
    errors = loop.phase_errors()
    assert errors[-1, 1] == pytest.approx(140e-9 * 4e-9 / 40e-6, rel=0.1)
    assert not any(level for _, name, level in edges if name == "slip")


def test_in_lock_at_a_given_vctrl_starts_off_frequency():
    params = model.nominal()
    exact = model.Loop.in_lock(params, model.Reference(), LOCKED)
    # 10 mV high is 41 MHz slow at -4.1 GHz/V, so div falls behind the reference
    slow = model.Loop.in_lock(without_pump(params), model.Reference(), LOCKED, vctrl=exact.v + 0.01)
    run(slow, 40e-9, LOCKED)
    errors = slow.phase_errors()
    assert errors[0, 1] == pytest.approx(0, abs=1e-12)
    assert errors[-1, 1] == pytest.approx(41e6 / 5e9 * 36e-9, rel=0.05)


def test_phase_step_decays_and_reads_as_slip():
    reference = model.Reference(steps=[(200e-9, 100e-12)])
    loop = model.Loop.in_lock(model.nominal(), reference, LOCKED)
    edges = run(loop, 1.6e-6, LOCKED)
    errors = loop.phase_errors()
    settled = errors[errors[:, 0] < 200e-9][-1, 1]
    after = errors[errors[:, 0] > 200e-9, 1]
    # a later reference gives a div that leads, and the loop pulls it back
    assert after[0] - settled == pytest.approx(-100e-12, abs=2e-12)
    assert abs(after[-1] - settled) < 2e-12
    slips = [t for t, name, level in edges if name == "slip" and level]
    assert slips and 200e-9 < slips[0] < 210e-9


def test_dead_pump_keeps_the_step():
    reference = model.Reference(steps=[(200e-9, 100e-12)])
    # without leakage, which would otherwise walk vctrl away
    params = dataclasses.replace(model.nominal(), leak_amps=(0.0, 0.0))
    loop = model.Loop.in_lock(without_pump(params), reference, LOCKED)
    run(loop, 600e-9, LOCKED)
    after = loop.phase_errors()
    after = after[after[:, 0] > 250e-9, 1]
    assert np.all(np.abs(after + 100e-12) < 1e-12)


def test_cold_start_preset_reaches_vpre():
    params = model.nominal()
    loop = model.Loop(params, model.Reference())
    assert loop.v == params.vdd and loop.ring_frequency() == 0
    preset = model.Controls(run=1, en=0, pre=1, band=7)
    run(loop, 120e-9, preset)
    # 170 uA into 71.6 pF slews 2.37 mV/ns
    assert loop.v == pytest.approx(params.vdd - 170e-6 / 71.6e-12 * 120e-9, abs=2e-3)
    run(loop, 300e-9, preset)
    assert loop.v == pytest.approx(params.vpre, abs=1e-3)
    run(loop, 400e-9, dataclasses.replace(preset, cal=1))
    assert loop.v == pytest.approx(params.vcal, abs=1e-3)


def test_stopped_reference_gives_no_edges():
    reference = model.Reference(stop=100e-9, restart=200e-9)
    loop = model.Loop.in_lock(model.nominal(), reference, LOCKED)
    edges = run(loop, 300e-9, LOCKED)
    refs = [t for t, name, level in edges if name == "ref_clk" and level]
    assert not any(100e-9 <= t < 200e-9 for t in refs)
    assert any(t > 200e-9 for t in refs)


def test_decision_follows_duty_and_swap():
    loop = model.Loop(model.nominal(), model.Reference())
    # 45 % input with 0.45 % a code: 50 % lies between codes 75 and 76
    assert loop.decision(75, 0) == 0 and loop.decision(76, 0) == 1
    assert loop.decision(75, 1) == 1 and loop.decision(76, 1) == 0


def test_hooks():
    params = model.nominal()
    scaled = model.Loop(params, model.Reference(), band_scale=1.1)
    scaled.controls.run = 1
    plain = model.Loop(params, model.Reference())
    plain.controls.run = 1
    assert scaled.frequency(0.3) == pytest.approx(1.1 * plain.frequency(0.3))
    held = model.Loop(params, model.Reference(), fixed_vctrl=0.32)
    run(held, 100e-9, model.Controls(run=1, en=1, pre=1))
    assert held.v == 0.32
