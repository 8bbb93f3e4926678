"""Noise-margin sweep: the design and one-change variants of it, each matched by the sizing
routine in its own copy of the project (build/explore/NAME), through the ac and noise benches.

    python3 -m guestband.explore [VARIANT ...] [--crossings] [--corners ...] [--table FILE]
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .results import crossing_corners

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "explore"
BENCHES = ("ac", "noise")
SIM_TIMEOUT = 600  # s, one bench at one corner
FIGURES = ("nf_2440_db", "nf_915_db", "gain_2440_db", "gain_915_db", "s11_2440_db", "s11_915_db",
           "ibias_ma", "fterm_coils_2440", "fterm_m1_2440", "fterm_load_2440")
LOCK_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62")


def _fet(width, fingers):
    return (r"(XM1 MID NG NS VSS sky130_fd_pr__nfet_01v8 L=0\.15) W=\S+ nf=\S+",
            rf"\1 W={width} nf={fingers}")


def _mirror(width, fingers):
    return [(rf"(XMR{n} \S+ \S+ \S+ VSS sky130_fd_pr__nfet_01v8 L=0\.15) W=\S+ nf=\S+",
             rf"\1 W={width} nf={fingers}") for n in (1, 2)]


def _m2(width, fingers):
    return (r"(XM2 RFOUT VCAS MID VSS sky130_fd_pr__nfet_01v8 L=0\.15) W=\S+ nf=\S+",
            rf"\1 W={width} nf={fingers}")


def _c1(side):
    return (r"(XC1 NG NB sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+", rf"\1 W={side} L={side}")


def _cc(units):
    return (r"(XCc NA RFIN sky130_fd_pr__cap_mim_m3_1 W=30 L=30) MF=\S+ m=\S+",
            rf"\1 MF={units} m={units}")


# Each variant is one change from the design as drawn. M1 keeps 5 um fingers and MR1/MR2 keep
# M1's ratio of 28, so the drain current stays put.
VARIANTS = {
    "design": {},
    "cex_6": {"lna_cascode": [(r"\.ends", "XCEX NG NS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1\n.ends")]},
    "m1_560": {"lna_cascode": [_fet(560, 112)], "bias_mirror": _mirror(20, 4)},
    "m2_250": {"lna_cascode": [_m2(250, 50)]},
    "m2_500": {"lna_cascode": [_m2(500, 100)]},
}
for _side in (20, 22, 26):
    VARIANTS[f"c1_{_side}"] = {"match_caps": [_c1(_side)]}
for _units in (2, 4, 5):
    VARIANTS[f"cc_{_units}"] = {"match_caps": [_cc(_units)]}


def corner_toml(corners):
    return "".join(f'\n[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\n'
                   f'res = "{r}"\ncap = "{r}"\n' for n, p, v, t, r in corners)


class ExploreError(Exception):
    pass


class SizingRefused(ExploreError):
    """The sizing routine found no acceptable match for a variant: a result, not a failure."""


def variant(name):
    """A named variant, or several joined by '+' with their edits in that order."""
    merged = {}
    for part in name.split("+"):
        if part not in VARIANTS:
            raise ExploreError(f"no variant {part}")
        for cell, edits in VARIANTS[part].items():
            merged.setdefault(cell, []).extend(edits)
    return merged


def _copy_project(name):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, text=True, capture_output=True, check=True).stdout.split()
    for rel in files:
        target = folder / rel
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, target)
    shutil.copytree(ROOT / "build" / "spice", folder / "build" / "spice")
    (folder / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    return folder


def _edit(folder, cell, edits):
    path = folder / "build" / "spice" / f"{cell}.spice"
    text = path.read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise ExploreError(f"{cell}: no match for {pattern!r}")
    path.write_text(text)


def _sizing(folder):
    return subprocess.run([sys.executable, "-m", "guestband.sizing"], cwd=folder, text=True,
                          capture_output=True)


WIRE_LOADS = """* WIRE LOADS, the estimates of the sweep
cwrfin RFIN VSS {cw_rfin}
cwna NA VSS {cw_na}
cwnb NB VSS {cw_nb}
cwng NG VSS {cw_ng}
cwns NS VSS {cw_ns}
cwout RFOUT VSS {cw_rfout}
.ends guestband_lna"""


def _schematic_copy(folder):
    """The copy simulates the schematic core with the estimated wire loads, as the sizing sees it."""
    lna = folder / "spice" / "guestband_lna.spice"
    text = lna.read_text()
    if "cwrfin" not in text:
        lna.write_text(".include wire_loads.spice\n"
                       + text.replace(".ends guestband_lna", WIRE_LOADS))
    cells = ["lna_cascode", "lna_load", "match_caps", "bias_gm", "bias_mirror", "lna_power"]
    parts = [(folder / "build" / "spice" / f"{cell}.spice").read_text() for cell in cells]
    parts.append((folder / "spice" / "guestband_core.spice").read_text())
    (folder / "build" / "spice" / "guestband_core.spice").write_text("".join(parts))


def prepare(name, variant, crossings):
    folder = _copy_project(name)
    for cell, edits in variant.items():
        _edit(folder, cell, edits)
    _schematic_copy(folder)
    run = _sizing(folder)
    (folder / "sizing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        last = (run.stderr.strip().splitlines() or ["no output"])[-1]
        raise SizingRefused(f"sizing refused: {last}")
    if crossings:
        config = folder / "signoff" / "guestband_lna.toml"
        config.write_text(config.read_text() + corner_toml(crossing_corners()))
    return folder


LINE = re.compile(r"^(\S+) (\S+): (.*)$")


def parse_figures(text, bench, corner):
    """Figures of one `signoff sim` print: the line 'BENCH CORNER: name=value, ...'."""
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                key, _, value = item.partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    raise ExploreError(f"{bench} {corner}: unparsed figure {item!r}") from None
                if not math.isfinite(figures[key]):
                    raise ExploreError(f"{bench} {corner}: {key} is not finite")
            return figures
    raise ExploreError(f"{bench} {corner}: no figures in the output")


def simulate(folder, corner):
    figures = {}
    for bench in BENCHES:
        try:
            run = subprocess.run(["signoff", "sim", "signoff/guestband_lna.toml", bench,
                                  "--corner", corner, "--samples", "0", "--schematic"],
                                 cwd=folder, text=True, capture_output=True, timeout=SIM_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ExploreError(f"{bench} {corner}: ran past {SIM_TIMEOUT} s") from None
        # exit 1 with the figures printed is a missed row, which the table shows; anything
        # else (no figures, exit 2 or more) is a failed run
        if run.returncode not in (0, 1):
            raise ExploreError(f"{bench} {corner}: signoff sim exited {run.returncode}\n"
                               f"{run.stdout[-1500:]}{run.stderr[-1500:]}")
        try:
            figures.update(parse_figures(run.stdout, bench, corner))
        except ExploreError as error:
            raise ExploreError(f"{error}\n{run.stdout[-1500:]}{run.stderr[-1500:]}") from None
    return figures


def revision():
    run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, text=True,
                         capture_output=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown"


def table(rows, command):
    lines = [f"Generated by `{command}` (guestband/explore.py) at revision {revision()}, on the "
             "schematic with the estimated wire loads. Do not edit.", "",
             "| variant | corner | " + " | ".join(FIGURES) + " |",
             "|" + "---|" * (len(FIGURES) + 2)]
    for name, corner, figures in rows:
        if isinstance(figures, str):
            lines.append(f"| {name} | {corner} | {figures} |" + " |" * (len(FIGURES) - 1))
            continue
        cells = [f"{figures[key]:.2f}" if key in figures else "-" for key in FIGURES]
        lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guestband.explore")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--crossings", action="store_true",
                        help="the first variant also at the crossings")
    parser.add_argument("--corners", nargs="*", help="only these corners")
    parser.add_argument("--table", type=Path, default=WORK / "table.md")
    parser.add_argument("--command", default="python3 -m guestband.explore",
                        help="the command named in the table")
    arguments = parser.parse_args(argv)
    rows, failed = [], 0
    for index, name in enumerate(arguments.variants):
        crossings = arguments.crossings and index == 0
        corners = list(arguments.corners or LOCK_CORNERS)
        if crossings:
            corners += [c[0] for c in crossing_corners()]
        try:
            folder = prepare(name, variant(name), crossings)
            for corner in corners:
                figures = simulate(folder, corner)
                rows.append((name, corner, figures))
                print(f"{name} {corner}: nf_2440 {figures['nf_2440_db']:.2f} dB, "
                      f"s11_2440 {figures['s11_2440_db']:.2f} dB, "
                      f"gain_2440 {figures['gain_2440_db']:.2f} dB", flush=True)
        except ExploreError as error:
            print(f"{name}: {error}", file=sys.stderr)
            rows.append((name, "-", str(error).splitlines()[0]))
            failed += not isinstance(error, SizingRefused)
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(table(rows, arguments.command))
    print(f"wrote {arguments.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
