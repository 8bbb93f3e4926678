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


# IIP3 CHECK

def test_iip3_rows_compare_the_model_with_the_transistors_at_minus_20_dbm():
    rows = results.iip3_rows(CASE.parent / "iip3", ["tt"])
    cells = [cell.strip() for cell in rows[0].split("|")[1:-1]]
    assert cells[0] == "tt"
    assert cells[1] == "1.50 / 2.00 / 4.00"
    assert cells[2] == "2.90 / 2.62"
    assert cells[3] == "3.25"
    assert cells[4] == "+1.25"
    assert cells[5] == "met"
    assert cells[6] == ""


def test_iip3_rows_record_a_failed_run():
    rows = results.iip3_rows(CASE.parent / "iip3", ["ss_cold", "ff_hot"])
    assert "no result: iip3 run failed: model bench failed: ngspice exited 1" in rows[0]
    assert "no result" in rows[1] and "no such file" in rows[1]


def test_iip3_limit_is_the_locked_one(tmp_path):
    assert results.iip3_limit() == -15
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain_915"\nmin = 10\n')
    with pytest.raises(results.ResultsError):
        results.iip3_limit(tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text("[[spec\n")
    with pytest.raises(results.ResultsError):
        results.iip3_limit(tmp_path / "limits.toml")


def test_iip3_rows_remark_a_slope_far_from_three():
    rows = results.iip3_rows(CASE.parent / "iip3", ["ss_hot"])
    cells = [cell.strip() for cell in rows[0].split("|")[1:-1]]
    assert cells[2] == "4.00 / 2.10"
    assert cells[6] == ("transistors' IM3 slope 4.00 / 2.10 is far from 3: transistors -5.10 dBm "
                        "at -20 dBm, model -2.00 dBm")


def test_iip3_check_covers_the_five_corners():
    assert results.IIP3_CORNERS == ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62")
