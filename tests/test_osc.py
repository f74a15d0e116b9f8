import importlib.util
import pathlib

import pytest

from cuyclock.measure import MeasureError

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

SETUP = {"header": pathlib.Path("/run/header.spice"), "netlist": pathlib.Path("/run/cells.spice")}


def tuning_text(bands=16, levels=(0.3, 0.15, 0.2, 0.25, 0.35, 0.4, 0.45)):
    return "".join(f"tuning {band} {level} {8 - band * 0.3 - level:.4f}\n" for band in range(bands) for level in levels)


def test_header_netlist_and_params_follow_the_title():
    lines = osc.compose(SETUP, "osc_ring.sp", [("vpre", 0.30123456789)]).splitlines()
    assert lines[0].startswith("osc bench")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert lines[3] == ".param vpre=0.3012345679"
    assert ".csparam vpre_v={vpre}" in lines


def test_both_decks_mark_their_end():
    for deck in ("osc_bias.sp", "osc_ring.sp"):
        assert "cuyclock_run_finished" in (ROOT / "benches" / deck).read_text()


def test_figures_are_read_by_name():
    text = "vpre_v = 0.301\nleak_na = 24.5\ntcycles = 1e-9 targ= 2e-9 trig= 1e-9\n"
    assert osc.figures(text, ("vpre_v", "leak_na")) == {"vpre_v": 0.301, "leak_na": 24.5}


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(MeasureError, match="leak_na"):
        osc.figures("vpre_v = 0.301\n", ("vpre_v", "leak_na"))
    with pytest.raises(MeasureError, match="leak_na"):
        osc.figures("vpre_v = 0.301\nleak_na = nan\n", ("vpre_v", "leak_na"))


def test_every_band_and_level_is_kept_in_order():
    lines = osc.tuning(tuning_text())
    assert len(lines) == 112
    assert lines[0] == "tuning 0 0.3 7.7000"
    assert lines[-1].startswith("tuning 15 0.45 ")


def test_short_reordered_or_garbled_tuning_fails():
    with pytest.raises(MeasureError):
        osc.tuning(tuning_text(bands=15))
    swapped = tuning_text().splitlines()
    swapped[6], swapped[7] = swapped[7], swapped[6]
    with pytest.raises(MeasureError):
        osc.tuning("\n".join(swapped) + "\n")
    with pytest.raises(MeasureError):
        osc.tuning(tuning_text().replace("tuning 3 0.2 ", "tuning 3 0.2 x", 1))
