import hashlib
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db
import pytest

from guestband import datasheet, model, results, runs
from guestband.datasheet import DatasheetError
from guestband.results import ResultsError
from guestband.runs import RunError

CASE = Path(__file__).parent / "cases" / "datasheet"


def case_rows(values=None):
    config = runs.read_config(CASE / "config.toml", CASE)
    report = runs.read_json(CASE / "report.json")
    values = datasheet.read_values(values or CASE / "values.csv")
    pending = runs.read_pending(CASE / "pending")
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
    with pytest.raises(RunError):
        runs.read_json(tmp_path / "report.json")
    garbled = tmp_path / "report.json"
    garbled.write_text((CASE / "report.json").read_text()[:-40])
    with pytest.raises(RunError):
        runs.read_json(garbled)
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
    for path in datasheet.MODEL_SOURCES:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(f"{path}\n")
    git("add", "deck.sp", *datasheet.MODEL_SOURCES)
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "deck")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, check=True,
                          capture_output=True, text=True).stdout.strip()
    _, revision = runs.run_revision({"deck.sp": digest}, tmp_path)
    assert revision == head
    sentence, revision = runs.run_revision({"deck.sp": "0" * 64}, tmp_path)
    assert revision is None and "deck.sp" in sentence


def test_run_is_named_by_command_and_revision_only(tmp_path):
    sources = SimpleNamespace(root=tmp_path, signoff=tmp_path / "build" / "signoff",
                              run_revision="1a2b3c4",
                              report={"verdict": "SIGNOFF PASS", "version": "1.6c"})
    text = datasheet.signoff_run_name(sources)
    assert text == ("`signoff run signoff/guestband_lna.toml` (revision 1a2b3c4, verdict "
                    "SIGNOFF PASS, signoff 1.6c)")
    assert str(tmp_path) not in text and "build/" not in text


# MODEL CARD

def test_model_line():
    name, module, params = runs.read_model_line(CASE / "model" / "tt" / "model.txt")
    assert (name, module) == ("lna", "guestband_lna")
    assert list(params) == ["gm", "cgs", "r_load", "lg", "l1", "cc", "g_na", "c_out", "gamma",
                            "g3"]
    assert (params["gm"], params["lg"], params["g3"]) == (0.0631, 9.88e-9, -0.42)


def test_card_names_the_source_of_each_parameter():
    for corner, gm in (("tt", 0.0631), ("ss_cold", 0.0702)):
        name, module, params, sources = runs.read_model_card(
            CASE / "model" / corner / "model.txt")
        assert (name, module, params["gm"]) == ("lna", "guestband_lna", gm)
        assert list(sources) == list(params)
        assert [sources[key] for key in ("gm", "r_load", "lg", "cc", "g_na", "gamma", "g3")] == [
            "operating point", "operating point", "drawn", "drawn", "fitted", "fitted", "fitted"]
    assert runs.CARD_SOURCES == tuple(source for source, _ in model.SOURCES)


@pytest.mark.parametrize("change", [
    ("* drawn: lg l1 cc\n", ""),                               # a source line missing
    ("* drawn: lg l1 cc", "* drawn lg l1 cc"),                  # no colon
    ("* fitted:", "* guessed:"),                                # unknown source
    ("* drawn: lg l1 cc", "* drawn: lg l1 cc gm"),              # a parameter named twice
    ("* drawn: lg l1 cc", "* drawn: lg l1"),                    # a parameter with no source
    ("* drawn: lg l1 cc", "* drawn: lg l1 cc c1"),              # a source with no value
    ("* drawn: lg l1 cc", "* drawn: lg l1 cc=5e-12"),           # not a name
    ("* operating point: gm cgs r_load\n* drawn: lg l1 cc\n",
     "* drawn: lg l1 cc\n* operating point: gm cgs r_load\n"),  # out of order
    ("* fitted: g_na c_out gamma g3\n", "* fitted: g_na c_out gamma g3\n* fitted at tt\n"),
])
def test_missing_or_garbled_source_lines_fail(tmp_path, change):
    text = (CASE / "model" / "tt" / "model.txt").read_text()
    assert change[0] in text
    path = tmp_path / "model.txt"
    path.write_text(text.replace(*change))
    with pytest.raises(RunError):
        runs.read_model_card(path)


def test_card_table_gives_value_and_source():
    card = runs.read_model_card(CASE / "model" / "tt" / "model.txt")
    lines = "\n".join(datasheet.model_use(card + (["rfin", "rfout", "vss"],))).splitlines()
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in lines if line.startswith("| ")}
    assert rows["Parameter"] == ["Value", "Source"]
    assert rows["gm"] == ["0.0631", "operating point"]
    assert rows["cc"] == ["5.45e-12", "drawn"]
    assert rows["gamma"] == ["1.49", "fitted"]
    assert "N1 RFIN RFOUT 0 lna" in lines


def test_module_ports(tmp_path):
    path = tmp_path / "lna.va"
    path.write_text('`include "disciplines.vams"\nmodule guestband_lna(rfin, rfout, vss);\nendmodule\n')
    assert runs.module_ports(path, "guestband_lna") == ["rfin", "rfout", "vss"]
    with pytest.raises(RunError):
        runs.module_ports(path, "other")


# LAYOUT

def write_gds(path, boxes, tops=("flat",)):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    for name in tops:
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(layer).insert(klayout.db.DBox(*box))
    layout.write(str(path))


def test_gds_extent(tmp_path):
    path = tmp_path / "flat.gds"
    write_gds(path, [(0, 0, 291.075, 12.0), (40.0, -2.5, 60.0, 94.3)])
    width, height = datasheet.gds_extent_um(path)
    assert (width, height) == pytest.approx((291.075, 96.8), abs=1e-6)


def test_missing_garbled_or_empty_gds_fails(tmp_path):
    path = tmp_path / "flat.gds"
    with pytest.raises(DatasheetError):
        datasheet.gds_extent_um(path)
    write_gds(path, [(0, 0, 291.075, 96.8)])
    data = path.read_bytes()
    path.write_bytes(data[:30])
    with pytest.raises(DatasheetError):
        datasheet.gds_extent_um(path)
    path.write_bytes(b"not a stream file" * 8)
    with pytest.raises(DatasheetError):
        datasheet.gds_extent_um(path)
    write_gds(path, [])
    with pytest.raises(DatasheetError):
        datasheet.gds_extent_um(path)
    write_gds(path, [(0, 0, 1, 1)], tops=("flat", "other"))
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

def table_cells(text):
    lines = text.splitlines()
    return ({line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
             for line in lines[2:]}, [line.split("|")[1].strip() for line in lines[2:]])


def test_centre_table_sets_the_model_beside_the_transistors():
    for order in (["tt", "ss_cold"], ["ss_cold", "tt"]):
        figures = runs.model_figures(CASE / "model", order)
        cells, corners = table_cells(datasheet.model_table(figures))
        assert corners == order
        # gain, S11 and NF at 915 MHz and 2.44 GHz, transistors / model
        assert cells["tt"] == ["26.86 / 27.10", "17.70 / 17.83", "-24.21 / -25.30",
                               "-26.07 / -25.04", "2.50 / 2.51", "3.18 / 3.15"]
        assert cells["ss_cold"][2:4] == ["-21.44 / -22.03", "-19.88 / -19.51"]
        assert cells["ss_cold"][5] == "2.74 / 2.71"


def test_agreement_table_gives_errors_and_iip3():
    for order in (["tt", "ss_cold"], ["ss_cold", "tt"]):
        cells, corners = table_cells(datasheet.agreement_table(
            runs.model_figures(CASE / "model", order)))
        assert corners == order
        assert cells["tt"] == ["26.85 / 0.238", "17.65 / 0.166", "0.252", "1.49", "-7.77", "3.32",
                               "3.09"]
        assert cells["ss_cold"][1] == "17.65 / 0.210"
        assert cells["ss_cold"][5:] == ["4.10", "3.10"]


def test_bench_figures_must_all_be_there_and_readable():
    figures = runs.read_bench_figures(CASE / "model" / "tt" / "command.log", ["im3_slope"])
    assert figures["iip3_2440_dbm"] == pytest.approx(3.32212)
    with pytest.raises(RunError):
        runs.read_bench_figures(CASE / "model" / "ss_cold" / "command_short.log",
                                ["iip3_2440_dbm"])
    with pytest.raises(RunError):
        runs.read_bench_figures(CASE / "model" / "ss_cold" / "command_garbled.log", [])
    with pytest.raises(RunError):
        runs.read_bench_figures(CASE / "model" / "ff_hot" / "command.log", [])


def test_old_bench_log_without_the_model_own_figures_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    text = (CASE / "model" / "tt" / "command.log").read_text()
    (tmp_path / "tt" / "command.log").write_text(
        "".join(line for line in text.splitlines(True) if not line.startswith("model_s11_2440")))
    with pytest.raises(RunError):
        runs.model_figures(tmp_path, ["tt"])


# IIP3 CHECK

CHECK_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62"]


def test_iip3_check_table_is_read():
    text = (CASE / "iip3-check.md").read_text()
    assert results.iip3_check_revision(text, "check") == "1a2b3c4"
    lines = {line.corner: line for line in results.iip3_check_lines(text, "check",
                                                                     CHECK_CORNERS)}
    assert list(lines) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert lines["tt"].iip3 == {-30.0: 1.5, -20.0: 2.0, -10.0: 4.0}
    assert (lines["tt"].slopes, lines["tt"].model, lines["tt"].far) == ([2.9, 2.62], 3.25, [])
    assert lines["ss_cold"].failure == "iip3 run failed: model bench failed: ngspice exited 1"
    hot = lines["ss_hot"]
    assert (hot.far, hot.level, hot.iip3[hot.level], hot.model) == ([4.0, 2.1], -20.0, -5.1, -2.0)
    assert lines["ff_hot"].far == []


TT_LINE = "| tt | 1.50 / 2.00 / 4.00 | 2.90 / 2.62 | 3.25 | +1.25 | met |  |"
HOT_REMARK = "transistors' IM3 slope 4.00 / 2.10 is far from 3: transistors -5.10 dBm"


@pytest.mark.parametrize("change", [
    (TT_LINE, TT_LINE.replace("1.50 / 2.00 / 4.00", "1.50 / 2.00")),    # a level missing
    (TT_LINE, TT_LINE.replace("3.25", "3.2x")),                        # not a number
    (TT_LINE, TT_LINE.replace("| met |", "| fine |")),                 # unknown verdict
    (TT_LINE, TT_LINE[2:]),                                            # no leading bar
    (TT_LINE, TT_LINE.replace(" met |  |", " met |")),                 # a cell short
    (TT_LINE, TT_LINE.replace("| tt |", "| ss_warm |")),               # unknown corner
    (TT_LINE, TT_LINE.replace("| tt |", "| ff_hot |")),                # a corner twice
    (TT_LINE, TT_LINE.replace("2.62", "3.62")),                        # far, with no remark
    (HOT_REMARK, HOT_REMARK.replace("-5.10", "2.00")),                 # remark off its line
    (HOT_REMARK, HOT_REMARK.replace("is far from", "strays from")),    # remark unreadable
    ("| Remark |", "|"),                                               # a column short
    ("| Corner |", "| Where |"),                                       # header renamed
    ("|---|---|---|---|---|---|---|", "|---|---|---|---|---|---|"),    # rule short
    ("| ss_cold | no result: iip3 run failed: model bench failed: ngspice exited 1 | | |",
     "| ss_cold | no result: iip3 run failed: model bench failed: ngspice exited 1 | 3.00 | |"),
])
def test_garbled_iip3_check_fails(change):
    text = (CASE / "iip3-check.md").read_text()
    assert change[0] in text
    with pytest.raises(ResultsError):
        results.iip3_check_lines(text.replace(*change), "check", CHECK_CORNERS)


def test_iip3_check_without_its_generated_line_fails():
    text = (CASE / "iip3-check.md").read_text().replace("at revision 1a2b3c4", "at 1a2b3c4")
    with pytest.raises(ResultsError):
        results.iip3_check_revision(text, "check")


def committed_tree(tmp_path):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=tmp_path, check=True,
                              capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    for path in datasheet.MODEL_SOURCES:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(f"{path}\n")
    git("add", "deck.sp", *datasheet.MODEL_SOURCES)
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "deck")
    return git("rev-parse", "--short", "HEAD")


def check_sources(tmp_path, run_revision, recorded=None):
    if recorded is not None:
        path = tmp_path / datasheet.IIP3_CHECK
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text((CASE / "iip3-check.md").read_text().replace("1a2b3c4", recorded))
    return SimpleNamespace(root=tmp_path, revision="0f0f0f0", run_revision=run_revision)


def test_iip3_check_of_this_revision_names_the_far_corner(tmp_path):
    head = committed_tree(tmp_path)
    text = "\n".join(datasheet.iip3_check_text(check_sources(tmp_path, head, head),
                                               CHECK_CORNERS))
    assert f"At revision {head} it covers tt, ss_cold, ss_hot and ff_hot." in text
    assert "At ss_hot the third-order product of the transistors does not rise at 3" in text
    assert "| ss_hot | 4.00 / 2.10 | -5.10 | -20 | -2.00 |" in text
    assert "| tt |" not in text and "| ff_hot |" not in text
    assert "no result at ss_cold (iip3 run failed" in text
    assert "not run at this revision" not in text


def test_iip3_check_with_no_far_corner_says_so(tmp_path):
    head = committed_tree(tmp_path)
    sources = check_sources(tmp_path, head, head)
    path = tmp_path / datasheet.IIP3_CHECK
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("| ss_hot")) + "\n")
    text = "\n".join(datasheet.iip3_check_text(sources, CHECK_CORNERS))
    assert "IM3 slope lies within 0.5 of 3 at tt and ff_hot." in text
    assert "does not rise" not in text


def test_iip3_check_absent_or_of_another_revision_is_not_run_here(tmp_path):
    head = committed_tree(tmp_path)
    text = "\n".join(datasheet.iip3_check_text(check_sources(tmp_path, head), CHECK_CORNERS))
    assert "The check was not run at this revision: there is no doc/results/iip3-check.md." in text
    for recorded, run in (("a69f702", head), (f"{head}-dirty", head), (head, "unknown")):
        text = "\n".join(datasheet.iip3_check_text(check_sources(tmp_path, run, recorded),
                                                   CHECK_CORNERS))
        assert f"The check was not run at this revision: doc/results/iip3-check.md records " \
               f"revision {recorded}, and the sign-off run is of revision {run}." in text
        assert "ss_hot" not in text.split("outside CI")[1]


@pytest.mark.parametrize("changed", ["notes.md", *datasheet.MODEL_SOURCES])
def test_iip3_check_of_an_earlier_revision_with_the_run_inputs_is_read(tmp_path, changed):
    earlier = committed_tree(tmp_path)
    (tmp_path / changed).write_text("changed\n")
    subprocess.run(["git", "add", changed], cwd=tmp_path, check=True)
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", "commit",
                    "-q", "-m", "notes"], cwd=tmp_path, check=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, check=True,
                          capture_output=True, text=True).stdout.strip()
    same = {"deck.sp": hashlib.sha256(b"* deck\n").hexdigest()}
    other = {"deck.sp": "0" * 64}
    # the run lists no model source among its inputs, so a changed model needs a new record
    model_changed = changed in datasheet.MODEL_SOURCES
    for inputs, read in ((same, not model_changed), (other, False)):
        sources = check_sources(tmp_path, head, earlier)
        sources.report = {"inputs": inputs}
        text = "\n".join(datasheet.iip3_check_text(sources, CHECK_CORNERS))
        assert (f"At revision {earlier} it covers" in text) == read
        assert ("not run at this revision" in text) == (not read)


def test_garbled_iip3_check_of_this_revision_fails(tmp_path):
    head = committed_tree(tmp_path)
    sources = check_sources(tmp_path, head, head)
    path = tmp_path / datasheet.IIP3_CHECK
    path.write_text(path.read_text().replace("| -2.00 | +3.10 |", "| -2.00 |"))
    with pytest.raises(ResultsError):
        datasheet.iip3_check_text(sources, CHECK_CORNERS)


def test_fit_text_names_what_the_fit_leaves_out():
    text = "\n".join(datasheet.fit_text())
    assert "within 10% of a band centre (823.5 to 1006.5 MHz and 2196 to 2684 MHz)" in text
    assert "so they use 25 of the 35 points and never see the centres" in text
    assert "an .ac from 0.61 to 3.2 GHz (35 points)" in text
    assert "at -25 and -15 dBm against -44 dBm" in text


def test_open_items_list_every_part_left_in_pending_but_not_the_rows():
    text = datasheet.open_items({"fault-model": "not built", "guestband_lna:spec:gain_915": "low"})
    assert "- fault-model: not built" in text
    assert "gain_915" not in text
    assert datasheet.open_items({}) == ""


# LARGE SIGNALS

LARGE = CASE / "large"
LARGE_FIGURES = [(bench, name)
                 for bench, name, *_ in datasheet.LARGE_ROWS + datasheet.MODEL_LARGE_ROWS]


def large_sources(tmp_path, values=None, config=None):
    (tmp_path / "doc" / "plots").mkdir(parents=True, exist_ok=True)
    (tmp_path / "doc" / "plots" / "blocking.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    return SimpleNamespace(root=tmp_path, revision="0f0f0f0", run_revision="1a2b3c4",
                           report={"verdict": "SIGNOFF PASS", "version": "1.6c"},
                           config=runs.read_config(config or LARGE / "config.toml", LARGE),
                           values=datasheet.read_values(values or LARGE / "values.csv"))


def large_cells(text):
    """{(row, from): [cell a corner, unit]} of the tables of the large-signal section."""
    cells = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row |"):
            row, source, *rest = [cell.strip() for cell in line.split("|")[1:-1]]
            cells[(row, source)] = rest
    return cells


def test_large_section_gives_every_figure_with_its_source(tmp_path):
    text = datasheet.large_text(large_sources(tmp_path), tmp_path, LARGE)
    cells = large_cells(text)
    assert "| Row | From | tt | ss_hot | ss_cold | ff_hot | ff_hot_1v62 | Unit |" in text
    assert cells[("2.44 GHz gain change, 915 MHz CW at -30 dBm", "extracted core")] == [
        "-0.04", "-0.06", "-0.03", "-0.07", "-0.09", "dB"]
    assert cells[("BAND high, 1575.42 MHz gain change, 2.44 GHz CW at -30 dBm",
                  "extracted core")][0] == "-0.03"
    assert cells[("Supply current rise, 915 MHz CW at -30 dBm", "extracted core")][4:] == [
        "1.30", "%"]
    assert cells[("915 MHz gain change, alone at -15 dBm", "extracted core")][0] == "-0.52"
    assert cells[("915 MHz gain change, alone at -15 dBm", "model")][0] == "-0.48"
    assert cells[("Model against transistors, 915 MHz CW at -20 dBm",
                  "model against extracted core")] == ["0.03", "0.03", "0.02", "0.04", "0.05", "dB"]
    assert cells[("Input 1 dB compression point, 2.44 GHz", "model")][2] == "-9.40"
    assert len(cells) == len(LARGE_FIGURES)
    assert "![Gain compression at 915 MHz and 2.44 GHz](plots/compression.png)" in text
    assert "(plots/blocking.png)" in text and "`make blocking` from the model" in text
    assert (tmp_path / "compression.png").stat().st_size > 0


@pytest.mark.parametrize("bench, name", LARGE_FIGURES)
def test_large_section_without_a_figure_fails(tmp_path, bench, name):
    benches = tmp_path / "benches"
    shutil.copytree(LARGE, benches)
    config = runs.read_config(LARGE / "config.toml", LARGE)
    rows = {spec["name"] for spec in config["spec"] if spec["figure"] == f"{bench}.{name}"}
    values = benches / "values.csv"
    lines = values.read_text().splitlines(True)
    values.write_text("".join(line for line in lines if line.split(",")[0] not in rows
                              or not line.split(",")[1] == "ss_cold"))
    for log in (benches / bench / "ss_cold").glob("*.log"):
        log.write_text("".join(line for line in log.read_text().splitlines(True)
                               if not line.startswith(f"{name} =")))
    with pytest.raises(DatasheetError, match=f"{bench}.{name} at ss_cold"):
        datasheet.large_text(large_sources(tmp_path, values), tmp_path, benches)


def test_large_section_reads_a_figure_without_a_row_from_the_bench_log(tmp_path):
    text = (LARGE / "config.toml").read_text()
    config = tmp_path / "config.toml"
    config.write_text(text.replace('figure = "large_gnss.change_1575_by_915_m30_db"',
                                   'figure = "large_gnss.other_db"'))
    with pytest.raises(DatasheetError, match=re.escape("large_gnss.change_1575_by_915_m30_db at tt")):
        datasheet.large_text(large_sources(tmp_path, config=config), tmp_path, LARGE)
    with pytest.raises(DatasheetError, match=re.escape("no [[spec]] row reads large.other_db")):
        datasheet.bench_figure(runs.read_config(LARGE / "config.toml", LARGE), [], "large",
                               "other_db", "tt")


def test_large_section_takes_a_figure_read_by_two_rows_once(tmp_path):
    values = tmp_path / "values.csv"
    text = (LARGE / "values.csv").read_text()
    datasheet.large_text(large_sources(tmp_path), tmp_path, LARGE)
    values.write_text(text.replace("compression_915_stretch,tt,-0.058,",
                                   "compression_915_stretch,tt,-0.07,"))
    with pytest.raises(DatasheetError, match="2 distinct figures of large.change_915_m25_db at tt"):
        datasheet.large_text(large_sources(tmp_path, values), tmp_path, LARGE)


def test_large_section_without_the_blocking_curve_fails(tmp_path):
    sources = large_sources(tmp_path)
    (tmp_path / "doc" / "plots" / "blocking.png").unlink()
    with pytest.raises(DatasheetError, match="make blocking"):
        datasheet.large_text(sources, tmp_path, LARGE)


def test_large_section_with_a_curve_of_another_run_fails(tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(LARGE, benches)
    log = benches / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("model_p1db_2440_dbm = -10.6",
                                           "model_p1db_2440_dbm = -10.5"))
    with pytest.raises(DatasheetError, match="P1dB at 2440"):
        datasheet.large_text(large_sources(tmp_path), tmp_path, benches)


def test_large_section_without_a_compression_record_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(LARGE, run)
    (run / "model" / "ff_hot" / "model_compression.json").unlink()
    with pytest.raises(RunError, match="ff_hot"):
        datasheet.large_text(large_sources(tmp_path), tmp_path, run)
    shutil.copy(run / "model" / "tt" / "model_compression.json",
                run / "model" / "ff_hot" / "model_compression.json")
    with pytest.raises(DatasheetError, match="says corner tt, lies under ff_hot"):
        datasheet.large_text(large_sources(tmp_path), tmp_path, run)
