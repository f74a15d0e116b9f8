import pytest

import model
from cuyclock import ratio_write

# nominal bands at vpre: band 7 at 5.363 GHz, band 8 at 5.047 GHz and band 9 at 4.750 GHz. At N = 20 band 8 is
# 203 MHz nearer 5.0 GHz than band 9, beyond two counts (125 MHz). At N = 21 bands 7 and 8 lie 113 and 203 MHz from
# 5.25 GHz, within two counts (131 MHz).
PARAMS = model.nominal()


def runs(n, cold, written, loaded=None):
    loaded = loaded or [n // 4, n % 4, n]
    rows = [{"n": n, "vctrl": None, "band": cold, "search_vctrl": 0.30, "loaded": loaded}]
    rows += [{"n": n, "vctrl": volts, "band": band, "search_vctrl": 0.30 + volts / 100, "loaded": loaded}
             for volts, band in zip(ratio_write.VCTRL, written)]
    return rows


def errors(n, cold, written, loaded=None):
    return ratio_write.band_errors(PARAMS, runs(n, cold, written, loaded), ratios=(n,))


def test_the_cold_start_band_passes():
    assert errors(20, 8, (8, 8)) == 0


def test_a_band_one_step_off_counts_in_either_direction():
    assert errors(20, 8, (9, 8)) == 1
    assert errors(20, 8, (8, 9)) == 1
    assert errors(20, 9, (8, 8)) == 2


def test_a_tie_within_two_counts_is_either_band():
    assert errors(21, 7, (8, 7)) == 0
    assert errors(21, 8, (7, 7)) == 0
    assert errors(21, 7, (9, 7)) == 1


def test_a_ratio_left_unloaded_counts():
    assert errors(20, 8, (8, 8), loaded=[5, 1, 21]) == 2


def test_missing_or_unfinished_runs_fail():
    with pytest.raises(ratio_write.RatioWriteError):
        ratio_write.band_errors(PARAMS, runs(20, 8, (8, 8))[:2], ratios=(20,))
    with pytest.raises(ratio_write.RatioWriteError):
        errors(20, None, (8, 8))
    with pytest.raises(ratio_write.RatioWriteError):
        errors(20, 8, (None, 8))
    with pytest.raises(ratio_write.RatioWriteError):
        ratio_write.band_errors(PARAMS, runs(20, 8, (8, 8)), ratios=(16, 20))
    with pytest.raises(ratio_write.RatioWriteError):
        ratio_write.band_errors(PARAMS, runs(20, 8, (8, 8)) * 2, ratios=(20,))


def test_vctrl_error_is_the_largest_difference_from_the_cold_start():
    assert ratio_write.vctrl_error(runs(20, 8, (8, 8))) == pytest.approx(0.0045)
    rows = runs(20, 8, (8, 8))
    rows[1]["search_vctrl"], rows[2]["search_vctrl"] = 0.31, 0.29
    assert ratio_write.vctrl_error(rows) == pytest.approx(0.01)
    rows[1]["search_vctrl"], rows[2]["search_vctrl"] = 0.29, 0.31
    assert ratio_write.vctrl_error(rows) == pytest.approx(0.01)
    rows[0]["search_vctrl"] = None
    with pytest.raises(ratio_write.RatioWriteError):
        ratio_write.vctrl_error(rows)
