import argparse
import math
import os
import re
from pathlib import Path
import sys

import numpy as np
import skrf

from . import measure, netlist, runs
from .spicedata import SpiceDataError, read_wrdata

F_LOW = 915e6
F_HIGH = 2.44e9
F_GNSS = 1575.42e6
REFERENCE_DELAY = 5e-6          # after the edge
WAKE_TONES = {0: (F_HIGH, 24), 1: (F_GNSS, 16)}     # BAND: tone, periods a gain block
TONE_TOLERANCE = 0.01
RESTART_SETTLE = 20e-9          # skipped at the start of the reference run
GAIN_TAIL = 50e-9               # of the gain run after FC falls and after the last exit
CURRENT_BAND = 0.02
GAIN_BAND_DB = 1.0
FUNCTION_START = 1.0e-6         # after the edge
FUNCTION_LENGTH = 0.2e-6
ZERO_CELSIUS = 273.15
BOLTZMANN = 1.380649e-23
RS = 50.0
MIN_RL_DROP = 0.01              # V at the reference point
BAND_READ_DELAY = 1e-6          # after a BAND edge
BAND_SETTLED = (3e-6, 3.5e-6)   # window after a BAND edge
BAND_EDGE_TOLERANCE = 5e-9
BUDGET_TOLERANCE = 0.01         # share of the total the element terms may miss


class PostError(Exception):
    pass


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BENCHES

def stability_figures(folder):
    data = read_wrdata(Path(folder) / "sparams.txt",
                       ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"])
    s = np.stack([np.stack([data["S_1_1"], data["S_1_2"]], axis=-1),
                  np.stack([data["S_2_1"], data["S_2_2"]], axis=-1)], axis=-2)
    k_min, delta_max = measure.stability(np.real(data["frequency"]), s)
    return {"k_min": k_min, "delta_max": delta_max}


# TOUCHSTONE

Z0 = 50.0
S2P = runs.ROOT / "build" / "s2p"
GENERATOR = "guestband/post.py"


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
    # sizing is imported here because it loads scipy.optimize, which every bench's post step
    # would otherwise pay for
    from .sizing import SizingError, parse_spice_number

    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise PostError(f"{deck}: cannot read ({error.strerror or error})") from None
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PostError(f"{deck}: no {name} line")
    try:
        return parse_spice_number(match.group(1))
    except SizingError as error:
        raise PostError(f"{deck}: {error}") from None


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


def write_s2p(root=runs.ROOT, output=S2P, run=None):
    config = runs.read_config(Path(root) / runs.CONFIG, root)
    corners = runs.corners_of(config)
    revision = runs.tree_revision(root)
    folder = Path(run) if run else runs.run_sim("stability", list(corners), root)
    if run:
        revision = "unknown (an existing run folder was given)"
    output.mkdir(parents=True, exist_ok=True)
    described = runs.configured_netlist(config)
    if described == "extracted core":
        described += " (capacitance only)"
    for name, corner in corners.items():
        deck = folder / name / "run.sp"
        comments = "\n".join([
            " guestband_lna two-port, port 1 RFIN, port 2 RFOUT, 50 ohm at both ports",
            f" {described} with the three coils of spice/coil.spice, no mixer load",
            f" corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res {corner['res']}, cap {corner['cap']}",
            f" signoff sim {runs.CONFIG} stability, revision {revision}, written by {GENERATOR}",
            f" the {deck_capacitance(deck, 'Cblock') * 1e9:g} nF DC block at port 2 and the "
            f"{deck_capacitance(deck, 'Cmixer') * 1e15:g} fF mixer load of the bench are taken "
            "out of the data",
        ])
        network = amplifier_network(folder / name, comments)
        network.name = f"guestband_lna_{name}"
        path = output / f"{network.name}.s2p"
        path.write_text(network.write_touchstone(return_string=True, skrf_comment=False, form="ri"))
        print(f"wrote {path}")


# TRANSIENT BENCHES

def _check_span(time, edge, name, block):
    reference = edge + REFERENCE_DELAY
    if time[0] > edge:
        raise PostError(f"{name} data starts at {time[0]:.6g} s, after the edge at {edge:.6g} s")
    if time[-1] < reference + block:
        raise PostError(f"{name} data ends at {time[-1]:.6g} s, short of the "
                        f"{reference:.6g} s reference and one block after it")
    return reference


def _current_curve(time, drop, edge, reference, tone=F_HIGH):
    """Drain current read across RL, as means over periods of the tone, relative to its value
    at the reference.

    A dead bias leaves only leakage across RL, and a relative band around that would
    report a settled current, so it fails here.
    """
    times, current = measure.period_average(time, drop, 1.0 / tone, edge, time[-1])
    at_reference = float(np.interp(reference, times, current))
    if not at_reference >= MIN_RL_DROP:
        raise PostError(f"drop across RL is {at_reference * 1e3:.3g} mV at "
                        f"{reference * 1e6:.4g} us, below {MIN_RL_DROP * 1e3:g} mV, so the bias is dead")
    return times, current / at_reference


def _current_settle(times, current, edge, reference, tone=F_HIGH):
    return measure.settle_time(times, current, edge, reference, CURRENT_BAND, "relative",
                               width=1.0 / tone)


def _check_tone(time, source, tone, name):
    """Fail unless the source's rising zero crossings come at the tone read."""
    rising = np.flatnonzero((source[:-1] < 0) & (source[1:] >= 0))
    if rising.size < 3:
        raise PostError(f"{name}: the source has {rising.size} rising zero crossings, too few "
                        f"for a tone")
    share = -source[rising] / (source[rising + 1] - source[rising])
    crossings = time[rising] + share * (time[rising + 1] - time[rising])
    found = (crossings.size - 1) / (crossings[-1] - crossings[0])
    if abs(found / tone - 1) > TONE_TOLERANCE:
        raise PostError(f"{name}: the source tone is at {found:.6g} Hz, not at the "
                        f"{tone:.6g} Hz read")


def _gain_blocks(data, start, name, tone, periods):
    """Gain at the tone of one tone run in blocks of whole periods from start to its end."""
    time = data["time"]
    if time[0] > start:
        raise PostError(f"{name} starts at {time[0]:.6g} s, after {start:.6g} s")
    _check_tone(time, data["src"], tone, name)
    times, out = measure.block_amplitude(time, data["rfout"], tone, start, time[-1], periods)
    _, source = measure.block_amplitude(time, data["src"], tone, start, time[-1], periods)
    return times, measure.gain_db(out, source)


def _last_fall(time, fc, vdd):
    """Time at which FC last falls through half the supply, or None for no pulse."""
    high = fc > vdd / 2
    if high[-1]:
        raise PostError(f"FC is still high at {time[-1]:.6g} s, the end of wake_current.txt")
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        return None
    index = falls[-1]
    share = (fc[index] - vdd[index] / 2) / (fc[index] - fc[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def _wake_tone(band):
    if band not in WAKE_TONES:
        raise PostError(f"BAND is {band}, not one of {sorted(WAKE_TONES)}")
    return WAKE_TONES[band]


def wake_curves(folder, edge, band=0):
    """Drain current (relative to the 5 us reference) and gain at the band's tone after the edge.

    The current comes from the run without a tone. The gain comes from the tone run after the
    edge and from the short tone run around the reference, which starts from the state of the
    run without a tone and is read on the same block grid after RESTART_SETTLE.
    """
    tone, periods = _wake_tone(band)
    block = periods / tone
    folder = Path(folder)
    current = read_wrdata(folder / "wake_current.txt", ["time", "vdd", "rfout", "fc"])
    early = read_wrdata(folder / "wake_gain.txt", ["time", "rfout", "src"])
    late = read_wrdata(folder / "wake_reference.txt", ["time", "rfout", "src"])

    time = current["time"]
    reference = _check_span(time, edge, "wake_current.txt", block)
    times, relative = _current_curve(time, current["vdd"] - current["rfout"], edge, reference,
                                     tone)

    start = late["time"][0]
    if not time[0] <= start <= time[-1]:
        raise PostError(f"wake_reference.txt starts at {start:.6g} s, outside wake_current.txt "
                        f"[{time[0]:.6g}, {time[-1]:.6g}] s, whose state it starts from")
    first = edge + block * math.ceil((start + RESTART_SETTLE - edge) / block - 1e-9)
    early_times, early_db = _gain_blocks(early, edge, "wake_gain.txt", tone, periods)
    late_times, late_db = _gain_blocks(late, first, "wake_reference.txt", tone, periods)
    if not late_times[0] <= reference <= late_times[-1]:
        raise PostError(f"wake_reference.txt holds blocks from {late_times[0]:.6g} to "
                        f"{late_times[-1]:.6g} s, which miss the reference at {reference:.6g} s")
    if early_times[-1] >= late_times[0]:
        raise PostError("wake_gain.txt reaches into the blocks of wake_reference.txt")
    return {"reference": reference, "current_time": times, "current": relative,
            "gain_time": np.concatenate((early_times, late_times)),
            "gain_db": np.concatenate((early_db, late_db)),
            "gain_end": early_times[-1] + block / 2, "block": block, "tone": tone,
            "fc_fall": _last_fall(time, current["fc"], current["vdd"])}


def wake_figures(folder, edge, band=0):
    """Settle times, which must come GAIN_TAIL or more before the end of the gain run.

    Between the gain run and the reference run the gain is not simulated. So the gain run must
    outlast the fast-charge pulse, after which no switch moves, and both the gain and the drain
    current must have settled while it lasts.
    """
    curves = wake_curves(folder, edge, band)
    if curves["fc_fall"] is not None and curves["gain_end"] < curves["fc_fall"] + GAIN_TAIL:
        raise PostError(f"the gain run ends {curves['gain_end'] * 1e6:.4g} us, less than "
                        f"{GAIN_TAIL * 1e9:g} ns after FC falls at {curves['fc_fall'] * 1e6:.4g} us")
    id_settle = _current_settle(curves["current_time"], curves["current"], edge,
                                curves["reference"], curves["tone"])
    gain_settle = measure.settle_time(curves["gain_time"], curves["gain_db"], edge,
                                      curves["reference"], GAIN_BAND_DB, "db",
                                      width=curves["block"])
    latest = curves["gain_end"] - edge - GAIN_TAIL
    for name, settle in (("drain current", id_settle), ("gain", gain_settle)):
        if settle > latest:
            raise PostError(f"the {name} settles {settle * 1e6:.4g} us after the edge, later "
                            f"than {latest * 1e6:.4g} us, so the gain run is too short to show "
                            f"the settled gain")
    return {"id_settle_us": id_settle * 1e6, "gain_settle_us": gain_settle * 1e6}


def rewake_figures(folder, edge):
    data = read_wrdata(Path(folder) / "rewake.txt", ["time", "vdd", "rfout"])
    time = data["time"]
    tone, periods = WAKE_TONES[0]
    reference = _check_span(time, edge, "rewake", periods / tone)
    times, current = _current_curve(time, data["vdd"] - data["rfout"], edge, reference)
    return {"id_settle_us": _current_settle(times, current, edge, reference) * 1e6}


def function_figures(folder, edge):
    data = read_wrdata(Path(folder) / "function.txt", ["time", "rfout", "src"])
    start = edge + FUNCTION_START
    stop = start + FUNCTION_LENGTH
    figures = {}
    for name, freq in (("gain_915_db", F_LOW), ("gain_2440_db", F_HIGH)):
        out = measure.tone_amplitude(data["time"], data["rfout"], freq, start, stop)
        source = measure.tone_amplitude(data["time"], data["src"], freq, start, stop)
        figures[name] = measure.gain_db(out, source)
    figures["gain_min_db"] = measure.worst(list(figures.values()), "min")
    return figures


def _band_crossings(time, band, vdd):
    """Times at which BAND crosses half the supply, rising and falling."""
    high = band > vdd / 2
    crossings = {"rise": [], "fall": []}
    for index in np.flatnonzero(high[:-1] != high[1:]):
        level = vdd[index] / 2
        share = (level - band[index]) / (band[index + 1] - band[index])
        direction = "rise" if high[index + 1] else "fall"
        crossings[direction].append(time[index] + share * (time[index + 1] - time[index]))
    return crossings


def band_figures(folder, rise, fall):
    """Largest error of the drain current (percent) and of the gate bias (mV) after each BAND edge.

    Each error is read against the mean over the settled window of its state, from BAND_READ_DELAY
    after the edge until that window opens. The drain current is read across RL as means over
    2.44 GHz periods, as in the wake bench, and so is the gate bias.
    """
    path = Path(folder) / "band.txt"
    data = read_wrdata(path, ["time", "vdd", "rfout", "ng", "band"])
    time = data["time"]
    crossings = _band_crossings(time, data["band"], data["vdd"])
    for direction, edge in (("rise", rise), ("fall", fall)):
        found = crossings[direction]
        if len(found) != 1 or abs(found[0] - edge) > BAND_EDGE_TOLERANCE:
            listed = ", ".join(f"{value:.6g}" for value in found) or "none"
            raise PostError(f"{path.name}: BAND should {direction} once at {edge:.6g} s, "
                            f"found {listed}")
    first, second = sorted((rise, fall))
    if first + BAND_SETTLED[1] > second:
        raise PostError(f"BAND edges at {first:.6g} and {second:.6g} s leave no settled window "
                        f"before the second")
    period = 1.0 / F_HIGH
    drop = data["vdd"] - data["rfout"]
    figures = {}
    for direction, edge in (("rise", rise), ("fall", fall)):
        start, stop = edge + BAND_SETTLED[0], edge + BAND_SETTLED[1]
        _, settled_drop = measure.period_average(time, drop, stop - start, start, stop)
        _, settled_gate = measure.period_average(time, data["ng"], stop - start, start, stop)
        if not settled_drop[0] >= MIN_RL_DROP:
            raise PostError(f"drop across RL is {settled_drop[0] * 1e3:.3g} mV in the settled "
                            f"window after the BAND {direction}, so the bias is dead")
        _, current = measure.period_average(time, drop, period, edge + BAND_READ_DELAY, start)
        _, gate = measure.period_average(time, data["ng"], period, edge + BAND_READ_DELAY, start)
        figures[f"band_id_{direction}_pct"] = 100 * float(
            np.max(np.abs(current / settled_drop[0] - 1)))
        figures[f"band_vg_{direction}_mv"] = 1e3 * float(np.max(np.abs(gate - settled_gate[0])))
    figures["band_id_error_pct"] = measure.worst([figures["band_id_rise_pct"],
                                                  figures["band_id_fall_pct"]], "max")
    figures["band_vg_error_mv"] = measure.worst([figures["band_vg_rise_mv"],
                                                 figures["band_vg_fall_mv"]], "max")
    return figures


# LARGE SIGNALS

LARGE_LEAD = 2e-9               # tone-free lead-in at the start of every run
LARGE_START = 32e-9             # 30 ns after the tones start
COMMON_PERIOD = 3 / F_LOW       # 3 periods at 915 MHz are 8 at 2.44 GHz
LARGE_COMMON_PERIODS = 6
GNSS_PERIODS = 30
LEAD_SKIP = 0.2e-9              # the first steps of the lead-in are left out
BIAS_TOLERANCE = 0.1            # lead-in current against the op
SMALL_OPEN = 4e-3               # V open circuit, -44 dBm available
LARGE_RUNS = {
    # run: (wanted tone, its open-circuit amplitude, figure)
    "block_by_915": (F_HIGH, SMALL_OPEN, "change_2440_by_915_m30_db"),
    "block_by_2440": (F_LOW, SMALL_OPEN, "change_915_by_2440_m30_db"),
    "alone_915": (F_LOW, 35.57e-3, "change_915_m25_db"),
    "alone_2440": (F_HIGH, 35.57e-3, "change_2440_m25_db"),
}
GNSS_RUNS = {
    "block_by_915": (F_GNSS, SMALL_OPEN, "change_1575_by_915_m30_db"),
    "block_by_2440": (F_GNSS, SMALL_OPEN, "change_1575_by_2440_m30_db"),
}


def _large_run(folder, run):
    data = read_wrdata(Path(folder) / f"large_{run}.txt", ["time", "v(rfout)", "i(Vdd)"])
    return np.real(data["time"]), np.real(data["v(rfout)"]), -1e3 * np.real(data["i(Vdd)"])


def _op_current(folder):
    data = read_wrdata(Path(folder) / "large_op.txt", ["idd_op_ma"])
    current = float(np.real(data["idd_op_ma"][0]))
    if not current > 0:
        raise PostError(f"op supply current is {current:.4g} mA")
    return current


def large_gains(folder, runs, reader, window):
    """Gain changes in dB against the reference run, and each run's rectified current.

    The bias is judged in each run's tone-free lead-in. The rectified current is the rise of
    the mean supply current in the window over the lead-in, in percent of the op current.
    """
    t0, t1 = window
    op_ma = _op_current(folder)
    figures = {"idd_op_ma": op_ma}
    records = {}
    for run in ("reference",) + tuple(runs):
        time, out, current = _large_run(folder, run)
        lead = measure.window_mean(time, current, LEAD_SKIP, LARGE_LEAD)
        if abs(lead / op_ma - 1) > BIAS_TOLERANCE:
            raise PostError(f"run {run}: lead-in supply current {lead:.4g} mA against "
                            f"{op_ma:.4g} mA at the op")
        if time[-1] < t1:
            raise PostError(f"run {run} ends at {time[-1]:.6g} s, before the window's end")
        records[run] = time, out, measure.window_mean(time, current, t0, t1) - lead
    reference_time, reference_out, _ = records["reference"]
    for tone in sorted({tone for tone, _, _ in runs.values()}):
        small = reader(reference_time, reference_out, tone, t0, t1) / (SMALL_OPEN / 2)
        figures[f"gain_{tone / 1e6:.0f}_small_db"] = 20 * math.log10(small)
    for run, (tone, amplitude, name) in runs.items():
        time, out, rise = records[run]
        small = reader(reference_time, reference_out, tone, t0, t1) / (SMALL_OPEN / 2)
        large = reader(time, out, tone, t0, t1) / (amplitude / 2)
        figures[name] = 20 * math.log10(large / small)
        figures[f"rectified_{run}_pct"] = 100 * rise / op_ma
    return figures


def large_figures(folder):
    window = LARGE_START, LARGE_START + LARGE_COMMON_PERIODS * COMMON_PERIOD
    return large_gains(folder, LARGE_RUNS, measure.tone_amplitude, window)


def gnss_large_figures(folder):
    window = LARGE_START, LARGE_START + GNSS_PERIODS / F_GNSS
    return large_gains(folder, GNSS_RUNS, measure.windowed_amplitude, window)


def _at(freq, values, centre, what):
    index = np.flatnonzero(np.isclose(freq, centre, rtol=1e-6, atol=0.0))
    if index.size != 1:
        raise PostError(f"{what} has no single point at {centre:.6g} Hz")
    return values[index[0]]


# figure, frequency, and the suffix of its pair of files
NOISE_POINTS = (("nf_915_db", F_LOW, ""), ("nf_2440_db", F_HIGH, ""),
                ("nf_868_db", 868e6, "_868"), ("nf_1575_db", F_GNSS, "_1575"),
                ("nf_2380_db", 2.38e9, "_2380"))


def noise_figures(folder, temp_c):
    """NF at each point from the output noise PSD and the source-to-output gain.

    noise_out*.txt holds onoise_psd in V^2/Hz and noise_gain*.txt holds transfer,
    |v(rfout)/v(src)| with src the open-circuit source voltage behind RS.
    """
    if temp_c is None or not np.isfinite(temp_c):
        raise PostError("no temperature given and SIGNOFF_TEMP is unset")
    folder = Path(folder)
    temp_k = temp_c + ZERO_CELSIUS
    files = {}
    figures = {}
    for name, centre, suffix in NOISE_POINTS:
        if suffix not in files:
            files[suffix] = (
                read_wrdata(folder / f"noise_out{suffix}.txt", ["frequency", "onoise_psd"]),
                read_wrdata(folder / f"noise_gain{suffix}.txt", ["frequency", "transfer"]))
        noise, gain = files[suffix]
        n_out = _at(np.real(noise["frequency"]), noise["onoise_psd"], centre,
                    f"noise_out{suffix}.txt")
        transfer = _at(np.real(gain["frequency"]), np.abs(gain["transfer"]), centre,
                       f"noise_gain{suffix}.txt")
        n_source = 4 * BOLTZMANN * temp_k * RS * transfer ** 2
        figures[name] = measure.noise_figure_db(n_out, n_source, temp_k)
    return figures


def _element(name):
    """Instance path of a whole-element noise vector, or None for a generator or another vector."""
    match = (re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
             or re.fullmatch(r"onoise_r\.(.+)", name)
             or re.fullmatch(r"onoise_(\w+)", name))
    if not match:
        return None
    path = match.group(1)
    if re.search(r"_(thermal|1overf)$", path) or path == "spectrum":
        return None
    return path


CORE = "xdut.xcore"
DECK = "run.sp"
NEEDED_GROUPS = ("coils", "m1", "m2", "load")


def budget_groups(deck):
    """{element path: group} from the nets on each device's terminals.

    M1, M2 and RL are found as netlist.amplifier finds them, so a finger written with drain and
    source exchanged stays with its device. The coils are the elements of the coil subcircuits,
    and everything else is bias.
    """
    try:
        devices = netlist.amplifier(deck, CORE)
    except netlist.NetlistError as error:
        raise PostError(str(error)) from None
    groups = {element.path: "bias" for element in devices.elements}
    for element in devices.elements:
        if element.path == "rs":
            groups[element.path] = "source"
        elif element.parent == "coil":
            groups[element.path] = "coils"
    for name, fingers in (("m1", devices.m1), ("m2", devices.m2)):
        for finger in fingers:
            groups[finger.element.path] = name
    for element in devices.load:
        groups[element.path] = "load"
    empty = [name for name in NEEDED_GROUPS + ("source",) if name not in groups.values()]
    if empty:
        raise PostError(f"{deck}: no element falls in the group(s) {', '.join(empty)}")
    return groups


def _group_of(path, groups):
    """Group of a noise vector's element path: its own, or that of the kit device holding it."""
    probe = path
    while probe:
        if probe in groups:
            return groups[probe]
        probe = probe.rpartition(".")[0]
    raise PostError(f"noise term {path} belongs to no element of the deck")


def noise_budget(folder, temp_c):
    """F - 1 of each group of elements at both centres, referred to a 290 K source.

    noise_terms.txt holds every vector of the noise plot, run with one point a summary, so each
    element's output noise density (V/sqrt(Hz)) is there next to onoise_spectrum.
    """
    if temp_c is None or not np.isfinite(temp_c):
        raise PostError("no temperature given and SIGNOFF_TEMP is unset")
    path = Path(folder) / "noise_terms.txt"
    data = read_wrdata(path)
    element_groups = budget_groups(Path(folder) / DECK)
    if "onoise_spectrum" not in data or "onoise_rs" not in data:
        raise PostError(f"{path} lacks onoise_spectrum or onoise_rs")
    temp_k = temp_c + ZERO_CELSIUS
    freq = np.real(data["frequency"])
    figures = {}
    for band, centre in (("915", F_LOW), ("2440", F_HIGH)):
        groups = {}
        for name, values in data.items():
            element = _element(name)
            if element is None:
                continue
            density = _at(freq, np.real(values), centre, path.name)
            group = _group_of(element, element_groups)
            groups[group] = groups.get(group, 0.0) + density ** 2
        total = _at(freq, np.real(data["onoise_spectrum"]), centre, path.name) ** 2
        if abs(sum(groups.values()) - total) > BUDGET_TOLERANCE * total:
            raise PostError(f"{path.name}: the element terms do not add up to the total at {centre:g} Hz")
        source = groups.pop("source")
        if not source > 0:
            raise PostError(f"{path.name}: no source noise at {centre:g} Hz")
        for group in ("coils", "m1", "m2", "load", "bias"):
            figures[f"fterm_{group}_{band}"] = groups.get(group, 0.0) * temp_k / (source * 290.0)
    return figures


# COMMAND LINE

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m guestband.post")
    commands = parser.add_subparsers(dest="command", required=True)
    default = os.environ.get("SIGNOFF_DIR")

    def folder_argument(command):
        command.add_argument("folder", nargs="?", default=default,
                             help="bench folder, $SIGNOFF_DIR when left out")

    command = commands.add_parser("stability")
    folder_argument(command)

    for name in ("wake", "rewake", "function"):
        command = commands.add_parser(name)
        folder_argument(command)
        command.add_argument("--edge", type=float, required=True, help="enable edge in s")
        if name == "wake":
            command.add_argument("--band", type=float, default=os.environ.get("SIGNOFF_BAND", 0),
                                 help="BAND state, $SIGNOFF_BAND or 0 when left out")

    command = commands.add_parser("band")
    folder_argument(command)
    command.add_argument("--rise", type=float, required=True, help="BAND rising edge in s")
    command.add_argument("--fall", type=float, required=True, help="BAND falling edge in s")

    for name in ("large", "large_gnss"):
        folder_argument(commands.add_parser(name))

    command = commands.add_parser("noise")
    folder_argument(command)
    command.add_argument("--temp-c", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                         help="simulation temperature in C, $SIGNOFF_TEMP when left out")
    command.add_argument("--budget", action="store_true",
                         help="also print the F - 1 terms of each group from noise_terms.txt")

    command = commands.add_parser("s2p")
    command.add_argument("--run", type=Path,
                         help="an existing stability run folder, in place of a new run")
    command.add_argument("--output", type=Path, default=S2P)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    if arguments.command == "s2p":
        try:
            write_s2p(runs.ROOT, arguments.output, arguments.run)
        except (runs.RunError, SpiceDataError, measure.MeasureError, PostError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.folder:
        print("error: no bench folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        if arguments.command == "stability":
            figures = stability_figures(arguments.folder)
        elif arguments.command == "wake":
            figures = wake_figures(arguments.folder, arguments.edge, arguments.band)
        elif arguments.command == "rewake":
            figures = rewake_figures(arguments.folder, arguments.edge)
        elif arguments.command == "function":
            figures = function_figures(arguments.folder, arguments.edge)
        elif arguments.command == "large":
            figures = large_figures(arguments.folder)
        elif arguments.command == "large_gnss":
            figures = gnss_large_figures(arguments.folder)
        elif arguments.command == "band":
            figures = band_figures(arguments.folder, arguments.rise, arguments.fall)
        else:
            figures = noise_figures(arguments.folder, arguments.temp_c)
            if arguments.budget:
                figures.update(noise_budget(arguments.folder, arguments.temp_c))
    except (SpiceDataError, measure.MeasureError, PostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
