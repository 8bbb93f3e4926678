import shutil
import tomllib
from pathlib import Path

import pytest

from guestband import results
from guestband.results import ResultsError

ROOT = Path(__file__).resolve().parent.parent


def subckt_body(path, name):
    """Element lines of one subcircuit, without comments and blank lines."""
    body, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            return body
        elif inside and words and not line.startswith("*"):
            body.append(" ".join(words))
    raise AssertionError(f"{path}: no subcircuit {name}")


# SPREAD LEVEL

def test_spread_level_is_the_amplifier_plus_two_capacitors():
    product = subckt_body(ROOT / "spice" / "guestband_lna.spice", "guestband_lna")
    spread = subckt_body(ROOT / "spice" / "guestband_lna_spread.spice", "guestband_lna_spread")
    added = [line for line in spread if line not in product]
    assert [line for line in spread if line in product] == product
    assert sorted(line.split()[0] for line in added) == ["cspreadc1", "cspreadcc"]
    assert "cspreadcc NA RFIN {spread_cc*cc_drawn}" in added
    assert "cspreadc1 NG NB {spread_c1*c1_drawn}" in added


def test_product_netlist_has_no_spread():
    text = (ROOT / "spice" / "guestband_lna.spice").read_text().lower()
    assert "spread" not in text


# SPREAD DECKS

DECK = """* bench
.include $ROOT/spice/guestband_lna.spice
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f
.end
"""


def test_deck_is_moved_to_the_spread_level():
    lines = results.spread_deck(DECK, "bench").splitlines()
    assert lines[1] == ".include $ROOT/spice/guestband_lna_spread.spice"
    assert lines[3] == ("xdut vdd 0 en band rfin rfout guestband_lna_spread "
                        "spread_cc={spread_cc} spread_c1={spread_c1}")
    assert lines[2] == "Rs src rfin 50" and lines[4] == "Cmixer rfout 0 100f"


@pytest.mark.parametrize("bench", results.SPREAD_BENCHES)
def test_sign_off_benches_can_be_moved(bench):
    text = results.spread_deck((ROOT / "benches" / f"{bench}.sp").read_text(), bench)
    assert "guestband_lna_spread spread_cc={spread_cc}" in text


def test_deck_without_the_amplifier_or_with_two_fails():
    with pytest.raises(ResultsError):
        results.spread_deck(DECK.replace("guestband_lna.spice", "other.spice"), "bench")
    with pytest.raises(ResultsError):
        results.spread_deck(DECK.replace("xdut vdd", "xother vdd"), "bench")
    doubled = DECK.replace("Cmixer", "xdut vdd 0 en band rfin rfout guestband_lna\nCmixer")
    with pytest.raises(ResultsError):
        results.spread_deck(doubled, "bench")


# SPREAD CONFIGURATION

def copy_project(root):
    for path in (results.CONFIG, "benches/ac.sp", "benches/noise.sp"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)


def test_configuration_moves_only_ac_and_noise(tmp_path):
    copy_project(tmp_path)
    config = results.spread_config(tmp_path / "build" / "spread", tmp_path)
    decks = {bench["name"]: bench.get("deck") for bench in tomllib.loads(config.read_text())["bench"]}
    original = {bench["name"]: bench.get("deck")
                for bench in tomllib.loads((ROOT / results.CONFIG).read_text())["bench"]}
    assert decks["ac"] == "build/spread/ac.sp" and decks["noise"] == "build/spread/noise.sp"
    assert {name: deck for name, deck in decks.items() if name not in ("ac", "noise")} == \
        {name: deck for name, deck in original.items() if name not in ("ac", "noise")}
    assert "guestband_lna_spread" in (tmp_path / "build" / "spread" / "noise.sp").read_text()


def test_configuration_without_a_bench_line_fails(tmp_path):
    copy_project(tmp_path)
    config = tmp_path / results.CONFIG
    config.write_text(config.read_text().replace('deck = "benches/noise.sp"', 'deck = "noise.sp"'))
    with pytest.raises(ResultsError):
        results.spread_config(tmp_path / "build" / "spread", tmp_path)
