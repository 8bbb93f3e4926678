from pathlib import Path

import pytest

from guestband import results

CASE = Path(__file__).parent / "cases" / "results" / "values.csv"


def test_values_are_read_in_order():
    values = results.read_values(CASE)
    assert values[0] == ("gain_2440", "x_ss_1p62v_m40c_high", 17.2, "dB", "extracted")
    assert values[3][2] == 4.2


def test_table_puts_each_figure_under_its_row_and_place():
    table = results.by_where(results.read_values(CASE)).splitlines()
    assert table[0] == "| where | gain_2440 | nf_2440 |"
    assert table[2] == "| x_ss_1p62v_m40c_high | 17.2 | 3.1 |"
    assert table[3] == "| x_ff_1p98v_85c_low | 15.9 | 4.2 |"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text().replace("17.2", "17.2x"))
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_crossings_are_eighteen_named_corners(tmp_path):
    corners = results.crossing_corners()
    assert len({name for name, *_ in corners}) == 18
    assert ("x_ss_1p62v_m40c_low", "ss", 1.62, -40, "low") in corners
    config = tmp_path / "crossings.toml"
    results.crossings_config(config)
    text = config.read_text()
    assert text.count("[[corner]]") == 18 and 'include = "signoff/guestband_lna.toml"' in text
