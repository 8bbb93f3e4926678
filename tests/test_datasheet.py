import hashlib
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from guestband import datasheet
from guestband.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet"


def case_rows(values=None):
    config = datasheet.read_config(CASE / "config.toml", CASE)
    report = datasheet.read_json(CASE / "report.json")
    values = datasheet.read_values(values or CASE / "values.csv")
    pending = datasheet.read_pending(CASE / "pending")
    return {row.name: row for row in datasheet.spec_rows(config, report, values, pending)}


# SIGN-OFF TABLE

def test_known_rows():
    rows = case_rows()
    gain = rows["gain_915"]
    assert (gain.worst, gain.where, gain.limit, gain.unit) == ("11.25", "ss_cold", "at least 10", "dB")
    assert (gain.least, gain.greatest, gain.status, gain.source) == ("11.25", "12.5", "met",
                                                                    "extracted core")
    assert (rows["s11_915"].worst, rows["s11_915"].where) == ("-15", "ss_cold")
    assert (rows["startup"].worst, rows["startup"].where) == ("1.015", "tt")
    assert rows["startup"].limit == "at least 0.98, at most 1.02"
    assert rows["wake_gain"].status == "not met"
    assert rows["gain_915_mc"].worst == "10.5"
    assert rows["nf_915_stretch"].status == "met (stretch)"


def test_pending_row_is_printed_as_pending():
    row = case_rows()["iip3_2440"]
    assert row.worst == "not measured"
    assert row.status == "pending: the model is not built yet"
    assert row.source == "model"


def test_worst_is_found_in_either_order(tmp_path):
    assert datasheet.worst_of([("tt", 12.0), ("ss", 11.0)], 10, None) == ("ss", 11.0)
    assert datasheet.worst_of([("ss", 11.0), ("tt", 12.0)], 10, None) == ("ss", 11.0)
    assert datasheet.worst_of([("tt", -20.0), ("ss", -15.0)], None, -7) == ("ss", -15.0)
    assert datasheet.worst_of([("ss", -15.0), ("tt", -20.0)], None, -7) == ("ss", -15.0)
    assert datasheet.worst_of([("tt", 0.99), ("ss", 1.015)], 0.98, 1.02) == ("ss", 1.015)

    lines = (CASE / "values.csv").read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    rows = case_rows(reversed_values)
    assert (rows["gain_915"].worst, rows["gain_915"].where) == ("11.25", "ss_cold")
    assert (rows["wake_gain"].worst, rows["wake_gain"].where) == ("1.5", "ss_cold")


def test_report_disagreeing_with_values_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace("ss_cold,1.5,", "ss_cold,0.75,"))
    with pytest.raises(DatasheetError):
        case_rows(values)


def test_row_without_figure_or_pending_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASE / "values.csv").read_text().splitlines(True)
                              if not line.startswith("idd_on")))
    with pytest.raises(DatasheetError):
        case_rows(values)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_json(tmp_path / "report.json")
    garbled = tmp_path / "report.json"
    garbled.write_text((CASE / "report.json").read_text()[:-40])
    with pytest.raises(DatasheetError):
        datasheet.read_json(garbled)
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace("12.5", "12.5x", 1))
    with pytest.raises(DatasheetError):
        datasheet.read_values(values)
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_run_revision_follows_the_inputs(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "deck")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    _, established = datasheet.run_revision({"deck.sp": digest}, tmp_path)
    assert established
    sentence, established = datasheet.run_revision({"deck.sp": "0" * 64}, tmp_path)
    assert not established and "deck.sp" in sentence


# SWEEP, WAKE AND MODEL FILES

def test_missing_or_garbled_sweep_fails(tmp_path):
    corners = {"tt": {"temp": 27.0}}
    with pytest.raises(DatasheetError):
        datasheet.corner_curves(tmp_path, corners)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "sweep_ac.txt").write_text(" frequency gamma gamma transfer\n 1e9 0.1 x 2\n")
    (tmp_path / "tt" / "sweep_noise.txt").write_text(" frequency onoise_psd\n 1e9 1e-18\n")
    with pytest.raises(DatasheetError):
        datasheet.corner_curves(tmp_path, corners)


def test_missing_wake_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.wake_curves(tmp_path, 0.2e-6)


def test_two_tone_lines_meet_at_iip3():
    record = datasheet.read_two_tone(CASE / "model" / "tt" / "model_iip3.json")
    fundamental, im3 = datasheet.intercept_lines(record, np.array([-40.0, -10.0]))
    assert fundamental == pytest.approx([-22.0, 8.0])
    assert im3 == pytest.approx([-82.0, 8.0])


def test_garbled_two_tone_fails(tmp_path):
    text = (CASE / "model" / "tt" / "model_iip3.json").read_text()
    path = tmp_path / "model_iip3.json"
    path.write_text(text.replace('"iip3_dbm": -10.0,', ""))
    with pytest.raises(DatasheetError):
        datasheet.read_two_tone(path)
    path.write_text(text.replace("-82.0", '"x"'))
    with pytest.raises(DatasheetError):
        datasheet.read_two_tone(path)


def test_model_line():
    name, module, params = datasheet.read_model_line(CASE / "model" / "tt" / "model.txt")
    assert (name, module) == ("lna", "guestband_lna")
    assert params == {"lg": 9.88e-9, "l1": 1.137e-8, "gm": 0.0631, "g3": -0.42}


def test_module_ports(tmp_path):
    path = tmp_path / "lna.va"
    path.write_text('`include "disciplines.vams"\nmodule guestband_lna(rfin, rfout, vss);\nendmodule\n')
    assert datasheet.module_ports(path, "guestband_lna") == ["rfin", "rfout", "vss"]
    with pytest.raises(DatasheetError):
        datasheet.module_ports(path, "other")


# COILS, TOUCHSTONE AND LAYOUT

def test_dc_block_and_mixer_load_are_taken_out(tmp_path):
    freq = np.array([0.1e9, 1e9, 5e9])
    resistance, capacitance, load = 30.0, 1e-9, 100e-15

    def series(impedance):
        return [impedance / (impedance + 100), 2 * 50 / (impedance + 100)]

    # a series resistor, then the mixer load to ground, then the DC block, as the bench has them
    frequency = datasheet.skrf.Frequency.from_f(freq, unit="Hz")
    reflect, through = series(resistance + 0j)
    device = np.tile(np.array([[reflect, through], [through, reflect]]), (3, 1, 1))
    whole = datasheet.skrf.Network(frequency=frequency, s=device, z0=50)
    for part in (datasheet.shunt_block(freq, load), datasheet.series_block(freq, capacitance)):
        whole = whole ** datasheet.skrf.Network(frequency=frequency, s=part, z0=50)
    lines = [" frequency" + "".join(f" {name} {name}" for name in ("S_1_1", "S_1_2", "S_2_1",
                                                                    "S_2_2"))]
    for index, f in enumerate(freq):
        fields = [f] + [part for value in whole.s[index].ravel()
                        for part in (value.real, value.imag)]
        lines.append(" ".join(f"{field:.12e}" for field in fields))
    (tmp_path / "sparams.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.sp").write_text("* deck\nCmixer rfout 0 100f\nCblock rfout p2 1n\n")
    network = datasheet.amplifier_network(tmp_path)
    expected = series(resistance + 0j)
    assert network.s[:, 0, 0] == pytest.approx(np.full(3, expected[0]), abs=1e-9)
    assert network.s[:, 1, 0] == pytest.approx(np.full(3, expected[1]), abs=1e-9)
    assert network.s[:, 1, 1] == pytest.approx(np.full(3, expected[0]), abs=1e-9)


def test_shunt_capacitor_of_known_admittance():
    # omega*C*50 = 2, so Y*z0 = 2j
    freq = np.array([1e9])
    capacitance = 2 / (2 * math.pi * 1e9 * 50)
    s = datasheet.shunt_block(freq, capacitance)[0]
    assert s[0, 0] == pytest.approx(-2j / (2 + 2j))
    assert s[1, 0] == pytest.approx(2 / (2 + 2j))
    assert abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 == pytest.approx(1)


def test_dc_block_and_load_must_be_named(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\nCblock rfout p2 1n\n")
    assert datasheet.deck_capacitance(tmp_path / "run.sp", "Cblock") == pytest.approx(1e-9)
    with pytest.raises(DatasheetError):
        datasheet.deck_capacitance(tmp_path / "run.sp", "Cmixer")


def gds_record(kind, body=b""):
    return (len(body) + 4).to_bytes(2, "big") + bytes([kind, 0]) + body


def test_gds_extent(tmp_path):
    # 1e-3 user units and 1e-9 m a database unit, as written by Magic
    units = bytes.fromhex("3e4189374bc6a7ef") + bytes.fromhex("3944b82fa09b5a51")
    corners = np.array([[0, 0], [291075, 0], [291075, 96800], [0, 96800], [0, 0]], dtype=">i4")
    path = tmp_path / "flat.gds"
    path.write_bytes(gds_record(0x03, units) + gds_record(0x08) + gds_record(0x10, corners.tobytes())
                     + gds_record(0x11) + gds_record(0x04))
    width, height = datasheet.gds_extent_um(path)
    assert (width, height) == pytest.approx((291.075, 96.8))
    path.write_bytes(path.read_bytes()[:30])
    with pytest.raises(DatasheetError):
        datasheet.gds_extent_um(path)



def test_sweep_span(tmp_path):
    deck = tmp_path / "stability.sp"
    deck.write_text("* deck\n.control\nsp dec 40 0.1e9 10e9\n.endc\n")
    assert datasheet.sweep_span(deck) == "from 0.1 to 10 GHz at 40 points a decade"
    deck.write_text("* deck\n.control\nsp lin 40 0.1e9 10e9\n.endc\n")
    with pytest.raises(DatasheetError):
        datasheet.sweep_span(deck)


# MODEL BENCH FIGURES

def test_model_table_has_one_line_a_corner_in_the_order_given():
    runs = CASE / "model"
    for order in (["tt", "ss_cold"], ["ss_cold", "tt"]):
        lines = datasheet.model_table(runs, order).splitlines()[2:]
        cells = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
                 for line in lines}
        assert [line.split("|")[1].strip() for line in lines] == order
        assert cells["tt"][0] == "3.32"
        assert cells["ss_cold"][0] == "4.10"
        assert cells["ss_cold"][4] == "17.65 / 0.210"


def test_bench_figures_must_all_be_there_and_readable():
    figures = datasheet.read_bench_figures(CASE / "model" / "tt" / "command.log", ["im3_slope"])
    assert figures["iip3_2440_dbm"] == pytest.approx(3.32212)
    with pytest.raises(DatasheetError):
        datasheet.read_bench_figures(CASE / "model" / "ss_cold" / "command_short.log",
                                     ["iip3_2440_dbm"])
    with pytest.raises(DatasheetError):
        datasheet.read_bench_figures(CASE / "model" / "ss_cold" / "command_garbled.log", [])
    with pytest.raises(DatasheetError):
        datasheet.read_bench_figures(CASE / "model" / "ff_hot" / "command.log", [])


def test_open_items_list_every_part_left_in_pending_but_not_the_rows():
    text = datasheet.open_items({"fault-model": "not built", "guestband_lna:spec:gain_915": "low"})
    assert "- fault-model: not built" in text
    assert "gain_915" not in text
    assert datasheet.open_items({}) == ""
