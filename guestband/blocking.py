import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import io
import json
import math
import os
from pathlib import Path
import shutil
import sys
import time
import tomllib

import numpy as np

from . import measure, model, results
from .measure import MeasureError
from .model import ModelError
from .spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = results.CONFIG
LIMITS = ROOT / "signoff" / "guestband_lna.limits.toml"
OUT = ROOT / "build" / "results" / "blocking"
TABLE = ROOT / "doc" / "results" / "blocking.md"
PLOT = ROOT / "doc" / "plots" / "blocking.png"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_1v62")
BANDS = (("915", model.F_LOW), ("2440", model.F_HIGH))
BAND_NAMES = {"915": "915 MHz", "2440": "2.44 GHz"}
RECORD = "transistor_blocking.json"

# TONES AND WINDOWS
STEP = 20e-12
LEAD_IN = 2e-9                  # tone-free, the bias is checked here
WINDOW_START = 32e-9            # 30 ns after the tones start
WANTED_OPEN = model.SMALL_OPEN  # -44 dBm available
BLOCKER_DBM = -30.0
CURVE_WINDOW = 200e-9
# Bins of the window between the wanted tone and the blocker or its harmonics. Beyond 10 bins
# the sidelobes of the four-term window stay 99 dB down, so that a blocker 30 dB above the
# wanted tone moves the reading by at most 0.003 dB wherever it falls.
CLEARANCE_BINS = 10.0
PRODUCT_ORDER = 5               # blocker harmonics held clear of the wanted tone and its double

# SPAN AND GRID
SPAN = (0.7e9, 3.2e9)
GRID_STEP = 20e6

# 1 DB LEVEL
TARGET_DB = 1.0
LEVEL_FLOOR = -50.0
LEVEL_TOP = 0.0
CLIMB_MAX = 6.0                 # dB a step on the way up
RESOLUTION = 0.25               # dB, bracket width at which the search stops
CLOSE_ENOUGH = 0.01             # dB of change from TARGET_DB

BIAS_BAND = 0.1                 # lead-in supply current against the op
CORES = results.CORES

# A huge trtol holds every step at TMAX, so that a reference and its blocked run share one
# time grid and the error of the 20 ps step cancels in the change. With the step left to the
# truncation error the grids differ and a -30 dBm change moves by up to 0.07 dB.
MODEL_OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1e4"
TRANSISTOR_OPTIONS = ".options trtol=1e4"


class BlockingError(Exception):
    pass


class Breakdown(BlockingError):
    """The change jumps where the 1 dB level should lie, as a model run past its range does."""

    def __init__(self, low, high, points):
        super().__init__(f"the change jumps from {points[low]:+.3g} dB at {low:.2f} dBm to "
                         f"{points[high]:+.3g} dB at {high:.2f} dBm")
        self.level = low
        self.points = points


# PLAN

@dataclass(frozen=True)
class Run:
    name: str
    wanted: float               # Hz
    blocker: float              # Hz
    blocker_dbm: float | None   # None for the wanted tone alone
    window: float               # s

    @property
    def stop(self):
        return math.ceil((WINDOW_START + self.window) / 1e-12 - 1e-6) * 1e-12

    @property
    def blocker_open(self):
        return 0.0 if self.blocker_dbm is None else model.open_amplitude(self.blocker_dbm)


def product_offset(wanted, blocker):
    """Least distance from a blocker harmonic to the wanted tone or to twice it, in Hz.

    A harmonic there lands on the wanted tone by itself or mixed with it, and a reading of
    the wanted amplitude would take it for a gain change.
    """
    return min(abs(order * blocker - multiple * wanted)
               for order in range(1, PRODUCT_ORDER + 1) for multiple in (1, 2))


def clears(wanted, blocker, window):
    return product_offset(wanted, blocker) * window >= CLEARANCE_BINS * (1 - 1e-9)


def whole_periods(wanted, length):
    return max(1, round(length * wanted)) / wanted


def curve_window(wanted):
    return whole_periods(wanted, CURVE_WINDOW)


def end_window(wanted):
    """Shortest window of whole periods in which both ends of the span stay clear."""
    nearest = min(product_offset(wanted, end) for end in SPAN)
    if not nearest > 0:
        raise BlockingError(f"a span end sits on a product of the {wanted / 1e6:g} MHz tone")
    return math.ceil(CLEARANCE_BINS * wanted / nearest - 1e-9) / wanted


def blocker_grid(wanted):
    """Blocker frequencies of the curve: the span on GRID_STEP, both ends and the other band's
    centre, less those too near the wanted tone for the curve's window."""
    window = curve_window(wanted)
    first = math.ceil(SPAN[0] / GRID_STEP - 1e-9)
    last = math.floor(SPAN[1] / GRID_STEP + 1e-9)
    grid = {round(step * GRID_STEP) for step in range(first, last + 1)}
    grid |= {round(end) for end in SPAN}
    grid |= {round(centre) for _, centre in BANDS if SPAN[0] <= centre <= SPAN[1]}
    kept = sorted(freq for freq in grid if clears(wanted, freq, window))
    for end in SPAN:
        if round(end) not in kept:
            raise BlockingError(f"span end {end / 1e9:g} GHz is too near the "
                                f"{wanted / 1e6:g} MHz tone for the curve's window")
    return np.array(kept, dtype=float)


def end_runs(band, wanted):
    """The reference and the -30 dBm blocker at each span end, in the short window."""
    window = end_window(wanted)
    runs = [Run(f"ref_{band}", wanted, SPAN[0], None, window)]
    runs += [Run(f"end_{band}_{index}", wanted, end, BLOCKER_DBM, window)
             for index, end in enumerate(SPAN)]
    return runs


def transistor_plan():
    return [run for band, wanted in BANDS for run in end_runs(band, wanted)]


# READING

def read_record(path, stop, extra=()):
    """time, v(rfout) and any extra vectors of one run, which must reach stop."""
    try:
        data = read_wrdata(path, ["time", "v(rfout)", *extra])
    except SpiceDataError as error:
        raise BlockingError(str(error)) from None
    columns = [np.real(data[name]) for name in ("time", "v(rfout)", *extra)]
    if columns[0][-1] < stop * (1 - 1e-9):
        raise BlockingError(f"{path}: ends at {columns[0][-1]:.6g} s, before {stop:.6g} s")
    return columns


def wanted_gain(times, rfout, wanted, window):
    """|v(rfout)| at the wanted tone over its incident wave, read in the window."""
    try:
        amplitude = measure.windowed_amplitude(times, rfout, wanted, WINDOW_START,
                                               WINDOW_START + window)
    except MeasureError as error:
        raise BlockingError(str(error)) from None
    return amplitude / (WANTED_OPEN / 2)


def change_db(gain, reference):
    if not (math.isfinite(gain) and math.isfinite(reference) and gain > 0 and reference > 0):
        raise BlockingError(f"gain {gain:.4g} against {reference:.4g} has no change in dB")
    return 20 * math.log10(gain / reference)


def read_gain(folder, run):
    times, rfout = read_record(Path(folder) / f"{run.name}.txt", run.stop)
    return wanted_gain(times, rfout, run.wanted, run.window)


# 1 DB LEVEL AND WORST POINTS

def crossing_level(levels, changes, target=TARGET_DB):
    """Lowest blocker level at which |change| reaches target, None if none does.

    The level is interpolated in log |change| between the two runs around it, since a
    blocker's change grows about as its power.
    """
    levels = np.asarray(levels, dtype=float)
    size = np.abs(np.asarray(changes, dtype=float))
    if levels.ndim != 1 or levels.shape != size.shape or levels.size == 0:
        raise BlockingError("levels and changes must be two lists of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(size))):
        raise BlockingError("a level or a change is not finite")
    if np.unique(levels).size != levels.size:
        raise BlockingError("a level is given twice")
    order = np.argsort(levels)
    levels, size = levels[order], size[order]
    reached = np.flatnonzero(size >= target)
    if reached.size == 0:
        return None
    high = int(reached[0])
    if high == 0:
        raise BlockingError(f"the lowest level run, {levels[0]:g} dBm, already changes the "
                            f"gain by {size[0]:.3g} dB")
    low = high - 1
    if size[low] > 0:
        fraction = (math.log10(target / size[low])) / math.log10(size[high] / size[low])
    else:
        fraction = (target - size[low]) / (size[high] - size[low])
    return float(levels[low] + fraction * (levels[high] - levels[low]))


def _climb(points, level):
    """Step up to the estimated 1 dB level, from the slope of log |change| so far."""
    size = abs(points[level])
    below = [other for other in points if other < level]
    slope = 0.1                 # a change that grows as the blocker's power
    if below and size > 0 and abs(points[max(below)]) > 0:
        previous = max(below)
        measured = math.log10(size / abs(points[previous])) / (level - previous)
        if measured > 0.02:
            slope = measured
    if size <= 0:
        return CLIMB_MAX
    return min(max(math.log10(TARGET_DB / size) / slope + 0.5, 1.0), CLIMB_MAX)


def one_db_search(change_at, start=BLOCKER_DBM):
    """(1 dB level or None above LEVEL_TOP, {level: change}) by bracketing and regula falsi.

    Raises Breakdown when the last bracket holds no run near 1 dB and the change moves by more
    than TARGET_DB across it.
    """
    points = {}

    def size(level):
        if level not in points:
            points[level] = change_at(level)
        return abs(points[level])

    level = start
    if size(level) < TARGET_DB:
        while True:
            if level >= LEVEL_TOP:
                return None, points
            higher = min(level + _climb(points, level), LEVEL_TOP)
            if size(higher) >= TARGET_DB:
                low, high = level, higher
                break
            level = higher
    else:
        while True:
            if level <= LEVEL_FLOOR:
                raise BlockingError(f"the gain moves by {size(level):.3g} dB even with the "
                                    f"blocker at {level:g} dBm")
            lower = max(level - CLIMB_MAX, LEVEL_FLOOR)
            if size(lower) < TARGET_DB:
                low, high = lower, level
                break
            level = lower

    while (high - low > RESOLUTION
           and min(abs(size(low) - TARGET_DB), abs(size(high) - TARGET_DB)) > CLOSE_ENOUGH):
        aim = crossing_level([low, high], [size(low), size(high)])
        margin = 0.1 * (high - low)
        middle = min(max(aim, low + margin), high - margin)
        if size(middle) >= TARGET_DB:
            high = middle
        else:
            low = middle
    near = min(abs(size(low) - TARGET_DB), abs(size(high) - TARGET_DB)) <= CLOSE_ENOUGH
    if not near and abs(points[high] - points[low]) > TARGET_DB:
        raise Breakdown(low, high, points)
    return crossing_level(list(points), list(points.values())), points


def worst_change(freqs, changes):
    """(change, frequency) of the largest |change|, signed."""
    freqs = np.asarray(freqs, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if freqs.shape != changes.shape or freqs.size == 0 or not np.all(np.isfinite(changes)):
        raise BlockingError("no finite changes to take the worst of")
    index = int(np.argmax(np.abs(changes)))
    return float(changes[index]), float(freqs[index])


def lowest_level(freqs, levels):
    """(level, frequency) of the lowest 1 dB level, or (None, None) if none was reached."""
    reached = [(level, freq) for freq, level in zip(freqs, levels) if level is not None]
    if len(freqs) != len(levels) or not len(freqs):
        raise BlockingError("no 1 dB levels to take the lowest of")
    if not reached:
        return None, None
    level, freq = min(reached)
    return float(level), float(freq)


# CARD AND DECKS

def read_card(path):
    """(model name, .model line) of the card that the model bench wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockingError(f"{path}: {error.strerror}") from None
    statements = []
    for line in text.splitlines():
        if line.lower().startswith(".model"):
            statements.append([line])
        elif line.startswith("+") and statements:
            statements[-1].append(line[1:])
    if len(statements) != 1:
        raise BlockingError(f"{path}: {len(statements)} .model lines, not one")
    words = " ".join(statements[0]).replace("(", " ").replace(")", " ").split()
    if len(words) < 4 or words[2].lower() != "guestband_lna":
        raise BlockingError(f"{path}: no guestband_lna card with parameters")
    for word in words[3:]:
        name, equals, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not (name and equals and math.isfinite(number)):
            raise BlockingError(f"{path}: cannot read parameter {word!r}")
    return words[1], " ".join(words)


def _tran_lines(runs, vectors):
    lines = []
    for run in runs:
        lines += [f"alter @Vwanted[sin] = [ 0 {WANTED_OPEN:.6g} {run.wanted:.10g} {LEAD_IN:g} ]",
                  f"alter @Vblocker[sin] = [ 0 {run.blocker_open:.6g} {run.blocker:.10g} "
                  f"{LEAD_IN:g} ]",
                  f"tran {STEP:g} {run.stop:.12g} 0 {STEP:g}",
                  f"wrdata {run.name}.txt {vectors}"]
    return "\n".join(lines) + "\n"


def _sources():
    return (f"Vwanted mid 0 dc 0 sin(0 0 {model.F_LOW:g} {LEAD_IN:g})\n"
            f"Vblocker src mid dc 0 sin(0 0 {SPAN[0]:g} {LEAD_IN:g})\n"
            "Rs src rfin 50")


def model_deck(card, temp_c, runs, osdi=model.OSDI):
    name, line = card
    return f"""* guestband_lna blocking: the fitted model with a wanted tone and a blocker
{line}
.temp {temp_c:g}
{MODEL_OPTIONS}

{_sources()}
N1 rfin rfout 0 {name}
Cmixer rfout 0 100f

.control
pre_osdi {Path(osdi).resolve()}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
{_tran_lines(runs, "v(rfout)")}.endc
.end
"""


def transistor_deck(header, netlist, runs, root=ROOT):
    root = Path(root)
    return f"""* guestband_lna blocking bench: the whole amplifier in transistors, BAND low
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{model.lna_text(root)}
.include {root / 'benches' / 'bias_nodeset.inc'}
{TRANSISTOR_OPTIONS}

Vdd vdd 0 {{vdd}}
Ren vdd en 1k
Rband band 0 1k
{_sources()}
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) i(Vdd)
op
let ibias_ma = -1e3*i(Vdd)
wrdata op.txt ibias_ma
{_tran_lines(runs, "v(rfout) i(Vdd)")}.endc
.end
"""


def run_ngspice(folder, name, deck):
    try:
        return model.run_ngspice(folder, name, deck)
    except ModelError as error:
        raise BlockingError(str(error)) from None


# TRANSISTOR BENCH

def end_changes(folder, runs, gain_of):
    """{band: {"reference": gain, "ends": [(blocker Hz, change dB)]}} of the end runs."""
    bands = {}
    for run in runs:
        band = run.name.split("_")[1]
        entry = bands.setdefault(band, {"wanted_hz": run.wanted, "window_s": run.window,
                                        "ends": []})
        gain = gain_of(folder, run)
        if run.blocker_dbm is None:
            entry["reference"] = gain
        else:
            entry["ends"].append([run.blocker, gain])
    for band, entry in bands.items():
        if "reference" not in entry:
            raise BlockingError(f"no reference run for the {band} band")
        entry["ends"] = [[freq, change_db(gain, entry["reference"])]
                         for freq, gain in entry["ends"]]
    return bands


def transistors(folder, header, netlist, corner=""):
    folder = Path(folder)
    runs = transistor_plan()
    started = time.monotonic()
    run_ngspice(folder, "blocking.sp", transistor_deck(header, netlist, runs))
    elapsed = time.monotonic() - started
    try:
        ibias = float(np.real(read_wrdata(folder / "op.txt", ["ibias_ma"])["ibias_ma"][0]))
    except SpiceDataError as error:
        raise BlockingError(str(error)) from None
    if not ibias > 0:
        raise BlockingError(f"the op draws {ibias:.4g} mA")

    # bias in the tone-free lead-in of every run
    worst_bias = 0.0
    for run in runs:
        times, _, supply = read_record(folder / f"{run.name}.txt", run.stop, ["i(Vdd)"])
        try:
            lead = -1e3 * measure.window_mean(times, supply, 0.0, LEAD_IN)
        except MeasureError as error:
            raise BlockingError(str(error)) from None
        worst_bias = max(worst_bias, abs(lead / ibias - 1))
        if abs(lead / ibias - 1) > BIAS_BAND:
            raise BlockingError(f"{run.name}: {lead:.4g} mA in the lead-in against {ibias:.4g} mA "
                                "at the op")

    bands = end_changes(folder, runs, read_gain)
    saved = {"corner": corner, "ibias_ma": ibias, "step_s": STEP, "window_start_s": WINDOW_START,
             "blocker_dbm": BLOCKER_DBM, "span_hz": list(SPAN), "bands": bands}
    (folder / RECORD).write_text(json.dumps(saved, indent=1) + "\n")
    figures = {"ibias_ma": ibias, "bias_lead_in_err_pct": 100 * worst_bias,
               "transistor_runs_s": elapsed}
    for band, entry in bands.items():
        for freq, change in entry["ends"]:
            figures[f"change_{band}_blocker_{freq / 1e6:.0f}mhz_db"] = change
    return figures


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockingError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


# MODEL RUNS

def model_gain_at(folder, card, temp_c, run, osdi):
    """One model run, read and its record removed; the gain at the wanted tone."""
    folder = Path(folder)
    run_ngspice(folder, f"{run.name}.sp", model_deck(card, temp_c, [run], osdi))
    gain = read_gain(folder, run)
    (folder / f"{run.name}.txt").unlink()
    return gain


def model_references(folder, card, temp_c, osdi):
    """Curve reference and the end runs of both bands at one corner."""
    folder = Path(folder)
    references, ends = {}, {}
    for band, wanted in BANDS:
        reference = Run(f"curve_ref_{band}", wanted, SPAN[0], None, curve_window(wanted))
        references[band] = model_gain_at(folder, card, temp_c, reference, osdi)
        runs = end_runs(band, wanted)
        run_ngspice(folder, f"ends_{band}.sp", model_deck(card, temp_c, runs, osdi))
        ends.update(end_changes(folder, runs, read_gain))
    return references, ends


def model_curve_point(folder, card, temp_c, band, wanted, blocker, reference, osdi):
    """-30 dBm change and 1 dB level of the model at one blocker frequency."""
    window = curve_window(wanted)
    folder = Path(folder) / band / f"{blocker / 1e6:.0f}mhz"

    def change_at(level):
        run = Run(f"level_{level:+.3f}".replace(".", "p"), wanted, blocker, level, window)
        return change_db(model_gain_at(folder, card, temp_c, run, osdi), reference)

    started = time.monotonic()
    try:
        level, points = one_db_search(change_at)
        breakdown = None
    except Breakdown as error:
        level, points, breakdown = None, error.points, error.level
    return {"change_db": points[BLOCKER_DBM], "one_db_dbm": level, "breakdown_dbm": breakdown,
            "runs": sorted([level_run, change] for level_run, change in points.items()),
            "seconds": time.monotonic() - started}


def model_curves(out, cards, temps, cores, osdi):
    """Every corner's curves, the runs spread over cores processes."""
    shutil.rmtree(out, ignore_errors=True)
    pool = ThreadPoolExecutor(max_workers=cores)
    try:
        starts = {corner: pool.submit(model_references, out / corner, cards[corner],
                                      temps[corner], osdi) for corner in CORNERS}
        references = {corner: future.result() for corner, future in starts.items()}
        jobs = {}
        for corner in CORNERS:
            for band, wanted in BANDS:
                for blocker in blocker_grid(wanted):
                    jobs[corner, band, blocker] = pool.submit(
                        model_curve_point, out / corner, cards[corner], temps[corner], band,
                        wanted, blocker, references[corner][0][band], osdi)
        points = {key: future.result() for key, future in jobs.items()}
    finally:
        # a failed point stops the runs not yet started
        pool.shutdown(wait=True, cancel_futures=True)
    curves = {}
    for corner in CORNERS:
        curves[corner] = {}
        runs = sum(len(entry["runs"]) for key, entry in points.items() if key[0] == corner)
        seconds = sum(entry["seconds"] for key, entry in points.items() if key[0] == corner)
        print(f"model at {corner}: {runs} runs of the curve in {seconds / 60:.1f} CPU-minutes",
              flush=True)
        for band, wanted in BANDS:
            grid = blocker_grid(wanted)
            entries = [points[corner, band, blocker] for blocker in grid]
            curves[corner][band] = {
                "blocker_hz": grid.tolist(),
                "change_db": [entry["change_db"] for entry in entries],
                "one_db_dbm": [entry["one_db_dbm"] for entry in entries],
                "breakdown_dbm": [entry["breakdown_dbm"] for entry in entries],
                "runs": [entry["runs"] for entry in entries],
                "ends": references[corner][1][band]["ends"],
                "end_window_s": references[corner][1][band]["window_s"],
                "curve_window_s": curve_window(wanted)}
    return curves


# RECORD

def last_line(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        return "the run left no log"
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    return lines[-1] if lines else "the run left an empty log"


def bench_finished(folder):
    """A command bench prints its figures last, so a run that ended on one finished."""
    name, equals, value = last_line(folder).partition(" = ")
    try:
        float(value)
    except ValueError:
        return False
    return bool(equals and name.strip())


def read_transistor_record(path, corner):
    """The blocking bench's record at one corner, held to this revision's plan."""
    path = Path(path)
    if not path.is_file():
        raise BlockingError(f"{path}: no such file")
    try:
        saved = json.loads(path.read_text())
        bands = saved["bands"]
        plan = {band: [run.blocker for run in end_runs(band, wanted)
                       if run.blocker_dbm is not None] for band, wanted in BANDS}
        same = (saved["corner"] == corner and saved["blocker_dbm"] == BLOCKER_DBM
                and saved["step_s"] == STEP and saved["window_start_s"] == WINDOW_START
                and all([freq for freq, _ in bands[band]["ends"]] == plan[band] for band in plan)
                and all(math.isclose(bands[band]["window_s"], end_window(wanted), rel_tol=1e-9)
                        for band, wanted in BANDS))
        changes = [change for band in plan for _, change in bands[band]["ends"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BlockingError(f"{path}: cannot read the record ({error!r})") from None
    if not same:
        raise BlockingError(f"{path}: the record was made with other settings or at another "
                            "corner")
    if not all(isinstance(change, (int, float)) and math.isfinite(change) for change in changes):
        raise BlockingError(f"{path}: a change is not a number")
    return saved


def summary(curve, transistor_bands, band):
    change, change_at = worst_change(curve["blocker_hz"], curve["change_db"])
    level, level_at = lowest_level(curve["blocker_hz"], curve["one_db_dbm"])
    broken = [value for value in curve["breakdown_dbm"] if value is not None]
    breakdown, breakdown_at = lowest_level(curve["blocker_hz"], curve["breakdown_dbm"])
    ends = []
    for (freq, model_change), (transistor_freq, transistor_change) in zip(
            curve["ends"], transistor_bands[band]["ends"]):
        if freq != transistor_freq:
            raise BlockingError(f"model and transistors ran the {band} band's end at "
                                f"{freq:g} and {transistor_freq:g} Hz")
        ends.append({"blocker_hz": freq, "transistors_db": transistor_change,
                     "model_db": model_change, "error_db": model_change - transistor_change})
    return {"worst_db": change, "worst_hz": change_at, "one_db_dbm": level, "one_db_hz": level_at,
            "breakdowns": len(broken), "frequencies": len(curve["blocker_hz"]),
            "breakdown_dbm": breakdown, "breakdown_hz": breakdown_at, "ends": ends}


def _ghz(freq):
    return f"{freq / 1e9:.3g} GHz"


def _db(value):
    return f"{round(value, 3) + 0.0:+.3f} dB"


def corner_table(corner, setting, summaries):
    rows = [("Worst gain change, blocker at -30 dBm",
             lambda entry: f"{_db(entry['worst_db'])} at {_ghz(entry['worst_hz'])}"),
            ("Lowest blocker level for a 1 dB change",
             lambda entry: (f"above {LEVEL_TOP:g} dBm" if entry["one_db_dbm"] is None else
                            f"{entry['one_db_dbm']:.1f} dBm at {_ghz(entry['one_db_hz'])}")),
            ("Frequencies where the model breaks down before 1 dB",
             lambda entry: ("none" if not entry["breakdowns"] else
                            f"{entry['breakdowns']} of {entry['frequencies']}, from "
                            f"{entry['breakdown_dbm']:.1f} dBm at {_ghz(entry['breakdown_hz'])}"))]
    for index, end in enumerate(SPAN):
        rows += [(f"Transistors, gain change with the blocker at {_ghz(end)}",
                  lambda entry, index=index: _db(entry["ends"][index]["transistors_db"])),
                 (f"Model error at {_ghz(end)} (model less transistors)",
                  lambda entry, index=index: _db(entry["ends"][index]["error_db"]))]
    lines = [f"### {corner}: {setting}", "",
             "| Figure | " + " | ".join(f"{BAND_NAMES[band]} band" for band, _ in BANDS) + " |",
             "|---|" + "---|" * len(BANDS)]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(summaries[band]) for band, _ in BANDS)
                     + " |")
    return lines


def corner_settings(path=LIMITS):
    """{corner: (temperature in C, words for its table)} from the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BlockingError(f"{path}: {error}") from None
    settings = {}
    for entry in limits.get("corner", []):
        try:
            passives = f", passives {entry['res']}" if "res" in entry else ""
            settings[entry["name"]] = (float(entry["temp"]),
                                       f"{entry['process']} devices, {float(entry['vdd']):g} V, "
                                       f"{float(entry['temp']):g} C{passives}")
        except (KeyError, TypeError, ValueError):
            raise BlockingError(f"{path}: cannot read the corner {entry.get('name')!r}") from None
    missing = [corner for corner in CORNERS if corner not in settings]
    if missing:
        raise BlockingError(f"{path}: no corner {', '.join(missing)}")
    return settings


def document(made_at, summaries, curves, settings, elapsed_min, cores):
    low, high = SPAN
    grids = {band: blocker_grid(wanted) for band, wanted in BANDS}
    windows = " and ".join(f"{round(end_window(wanted) * wanted)} periods at {BAND_NAMES[band]} "
                           f"({end_window(wanted) * 1e9:.1f} ns)" for band, wanted in BANDS)
    spread = max(abs(curve["change_db"][index] - curve["ends"][end][1])
                 for corner in CORNERS for band, _ in BANDS
                 for curve in [curves[corner][band]]
                 for end, index in ((0, 0), (1, len(curve["blocker_hz"]) - 1)))
    clearance = CLEARANCE_BINS / curve_window(model.F_LOW)
    text = [
        "# Blocking curve", "",
        f"Generated by `make blocking` (guestband/blocking.py) at revision {made_at}. The "
        "curves come from the model as the model bench fits it at each corner, and the checks "
        "at the span ends from the blocking bench on the extracted core netlist, both run by "
        f"`signoff sim` at {', '.join(CORNERS)} without mismatch. The whole run took "
        f"{elapsed_min:.0f} minutes on {cores} processes. Do not edit.", "",
        "With BAND low the stage receives 915 MHz and 2.44 GHz at once, so a strong signal in "
        "one band, or anywhere near the match, meets the full gain of the stage while the "
        "other band is received. For each band we take the gain change of a wanted tone at "
        f"-44 dBm when a CW blocker at {BLOCKER_DBM:g} dBm available is added, against the "
        "blocker's frequency, and the lowest blocker level that moves the gain by 1 dB. "
        "doc/plots/blocking.png shows both curves at the five corners.", "",
        "## Span", "",
        "The model's linear fit covers 0.61 to 3.2 GHz, and outside it the model is an "
        f"extrapolation, so the curve is drawn from {low / 1e9:g} to {high / 1e9:g} GHz only. "
        "The low end is raised from 0.61 GHz because that is exactly a quarter of 2.44 GHz and "
        "a third of twice 915 MHz. A blocker there puts its fourth harmonic on the 2.44 GHz "
        "tone, and its third harmonic mixes with the 915 MHz tone back onto itself, so a "
        "transistor run would read a product, not a gain change.", "",
        "The blocking bench runs the amplifier in transistors at both ends of the span, with "
        f"the blocker at {BLOCKER_DBM:g} dBm and with the wanted tone alone, and the model is "
        f"run there through the same runs. These use a shorter window, {windows}, to keep "
        "the transistor runs short. The model error in the tables is the model's change less the "
        "transistors' change. Between the two ends no transistor run checks the curve. The "
        "curve's own end points, read in the long window, differ from the model's short-window "
        f"runs by at most {spread:.4f} dB.", "",
        "## Method", "",
        "- The wanted tone is 4 mV open circuit behind 50 ohm. A gain change is signed, in dB, "
        "against the gain with the wanted tone alone in the same set of runs, read with the "
        "same step, window and reader.",
        f"- The tones start after a {LEAD_IN * 1e9:g} ns lead-in without tones and the window "
        f"opens at {WINDOW_START * 1e9:g} ns. The step is {STEP * 1e12:g} ps (TSTEP and TMAX), "
        "and a large trtol holds every step at TMAX, so a run and its reference share one "
        "time grid and the step's own error cancels. With the step left to the truncation "
        "error a -30 dBm change moved by up to 0.07 dB.",
        "- The wanted tone is read by measure.windowed_amplitude over whole periods of it, "
        f"{curve_window(model.F_LOW) * 1e9:.0f} ns on the curve. The blocker and its "
        f"harmonics up to the {PRODUCT_ORDER}th stay at least {CLEARANCE_BINS:g} bins of the "
        f"window ({clearance / 1e6:.0f} MHz on the curve) from the wanted tone and from twice "
        "it. There a blocker 30 dB above the wanted tone moves the reading by at most "
        "0.003 dB, and no harmonic is read as a gain change.",
        f"- The blocker steps by {GRID_STEP / 1e6:g} MHz, with the other band's centre added "
        f"and the frequencies too near the wanted tone left out ({len(grids['915'])} "
        f"frequencies with the 915 MHz tone, {len(grids['2440'])} with the 2.44 GHz tone).",
        f"- The 1 dB level is searched upward from {BLOCKER_DBM:g} dBm in steps of at most "
        f"{CLIMB_MAX:g} dB up to {LEVEL_TOP:g} dBm. The bracket is narrowed to {RESOLUTION:g} dB "
        f"or until a run lies within {CLOSE_ENOUGH:g} dB of 1 dB, and the level is "
        f"interpolated in log |change|. Where even {LEVEL_TOP:g} dBm moves the gain by less "
        "than 1 dB, the plot has a gap.",
        "- Where the change jumps by more than 1 dB across the last bracket, with no run near "
        "1 dB, the model has left the range that it can follow, and no 1 dB level is given at "
        "that frequency. The tables count these frequencies and give the lowest level of such "
        "a jump. The lowest 1 dB level holds over the other frequencies.", "",
        "## Results", "",
    ]
    for corner in CORNERS:
        text += corner_table(corner, settings[corner][1], summaries[corner]) + [""]
    text += [
        "## Not covered", "",
        "- The model has no BAND state, so the curve holds for BAND low only. With BAND high "
        "the blocking figures are transistor rows of their own.",
        "- Mismatch samples are not run.", ""]
    return "\n".join(text)


def _with_gaps(curve):
    """GHz, change and 1 dB level with a NaN where frequencies were left out, to break the line."""
    freqs = np.array(curve["blocker_hz"])
    changes = np.array(curve["change_db"], dtype=float)
    levels = np.array([np.nan if level is None else level for level in curve["one_db_dbm"]])
    breaks = np.flatnonzero(np.diff(freqs) > 1.5 * GRID_STEP) + 1
    return (np.insert(freqs, breaks, np.nan) / 1e9, np.insert(changes, breaks, np.nan),
            np.insert(levels, breaks, np.nan))


def plot(curves, summaries, made_at, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(7.2, 5.2), dpi=90)
    for column, (band, wanted) in enumerate(BANDS):
        for index, corner in enumerate(CORNERS):
            curve = curves[corner][band]
            ghz, changes, levels = _with_gaps(curve)
            color = f"C{index}"
            axes[0, column].plot(ghz, changes, color=color, linewidth=1.0, label=corner)
            ends = summaries[corner][band]["ends"]
            axes[0, column].plot([end["blocker_hz"] / 1e9 for end in ends],
                                 [end["transistors_db"] for end in ends], "x", color=color,
                                 markersize=6)
            axes[1, column].plot(ghz, levels, color=color, linewidth=1.0)
        axes[0, column].set_title(f"Wanted tone at {BAND_NAMES[band]}, -44 dBm", fontsize=9)
        axes[0, column].set_ylabel("Gain change at -30 dBm (dB)")
        axes[1, column].set_ylabel("Blocker for 1 dB (dBm)")
        axes[1, column].set_xlabel("Blocker frequency (GHz)")
        for axis in axes[:, column]:
            for _, centre in BANDS:
                axis.axvline(centre / 1e9, color="grey", linestyle=":", linewidth=0.8)
            axis.grid(True, alpha=0.3)
            axis.tick_params(labelsize=8)
            axis.yaxis.label.set_size(8)
            axis.xaxis.label.set_size(8)
    axes[1, 0].axhline(BLOCKER_DBM, color="tab:red", linestyle="--", linewidth=0.8)
    axes[1, 1].axhline(BLOCKER_DBM, color="tab:red", linestyle="--", linewidth=0.8)
    figure.legend(*axes[0, 0].get_legend_handles_labels(), fontsize=7, ncol=5,
                  loc="upper center", frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 0.95))
    figure.text(0.01, 0.01, "Lines: fitted model, BAND low. Crosses: extracted core in "
                "transistors at the span ends. Gaps: blockers left out near the wanted tone "
                f"and its products,\nno 1 dB level up to {LEVEL_TOP:g} dBm, or the model broken "
                f"down. Dashed: {BLOCKER_DBM:g} dBm. make blocking at {made_at}.", fontsize=6.5,
                color="dimgrey")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    output.parent.mkdir(parents=True, exist_ok=True)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(output, optimize=True)


def record(arguments):
    made_at = results.revision()
    started = time.monotonic()
    settings = corner_settings()
    temps = {corner: temp for corner, (temp, _) in settings.items()}
    osdi = model.OSDI
    if not osdi.is_file():
        raise BlockingError(f"{osdi}: no compiled model, run make model")

    # model fit and transistor runs at the span ends, by signoff at every corner
    signoff_out = OUT / "signoff"
    try:
        results.simulate(["signoff", "sim", CONFIG, "model", "blocking", "--corner",
                          ",".join(CORNERS), "--samples", "0", "-j", str(arguments.cores),
                          "--out", str(signoff_out)])
    except results.ResultsError as error:
        raise BlockingError(str(error)) from None
    runs = signoff_out / "spec"
    cards, transistor_records = {}, {}
    for corner in CORNERS:
        for bench in ("model", "blocking"):
            if not bench_finished(runs / bench / corner):
                raise BlockingError(f"the {bench} bench did not finish at {corner}: "
                                    f"{last_line(runs / bench / corner)}")
        cards[corner] = read_card(runs / "model" / corner / "model.txt")
        transistor_records[corner] = read_transistor_record(runs / "blocking" / corner / RECORD,
                                                            corner)
    print(f"signoff runs done after {(time.monotonic() - started) / 60:.1f} minutes", flush=True)

    # model curves
    curves = model_curves(OUT / "model", cards, temps, arguments.cores, osdi)
    summaries = {corner: {band: summary(curves[corner][band],
                                        transistor_records[corner]["bands"], band)
                          for band, _ in BANDS} for corner in CORNERS}
    elapsed = (time.monotonic() - started) / 60
    (OUT / "curves.json").write_text(json.dumps(
        {"revision": made_at, "corners": list(CORNERS), "curves": curves,
         "summaries": summaries, "transistors": transistor_records}, indent=1) + "\n")

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(document(made_at, summaries, curves, settings, elapsed, arguments.cores))
    plot(curves, summaries, made_at, PLOT)
    print(f"wrote {TABLE} and {PLOT} after {elapsed:.1f} minutes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guestband.blocking")
    parser.add_argument("run", nargs="?", default="record", choices=("record", "transistors"),
                        help="record: make blocking; transistors: the blocking bench")
    parser.add_argument("-j", "--cores", type=int, default=CORES)
    arguments = parser.parse_args(argv)
    try:
        if arguments.run == "transistors":
            folder, header, netlist = _environment()
            figures = transistors(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""))
        else:
            record(arguments)
            return 0
    except (BlockingError, OSError) as error:
        print(f"blocking failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
