import argparse
import json
import math
import os
from pathlib import Path
import subprocess
import sys

import numpy as np
from scipy import optimize

from . import llc, measure, sizing
from .measure import MeasureError
from .spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "guestband_lna.osdi"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
RS = 50.0
C_LOAD = 100e-15
F_LOW = 915e6
F_HIGH = 2.44e9
NGSPICE_TIMEOUT = 600           # s

# ac grid of the fit, both centres and the span between and around them
GRID = (0.6e9, 3.2e9, 27)

# transient of both bands at once, as the function bench feeds them
SMALL_OPEN = 4e-3               # V open circuit a tone, -44 dBm available
COMMON_PERIOD = 3 / F_LOW       # 3 periods at 915 MHz are 8 at 2.44 GHz
TRAN_STEP = 10e-12
BANDS_STOP = 40e-9
BANDS_PERIODS = 6               # common periods in the window

# compression at 2.44 GHz for the third-order term
LARGE_DBM = (-25.0, -15.0)
LARGE_STOP = 30e-9
LARGE_PERIODS = 40

# two-tone run of the model: tones and products on a 5 MHz grid, 200 ns window
TONES = (2.435e9, 2.445e9)
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 200e-9
TWO_TONE_STEP = 5e-12
TWO_TONE_BELOW_DB = (30.0, 20.0)  # input levels under the estimated IIP3

# two-tone runs of the transistors for make iip3-check, outside CI
CHECK_DBM = (-30.0, -20.0, -10.0)
CHECK_SETTLE = 50e-9            # the bias network's slow poles settle first
CHECK_STEP = 10e-12

FIT_NAMES = ("cc", "c1", "c_rfin", "g_na", "c_na", "c_nb", "c_ng", "cgs", "c_ns", "c_gd",
             "gm", "g_mid", "g_ds", "c_mid", "r_load", "c_out")
COIL_NAMES = ("lg", "l1", "ls", "coil_a", "coil_b")
START = {"c_rfin": 0.3e-12, "g_na": 3e-4, "c_na": 0.1e-12, "c_nb": 0.1e-12, "c_ng": 0.5e-12,
         "cgs": 1.5e-12, "c_ns": 0.3e-12, "c_gd": 0.2e-12, "gm": 60e-3, "g_mid": 50e-3,
         "g_ds": 2e-3, "c_mid": 0.5e-12, "r_load": 300.0, "c_out": 0.3e-12}
NOISE_WEIGHT = 0.5              # a 0.1 dB noise misfit weighs as 1% on a voltage
FIT_RANGE = 30.0                # each parameter within START times or over this
NODES = ("rfin", "na", "nb", "ng", "ns", "mid", "rfout")
PIN_NODES = ("na", "nb", "ng", "ns", "rfout")


class ModelError(Exception):
    pass


# NETWORK
# The same network as model/guestband_lna.va, solved by nodal analysis. Voltages are
# for a unit incident wave, so the 50 ohm source is 2 V open circuit.

def _index(name):
    return NODES.index(name)


def coil_admittance(params, inductance, freq):
    return 1.0 / llc.coil_impedance(inductance, freq, params["coil_a"], params["coil_b"])


def admittance(params, freq, c_load=C_LOAD, gm=None):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * np.pi * freq
    gm = params["gm"] if gm is None else gm
    y = np.zeros((freq.size, len(NODES), len(NODES)), dtype=complex)

    def branch(a, b, value):
        i = _index(a)
        y[:, i, i] += value
        if b is not None:
            j = _index(b)
            y[:, j, j] += value
            y[:, i, j] -= value
            y[:, j, i] -= value

    # input network
    branch("rfin", None, 1.0 / RS + s * params["c_rfin"])
    branch("rfin", "na", s * params["cc"])
    branch("na", None, params["g_na"] + s * params["c_na"])
    branch("na", "nb", coil_admittance(params, params["lg"], freq))
    branch("nb", None, s * params["c_nb"])
    branch("nb", "ng", coil_admittance(params, params["l1"], freq) + s * params["c1"])
    branch("ng", None, s * params["c_ng"])
    branch("ng", "ns", s * params["cgs"])
    branch("ns", None, coil_admittance(params, params["ls"], freq) + s * params["c_ns"])
    branch("ng", "mid", s * params["c_gd"])

    # M1 drain current from the cascode source into NS
    mid, ng, ns, rfout = _index("mid"), _index("ng"), _index("ns"), _index("rfout")
    gm = np.broadcast_to(np.asarray(gm, dtype=complex), freq.shape)
    y[:, mid, ng] += gm
    y[:, mid, ns] -= gm
    y[:, ns, ng] -= gm
    y[:, ns, ns] += gm

    # M2 and the load
    y[:, mid, mid] += params["g_mid"]
    y[:, rfout, mid] -= params["g_mid"]
    branch("rfout", "mid", params["g_ds"] + 0 * s)
    branch("mid", None, s * params["c_mid"])
    branch("rfout", None, 1.0 / params["r_load"] + s * (params["c_out"] + c_load))
    return y


def _drive(freq, amplitude=1.0):
    current = np.zeros((np.size(freq), len(NODES)), dtype=complex)
    current[:, _index("rfin")] = 2.0 * amplitude / RS
    return current


def small_signal(params, freq, c_load=C_LOAD):
    """Node voltages for a unit incident wave, {node: array over freq}."""
    y = admittance(params, freq, c_load)
    volts = np.linalg.solve(y, _drive(freq)[..., None])[..., 0]
    return {name: volts[:, k] for k, name in enumerate(NODES)}


def gamma_in(volts):
    return volts["rfin"] - 1.0


def noise_terms(params, freq, temp_k, c_load=C_LOAD):
    """(output PSD without drain noise, output PSD per unit gamma), V^2/Hz."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    y = admittance(params, freq, c_load)
    unit = np.zeros((freq.size, len(NODES)), dtype=complex)
    unit[:, _index("rfout")] = 1.0
    # transfer from a current injected at each node to the output voltage
    transfer = np.linalg.solve(np.swapaxes(y, 1, 2), unit[..., None])[..., 0]
    thermal = 4 * BOLTZMANN * temp_k

    def share(a, b, psd):
        gain = transfer[:, _index(a)] - (0 if b is None else transfer[:, _index(b)])
        return psd * np.abs(gain) ** 2

    passive = (share("rfin", None, thermal / RS)
               + share("na", None, thermal * params["g_na"])
               + share("na", "nb", thermal * coil_admittance(params, params["lg"], freq).real)
               + share("nb", "ng", thermal * coil_admittance(params, params["l1"], freq).real)
               + share("ns", None, thermal * coil_admittance(params, params["ls"], freq).real)
               + share("rfout", None, thermal / params["r_load"]))
    drain = share("mid", "ns", thermal * params["gm"])
    return passive, drain


def output_noise(params, freq, temp_k, c_load=C_LOAD):
    passive, drain = noise_terms(params, freq, temp_k, c_load)
    return passive + params["gamma"] * drain


def fundamental(params, freq, incident, c_load=C_LOAD):
    """Output and gate-source amplitudes of one tone through the cubic, describing function.

    incident is the incident wave's amplitude. The cubic's fundamental is 3/4 g3 |vgs|^2
    on top of gm, solved by fixed-point iteration over |vgs|.
    """
    ng, ns, rfout = _index("ng"), _index("ns"), _index("rfout")
    drive = _drive([freq], incident)[0]
    vgs_amplitude = 0.0
    for _ in range(200):
        gm = params["gm"] + 0.75 * params["g3"] * vgs_amplitude ** 2
        volts = np.linalg.solve(admittance(params, [freq], c_load, gm)[0], drive)
        new = abs(volts[ng] - volts[ns])
        if abs(new - vgs_amplitude) <= 1e-10 * max(new, 1e-12):
            return volts[rfout], volts[ng] - volts[ns]
        vgs_amplitude = 0.5 * (vgs_amplitude + new)
    raise ModelError(f"describing function did not settle at {incident:.4g} V incident")


# FITTING

def fit_linear(freq, measured, fixed, noise, temp_k, start=None):
    """Fit the network to the transistors' node voltages and output noise.

    measured holds rfin and the PIN_NODES as complex arrays over freq, for a unit
    incident wave; noise is (frequencies, output PSD) from .noise; fixed holds the
    coil values. Returns the full parameter dict with g3 = 0.
    """
    freq = np.asarray(freq, dtype=float)
    for name in ("rfin",) + PIN_NODES:
        if name not in measured or np.shape(measured[name]) != freq.shape:
            raise ModelError(f"measured {name} is missing or not on the fit grid")
        if not np.all(np.isfinite(measured[name])) or np.any(measured[name] == 0):
            raise ModelError(f"measured {name} is not finite and non-zero")
    for name in COIL_NAMES:
        if not fixed.get(name, 0) > 0:
            raise ModelError(f"coil value {name} is missing")
    noise_freq, onoise = (np.asarray(part, dtype=float) for part in noise)
    if onoise.shape != noise_freq.shape or not np.all(onoise > 0):
        raise ModelError("output noise must be positive at every noise frequency")
    if not (temp_k > 0):
        raise ModelError(f"temperature must be positive in kelvin, got {temp_k}")

    names = FIT_NAMES + ("gamma",)
    start = dict(START, gamma=1.0, **(start or {}))
    base = np.array([start[name] for name in names])
    target_gamma = measured["rfin"] - 1.0

    def unpack(x):
        params = dict(fixed, g3=0.0)
        params.update(zip(names, base * np.exp(x)))
        return params

    def residual(x):
        params = unpack(x)
        volts = small_signal(params, freq)
        parts = [2.0 * (gamma_in(volts) - target_gamma)]
        for name in PIN_NODES:
            parts.append((volts[name] - measured[name]) / np.abs(measured[name]))
        parts.append(NOISE_WEIGHT * np.log(output_noise(params, noise_freq, temp_k) / onoise))
        error = np.concatenate(parts)
        return np.concatenate([error.real, error.imag])

    bound = math.log(FIT_RANGE)
    result = optimize.least_squares(residual, np.zeros(base.size), bounds=(-bound, bound),
                                    x_scale=1.0, max_nfev=4000)
    if not result.success:
        raise ModelError(f"the small-signal fit did not converge: {result.message}")
    return unpack(result.x)


def fit_cubic(params, freq, incident, gain):
    """g3 from the gain at two or more levels, relative to the first (smallest).

    incident holds incident-wave amplitudes, gain the measured |vout|/incident.
    """
    incident = np.asarray(incident, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if incident.size < 2 or incident.shape != gain.shape:
        raise ModelError("the cubic needs the gain at two levels or more")
    if not np.all(np.diff(incident) > 0) or not np.all(gain > 0):
        raise ModelError("levels must rise and gains must be positive")
    measured_db = 20 * np.log10(gain[1:] / gain[0])

    def change_db(g3):
        trial = dict(params, g3=g3)
        out = [abs(fundamental(trial, freq, level)[0]) / level for level in incident]
        return 20 * np.log10(np.array(out[1:]) / out[0])

    # At the largest vgs the cubic may take up to 90% of gm away, so that the slope stays
    # positive, but may add up to ten times gm, since a device in weak inversion expands
    # without such a bound.
    _, vgs = fundamental(dict(params, g3=0.0), freq, incident[-1])
    unit = params["gm"] / (0.75 * abs(vgs) ** 2)

    def error(g3):
        try:
            return float(np.sum((change_db(g3) - measured_db) ** 2))
        except ModelError:
            return 1e6

    # a coarse grid first, since the bounds span four decades each side of zero
    magnitudes = np.geomspace(1e-5, 1.0, 60)
    grid = np.unique(np.concatenate([-0.9 * unit * magnitudes, [0.0], 10 * unit * magnitudes]))
    errors = [error(g3) for g3 in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    result = optimize.minimize_scalar(error, bounds=(low, high), method="bounded",
                                      options={"xatol": abs(high - low) * 1e-6})
    return float(result.x) if result.fun <= errors[best] else float(grid[best])


def iip3_estimate_dbm(params, freq):
    """IIP3 of the cubic alone, referred to the source through the linear network."""
    if params["g3"] == 0:
        raise ModelError("a model with no cubic term has no IIP3")
    _, vgs = fundamental(dict(params, g3=0.0), freq, 1.0)
    vgs_intercept = math.sqrt(4.0 / 3.0 * abs(params["gm"] / params["g3"]))
    incident = vgs_intercept / abs(vgs)
    return measure.available_dbm(2.0 * incident)


def open_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes dbm available."""
    return math.sqrt(10 ** (dbm / 10) * 1e-3 * 8 * RS)


# DECKS

def lna_text(root=ROOT):
    """guestband_lna and the coil model, with the core left to the sign-off netlist."""
    spice = Path(root) / "spice"
    lines = []
    for line in (spice / "guestband_lna.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if name == "guestband_core.spice":
                continue
            line = f".include {spice / name}"
        lines.append(line)
    if not any(line.lower().startswith(".subckt guestband_lna") for line in lines):
        raise ModelError(f"{spice / 'guestband_lna.spice'} holds no guestband_lna subcircuit")
    return "\n".join(lines)


def _bands_window():
    stop = BANDS_STOP
    return stop - BANDS_PERIODS * COMMON_PERIOD, stop


def _large_window():
    return LARGE_STOP - LARGE_PERIODS / F_HIGH, LARGE_STOP


def _runs(source915, source2440, probes, save, large=True):
    """The .control lines both decks share: ac, noise and the transients.

    Only the transistors run the large single tones. A cubic fitted to a hard clip turns its
    slope negative there, which the model's transient cannot follow.
    """
    runs = "".join(f"alter @{source2440}[sin] = [ 0 {open_amplitude(dbm):.6g} {F_HIGH} ]\n"
                   f"tran {TRAN_STEP} {LARGE_STOP} 0 {TRAN_STEP}\n"
                   f"wrdata tran_large_{level}.txt v(rfout)\n"
                   for level, dbm in enumerate(LARGE_DBM))
    single = f"""
* 2.44 GHZ ALONE, LARGE
alter @{source915}[sin] = [ 0 0 {F_LOW} ]
{runs}""" if large else ""
    return f"""
* NOISE
* The spectrum plot is named noise1 only while no ac run comes before it.
noise v(rfout) {source915} lin 2 {F_LOW} {F_HIGH}
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata noise.txt onoise_psd

* SMALL SIGNAL
ac lin {GRID[2]} {GRID[0]} {GRID[1]}
wrdata ac_grid.txt {probes}
* lin 2 gives one point in ngspice 45, so the centres come with the midpoint
ac lin 3 {F_LOW} {F_HIGH}
wrdata ac_centres.txt {probes}

* BOTH BANDS, SMALL
save {save}
tran {TRAN_STEP} {BANDS_STOP} 0 {TRAN_STEP}
wrdata tran_bands.txt {save}
{single}"""


TRANSISTOR_PROBES = "v(rfin) v(xdut.na) v(xdut.nb) v(xdut.ng) v(xdut.ns) v(rfout)"


def _amplifier(title, header, netlist, root, sources):
    """Deck head with the whole amplifier in transistors, driven and loaded as the benches do."""
    return f"""* {title}
.include {header}
.include {netlist}
{lna_text(root)}
.include {Path(root) / 'benches' / 'bias_nodeset.inc'}
* KLU breaks .noise, so these decks keep the sparse solver.
.options sparse

Vdd vdd 0 {{vdd}}
Ren vdd en 1k
{sources}
Rs src rfin 50
xdut vdd 0 en rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def transistor_deck(header, netlist, root=ROOT):
    sources = (f"Vs915 mid 0 dc 0 ac 2 sin(0 {SMALL_OPEN} {F_LOW})\n"
               f"Vs2440 src mid dc 0 sin(0 {SMALL_OPEN} {F_HIGH})")
    return _amplifier("guestband_lna model bench: transistor runs of the whole amplifier",
                      header, netlist, root, sources) + f"""op
let ibias_ma = -1e3*i(Vdd)
print ibias_ma
wrdata op.txt ibias_ma
{_runs("Vs915", "Vs2440", TRANSISTOR_PROBES, "v(rfout) i(Vdd)")}
.endc
.end
"""


def model_line(params, name="lna"):
    values = " ".join(f"{key}={params[key]:.8g}"
                      for key in COIL_NAMES + FIT_NAMES + ("g3", "gamma"))
    return f".model {name} guestband_lna {values}"


def _two_tone_runs(amplitudes, settle, step):
    """One transient a level, both sources moved to the two tones near 2.44 GHz."""
    stop = settle + TWO_TONE_WINDOW
    return "".join(f"alter @Vs915[sin] = [ 0 {amplitude:.6g} {TONES[0]} ]\n"
                   f"alter @Vs2440[sin] = [ 0 {amplitude:.6g} {TONES[1]} ]\n"
                   f"tran {step} {stop} 0 {step}\n"
                   f"wrdata two_tone_{level}.txt v(rfout)\n"
                   for level, amplitude in enumerate(amplitudes))


def model_deck(params, temp_c, two_tone_open, osdi=OSDI):
    """The fitted model through the same runs, then the two-tone runs near 2.44 GHz."""
    tones = _two_tone_runs(two_tone_open, TWO_TONE_SETTLE, TWO_TONE_STEP)
    return f"""* guestband_lna model bench: the fitted model
{model_line(params)}
.temp {temp_c}
* The two-tone products sit 40 to 60 dB under the tones, so the model runs at a tight tolerance.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

Vs915 mid 0 dc 0 ac 2 sin(0 {SMALL_OPEN} {F_LOW})
Vs2440 src mid dc 0 sin(0 {SMALL_OPEN} {F_HIGH})
Rs src rfin 50
N1 rfin rfout 0 lna
Cmixer rfout 0 100f

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{_runs("Vs915", "Vs2440", "v(rfin) v(rfout)", "v(rfout)", large=False)}
* TWO TONES NEAR 2.44 GHZ
{tones}.endc
.end
"""


def run_ngspice(folder, name, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    log = folder / (Path(name).stem + ".log")
    try:
        with open(log, "w") as handle:
            run = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran past {NGSPICE_TIMEOUT} s on {folder / name}") from None
    text = log.read_text()
    if run.returncode != 0:
        raise ModelError(f"ngspice exited {run.returncode} on {folder / name}:\n{text[-2000:]}")
    for marker in ("Error", "error:", "doAnalyses", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise ModelError(f"ngspice reported a failure in {folder / name}: {line.strip()}")
    return text


def transistor_two_tone_deck(header, netlist, root=ROOT):
    runs = _two_tone_runs([open_amplitude(dbm) for dbm in CHECK_DBM], CHECK_SETTLE, CHECK_STEP)
    sources = (f"Vs915 mid 0 dc 0 sin(0 0 {TONES[0]})\n"
               f"Vs2440 src mid dc 0 sin(0 0 {TONES[1]})")
    return _amplifier("guestband_lna two-tone run of the transistors near 2.44 GHz",
                      header, netlist, root, sources) + f"""save v(rfout)
{runs}.endc
.end
"""


def transistor_iip3(folder, header, netlist, corner=""):
    """Two-tone runs of the transistors at CHECK_DBM; IIP3 at each level and the slopes."""
    folder = Path(folder)
    run_ngspice(folder / "transistors", "two_tone.sp", transistor_two_tone_deck(header, netlist))
    stop = CHECK_SETTLE + TWO_TONE_WINDOW
    levels = []
    for level, dbm in enumerate(CHECK_DBM):
        data = read_wrdata(folder / "transistors" / f"two_tone_{level}.txt", ["time", "v(rfout)"])
        tones = measure.two_tone(np.real(data["time"]), np.real(data["v(rfout)"]),
                                 TONES[0], TONES[1], CHECK_SETTLE, stop)
        levels.append((dbm, tones))
    figures = {}
    record = {"corner": corner, "pin_dbm": [], "iip3_dbm": [], "fund_db": [], "im3_db": []}
    for dbm, tones in levels:
        iip3 = measure.iip3_dbm(dbm, tones)
        figures[f"transistor_iip3_at_minus{abs(dbm):g}_dbm"] = iip3
        record["pin_dbm"].append(dbm)
        record["iip3_dbm"].append(iip3)
        record["fund_db"].append(20 * math.log10((tones["low"] + tones["high"]) / 2))
        record["im3_db"].append(20 * math.log10((tones["im3_low"] + tones["im3_high"]) / 2))
    for index in range(len(levels) - 1):
        pair = slice(index, index + 2)
        _, slope = measure.intercept_slopes(record["pin_dbm"][pair], record["fund_db"][pair],
                                            record["im3_db"][pair])
        low, high = record["pin_dbm"][pair]
        figures[f"im3_slope_minus{abs(low):g}_to_minus{abs(high):g}"] = slope
    (folder / "transistor_iip3.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


# READING RUNS

def read_ac(folder, names):
    """{frequency, node: complex array} from ac_grid.txt and ac_centres.txt together."""
    columns = ["frequency"] + [f"v({name})" for name in names]
    parts = [read_wrdata(Path(folder) / file, columns)
             for file in ("ac_grid.txt", "ac_centres.txt")]
    centres = np.real(parts[1]["frequency"])
    if centres.size != 3 or not np.allclose(centres[[0, 2]], [F_LOW, F_HIGH], rtol=1e-9):
        raise ModelError(f"ac run is not at the band centres: {centres}")
    parts[1] = {key: value[[0, 2]] for key, value in parts[1].items()}
    freq = np.concatenate([np.real(part["frequency"]) for part in parts])
    data = {"frequency": freq}
    for name, column in zip(names, columns[1:]):
        data[name.split(".")[-1]] = np.concatenate([part[column] for part in parts])
    return data


def read_noise(folder):
    data = read_wrdata(Path(folder) / "noise.txt", ["frequency", "onoise_psd"])
    freq = np.real(data["frequency"])
    if not np.allclose(freq, [F_LOW, F_HIGH], rtol=1e-9):
        raise ModelError(f"noise run is not at the band centres: {freq}")
    return np.real(data["onoise_psd"])


def tone_gains(folder, incident):
    """Transient gains (|vout| over the incident wave) at both centres from tran_bands.txt."""
    data = read_wrdata(Path(folder) / "tran_bands.txt", ["time", "v(rfout)"])
    t0, t1 = _bands_window()
    time, out = np.real(data["time"]), np.real(data["v(rfout)"])
    return {freq: measure.tone_amplitude(time, out, freq, t0, t1) / incident
            for freq in (F_LOW, F_HIGH)}


def large_gains(folder):
    t0, t1 = _large_window()
    gains = []
    for level, dbm in enumerate(LARGE_DBM):
        data = read_wrdata(Path(folder) / f"tran_large_{level}.txt", ["time", "v(rfout)"])
        amplitude = measure.tone_amplitude(np.real(data["time"]), np.real(data["v(rfout)"]),
                                           F_HIGH, t0, t1)
        gains.append(amplitude / (open_amplitude(dbm) / 2))
    return gains


def supply_ratio(folder, ibias_ma):
    """Mean supply current over the two-band window against the op current."""
    data = read_wrdata(Path(folder) / "tran_bands.txt", ["time", "v(rfout)", "i(Vdd)"])
    t0, t1 = _bands_window()
    time, current = np.real(data["time"]), -1e3 * np.real(data["i(Vdd)"])
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 10:
        raise ModelError("too few points in the two-band window for the bias check")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
                 / ibias_ma)


def two_tone_levels(folder, p_in_dbm):
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    rows = []
    for level, dbm in enumerate(p_in_dbm):
        data = read_wrdata(Path(folder) / f"two_tone_{level}.txt", ["time", "v(rfout)"])
        tones = measure.two_tone(np.real(data["time"]), np.real(data["v(rfout)"]),
                                 TONES[0], TONES[1], TWO_TONE_SETTLE, stop)
        rows.append((dbm, tones))
    return rows


def iip3_from_levels(rows, gain_db):
    """IIP3 at the lower level, with both levels' 1:1 and 3:1 slopes checked.

    Returns (iip3, record) where record holds what the datasheet plots, output levels
    being the input level moved by the measured voltage gain.
    """
    p_in = [dbm for dbm, _ in rows]
    fundamental, im3 = [], []
    for dbm, tones in rows:
        reference = (abs(tones["low"]) + abs(tones["high"])) / 2
        product = (abs(tones["im3_low"]) + abs(tones["im3_high"])) / 2
        gain_tone = 20 * math.log10(reference / (open_amplitude(dbm) / 2))
        fundamental.append(dbm + gain_tone)
        im3.append(dbm + gain_tone - 20 * math.log10(reference / product))
    slopes = measure.intercept_slopes(p_in, fundamental, im3)
    measure.check_slopes(*slopes)
    iip3 = measure.iip3_dbm(p_in[0], rows[0][1])
    record = {"pin_dbm": p_in, "fund_dbm": fundamental, "im3_dbm": im3, "iip3_dbm": iip3,
              "gain_db": gain_db, "slope_fundamental": slopes[0], "slope_im3": slopes[1],
              "output_reference": "input level plus the voltage gain over the incident wave"}
    return iip3, record


# BENCH

def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def bench(folder, header, netlist, temp_c, corner="", osdi=OSDI):
    folder = Path(folder)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi}: no compiled model, run make model")
    temp_k = temp_c + ZERO_CELSIUS
    figures = {}

    # transistor runs
    transistors = folder / "transistors"
    run_ngspice(transistors, "transistors.sp", transistor_deck(header, netlist))
    ibias = float(np.real(read_wrdata(transistors / "op.txt", ["ibias_ma"])["ibias_ma"][0]))
    figures["ibias_ma"] = ibias
    ratio = supply_ratio(transistors, ibias)
    if abs(ratio - 1) > 0.1:
        raise ModelError(f"supply current in the two-band window is {ratio:.3f} of the op")
    measured = read_ac(transistors, ("rfin", "xdut.na", "xdut.nb", "xdut.ng", "xdut.ns", "rfout"))
    onoise = read_noise(transistors)
    tran_gains = tone_gains(transistors, SMALL_OPEN / 2)
    large = large_gains(transistors)

    # fit
    try:
        fixed = sizing.read_params(ROOT / "spice" / "match_values.spice",
                                   COIL_NAMES + ("cc_drawn", "c1_drawn"))
    except sizing.SizingError as error:
        raise ModelError(str(error)) from None
    start = {"cc": fixed["cc_drawn"], "c1": fixed["c1_drawn"]}
    params = fit_linear(measured["frequency"], measured,
                        {name: fixed[name] for name in COIL_NAMES},
                        ([F_LOW, F_HIGH], onoise), temp_k, start)
    incident = [SMALL_OPEN / 2] + [open_amplitude(dbm) / 2 for dbm in LARGE_DBM]
    params["g3"] = fit_cubic(params, F_HIGH, incident, [tran_gains[F_HIGH]] + large)
    estimate = iip3_estimate_dbm(params, F_HIGH)
    p_in = [estimate - below for below in TWO_TONE_BELOW_DB]
    (folder / "model.txt").write_text(model_line(params) + "\n")

    # model runs
    model = folder / "model"
    run_ngspice(model, "model.sp",
                model_deck(params, temp_c, [open_amplitude(dbm) for dbm in p_in], osdi))
    model_ac = read_ac(model, ("rfin", "rfout"))
    _check_against_network(params, model_ac)
    model_gains = tone_gains(model, SMALL_OPEN / 2)
    model_noise = read_noise(model)

    # agreement on a figure the fit never used
    for freq, name in ((F_LOW, "915"), (F_HIGH, "2440")):
        figures[f"transistor_gain_{name}_db"] = 20 * math.log10(tran_gains[freq])
        figures[f"model_gain_{name}_db"] = 20 * math.log10(model_gains[freq])
        figures[f"gain_err_{name}_db"] = abs(figures[f"model_gain_{name}_db"]
                                             - figures[f"transistor_gain_{name}_db"])

    # how well the fitted points hold over the grid
    tr_gain = 20 * np.log10(np.abs(measured["rfout"]))
    md_gain = 20 * np.log10(np.abs(model_ac["rfout"]))
    figures["fit_gain_err_max_db"] = float(np.max(np.abs(md_gain - tr_gain)))
    figures["fit_gamma_err_max"] = float(np.max(np.abs(model_ac["rfin"] - measured["rfin"])))

    # noise, from .noise on both
    for index, name in ((0, "915"), (1, "2440")):
        source = 4 * BOLTZMANN * temp_k * RS * abs(measured["rfout"][-2 + index] / 2) ** 2
        figures[f"transistor_nf_{name}_db"] = measure.noise_figure_db(onoise[index], source, temp_k)
        source = 4 * BOLTZMANN * temp_k * RS * abs(model_ac["rfout"][-2 + index] / 2) ** 2
        figures[f"model_nf_{name}_db"] = measure.noise_figure_db(model_noise[index], source, temp_k)

    # third-order term
    figures["compression_2440_db"] = 20 * math.log10(large[-1] / tran_gains[F_HIGH])
    figures["g3_over_gm"] = params["g3"] / params["gm"]
    iip3, record = iip3_from_levels(two_tone_levels(model, p_in),
                                    figures["model_gain_2440_db"])
    figures["iip3_estimate_dbm"] = estimate
    figures["im3_slope"] = record["slope_im3"]
    figures["iip3_2440_dbm"] = iip3
    record["corner"] = corner
    (folder / "model_iip3.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures, params


def _check_against_network(params, model_ac):
    """The compiled model and the network the fit solved must agree."""
    volts = small_signal(params, model_ac["frequency"])
    gain = np.abs(20 * np.log10(np.abs(volts["rfout"]) / np.abs(model_ac["rfout"])))
    if np.max(gain) > 0.05 or np.max(np.abs(volts["rfin"] - model_ac["rfin"])) > 0.005:
        raise ModelError(f"the compiled model departs from the fitted network by "
                         f"{np.max(gain):.3f} dB; is build/model/guestband_lna.osdi stale?")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guestband.model")
    parser.add_argument("run", nargs="?", default="fit", choices=("fit", "iip3"),
                        help="fit: the model bench; iip3: two-tone runs of the transistors")
    arguments = parser.parse_args(argv)
    try:
        env = _environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if arguments.run == "iip3":
            figures = transistor_iip3(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                      env["SIGNOFF_NETLIST"], corner)
        else:
            figures, _ = bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                               float(env["SIGNOFF_TEMP"]), corner)
    except (ModelError, MeasureError, SpiceDataError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
