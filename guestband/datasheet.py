import argparse
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import klayout.db
import numpy as np
from PIL import Image
import skrf

from . import llc, measure, model, plots, post, results, sizing
from .measure import MeasureError
from .spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/guestband_lna.toml"
SIGNOFF = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
S2P = ROOT / "build" / "s2p"
COMMAND = "make datasheet"
GENERATOR = "guestband/datasheet.py"
DPI = 90
SIM_TIMEOUT = 1800              # s, five corners one after another
Z0 = 50.0
MODEL_CORNERS = ("tt", "ss_cold")
CARD_SOURCES = ("operating point", "drawn", "fitted")
IIP3_CHECK = Path("doc") / "results" / "iip3-check.md"
SHOWN_WAKE_US = 1.5             # after the edge, in the wake plot

# The generator's own outputs do not make the tree dirty, so a rerun on a clean checkout
# still names a clean revision.
OWN_OUTPUTS = ("doc/datasheet.md", "doc/plots/corners.png", "doc/plots/corners_gnss.png",
               "doc/plots/wake_tt.png", "doc/plots/two_tone.png")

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

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None


def read_json(path):
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    return data


def need(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where}: no {key!r}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: {key!r} is not a finite number: {value!r}")
        return float(value)
    if not isinstance(value, kind):
        raise DatasheetError(f"{where}: {key!r} is not a {kind.__name__}")
    return value


def read_config(path, root=ROOT):
    """A signoff configuration with its include merged in: lists joined, tables merged."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    include = config.pop("include", None)
    if include is None:
        return config
    merged = read_config(Path(root) / include, root)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def corners_of(config):
    corners = {}
    for corner in config.get("corner", []):
        name = need(corner, "name", str, "corner")
        corners[name] = {"process": need(corner, "process", str, name),
                         "vdd": need(corner, "vdd", float, name),
                         "temp": need(corner, "temp", float, name),
                         "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical")}
    if not corners:
        raise DatasheetError("the configuration has no corners")
    return corners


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


def read_pending(path):
    """{key: reason} from a pending list; a missing list means nothing is pending."""
    path = Path(path)
    if not path.exists():
        return {}
    pending = {}
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def spec_check(report, where):
    checks = need(report, "checks", dict, where)
    spec = need(checks, "spec", dict, where + " checks")
    need(spec, "items", list, where + " spec check")
    return spec


# REVISIONS

def _git(root, *arguments, binary=False):
    run = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=not binary)
    return run.returncode, run.stdout


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def tree_revision(root=ROOT):
    code, head = _git(root, "rev-parse", "--short", "HEAD")
    if code != 0 or not head.strip():
        raise DatasheetError(f"{root}: not a git work tree, so the revision is unknown")
    code, status = _git(root, "status", "--porcelain", "--untracked-files=all")
    if code != 0:
        raise DatasheetError(f"{root}: git status failed")
    changed = [line[3:] for line in status.splitlines() if line[3:] not in OWN_OUTPUTS]
    return head.strip() + (" with local changes" if changed else "")


def run_revision(inputs, root=ROOT):
    """(sentence, revision) on which revision a run's listed inputs match; revision is None
    when it cannot be established."""
    code, head = _git(root, "rev-parse", "--short", "HEAD")
    if code != 0:
        return "Its revision cannot be established, since the tree is not under git.", None
    head = head.strip()
    tracked, built, differ = [], [], []
    for path, digest in inputs.items():
        code, blob = _git(root, "show", f"HEAD:{path}", binary=True)
        if code == 0:
            tracked.append(path)
            if hashlib.sha256(blob).hexdigest() != digest:
                differ.append(path)
        elif _git(root, "check-ignore", "-q", path)[0] == 0:
            built.append(path)
        else:
            differ.append(path)
    if not tracked:
        return ("Its revision cannot be established, since none of its listed inputs is "
                "under version control.", None)
    if differ:
        return (f"Its revision cannot be established, since {listing(differ)} "
                f"{'differs' if len(differ) == 1 else 'differ'} from revision {head}.", None)
    sentence = f"Its {len(tracked)} listed source inputs are those of revision {head}."
    if built:
        sentence += (f" The build products it lists ({listing(built)}) carry dates and paths, "
                     "so they are not compared.")
    return sentence, head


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


def configured_netlist(config):
    return "extracted core" if config.get("library", {}).get("layout") else "schematic"


def source_of(spec, netlists, config):
    if spec["figure"].startswith("model."):
        return "model"
    names = set()
    for netlist in netlists or {"configured"}:
        if netlist == "configured":
            names.add(configured_netlist(config))
        elif netlist == "schematic":
            names.add("schematic")
        else:
            raise DatasheetError(f"row {spec['name']}: unknown netlist {netlist!r} in values.csv")
    return " and ".join(sorted(names))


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


# RUN FOLDERS

def supply_current_ma(folder):
    """Enabled supply current printed by the supply bench's run."""
    text = read_text(Path(folder) / "run.log")
    found = re.findall(r"^idd_on_ma\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{folder}/run.log: {len(found)} idd_on_ma lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{folder}/run.log: cannot read idd_on_ma {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise DatasheetError(f"{folder}/run.log: idd_on_ma is {value}")
    return value


def bench_edge(config, bench):
    """The --edge of a bench's post command, in s."""
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            match = re.search(r"--edge\s+(\S+)", entry.get("post", ""))
            if match:
                return float(match.group(1))
    raise DatasheetError(f"bench {bench} has no --edge in its post command")


def run_sim(bench, corners, root=ROOT, at=None):
    """signoff sim of one bench at the corners, one after another; returns its run folder.

    With at, a (parameter setting, folder suffix) pair, the corner folders carry the suffix.
    """
    suffix = ""
    out = Path("build") / "signoff" / f"guestband_lna.sim.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", "1"]
    if at:
        setting, suffix = at
        command += ["--at", setting]
        out = out.with_name(out.name + "." + setting.replace("=", "_"))
    command += ["--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=root, timeout=SIM_TIMEOUT)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"signoff sim {bench} ran past {SIM_TIMEOUT} s") from None
    if run.returncode != 0:
        raise DatasheetError(f"signoff sim {bench} exited {run.returncode}")
    folder = Path(root) / out / "spec" / bench
    for corner in corners:
        if not (folder / (corner + suffix)).is_dir():
            raise DatasheetError(f"{folder / (corner + suffix)}: the run left no folder")
    return folder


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


# COILS

# TOUCHSTONE

def series_block(freq, capacitance, z0=Z0):
    """S-parameters of a series capacitor between two z0 ports."""
    impedance = 1 / (2j * math.pi * np.asarray(freq) * capacitance)
    s = np.empty((len(impedance), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = impedance / (impedance + 2 * z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * z0 / (impedance + 2 * z0)
    return s


def shunt_block(freq, capacitance, z0=Z0):
    """S-parameters of a capacitor to ground between two z0 ports."""
    admittance = 2j * math.pi * np.asarray(freq) * capacitance * z0
    s = np.empty((len(admittance), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = -admittance / (2 + admittance)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (2 + admittance)
    return s


def deck_capacitance(deck, name):
    text = read_text(deck)
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{deck}: no {name} line")
    try:
        return sizing.parse_spice_number(match.group(1))
    except sizing.SizingError as error:
        raise DatasheetError(f"{deck}: {error}") from None


def amplifier_network(folder, comments=""):
    """The two-port of one stability run with the mixer load and the DC block of port 2 taken out."""
    folder = Path(folder)
    data = read_wrdata(folder / "sparams.txt", ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"])
    freq = np.real(data["frequency"])
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1] = data["S_1_1"], data["S_1_2"]
    s[:, 1, 0], s[:, 1, 1] = data["S_2_1"], data["S_2_2"]
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    deck = folder / "run.sp"
    measured = skrf.Network(frequency=frequency, s=s, z0=Z0)
    block = skrf.Network(frequency=frequency, s=series_block(freq, deck_capacitance(deck, "Cblock")),
                         z0=Z0)
    load = skrf.Network(frequency=frequency, s=shunt_block(freq, deck_capacitance(deck, "Cmixer")),
                        z0=Z0)
    network = measured ** block.inv ** load.inv
    network.comments = comments
    return network


def write_s2p(root=ROOT, output=S2P, run=None):
    config = read_config(Path(root) / CONFIG, root)
    corners = corners_of(config)
    revision = tree_revision(root)
    folder = Path(run) if run else run_sim("stability", list(corners), root)
    if run:
        revision = "unknown (an existing run folder was given)"
    output.mkdir(parents=True, exist_ok=True)
    netlist = configured_netlist(config)
    for name, corner in corners.items():
        deck = folder / name / "run.sp"
        comments = "\n".join([
            " guestband_lna two-port, port 1 RFIN, port 2 RFOUT, 50 ohm at both ports",
            f" {netlist}{' (capacitance only)' if netlist == 'extracted core' else ''} with the "
            "three coils of spice/coil.spice, no mixer load",
            f" corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res {corner['res']}, cap {corner['cap']}",
            f" signoff sim {CONFIG} stability, revision {revision}, written by {GENERATOR}",
            f" the {deck_capacitance(deck, 'Cblock') * 1e9:g} nF DC block at port 2 and the "
            f"{deck_capacitance(deck, 'Cmixer') * 1e15:g} fF mixer load of the bench are taken "
            "out of the data",
        ])
        network = amplifier_network(folder / name, comments)
        network.name = f"guestband_lna_{name}"
        path = output / f"{network.name}.s2p"
        path.write_text(network.write_touchstone(return_string=True, skrf_comment=False, form="ri"))
        print(f"wrote {path}")


# PLOTS

def footer(figure, lines):
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6.5, color="dimgrey", ha="left",
                va="bottom")


def save(figure, output):
    """PNG in a 64-colour palette, a third the size of the full-colour file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(output, optimize=True)


def plot_corners(curves, output, note, limits, title, centres=(post.F_LOW, post.F_HIGH)):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.0), dpi=DPI)
    panels = (("gain_db", "Gain (dB)", limits["gain"]), ("s11_db", "S11 (dB)", limits["s11"]),
              ("nf_db", "NF (dB)", limits["nf"]))
    for axis, (key, label, limit) in zip(axes, panels):
        for corner, curve in curves.items():
            axis.plot(curve["freq"] / 1e9, curve[key], linewidth=1.0, label=corner)
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        for band in centres:
            axis.axvline(band / 1e9, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[2].set_ylim(0, 12)
    axes[2].set_xlabel("Frequency (GHz)")
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, ncol=5, loc="upper center",
                  bbox_to_anchor=(0.5, 0.955), frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.045, 1, 0.95))
    footer(figure, note)
    save(figure, output)


def corner_curves(folder, corners, suffix=""):
    """Sweep curves of every corner of one sweep run."""
    try:
        return {corner: plots.sweep_curves(Path(folder) / (corner + suffix), setting["temp"])
                for corner, setting in corners.items()}
    except (OSError, ValueError, SpiceDataError, MeasureError) as error:
        raise DatasheetError(f"sweep run: {error}") from None


def wake_curves(folder, edge):
    """Drain current over its 5 us value and 2.44 GHz gain after the EN edge."""
    try:
        curves = post.wake_curves(folder, edge)
    except (SpiceDataError, MeasureError, post.PostError) as error:
        raise DatasheetError(f"wake run: {error}") from None
    return {"current_time": curves["current_time"] - edge, "current": curves["current"],
            "gain_time": curves["gain_time"] - edge, "gain_db": curves["gain_db"],
            "gain_reference": float(np.interp(curves["reference"], curves["gain_time"],
                                              curves["gain_db"]))}


def plot_wake(curves, settle, output, note, title):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=DPI)
    shown = curves["current_time"] <= SHOWN_WAKE_US * 1e-6
    axes[0].plot(curves["current_time"][shown] * 1e6, curves["current"][shown], linewidth=1.0)
    axes[0].axhspan(1 - post.CURRENT_BAND, 1 + post.CURRENT_BAND, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("Drain current\nover 5 us value")
    axes[0].set_ylim(0, 1.3)
    shown = curves["gain_time"] <= SHOWN_WAKE_US * 1e-6
    axes[1].plot(curves["gain_time"][shown] * 1e6, curves["gain_db"][shown], linewidth=1.0)
    reference = curves["gain_reference"]
    axes[1].axhspan(reference - post.GAIN_BAND_DB, reference + post.GAIN_BAND_DB,
                    color="tab:green", alpha=0.15)
    axes[1].set_ylabel("2.44 GHz gain (dB)")
    axes[1].set_ylim(reference - 20, reference + 5)
    axes[1].set_xlabel("Time after the EN edge (us)")
    for axis, key in zip(axes, ("current", "gain")):
        axis.axvline(settle[key], color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, note)
    save(figure, output)


def read_two_tone(path):
    record = read_json(path)
    where = str(path)
    series = {}
    for key in ("pin_dbm", "fund_dbm", "im3_dbm"):
        values = need(record, key, list, where)
        try:
            series[key] = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise DatasheetError(f"{where}: {key!r} holds a value that is not a number") from None
        if series[key].size < 2 or not np.all(np.isfinite(series[key])):
            raise DatasheetError(f"{where}: {key!r} needs two finite levels or more")
    if not (series["pin_dbm"].size == series["fund_dbm"].size == series["im3_dbm"].size):
        raise DatasheetError(f"{where}: pin_dbm, fund_dbm and im3_dbm differ in length")
    series["iip3_dbm"] = need(record, "iip3_dbm", float, where)
    series["corner"] = need(record, "corner", str, where)
    return series


def intercept_lines(series, p_in):
    """1:1 line through the lowest fundamental and 3:1 line meeting it at IIP3."""
    lowest = int(np.argmin(series["pin_dbm"]))
    offset = series["fund_dbm"][lowest] - series["pin_dbm"][lowest]
    iip3 = series["iip3_dbm"]
    return p_in + offset, 3 * (p_in - iip3) + iip3 + offset


def plot_two_tone(records, output, note):
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=DPI)
    top = max(record["iip3_dbm"] for record in records) + 5
    for index, record in enumerate(records):
        color = f"C{index}"
        p_in = np.linspace(min(record["pin_dbm"]) - 10, top, 50)
        fundamental, im3 = intercept_lines(record, p_in)
        axis.plot(record["pin_dbm"], record["fund_dbm"], "o", color=color,
                  label=f"{record['corner']} fundamental")
        axis.plot(record["pin_dbm"], record["im3_dbm"], "s", color=color, fillstyle="none",
                  label=f"{record['corner']} IM3")
        axis.plot(p_in, fundamental, "-", color=color, linewidth=0.8)
        axis.plot(p_in, im3, "--", color=color, linewidth=0.8)
        axis.plot([record["iip3_dbm"]], [record["iip3_dbm"] + fundamental[0] - p_in[0]], "x",
                  color=color, markersize=9, label=f"{record['corner']} IIP3 {record['iip3_dbm']:.1f} dBm")
    axis.set_xlabel("Input power per tone (dBm)")
    axis.set_ylabel("Output per tone (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("guestband_lna two tones near 2.44 GHz, model", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, note)
    save(figure, output)


def read_model_line(path):
    """(name, module, {parameter: value}) of the .model line of a fitted model run."""
    text = read_text(path)
    match = re.search(r"^\.model\s+(\S+)\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .model line")
    params = {}
    for assignment in match.group(3).split():
        key, _, value = assignment.partition("=")
        try:
            params[key] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: cannot read {assignment!r}") from None
    if not params:
        raise DatasheetError(f"{path}: the .model line has no parameters")
    return match.group(1), match.group(2), params


def read_model_card(path):
    """(name, module, {parameter: value}, {parameter: source}) of a fitted model's card: one
    comment line for each source, in the order of CARD_SOURCES, right above the .model line."""
    name, module, params = read_model_line(path)
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != len(CARD_SOURCES) + 1 or not lines[-1].lower().startswith(".model"):
        raise DatasheetError(f"{path}: needs the {len(CARD_SOURCES)} source lines "
                             f"({', '.join(CARD_SOURCES)}) and the .model line, nothing else")
    sources = {}
    for line, source in zip(lines, CARD_SOURCES):
        match = re.fullmatch(rf"\*\s*{source}:((?:\s+[a-z_][a-z0-9_]*)+)", line)
        if not match:
            raise DatasheetError(f"{path}: expected '* {source}: NAME ...', found {line!r}")
        for parameter in match.group(1).split():
            if parameter in sources:
                raise DatasheetError(f"{path}: {parameter} is named as both {sources[parameter]} "
                                     f"and {source}")
            sources[parameter] = source
    unnamed = [parameter for parameter in params if parameter not in sources]
    absent = [parameter for parameter in sources if parameter not in params]
    if unnamed or absent:
        raise DatasheetError(f"{path}: the source lines and the .model line disagree "
                             f"(no source for {', '.join(unnamed) or 'none'}, no value for "
                             f"{', '.join(absent) or 'none'})")
    return name, module, params, sources


def module_ports(path, module):
    match = re.search(rf"^\s*module\s+{module}\s*\(([^)]*)\)", read_text(path), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no module {module}")
    return [port.strip() for port in match.group(1).split(",")]


# DOCUMENT

def block_diagram(readme):
    text = read_text(readme)
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{readme}: no block diagram under '## Block diagram'")
    return match.group(1)


def subckt_pins(path, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", read_text(path),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def limit_of(config, row, key):
    for spec in config.get("spec", []):
        if spec.get("name") == row and spec.get(key) is not None:
            return float(spec[key])
    raise DatasheetError(f"the configuration has no {key} for row {row}")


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
    curves = corner_curves(sweep_folder, corners)
    sweep_note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
                  f"signoff sim {CONFIG} sweep, revision {sweep_revision}, {netlist}")
    limits = {"gain": limit_of(config, "gain_2440", "min"), "s11": limit_of(config, "s11_2440", "max"),
              "nf": limit_of(config, "nf_2440", "max")}
    plot_corners(curves, plots_dir / "corners.png", sweep_note, limits,
                 f"guestband_lna, {netlist}, every corner")
    gnss_folder = (Path(sweep_gnss) if sweep_gnss
                   else run_sim("sweep", list(corners), root, at=GNSS_AT))
    gnss_curves = corner_curves(gnss_folder, corners, GNSS_AT[1])
    gnss_note = (sweep_note[0], sweep_note[1] + ", BAND high")
    plot_corners(gnss_curves, plots_dir / "corners_gnss.png", gnss_note, limits,
                 f"guestband_lna with BAND high, {netlist}, every corner", centres=(F_GNSS,))

    # wake-up at tt, from the sign-off run
    edge = bench_edge(config, "wake")
    wake = wake_curves(run / "spec" / "wake" / "tt", edge)
    settle = {"current": figure_at(values, "wake_id", "tt"),
              "gain": figure_at(values, "wake_gain", "tt")}
    wake_note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
                 f"signoff run {CONFIG}, revision {sources.run_revision}, bench wake at tt, "
                 f"{netlist}")
    plot_wake(wake, settle, plots_dir / "wake_tt.png", wake_note,
              f"guestband_lna wake-up at tt, {netlist}")

    # model
    model_section = model_text(sources, plots_dir, model_pending, run, list(corners))

    text = document(sources, rows, corners, match, supply, area, width, height, run_name,
                    sweep_revision, model_section)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(f"wrote {output}")


MODEL_FIGURES = ("transistor_ac_gain_915_db", "model_gain_915_db", "transistor_ac_gain_2440_db",
                 "model_gain_2440_db", "transistor_s11_915_db", "model_s11_915_db",
                 "transistor_s11_2440_db", "model_s11_2440_db", "transistor_nf_915_db",
                 "model_nf_915_db", "transistor_nf_2440_db", "model_nf_2440_db",
                 "transistor_gain_915_db", "gain_err_915_db", "transistor_gain_2440_db",
                 "gain_err_2440_db", "fit_gain_err_max_db", "gamma", "g3_over_gm", "im3_slope",
                 "iip3_2440_dbm")
CENTRE_COLUMNS = (("Gain 915 MHz (dB)", "transistor_ac_gain_915_db", "model_gain_915_db"),
                  ("Gain 2.44 GHz (dB)", "transistor_ac_gain_2440_db", "model_gain_2440_db"),
                  ("S11 915 MHz (dB)", "transistor_s11_915_db", "model_s11_915_db"),
                  ("S11 2.44 GHz (dB)", "transistor_s11_2440_db", "model_s11_2440_db"),
                  ("NF 915 MHz (dB)", "transistor_nf_915_db", "model_nf_915_db"),
                  ("NF 2.44 GHz (dB)", "transistor_nf_2440_db", "model_nf_2440_db"))


def read_bench_figures(path, names):
    """{name: value} of the 'name = number' lines a command bench printed; each name needed."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def model_figures(runs, corners):
    """{corner: figures} of the model bench, from runs/CORNER/command.log."""
    return {corner: read_bench_figures(Path(runs) / corner / "command.log", MODEL_FIGURES)
            for corner in corners}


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

@dataclass
class CheckLine:
    corner: str
    failure: str                # why the corner has no result, else empty
    iip3: dict                  # transistors' IIP3 by input level, dBm
    slopes: list
    model: float
    far: list                   # slopes the remark names as far from 3
    level: float                # input level the remark reads the transistors at


def check_number(text, where):
    if not re.fullmatch(r"[+-]?\d+(\.\d+)?", text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def check_numbers(text, count, where):
    numbers = [check_number(part, where) for part in text.split(" / ")]
    if len(numbers) != count:
        raise DatasheetError(f"{where}: {len(numbers)} figures in {text!r}, not {count}")
    return numbers


def table_cells(line, count, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line!r}")
    cells = [cell.strip() for cell in line[1:-1].split("|")]
    if len(cells) != count:
        raise DatasheetError(f"{where}: {len(cells)} cells, not {count}: {line!r}")
    return cells


def iip3_check_revision(text, path):
    found = re.findall(r"^Generated by `make iip3-check` \(guestband/results\.py\) at revision "
                       r"(\S+), from ", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} 'Generated by `make iip3-check`' lines, "
                             "not one")
    return found[0]


def iip3_check_lines(text, path, corners):
    """[CheckLine] of the table of an IIP3 check, which must close the file."""
    lines = text.rstrip().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or len(lines) - start < 3:
        raise DatasheetError(f"{path}: no table with a header, a rule and a line a corner")
    where = f"{path} table header"
    header = table_cells(lines[start].strip(), 7, where)
    level_match = re.fullmatch(r"Transistors, IIP3 at (.+) dBm", header[1])
    if (header[0] != "Corner" or not level_match
            or header[2:5] != ["IM3 slope between levels (dB/dB)", "Model IIP3 (dBm)",
                               "Model minus transistors (dB)"]
            or not re.fullmatch(r"Model row, at least \S+ dBm", header[5]) or header[6] != "Remark"):
        raise DatasheetError(f"{where}: unexpected columns {header}")
    levels = [check_number(part, where) for part in level_match.group(1).split(" / ")]
    if len(levels) < 2:
        raise DatasheetError(f"{where}: fewer than two input levels")
    if not all(re.fullmatch(r"-{3,}", cell) for cell in table_cells(lines[start + 1].strip(), 7,
                                                                     f"{path} table rule")):
        raise DatasheetError(f"{path}: the table's second line is not a rule")

    found = []
    for line in lines[start + 2:]:
        where = f"{path} table"
        corner, first, slopes, model_iip3, difference, verdict, remark = table_cells(
            line.strip(), 7, where)
        where = f"{path}, corner {corner}"
        if corner not in corners or any(seen.corner == corner for seen in found):
            raise DatasheetError(f"{where}: not a sign-off corner, or named twice")
        if first.startswith("no result: "):
            if any((slopes, model_iip3, difference, verdict, remark)):
                raise DatasheetError(f"{where}: a corner without result has figures")
            found.append(CheckLine(corner, first[len("no result: "):], {}, [], math.nan, [],
                                   math.nan))
            continue
        iip3 = dict(zip(levels, check_numbers(first, len(levels), where)))
        slope_values = check_numbers(slopes, len(levels) - 1, where)
        model_value = check_number(model_iip3, where)
        check_number(difference, where)
        if verdict not in ("met", "missed"):
            raise DatasheetError(f"{where}: verdict {verdict!r} is neither met nor missed")

        # the cells are rounded to 0.01, so the tolerance is widened by half a step
        far, level = [], math.nan
        if remark:
            match = re.fullmatch(r"transistors' IM3 slope (.+) is far from 3: transistors (\S+) "
                                 r"dBm at (\S+) dBm, model (\S+) dBm", remark)
            if not match:
                raise DatasheetError(f"{where}: cannot read the remark {remark!r}")
            far = [check_number(part, where) for part in match.group(1).split(" / ")]
            level = check_number(match.group(3), where)
            if (any(slope not in slope_values or abs(slope - 3) < results.SLOPE_TOLERANCE - 0.005
                    for slope in far)
                    or level not in iip3
                    or check_number(match.group(2), where) != iip3[level]
                    or check_number(match.group(4), where) != model_value):
                raise DatasheetError(f"{where}: the remark {remark!r} disagrees with its line")
        elif any(abs(slope - 3) > results.SLOPE_TOLERANCE + 0.005 for slope in slope_values):
            raise DatasheetError(f"{where}: an IM3 slope is far from 3 and there is no remark")
        found.append(CheckLine(corner, "", iip3, slope_values, model_value, far, level))
    return found


def same_revision(first, second, root=ROOT):
    """True when both name one commit; a dirty or unknown revision names none."""
    commits = set()
    for revision in (first, second):
        if not re.fullmatch(r"[0-9A-Za-z][\w.\-]*", revision):
            return False
        code, out = _git(root, "rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}")
        if code != 0 or not out.strip():
            return False
        commits.add(out.strip())
    return len(commits) == 1


def same_inputs(revision, inputs, root=ROOT):
    """True when every tracked input of a run has, at revision, the digest that the run lists."""
    if not re.fullmatch(r"[0-9A-Za-z][\w.\-]*", revision):
        return False
    if _git(root, "rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}")[0] != 0:
        return False
    compared = 0
    for path, digest in inputs.items():
        code, blob = _git(root, "show", f"{revision}:{path}", binary=True)
        if code != 0:
            if _git(root, "check-ignore", "-q", path)[0] == 0:
                continue
            return False
        if hashlib.sha256(blob).hexdigest() != digest:
            return False
        compared += 1
    return compared > 0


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
    recorded = iip3_check_revision(text, path)
    # A documents-only commit after the run keeps its inputs, so a record made at an earlier
    # revision with those same inputs is of the same design.
    inputs = getattr(sources, "report", {}).get("inputs", {})
    if not (same_revision(recorded, sources.run_revision, sources.root)
            or (sources.run_revision != "unknown" and inputs
                and same_inputs(recorded, inputs, sources.root))):
        return [f"{lines[0]} The check was not run at this revision: {IIP3_CHECK} records "
                f"revision {recorded}, and the sign-off run is of revision "
                f"{sources.run_revision}.", ""]

    found = iip3_check_lines(text, path, corners)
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
        record = read_two_tone(path)
        if record["corner"] != corner:
            raise DatasheetError(f"{path}: says corner {record['corner']}, lies under {corner}")
        records.append(record)
    shown = ", ".join(record["corner"] for record in records)
    note = (f"Generated by {COMMAND} ({GENERATOR}) at revision {sources.revision}",
            f"signoff run {CONFIG}, revision {sources.run_revision}, bench model at {shown}, "
            f"model fitted to the {configured_netlist(sources.config)}")
    plot_two_tone(records, Path(plots_dir) / "two_tone.png", note)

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
              "term is fitted between -44 and -15 dBm, so the model is not meant for blocking "
              "levels above that. Its noise sources take the simulation temperature. "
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
             sweep_revision, model_section):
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
    parser.add_argument("what", nargs="?", default="datasheet", choices=("datasheet", "s2p"))
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="folder holding guestband_lna/ and guestband_core/ of signoff run")
    parser.add_argument("--run", type=Path,
                        help="an existing sweep or stability run folder, in place of a new run")
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "s2p":
            write_s2p(ROOT, arguments.output or S2P, arguments.run)
        else:
            write_datasheet(ROOT, arguments.signoff, arguments.output or OUTPUT, PLOTS,
                            arguments.run)
    except (DatasheetError, SpiceDataError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
