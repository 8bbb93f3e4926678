import argparse
from dataclasses import dataclass
import math
from pathlib import Path
import re
import sys

import klayout.db
import numpy as np

from . import llc, model, plots, post, results, sizing
from .measure import MeasureError
from .runs import (CONFIG, ROOT, RunError, bench_edge, block_diagram, configured_netlist,
                   corners_of, limit_of, listing, model_figures, module_ports, need, read_config,
                   read_json, read_model_card, read_pending, read_text, run_revision, run_sim,
                   read_bench_figures, same_files, same_inputs, same_revision, spec_check, subckt_pins,
                   supply_current_ma, tree_revision)
from .runs import read_model_line  # noqa: F401, tests/test_model.py reads cards through here
from .spicedata import SpiceDataError

SIGNOFF = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
COMMAND = "make datasheet"
GENERATOR = "guestband/datasheet.py"
MODEL_CORNERS = ("tt", "ss_cold")
IIP3_CHECK = Path("doc") / "results" / "iip3-check.md"

AMPLIFIER_PINS = (
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "ground", "substrate and return"),
    ("EN", "input", "1.8 V CMOS, high enables, deglitched inside (about 5 ns)"),
    ("BAND", "input", "1.8 V CMOS, static, must be driven: low receives 915 MHz and 2.44 GHz "
     "at once, high receives 1575.42 MHz alone"),
    ("RFIN", "input", "50 ohm port, AC-coupled inside by Cc"),
    ("RFOUT", "output", "to the mixer gate (100 fF), DC near VDD less 0.61 V at tt"),
)
COIL_PINS = (
    ("NA", "analog", "Lg from NA to NB"),
    ("NB", "analog", "Lg from NA to NB, L1 from NB to NG"),
    ("NG", "analog", "L1 from NB to NG, gate of M1"),
    ("NS", "analog", "Ls from NS to VSS, source of M1"),
)
COILS = (("Lg", "lg", "NA", "NB"), ("L1", "l1", "NB", "NG"), ("Ls", "ls", "NS", "VSS"))
PORT_NETS = {"rfin": "RFIN", "rfout": "RFOUT", "vss": "0"}     # nets of the instance example
F_GNSS = 1575.42e6
# signoff sim names a run folder with --at band=1 CORNER_band_1.0
GNSS_AT = ("band=1", "_band_1.0")


class DatasheetError(Exception):
    pass


# INPUT FILES

def read_values(path):
    """[(row, where, value, unit, netlist)] from signoff's values.csv; every value a number."""
    try:
        values = results.read_values(Path(path))
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from None
    for row, where, value, *_ in values:
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"{path}: {row} at {where} has no finite value")
    return values


# SIGN-OFF TABLE

@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    worst: str
    where: str
    least: str
    greatest: str
    source: str
    status: str
    met: bool


def number(value):
    return f"{value:.5g}"


def limit_text(minimum, maximum):
    parts = []
    if minimum is not None:
        parts.append(f"at least {minimum:g}")
    if maximum is not None:
        parts.append(f"at most {maximum:g}")
    if not parts:
        raise DatasheetError("a row has neither min nor max")
    return ", ".join(parts)


def margin(value, minimum, maximum):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    if not margins:
        raise DatasheetError("a row has neither min nor max")
    return min(margins)


def worst_of(points, minimum, maximum):
    """The (where, value) with the least margin."""
    if not points:
        raise DatasheetError("no values to pick a worst from")
    return min(points, key=lambda point: margin(point[1], minimum, maximum))


def corner_of(where):
    return where.split()[0].rstrip(",")


def stretch_verdicts(notes):
    verdicts = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), ([^:]+):", note)
        if match:
            verdicts[match.group(1)] = match.group(2).strip() == "met"
    return verdicts


def netlist_names(netlists, config, what):
    names = set()
    for netlist in netlists or {"configured"}:
        if netlist == "configured":
            names.add(configured_netlist(config))
        elif netlist == "schematic":
            names.add("schematic")
        else:
            raise DatasheetError(f"{what}: unknown netlist {netlist!r} in values.csv")
    return " and ".join(sorted(names))


def source_of(spec, netlists, config):
    if spec["figure"].startswith("model."):
        return "model"
    return netlist_names(netlists, config, f"row {spec['name']}")


def spec_rows(config, report, values, pending):
    """One Row for every [[spec]] of the configuration, judged against the report."""
    name = need(report, "name", str, "report")
    spec = spec_check(report, "report")
    items = {item.get("name"): item for item in spec["items"]}
    stretch = stretch_verdicts(spec.get("notes", []))
    figures = need(report, "figures", dict, "report")
    all_corners = list(corners_of(config))
    rows = []
    for row in config.get("spec", []):
        key = need(row, "name", str, "[[spec]]")
        minimum, maximum = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        points = [(where, value) for row_name, where, value, _, _ in values if row_name == key]
        netlists = {netlist for row_name, *_, netlist in values if row_name == key}
        units = {value_unit for row_name, _, _, value_unit, _ in values if row_name == key}
        item = items.get(key)
        reason = pending.get(f"{name}:spec:{key}") or (item or {}).get("pending")
        source = source_of(row, netlists, config)
        if units - {unit}:
            raise DatasheetError(f"row {key}: values.csv has unit {', '.join(units)}, "
                                 f"the configuration {unit!r}")

        if not points:
            if not reason:
                raise DatasheetError(f"row {key}: no figure in values.csv, and it is not pending")
            rows.append(Row(key, need(row, "about", str, key), limit_text(minimum, maximum), unit,
                            "not measured", "none", "none", "none", source, f"pending: {reason}", False))
            continue

        where, worst = worst_of(points, minimum, maximum)
        # sampled rows run at one corner of signoff's choosing, so only the report judges them
        expected = [] if row.get("samples") else row.get("corners", all_corners)
        missing = sorted(set(expected) - {corner_of(point) for point, _ in points})
        met = not missing and margin(worst, minimum, maximum) >= 0
        if f"spec.{key}" not in figures:
            raise DatasheetError(f"row {key}: values.csv has figures, the report has no spec.{key}")
        figure = need(figures, f"spec.{key}", float, "report figures")
        if not math.isclose(figure, worst, rel_tol=1e-6, abs_tol=1e-12):
            raise DatasheetError(f"row {key}: the worst of values.csv is {worst:.6g}, "
                                 f"the report says {figure:.6g}")
        if row.get("stretch"):
            verdict = stretch.get(key)
        else:
            if item is None:
                raise DatasheetError(f"row {key}: the report has no item for it")
            verdict = item.get("status") == "pass"
        if verdict is not None and verdict != met:
            raise DatasheetError(f"row {key}: the report says {'met' if verdict else 'not met'}, "
                                 f"values.csv says {'met' if met else 'not met'}")

        status = "met" if met else "not met"
        if row.get("stretch"):
            status += " (stretch)"
        if missing:
            status += f", no figure at {', '.join(missing)}"
        if reason:
            status = f"{status}, still listed as pending" if met else f"pending: {reason}"
        least = min(value for _, value in points)
        greatest = max(value for _, value in points)
        rows.append(Row(key, need(row, "about", str, key), limit_text(minimum, maximum), unit,
                        number(worst), where, number(least), number(greatest), source, status, met))
    if not rows:
        raise DatasheetError("the configuration has no [[spec]] rows")
    return rows


def spec_table(rows):
    lines = ["| Row | Limit | Worst | Unit | At | Least | Greatest | From | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        about = row.about.replace("|", "\\|")
        lines.append(f"| {about} | {row.limit} | {row.worst} | {row.unit} | {row.where} | "
                     f"{row.least} | {row.greatest} | {row.source} | {row.status} |")
    return "\n".join(lines)


def figure_at(values, row, corner):
    found = [value for name, where, value, *_ in values if name == row and where == corner]
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} figures of {row} at {corner}, not one")
    return found[0]


# LAYOUT

def gds_extent_um(path):
    """Width and height in um of the bounding box of a GDS file's one top cell."""
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: cannot read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise DatasheetError(f"{path}: the top cell {tops[0].name} holds no shapes")
    return box.width(), box.height()


# DOCUMENT

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


@dataclass
class Sources:
    root: Path
    signoff: Path
    revision: str
    config: dict
    report: dict
    run_sentence: str
    values: list
    pending: dict
    core_report: dict
    core_sentence: str
    run_revision: str


def read_sources(root, signoff):
    root, signoff = Path(root), Path(signoff)
    config = read_config(root / CONFIG, root)
    run = signoff / "guestband_lna"
    report = read_json(run / "report.json")
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{run / 'report.json'}: no {key!r}")
    sentence, revision = run_revision(need(report, "inputs", dict, "report"), root)
    core_report = read_json(signoff / "guestband_core" / "report.json")
    core_sentence, _ = run_revision(need(core_report, "inputs", dict, "core report"), root)
    return Sources(root, signoff, tree_revision(root), config, report, sentence,
                   read_values(run / "spec" / "values.csv"), read_pending(root / "signoff" / "pending"),
                   core_report, core_sentence, revision or "unknown")


def generated(sources, what):
    return (f"_Generated by `{COMMAND}` from {GENERATOR} at revision {sources.revision}. "
            f"{what}_")


def signoff_run_name(sources):
    return (f"`signoff run {CONFIG}` (revision {sources.run_revision}, verdict "
            f"{sources.report['verdict']}, signoff {sources.report['version']})")


def write_datasheet(root=ROOT, signoff=SIGNOFF, output=OUTPUT, plots_dir=PLOTS, sweep=None,
                    sweep_gnss=None):
    sources = read_sources(root, signoff)
    config, values = sources.config, sources.values
    corners = corners_of(config)
    run = sources.signoff / "guestband_lna"
    run_name = signoff_run_name(sources)
    rows = spec_rows(config, sources.report, values, sources.pending)
    model_pending = sources.pending.get("model")
    netlist = configured_netlist(config)

    # layout
    area = need(need(sources.core_report, "figures", dict, "core report"),
                "guestband_core.area_um2", float, "core report figures")
    width, height = gds_extent_um(sources.signoff / "guestband_core" / "cells" / "guestband_core"
                                  / "flat.gds")
    if not math.isclose(width * height, area, rel_tol=1e-3):
        raise DatasheetError(f"the flat GDS spans {width:g} by {height:g} um, which is not the "
                             f"{area:g} um2 of the lvs figure")
    layout_picture = Path(root) / "doc" / "plots" / "layout.png"
    if not layout_picture.is_file():
        raise DatasheetError(f"{layout_picture}: no such file, run make layout-plot")

    # coils
    try:
        match = sizing.read_params(Path(root) / "spice" / "match_values.spice",
                                   ("lg", "l1", "ls", "coil_a", "coil_b"))
    except sizing.SizingError as error:
        raise DatasheetError(str(error)) from None

    # supply, from the run folders of the sign-off
    supply = {}
    for corner, setting in corners.items():
        current = supply_current_ma(run / "spec" / "supply" / corner)
        supply[corner] = (current, current * setting["vdd"],
                          figure_at(values, "idd_off", corner))
    if not math.isclose(supply["tt"][0], figure_at(values, "idd_on", "tt"), rel_tol=1e-6):
        raise DatasheetError("the supply run log and values.csv disagree on idd_on at tt")

    # curves at every corner
    plots_dir = Path(plots_dir)
    plots_dir.mkdir(parents=True, exist_ok=True)
    sweep_folder = Path(sweep) if sweep else run_sim("sweep", list(corners), root)
    sweep_revision = sources.revision if not sweep else "unknown (an existing run folder was given)"
    curves = plots.corner_curves(sweep_folder, corners)
    sweep_note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
                  f"signoff sim {CONFIG} sweep, revision {sweep_revision}, {netlist}")
    limits = {"gain": limit_of(config, "gain_2440", "min"), "s11": limit_of(config, "s11_2440", "max"),
              "nf": limit_of(config, "nf_2440", "max")}
    plots.plot_corners(curves, plots_dir / "corners.png", sweep_note, limits,
                 f"guestband_lna, {netlist}, every corner")
    gnss_folder = (Path(sweep_gnss) if sweep_gnss
                   else run_sim("sweep", list(corners), root, at=GNSS_AT))
    gnss_curves = plots.corner_curves(gnss_folder, corners, GNSS_AT[1])
    gnss_note = (sweep_note[0], sweep_note[1] + ", BAND high")
    plots.plot_corners(gnss_curves, plots_dir / "corners_gnss.png", gnss_note, limits,
                 f"guestband_lna with BAND high, {netlist}, every corner", centres=(F_GNSS,))

    # wake-up at tt, from the sign-off run
    edge = bench_edge(config, "wake")
    wake = plots.wake_curves(run / "spec" / "wake" / "tt", edge)
    settle = {"current": figure_at(values, "wake_id", "tt"),
              "gain": figure_at(values, "wake_gain", "tt")}
    wake_note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
                 f"signoff run {CONFIG}, revision {sources.run_revision}, bench wake at tt, "
                 f"{netlist}")
    plots.plot_wake(wake, settle, plots_dir / "wake_tt.png", wake_note,
              f"guestband_lna wake-up at tt, {netlist}")

    # model
    model_section = model_text(sources, plots_dir, model_pending, run, list(corners))
    large_section = large_text(sources, plots_dir, run / "spec", list(corners))

    text = document(sources, rows, corners, match, supply, area, width, height, run_name,
                    sweep_revision, model_section, large_section)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(f"wrote {output}")


CENTRE_COLUMNS = (("Gain 915 MHz (dB)", "transistor_ac_gain_915_db", "model_gain_915_db"),
                  ("Gain 2.44 GHz (dB)", "transistor_ac_gain_2440_db", "model_gain_2440_db"),
                  ("S11 915 MHz (dB)", "transistor_s11_915_db", "model_s11_915_db"),
                  ("S11 2.44 GHz (dB)", "transistor_s11_2440_db", "model_s11_2440_db"),
                  ("NF 915 MHz (dB)", "transistor_nf_915_db", "model_nf_915_db"),
                  ("NF 2.44 GHz (dB)", "transistor_nf_2440_db", "model_nf_2440_db"))


def model_table(figures):
    """Gain, S11 and NF at both centres, the transistors' beside the model's, a line a corner."""
    lines = [(corner, *(f"{found[transistors]:.2f} / {found[own]:.2f}"
                        for _, transistors, own in CENTRE_COLUMNS))
             for corner, found in figures.items()]
    return table(("Corner", *(title for title, *_ in CENTRE_COLUMNS)), lines)


def agreement_table(figures):
    """Two-tone gain errors at the centres, the fit's misfit, gamma and the cubic, a line a corner."""
    lines = [(corner,
              f"{found['transistor_gain_915_db']:.2f} / {found['gain_err_915_db']:.3f}",
              f"{found['transistor_gain_2440_db']:.2f} / {found['gain_err_2440_db']:.3f}",
              f"{found['fit_gain_err_max_db']:.3f}", f"{found['gamma']:.3g}",
              f"{found['g3_over_gm']:.3g}", f"{found['iip3_2440_dbm']:.2f}",
              f"{found['im3_slope']:.2f}")
             for corner, found in figures.items()]
    return table(("Corner", "Two-tone gain 915 MHz, transistors / model error (dB)",
                  "Two-tone gain 2.44 GHz, transistors / model error (dB)",
                  "Worst gain misfit over the .ac (dB)", "gamma", "g3/gm (1/V^2)",
                  "IIP3 (dBm)", "IM3 slope (dB/dB)"), lines)


# IIP3 CHECK

def iip3_check_text(sources, corners):
    """The paragraphs on make iip3-check, from its record when that is of the sign-off run's
    revision."""
    path = Path(sources.root) / IIP3_CHECK
    lines = [f"`make iip3-check` compares two-tone runs of the transistors (extracted core) with "
             f"the model at {listing(results.IIP3_CORNERS)}, outside CI, and records them in "
             f"{IIP3_CHECK}."]
    if not path.exists():
        return [f"{lines[0]} The check was not run at this revision: there is no {IIP3_CHECK}.",
                ""]
    text = read_text(path)
    recorded = results.iip3_check_revision(text, path)
    # A documents-only commit after the run keeps its inputs, so a record made at an earlier
    # revision with those same inputs is of the same design. The run lists no Python or
    # Verilog-A among its inputs, so the model's sources must match as well.
    inputs = getattr(sources, "report", {}).get("inputs", {})
    if not (same_revision(recorded, sources.run_revision, sources.root)
            or (sources.run_revision != "unknown" and inputs
                and same_inputs(recorded, inputs, sources.root)
                and same_files(recorded, sources.run_revision, MODEL_SOURCES, sources.root))):
        return [f"{lines[0]} The check was not run at this revision: {IIP3_CHECK} records "
                f"revision {recorded}, and the sign-off run is of revision "
                f"{sources.run_revision}.", ""]

    found = results.iip3_check_lines(text, path, corners)
    results_found = [line for line in found if not line.failure]
    far = [line for line in results_found if line.far]
    lines[0] += f" At revision {recorded} it covers {listing(line.corner for line in found)}."
    lines.append("")
    if far:
        lines += [f"At {listing(line.corner for line in far)} the third-order product of the "
                  "transistors does not rise at 3 dB/dB (a slope more than "
                  f"{results.SLOPE_TOLERANCE:g} from 3 between two levels), so the intercept read "
                  "off it depends on the input level. There the transistors' IIP3 is given beside "
                  "the model's:", "",
                  table(("Corner", "IM3 slope, transistors (dB/dB)", "IIP3, transistors (dBm)",
                         "Read at (dBm per tone)", "IIP3, model (dBm)"),
                        [(line.corner, " / ".join(f"{slope:.2f}" for slope in line.far),
                          f"{line.iip3[line.level]:.2f}", f"{line.level:g}", f"{line.model:.2f}")
                         for line in far]), ""]
    elif results_found:
        lines += [f"The transistors' IM3 slope lies within {results.SLOPE_TOLERANCE:g} of 3 at "
                  f"{listing(line.corner for line in results_found)}.", ""]
    failed = [line for line in found if line.failure]
    if failed:
        lines += ["The check has no result at " + listing(f"{line.corner} ({line.failure})"
                                                          for line in failed) + ".", ""]
    lines += [generated(sources, f"From {IIP3_CHECK}, `make iip3-check` at revision {recorded}. "
                        "Transistors of the extracted core, and the model as its own model bench "
                        "fitted it at each corner."), ""]
    return lines


# MODEL SECTION

def fit_text():
    """What the model bench takes from where, and which points its fits leave out."""
    grid = np.linspace(*model.GRID)
    kept = int(np.count_nonzero(~model.held_out(grid)))
    left_out = listing(f"{centre * (1 - model.HOLD_OUT) / 1e6:.5g} to "
                       f"{centre * (1 + model.HOLD_OUT) / 1e6:.5g} MHz"
                       for centre in (post.F_LOW, post.F_HIGH))
    return ["The model bench refits the model at every corner from short runs of the "
            "amplifier in transistors (extracted core) at that corner. Each parameter of the "
            "card comes from one of three places:", "",
            "- operating point: gm, gmbs, gds and the capacitances of M1 and M2, summed over "
            "the fingers from the .op of the extracted core, and r_load, the drop across RL "
            "over the current of M2.",
            "- drawn: the three coils with their loss constants at the values of "
            "spice/match_values.spice, and Cc and C1 as drawn, at the MIM capacitance that the "
            ".op of the extracted core gives at the corner.",
            "- fitted: the wiring capacitances and g_na, the drain noise factor gamma and the "
            "cubic term g3.", "",
            "The wiring and g_na are fitted to an .ac from "
            f"{model.GRID[0] / 1e9:.3g} to {model.GRID[1] / 1e9:.3g} GHz ({len(grid)} points) "
            "with the voltages at RFIN, the four coil pins and RFOUT, and gamma is fitted to the "
            "output noise of a .noise on the same points. Both fits leave out every point "
            f"within {model.HOLD_OUT:.0%} of a band centre ({left_out}), so they use {kept} of "
            f"the {len(grid)} points and never see the centres. g3 is fitted to the "
            "compression of the 2.44 GHz gain in transients at "
            f"{listing(f'{level:g}' for level in model.LARGE_DBM)} dBm against -44 dBm.", ""]


def model_text(sources, plots_dir, pending, run, corners=MODEL_CORNERS):
    lines = ["## Linearity and the model", ""]
    if pending:
        lines += [f"The Verilog-A model stands in signoff/pending ({pending}), so no two-tone "
                  "plot is drawn and its parameters are not listed.", ""]
        lines += model_use(None)
        Path(plots_dir, "two_tone.png").unlink(missing_ok=True)
        return "\n".join(lines)

    records = []
    for corner in MODEL_CORNERS:
        path = run / "spec" / "model" / corner / "model_iip3.json"
        if corner != "tt" and not path.exists():
            continue
        record = plots.read_two_tone(path)
        if record["corner"] != corner:
            raise DatasheetError(f"{path}: says corner {record['corner']}, lies under {corner}")
        records.append(record)
    shown = ", ".join(record["corner"] for record in records)
    note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
            f"signoff run {CONFIG}, revision {sources.run_revision}, bench model at {shown}, "
            f"model fitted to the {configured_netlist(sources.config)}")
    plots.plot_two_tone(records, Path(plots_dir) / "two_tone.png", note)

    figures = model_figures(run / "spec" / "model", corners)
    error_limit = max(limit_of(sources.config, row, "max")
                      for row in ("model_gain_915", "model_gain_2440"))
    bench_note = generated(sources, f"Model bench of {signoff_run_name(sources)}, from each "
                           "corner's command log. Transistor figures from the extracted core, the "
                           "rest from the model.")
    lines += fit_text()
    lines += ["The model has no BAND state. It is fitted with BAND low, so the switch is in it "
              "only as the capacitance that it hangs on NB and NG when off. Every figure with "
              "BAND high comes from the transistors alone.", ""]
    lines += ["At the centres, the .ac and .noise of the transistors and of the model give these "
              "figures, the transistors' first. The model's own figures are also rows of the "
              "performance table, held to the same limits as the transistors.", "",
              model_table(figures), "",
              bench_note, "",
              "The agreement rows compare the gain at each centre in a transient with both tones "
              "at -44 dBm, the transistors against the same transient of the model, and allow "
              f"at most {error_limit:g} dB. The worst gain misfit is taken over every point of "
              "the .ac, the left-out ones included. IIP3 and its IM3 slope come from the model's "
              "own two-tone run near 2.44 GHz.", "",
              agreement_table(figures), "",
              bench_note, ""]
    lines += iip3_check_text(sources, list(corners_of(sources.config)))
    lines += ["The two-tone plot comes from the model bench of the sign-off run. The fitted model "
              "is driven with two tones near 2.44 GHz at two levels, and the lines are drawn at "
              "slopes of 1 and 3 to meet at the reported IIP3 (the worse of the two third-order "
              "products).", "",
              "![Two-tone run of the model](plots/two_tone.png)", "",
              generated(sources, f"Model runs of {signoff_run_name(sources)} at {shown}. "
                        f"Model fitted to the {configured_netlist(sources.config)}."), ""]
    card = read_model_card(run / "spec" / "model" / "tt" / "model.txt")
    lines += model_use(card + (module_ports(Path(sources.root) / "model" / "guestband_lna.va",
                                            card[1]),))
    return "\n".join(lines)


def model_use(card):
    lines = ["### System simulation", "",
             "The behavioural model is model/guestband_lna.va. `make model` compiles it with "
             "OpenVAF into build/model/guestband_lna.osdi, which ngspice loads in its control "
             "block before the circuit is parsed:", "",
             "```", ".control", "pre_osdi build/model/guestband_lna.osdi", ".endc", "```", ""]
    # MODEL PARAMETERS, read from model.txt of the fitted model run at tt
    if card is None:
        return lines
    name, module, params, sources, ports = card
    lines += [f"The module has the ports {', '.join(ports)} and no supply or enable pin, so it "
              "stands for the enabled amplifier with its three coils. It carries the signal "
              "about the bias point only: RFOUT sits at 0 V in the model, against VDD less about "
              "0.6 V in the macro, so a mixer model that needs the bias must add it. The cubic "
              "term is fitted at 2.44 GHz between -44 and -15 dBm, and M1's signal current is held "
              "within VDD/(2 RL) either way, so the model compresses at large signals. The large-signal "
              "section sets it against the extracted core at 915 MHz and -15 dBm and under a "
              "915 MHz blocker at -20 dBm. It has no knee of M2, below which RFOUT falls under "
              "the largest blockers. Its noise sources take the simulation temperature. "
              "An instance joins the ports in that order, for example:", "",
              "```", f"N1 {' '.join(PORT_NETS.get(port, port) for port in ports)} {name}", "```", "",
              f"The fitted model at tt is the .model card `{name}` of module `{module}`, with "
              "these parameters. The card of every corner is model.txt in that corner's folder "
              "of the model bench (build/signoff/guestband_lna/spec/model/CORNER after `make "
              "signoff`), where three comment lines above the .model line name the source of "
              "each parameter.", "",
              table(("Parameter", "Value", "Source"),
                    [(key, f"{value:.6g}", sources[key]) for key, value in params.items()]),
              ""]
    return lines


# LARGE SIGNALS

MODEL_SOURCES = ("model/guestband_lna.va", "guestband/model.py")
LARGE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_hot_1v62")
LARGE_ROWS = (      # bench, figure, row, unit, from
    ("large", "change_2440_by_915_m30_db", "2.44 GHz gain change, 915 MHz CW at -30 dBm", "dB",
     "transistors"),
    ("large", "change_915_by_2440_m30_db", "915 MHz gain change, 2.44 GHz CW at -30 dBm", "dB",
     "transistors"),
    ("large", "change_915_m25_db", "915 MHz gain change, alone at -25 dBm", "dB", "transistors"),
    ("large", "change_2440_m25_db", "2.44 GHz gain change, alone at -25 dBm", "dB", "transistors"),
    ("large", "rectified_block_by_915_pct", "Supply current rise, 915 MHz CW at -30 dBm", "%",
     "transistors"),
    ("large_gnss", "change_1575_by_915_m30_db",
     "BAND high, 1575.42 MHz gain change, 915 MHz CW at -30 dBm", "dB", "transistors"),
    ("large_gnss", "change_1575_by_2440_m30_db",
     "BAND high, 1575.42 MHz gain change, 2.44 GHz CW at -30 dBm", "dB", "transistors"),
)
MODEL_LARGE_ROWS = (
    ("model", "transistor_change_915_m15_db", "915 MHz gain change, alone at -15 dBm", "dB",
     "transistors"),
    ("model", "model_change_915_m15_db", "915 MHz gain change, alone at -15 dBm", "dB", "model"),
    ("model", "agree_915_m15_db", "Model against transistors, alone at -15 dBm", "dB", "both"),
    ("model", "transistor_block_2440_m20_db", "2.44 GHz gain change, 915 MHz CW at -20 dBm", "dB",
     "transistors"),
    ("model", "model_block_2440_m20_db", "2.44 GHz gain change, 915 MHz CW at -20 dBm", "dB",
     "model"),
    ("model", "agree_block_2440_m20_db", "Model against transistors, 915 MHz CW at -20 dBm", "dB",
     "both"),
    ("model", "rectified_915_m20_pct", "Supply current rise, 915 MHz CW at -20 dBm", "%",
     "transistors"),
    ("model", "model_p1db_915_dbm", "Input 1 dB compression point, 915 MHz", "dBm", "model"),
    ("model", "model_p1db_2440_dbm", "Input 1 dB compression point, 2.44 GHz", "dBm", "model"),
)
COMPRESSION_POINTS = {"915": ("change_915_m25_db", -25.0), "2440": ("change_2440_m25_db", -25.0)}


def bench_figure(config, values, bench, name, corner, benches=None):
    """(value, netlist) of a bench's figure at one corner.

    A figure that a [[spec]] row reads comes from values.csv. Any other comes from what the
    bench printed in the run folder (command.log of a command bench, post.log of a deck).
    """
    rows = {spec.get("name") for spec in config.get("spec", [])
            if spec.get("figure") == f"{bench}.{name}"}
    if not rows:
        if benches is None:
            raise DatasheetError(f"no [[spec]] row reads {bench}.{name}, so values.csv has no "
                                 "figure")
        folder = Path(benches) / bench / corner
        log = folder / ("command.log" if (folder / "command.log").is_file() else "post.log")
        try:
            return read_bench_figures(log, [name])[name], "configured"
        except RunError as error:
            raise DatasheetError(f"{bench}.{name} at {corner}: {error}") from None
    found = {(value, netlist) for row, where, value, _, netlist in values
             if row in rows and where == corner}
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} distinct figures of {bench}.{name} at "
                             f"{corner}, not one")
    return found.pop()


def large_table(config, values, rows, corners, benches=None):
    lines = []
    for bench, name, about, unit, source in rows:
        found = [bench_figure(config, values, bench, name, corner, benches) for corner in corners]
        transistors = netlist_names({netlist for _, netlist in found}, config, f"{bench}.{name}")
        shown = {"transistors": transistors, "model": "model",
                 "both": f"model against {transistors}"}[source]
        lines.append((about, shown, *(f"{value:.2f}" for value, _ in found), unit))
    return table(("Row", "From", *corners, "Unit"), lines)


def large_text(sources, plots_dir, benches, corners=LARGE_CORNERS):
    """The large-signal section; benches is the folder of the bench runs (RUN/spec)."""
    config, values = sources.config, sources.values
    netlist = configured_netlist(config)
    run_name = signoff_run_name(sources)
    blocking = Path(sources.root) / "doc" / "plots" / "blocking.png"
    if not blocking.is_file():
        raise DatasheetError(f"{blocking}: no such file, run make blocking")

    # compression curves of the model, with the transistor points
    records = {}
    for corner in corners:
        path = Path(benches) / "model" / corner / "model_compression.json"
        record = plots.read_compression(path)
        if record["corner"] != corner:
            raise DatasheetError(f"{path}: says corner {record['corner']}, lies under {corner}")
        for band, _ in plots.COMPRESSION_BANDS:
            listed, _ = bench_figure(config, values, "model", f"model_p1db_{band}_dbm", corner,
                                     benches)
            if not math.isclose(record[band]["p1db_dbm"], listed, abs_tol=0.005):
                raise DatasheetError(f"{path}: P1dB at {band} is {record[band]['p1db_dbm']:.4g} "
                                     f"dBm, values.csv has {listed:.4g} dBm")
        records[corner] = record
    points = {corner: {band: (level, bench_figure(config, values, "large", name, corner)[0])
                       for band, (name, level) in COMPRESSION_POINTS.items()}
              for corner in corners}
    note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
            f"signoff run {CONFIG}, revision {sources.run_revision}, benches model and large, "
            f"model curves, {netlist} points")
    plots.plot_compression(records, points, Path(plots_dir) / "compression.png", note)

    lines = [
        "## Large signals", "",
        f"The large bench drives the {netlist} in transistors with BAND low, and the large_gnss "
        "bench does the same with BAND high. In each run a wanted tone at -44 dBm shares the "
        "input with a CW at another band's centre, or the wanted tone alone is raised to -25 dBm. "
        "A gain change is the wanted tone's gain against a reference run of the same deck, with "
        "both band centres at -44 dBm (BAND low) or 1575.42 MHz alone at -44 dBm (BAND high). "
        "The supply current rise is the mean supply current with the tones on less the mean "
        "before them, in percent of the current at the operating point. Levels are the available "
        "power of the 50 ohm source.", "",
        large_table(config, values, LARGE_ROWS, corners, benches), "",
        generated(sources, f"Large and large_gnss benches of {run_name}, from values.csv and the "
                  "benches' post.log."), "",
        f"The model bench runs the {netlist} in transistors and the fitted model through the same "
        "transients, with 915 MHz alone at -15 dBm and with a 915 MHz CW at -20 dBm beside the "
        "2.44 GHz tone at -44 dBm. An agreement row is the magnitude of the difference between the "
        "model's change and the transistors'. The fit never sees these runs. The 1 dB compression "
        "points come from the model alone, over a ladder of levels at each centre. The note on the "
        "model's output limit in doc/notes gives its shape and the attempts before it.", "",
        large_table(config, values, MODEL_LARGE_ROWS, corners, benches), "",
        generated(sources, f"Model bench of {run_name}, from values.csv and its command.log."), "",
        "![Gain compression at 915 MHz and 2.44 GHz](plots/compression.png)", "",
        "The curves are the model alone and the dotted lines its 1 dB compression points. The "
        f"points are the {netlist} in transistors, filled from the model bench and open from the "
        "large bench.", "",
        generated(sources, f"Model and large benches of {run_name} at {listing(corners)}, from "
                  "each corner's model_compression.json, values.csv and the model bench's "
                  "command.log."), "",
        "![Blocking curve](plots/blocking.png)", "",
        f"The picture is made by `make blocking` from the model, with runs of the {netlist} in "
        "transistors at the ends of its span.", "",
    ]
    return "\n".join(lines)


def sweep_span(deck):
    match = re.search(r"^sp\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", read_text(deck), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{deck}: no sp dec line")
    try:
        start, stop = (sizing.parse_spice_number(match.group(index)) for index in (2, 3))
    except sizing.SizingError as error:
        raise DatasheetError(f"{deck}: {error}") from None
    if not stop > start > 0:
        raise DatasheetError(f"{deck}: the sp sweep is empty")
    return f"from {start / 1e9:g} to {stop / 1e9:g} GHz at {int(match.group(1))} points a decade"


def above_text(supply, bound):
    above = [corner for corner, (current, *_) in supply.items() if current > bound]
    if not above:
        return "Every corner stays under that bound."
    return f"It is above that bound at {listing(above)}, where it is not judged."


def open_items(pending):
    """A paragraph on the verification items that signoff/pending still holds, if any."""
    others = {key: reason for key, reason in pending.items() if ":spec:" not in key}
    if not others:
        return ""
    items = "\n".join(f"- {key}: {reason}" for key, reason in others.items())
    return ("The sign-off verdict covers the rows and the planted faults that are built. These "
            "verification items still stand open in signoff/pending:\n\n" + items + "\n")


def document(sources, rows, corners, match, supply, area, width, height, run_name,
             sweep_revision, model_section, large_section):
    config, values = sources.config, sources.values
    gain = limit_of(config, "gain_915", "min")
    nf = limit_of(config, "nf_915", "max")
    idd_off = limit_of(config, "idd_off", "max")
    idd_on = limit_of(config, "idd_on", "max")
    wake_limit = limit_of(config, "wake_gain", "max")
    vdd = [setting["vdd"] for setting in corners.values()]
    temp = [setting["temp"] for setting in corners.values()]
    table_note = generated(sources, f"Sign-off figures of {run_name}. {sources.run_sentence}")
    netlist = configured_netlist(config)
    shown = netlist[0].upper() + netlist[1:]
    samples = sorted({spec["samples"] for spec in config.get("spec", []) if spec.get("samples")})
    low_ns = next((spec.get("at", {}).get("low_ns") for spec in config.get("spec", [])
                   if spec.get("name") == "rewake"), None)
    if not low_ns:
        raise DatasheetError("the rewake row has no low_ns in its at table")

    lna_pins = subckt_pins(Path(sources.root) / "spice" / "guestband_lna.spice", "guestband_lna")
    core_pins = subckt_pins(Path(sources.root) / "spice" / "guestband_core.spice", "guestband_core")
    if lna_pins != [pin for pin, *_ in AMPLIFIER_PINS]:
        raise DatasheetError(f"guestband_lna has pins {' '.join(lna_pins)}, the pin table others")
    if core_pins != lna_pins + [pin for pin, *_ in COIL_PINS]:
        raise DatasheetError(f"guestband_core has pins {' '.join(core_pins)}, the pin table others")

    mismatch = [row for row in rows if any(spec.get("name") == row.name and spec.get("samples")
                                           for spec in config.get("spec", []))]
    wake_rows = []
    for corner in corners:
        rewake = [value for name, where, value, *_ in values
                  if name == "rewake" and corner_of(where) == corner]
        if not rewake:
            raise DatasheetError(f"values.csv has no rewake figure at {corner}")
        wake_rows.append((corner, number(figure_at(values, "wake_id", corner)),
                          number(figure_at(values, "wake_gain", corner)), number(max(rewake))))

    text = [
        "# guestband_lna datasheet", "",
        generated(sources, f"Do not edit. Sign-off figures come from {run_name}. "
                  f"{sources.run_sentence}"), "",
        "guestband_lna is a concurrent dual-band low-noise amplifier for the 915 MHz and 2.44 GHz "
        "ISM bands, a hard macro on SKY130 for the radio of a wearable health patch. One "
        "inductively degenerated nfet_01v8 cascode receives both bands at the same time. An LLC "
        "network (the gate coil Lg in series with an L1-C1 tank) matches RFIN to 50 ohm at both "
        "band centres, and a res_high_po load drives the 100 fF gate of the mixer.", "",
        f"The amplifier gives at least {gain:g} dB of gain and a noise figure under {nf:g} dB in "
        f"both bands, and it draws less than {idd_off:g} uA with EN low. A one-shot after the "
        "enable edge closes fast-charge switches around the slow bias and coupling nodes, and "
        f"the gain must settle within {wake_limit:g} us of the edge.", "",
        "## Block diagram", "",
        "```", block_diagram(Path(sources.root) / "README.md"), "```", "",
        "The core (guestband_core) is every block of the diagram except the three coils, which "
        "are placed outside the macro.", "",
        "## Pins", "",
        "guestband_lna is the core with its three coils, as in spice/guestband_lna.spice. Its "
        "pins are:", "",
        table(("Pin", "Direction", "Description"), AMPLIFIER_PINS), "",
        "The drawn core adds the coil pins (spice/guestband_core.spice):", "",
        table(("Pin", "Direction", "Description"), COIL_PINS), "",
        "BAND has no pull resistor, since 1.8 V across 1 Mohm would already draw 1.8 uA, above "
        "the disabled current. It must be driven to a rail in both states and never left open. "
        "Neither state draws static current with EN low.", "",
        "The xschem symbol xschem/guestband_lna.sym places the amplifier in a schematic. It "
        "netlists as `xNAME VDD VSS EN BAND RFIN RFOUT guestband_lna`, so the deck must define the "
        "subcircuit guestband_lna (spice/guestband_lna.spice with the leaf netlists that "
        "`make netlists` writes to build/spice).", "",
        "## Operating conditions", "",
        table(("Condition", "Range"), [
            ("Supply VDD", f"{min(vdd):g} to {max(vdd):g} V"),
            ("Temperature", f"{min(temp):g} to {max(temp):g} C"),
            ("Source at RFIN", "50 ohm"),
            ("Load at RFOUT", "100 fF (mixer gate)"),
            ("EN", "CMOS level of VDD"),
            ("BAND", "CMOS level of VDD, driven, static while EN is high"),
        ]), "",
        "The coils are outside the macro. Every figure of this datasheet assumes lumped coils of "
        "these values, each with the loss of spice/coil.spice (a series and a parallel "
        "resistor):", "",
        table(("Coil", "From", "To", "Inductance (nH)", "Q at 915 MHz", "Q at 2.44 GHz"),
              [(label, start, end, f"{match[key] * 1e9:.4g}",
                f"{llc.coil_q(match[key], post.F_LOW, match['coil_a'], match['coil_b']):.3g}",
                f"{llc.coil_q(match[key], post.F_HIGH, match['coil_a'], match['coil_b']):.3g}")
               for label, key, start, end in COILS]), "",
        "The values are those of spice/match_values.spice, solved for the extracted core. "
        "The sign-off corners are:", "",
        table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"),
              [(name, setting["process"], f"{setting['vdd']:g}", f"{setting['temp']:g}",
                setting["res"] if setting["res"] == setting["cap"]
                else f"res {setting['res']}, cap {setting['cap']}")
               for name, setting in corners.items()]), "",
        "## Performance", "",
        "Each row is judged at the corners that the specification names for it, and Worst is "
        "the figure nearest its limit. Extracted core means the drawn core as extracted "
        "(capacitance only) with the coils above. The mismatch rows use "
        f"{listing(str(count) for count in samples)} samples with a fixed seed.", "",
        spec_table(rows), "",
        table_note, "",
        open_items(sources.pending),
        "### Curves", "",
        "![Gain, S11 and noise figure at the five corners](plots/corners.png)", "",
        "Gain is the voltage at RFOUT (into 100 fF) over the incident wave, and the noise "
        "figure is referred to a 290 K source. The dashed lines are the limits and the dotted "
        "lines mark the band centres.", "",
        generated(sources, f"Curves of `signoff sim {CONFIG} sweep` at every corner, run by "
                  f"{COMMAND} at revision {sweep_revision}. {shown}."), "",
        "### Curves with BAND high", "",
        "![Gain, S11 and noise figure with BAND high at the five corners](plots/corners_gnss.png)",
        "",
        "With BAND high the switch shorts the L1-C1 tank, so the input is a single-band match. "
        "Its S11 minimum lies above the GNSS L1 band (the dotted line marks 1575.42 MHz), since "
        "one set of coils serves both states and the concurrent state keeps its own acceptance "
        "in the sizing routine.", "",
        generated(sources, f"Curves of `signoff sim {CONFIG} sweep --at {GNSS_AT[0]}` at every "
                  f"corner, run by {COMMAND} at revision {sweep_revision}. {shown}."), "",
        "### Supply current", "",
        table(("Corner", "Enabled current (mA)", "Enabled power (mW)", "Disabled current (uA)"),
              [(corner, number(current), number(power), number(off))
               for corner, (current, power, off) in supply.items()]), "",
        f"The specification bounds the enabled current at {idd_on:g} mA at tt only. "
        + above_text(supply, idd_on), "",
        generated(sources, f"Supply bench of {run_name}, from each corner's run log and "
                  f"values.csv. {shown}."), "",
        "### Wake-up", "",
        f"After EN rises, the drain current settles within {post.CURRENT_BAND:.0%} and the "
        f"2.44 GHz gain within {post.GAIN_BAND_DB:g} dB of their "
        f"{post.REFERENCE_DELAY * 1e6:g} us values in these times. The re-wake column is the "
        f"worst over EN low pulses of {listing(f'{value:g}' for value in low_ns)} ns.", "",
        table(("Corner", "Drain current (us)", "Gain (us)", "Re-wake, drain current (us)"),
              wake_rows), "",
        generated(sources, f"Wake and re-wake benches of {run_name}. {shown}."), "",
        "![Wake-up at tt](plots/wake_tt.png)", "",
        "The shaded bands are the settling bands and the dashed lines the settle times of the "
        "table.", "",
        generated(sources, f"Wake bench of {run_name} at tt (its wake_current.txt, wake_gain.txt and "
                  f"wake_reference.txt). The gain trace ends where the tone run ends, 0.1 us after "
                  f"FC falls. {shown}."), "",
        "### Mismatch", "",
        table(("Row", "At", "Mean less 3 sigma", "Mean plus 3 sigma", "Unit", "Limit", "Status"),
              [(row.about, row.where, row.least, row.greatest, row.unit, row.limit, row.status)
               for row in mismatch]), "",
        generated(sources, f"Mismatch rows of {run_name}. {shown}."), "",
        "## Layout", "",
        f"The drawn core is {width:.6g} by {height:.6g} um, {area:,.0f} um2.", "",
        "![The drawn core](plots/layout.png)", "",
        "The picture is made by `make layout-plot` with KLayout from "
        "build/layout/guestband_core.gds (the drawn layout).", "",
        generated(sources, f"Area from the lvs figure of `signoff run signoff/guestband_core.toml` "
                  f"(verdict {sources.core_report.get('verdict')}), extent from its flat GDS. "
                  f"{sources.core_sentence}"), "",
        model_section,
        large_section,
        "## Touchstone files", "",
        "`make s2p` writes build/s2p/guestband_lna_CORNER.s2p for each corner. Each is the "
        f"two-port of the amplifier ({netlist}) from RFIN to RFOUT with 50 ohm at both ports, "
        f"{sweep_span(Path(sources.root) / 'benches' / 'stability.sp')}. They come from the "
        "stability bench, with its DC block and its 100 fF mixer load taken out, and their "
        "comment lines name the corner and the revision. S21 into 50 ohm is well below the gain of the "
        "table, which is into the mixer gate, and S11 also moves with the load.", "",
    ]
    return "\n".join(text)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guestband.datasheet")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="folder holding guestband_lna/ and guestband_core/ of signoff run")
    parser.add_argument("--run", type=Path,
                        help="an existing sweep run folder, in place of a new run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        write_datasheet(ROOT, arguments.signoff, arguments.output, PLOTS, arguments.run)
    except (DatasheetError, RunError, results.ResultsError, SpiceDataError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
