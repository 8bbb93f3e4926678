import pytest

from guestband.explore import ExploreError, crossing_corners, parse_figures, variant

PRINT = """noise tt: ibias_ma=4.42, nf_915_db=2.77, nf_2440_db=3.46
row nf_2440, met on the schematic: 3.46 dB (at most 5.5) at tt
noise ss_hot: ibias_ma=4.23, nf_915_db=3.59, nf_2440_db=4.14
"""


def test_figures_of_the_named_corner():
    assert parse_figures(PRINT, "noise", "ss_hot") == {"ibias_ma": 4.23, "nf_915_db": 3.59,
                                                       "nf_2440_db": 4.14}
    assert parse_figures(PRINT, "noise", "tt")["nf_2440_db"] == 3.46


def test_missing_bench_or_corner_fails():
    with pytest.raises(ExploreError):
        parse_figures(PRINT, "ac", "tt")
    with pytest.raises(ExploreError):
        parse_figures(PRINT, "noise", "ff_hot")


def test_garbled_figure_fails():
    with pytest.raises(ExploreError):
        parse_figures("noise tt: nf_2440_db=nan?, gain=1", "noise", "tt")


def test_crossings_are_eighteen_distinct_corners():
    names = [corner[0] for corner in crossing_corners()]
    assert len(names) == len(set(names)) == 18
    assert "x_ss_1p62v_m40c_high" in names and "x_tt_1p8v_27c_low" in names


def test_unknown_variant_fails():
    with pytest.raises(ExploreError):
        variant("design+nosuch")


def test_nan_figure_fails():
    with pytest.raises(ExploreError):
        parse_figures("noise tt: nf_2440_db=nan", "noise", "tt")
