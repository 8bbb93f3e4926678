from pathlib import Path

import numpy as np
import pytest

from guestband import llc, sizing
from guestband.sizing import SizingError
from test_two_state import switched_core

CASES = Path(__file__).parent / "cases" / "sizing"
CC, C1, RON, CB = 5.5e-12, 1.2e-12, 6.5, 20e-12


@pytest.fixture(scope="module")
def run():
    return sizing.run_core(CASES / "ideal_core.spice", None, cc=CC, c1=C1)


def test_core_run_gives_both_states_of_the_lumped_core(run):
    expected_low = switched_core(list(llc.BANDS), False, C1, RON, CB, cc=CC)
    expected_high = switched_core(list(llc.GNSS_SPAN), True, C1, RON, CB, cc=CC)
    assert run.concurrent.freq == pytest.approx(llc.BANDS)
    assert run.gnss.freq == pytest.approx(llc.GNSS_SPAN)
    assert np.allclose(run.concurrent.y, expected_low.y, rtol=1e-5, atol=1e-8)
    assert np.allclose(run.gnss.y, expected_high.y, rtol=1e-5, atol=1e-8)
    assert run.gnss.bridge_impedance(llc.GNSS) == pytest.approx(
        expected_high.bridge_impedance(llc.GNSS), rel=1e-4)
    assert (run.concurrent.cc, run.concurrent.c1) == (CC, C1)


def test_core_run_reads_the_bias_of_each_state(run):
    assert run.current == pytest.approx((1.8 / 450, 1.8 / 450), rel=1e-6)
    assert run.vgate == pytest.approx((0.0, 0.0), abs=1e-9)


def test_core_deck_sets_band_low_before_high():
    deck = sizing.core_deck(Path("core.spice"), None)
    low = deck.index("alter vband dc = 0")
    high = deck.index("alter vband dc = 1.8")
    assert low < deck.index("wrdata z0_low_0.txt") < high < deck.index("wrdata z0_high_1.txt")
    assert "ac lin 1 1575420000 1575420000" in deck
    assert "set num_threads=1" in deck


def test_a_core_without_band_fails(tmp_path):
    path = tmp_path / "old_core.spice"
    path.write_text((CASES / "ideal_core.spice").read_text().replace("EN BAND RFIN", "EN RFIN"))
    with pytest.raises(SizingError):
        sizing.run_core(path, None, cc=CC, c1=C1)
