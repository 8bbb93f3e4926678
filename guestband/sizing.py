import argparse
from dataclasses import dataclass
import math
import os
from pathlib import Path
import re
import subprocess
import sys
import tempfile

import numpy as np

from . import llc
from .spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
VCAS = 1.1
C_LOAD = 100e-15
DRAIN_CURRENT = 4.2e-3
CURRENT_TOLERANCE = 0.01
GATE_SWEEP = (0.2, 1.2, 0.002)  # V
NGSPICE_TIMEOUT = 300           # s
FIXED_C1_LIMIT_DB = llc.CONCURRENT_S11_DB  # C1 sits above the free solve for the 2.44 GHz noise
WIRE_LOADS = ("cw_rfin", "cw_na", "cw_nb", "cw_ng", "cw_ns")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class SizingError(Exception):
    pass


# SPICE TEXT

SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def parse_spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SizingError(f"cannot read {text!r} as a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_params(path, required=()):
    """Values of the .param lines of a file; any other non-comment line fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split(None, 1)
        if words[0].lower() != ".param" or len(words) < 2:
            raise SizingError(f"{path}:{number}: not a .param line: {text}")
        assignments = re.findall(r"(\S+?)\s*=\s*(\S+)", words[1])
        rest = re.sub(r"(\S+?)\s*=\s*(\S+)", "", words[1]).strip()
        if not assignments or rest:
            raise SizingError(f"{path}:{number}: cannot read {words[1]!r}")
        for name, value in assignments:
            try:
                values[name.lower()] = parse_spice_number(value)
            except SizingError as error:
                raise SizingError(f"{path}:{number}: {error}") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise SizingError(f"{path}: missing {', '.join(missing)}")
    return values


def _netlist_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.strip() for line in lines if line.strip() and not line.startswith("*")]


def mim_instances(path):
    """{instance: (nodes, W, L, MF)} of every cap_mim_m3_1 in a netlist."""
    found = {}
    for line in _netlist_lines(path):
        words = line.split()
        if len(words) < 4 or words[3].lower() != MIM_MODEL:
            continue
        parameters = {}
        for word in words[4:]:
            if "=" not in word:
                raise SizingError(f"{path}: cannot read {word!r} on {words[0]}")
            name, value = word.split("=", 1)
            parameters[name.lower()] = parse_spice_number(value)
        try:
            width, length = parameters["w"], parameters["l"]
        except KeyError:
            raise SizingError(f"{path}: {words[0]} has no W or L") from None
        copies = parameters.get("mf", 1.0)
        if "m" in parameters and parameters["m"] != copies:
            raise SizingError(f"{path}: {words[0]} has m={parameters['m']:g} but MF={copies:g}")
        if copies != int(copies):
            raise SizingError(f"{path}: {words[0]} has MF={copies:g}")
        found[words[0].upper()] = ((words[1].upper(), words[2].upper()), width, length, int(copies))
    return found


def match_caps(path):
    """Cc and C1 in F with their sizes, from the match_caps netlist."""
    instances = mim_instances(path)
    result = {}
    for name in ("XCC", "XC1"):
        if name not in instances:
            raise SizingError(f"{path}: no cap_mim_m3_1 instance {name}")
        _, width, length, copies = instances[name]
        result[name] = (llc.mim_capacitance(width, length, copies), width, length, copies)
    return result


def gate_source_mim(path):
    """Total cap_mim_m3_1 between NG and NS inside lna_cascode (Cex)."""
    total = 0.0
    for nodes, width, length, copies in mim_instances(path).values():
        if set(nodes) == {"NG", "NS"}:
            total += llc.mim_capacitance(width, length, copies)
    return total


def _require_subckt(path, name):
    for line in _netlist_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            return
    raise SizingError(f"{path}: no .subckt {name} line, so the cell cannot be instanced "
                      "(netlist it with top_is_subckt set)")


# DEVICE RUN

def device_deck(cascode, load, library, bands=llc.BANDS, sweep=GATE_SWEEP, c_load=C_LOAD):
    """ngspice deck for the bias search and the two-port Y of (NG, NS)."""
    lib_line = f".lib {library} tt" if library else ""
    low, high, step = sweep
    # one single-point run a band, since "ac lin 2" drops the last point
    ac_runs = ""
    for port, other in (("vng", "vns"), ("vns", "vng")):
        ac_runs += f"alter @{port}[acmag] = 1\nalter @{other}[acmag] = 0\n"
        for index, freq in enumerate(bands):
            ac_runs += f"ac lin 1 {freq:g} {freq:g}\nwrdata {port}_{index}.txt i(vng) i(vns)\n"
    return f"""* lna_cascode gate-port admittance at its bias point
{lib_line}
.include {cascode}
.include {load}
xcell rfout ng ns vcas 0 lna_cascode
xload vdd rfout 0 lna_load
cload rfout 0 {c_load:g}
vdd vdd 0 {VDD:g}
vcas vcas 0 {VCAS:g}
vng ng 0 dc {low:g} ac 0
vns ns 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vng {low:g} {high:g} {step:g}
let idd = -i(vdd)
wrdata sweep.txt idd
meas dc vgate when idd={DRAIN_CURRENT:g}
alter vng dc = $&vgate
op
let idd = -i(vdd)
let vgate = v(ng)
wrdata bias.txt idd vgate
{ac_runs}.endc
.end
"""


def _ngspice(folder, deck_name, deck):
    """Run one deck in folder and return its log; a failed run raises SizingError."""
    # the kit's models are read in the HSPICE compatibility mode, as the sign-off runs read them
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / deck_name).write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, text=True,
                             capture_output=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise SizingError(f"ngspice exited {run.returncode}:\n{log[-2000:]}")
    return log


def run_device(cascode, load, library, bands=llc.BANDS, sweep=GATE_SWEEP, c_load=C_LOAD):
    """Return (Device, gate bias in V, drain current in A) from one ngspice run."""
    for path, name in ((cascode, "lna_cascode"), (load, "lna_load")):
        _require_subckt(path, name)
    with tempfile.TemporaryDirectory(prefix="guestband_sizing_") as folder:
        folder = Path(folder)
        log = _ngspice(folder, "device.cir", device_deck(Path(cascode).resolve(),
                                                         Path(load).resolve(), library, bands,
                                                         sweep, c_load))
        try:
            sweep_data = read_wrdata(folder / "sweep.txt", ["idd"])
            bias = read_wrdata(folder / "bias.txt", ["idd", "vgate"])
            runs = {(port, index): read_wrdata(folder / f"{port}_{index}.txt",
                                               ["frequency", "i(vng)", "i(vns)"])
                    for port in ("vng", "vns") for index in range(len(bands))}
        except SpiceDataError as error:
            raise SizingError(f"{error}\n{log[-2000:]}") from None

    current = float(bias["idd"][0])
    vgate = float(bias["vgate"][0])
    currents = sweep_data["idd"]
    if not (currents.min() < DRAIN_CURRENT < currents.max()):
        raise SizingError(f"the gate sweep {sweep[0]:g} to {sweep[1]:g} V gives "
                          f"{currents.min() * 1e3:.3g} to {currents.max() * 1e3:.3g} mA, "
                          f"never {DRAIN_CURRENT * 1e3:g} mA")
    if abs(current / DRAIN_CURRENT - 1) > CURRENT_TOLERANCE:
        raise SizingError(f"drain current {current * 1e3:.4g} mA at NG = {vgate:.4g} V, "
                          f"not {DRAIN_CURRENT * 1e3:g} mA")

    # Branch current flows into the source's positive node, so the current into
    # the cell port is its negative.
    y = np.empty((len(bands), 2, 2), dtype=complex)
    for index, freq in enumerate(bands):
        for column, port in enumerate(("vng", "vns")):
            run = runs[port, index]
            if run["frequency"].size != 1 or not np.isclose(run["frequency"][0].real, freq,
                                                            rtol=1e-9):
                raise SizingError(f"ac run at {freq:g} Hz wrote {run['frequency']}")
            y[index, 0, column] = -run["i(vng)"][0]
            y[index, 1, column] = -run["i(vns)"][0]
    return llc.Device(np.array(bands, dtype=float), y), vgate, current


# DRAWN CORE

FEED_INDUCTANCE = 1.0           # H, the DC paths of the coils and the source, open at the bands
CORE_CURRENT = (2.0e-3, 8.0e-3)  # A, a supply current outside this is a bias that did not start


STATES = (("low", 0.0), ("high", VDD))     # BAND level of each state


def core_deck(core, library, bands=llc.BANDS, gnss=llc.GNSS_SPAN, c_load=C_LOAD):
    """ngspice deck for the five-port Z of the core in both BAND states, one column a run."""
    lib_line = f".lib {library} tt" if library else ""
    sources = "".join(f"iport{k} 0 {port} dc 0 ac 0\n" for k, port in enumerate(llc.CORE_PORTS))
    control = ""
    for (state, level), freqs in zip(STATES, (bands, gnss)):
        control += f"alter vband dc = {level:g}\nop\nlet idd = -i(vdd)\nlet vgate = v(ng)\n"
        control += f"wrdata bias_{state}.txt idd vgate\n"
        for k in range(len(llc.CORE_PORTS)):
            for other in range(len(llc.CORE_PORTS)):
                control += f"alter @iport{other}[acmag] = {1 if other == k else 0}\n"
            for index, freq in enumerate(freqs):
                control += (f"ac lin 1 {freq:.10g} {freq:.10g}\nwrdata z{k}_{state}_{index}.txt "
                            + " ".join(f"v({port})" for port in llc.CORE_PORTS) + "\n")
    return f"""* guestband_core five-port impedance at its bias point, BAND low then high
{lib_line}
.include {core}
vdd vdd 0 {VDD:g}
ven en 0 {VDD:g}
vband band 0 dc 0
xcore vdd 0 en band rfin rfout na nb ng ns guestband_core
cload rfout 0 {c_load:g}
lfeed0 rfin 0 {FEED_INDUCTANCE:g}
lfeed1 na nb {FEED_INDUCTANCE:g}
lfeed2 nb ng {FEED_INDUCTANCE:g}
lfeed3 ns 0 {FEED_INDUCTANCE:g}
{sources}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def _feed_admittance(freq):
    """The feed inductors of core_deck as a five-port Y, to take back out of the measured one."""
    y = np.zeros((5, 5), dtype=complex)
    admittance = 1.0 / (2j * np.pi * freq * FEED_INDUCTANCE)
    for i, j in ((0, None), (1, 2), (2, 3), (4, None)):
        llc._stamp(y, i, j, admittance)
    return y


@dataclass(frozen=True)
class CoreRun:
    concurrent: llc.Core        # BAND low, at the two centres
    gnss: llc.Core              # BAND high, over the GNSS span
    vgate: tuple                # V at NG, BAND low and high
    current: tuple              # A from the supply, BAND low and high


def run_core(core, library, cc, c1, bands=llc.BANDS, gnss=llc.GNSS_SPAN):
    """Return a CoreRun from one ngspice run of the core in both BAND states."""
    _require_subckt(core, "guestband_core")
    names = ["frequency"] + [f"v({port})" for port in llc.CORE_PORTS]
    state_freqs = dict(zip((state for state, _ in STATES), (bands, gnss)))
    with tempfile.TemporaryDirectory(prefix="guestband_sizing_") as folder:
        folder = Path(folder)
        log = _ngspice(folder, "core.cir", core_deck(Path(core).resolve(), library, bands, gnss))
        try:
            bias = {state: read_wrdata(folder / f"bias_{state}.txt", ["idd", "vgate"])
                    for state in state_freqs}
            columns = {(state, k, index): read_wrdata(folder / f"z{k}_{state}_{index}.txt", names)
                       for state, freqs in state_freqs.items()
                       for k in range(len(llc.CORE_PORTS)) for index in range(len(freqs))}
        except SpiceDataError as error:
            raise SizingError(f"{error}\n{log[-2000:]}") from None

    cores = {}
    for state, freqs in state_freqs.items():
        current = float(bias[state]["idd"][0])
        if not CORE_CURRENT[0] < current < CORE_CURRENT[1]:
            raise SizingError(f"with BAND {state} the core draws {current * 1e3:.4g} mA at its "
                              f"operating point, outside {CORE_CURRENT[0] * 1e3:g} to "
                              f"{CORE_CURRENT[1] * 1e3:g} mA")
        y = np.empty((len(freqs), 5, 5), dtype=complex)
        for index, freq in enumerate(freqs):
            z = np.empty((5, 5), dtype=complex)
            for k in range(5):
                data = columns[state, k, index]
                if data["frequency"].size != 1 or not np.isclose(data["frequency"][0].real, freq,
                                                                 rtol=1e-9):
                    raise SizingError(f"ac run at {freq:g} Hz with BAND {state} wrote "
                                      f"{data['frequency']}")
                z[:, k] = [data[f"v({port})"][0] for port in llc.CORE_PORTS]
            y[index] = np.linalg.inv(z) - _feed_admittance(freq)
        cores[state] = llc.Core(np.array(freqs, dtype=float), y, cc=cc, c1=c1)
    return CoreRun(cores["low"], cores["high"],
                   tuple(float(bias[state]["vgate"][0]) for state in state_freqs),
                   tuple(float(bias[state]["idd"][0]) for state in state_freqs))


# ACCEPTANCE

@dataclass(frozen=True)
class StateFigures:
    concurrent: tuple           # dB at each of BANDS, as solved
    concurrent_spread: tuple    # worst dB at each of BANDS over the MIM spread
    gnss: tuple                 # dB at each of GNSS_SPAN, as solved
    gnss_spread: tuple          # worst dB at each of GNSS_SPAN over the MIM spread


def state_figures(concurrent, gnss, match, coil=None):
    """S11 of both BAND states, nominal and at worst over the MIM spread."""
    return StateFigures(
        tuple(llc.core_s11_db(concurrent, f, match.lg, match.l1, match.ls, coil)
              for f in llc.BANDS),
        llc.core_spread_s11(concurrent, match, coil, llc.BANDS),
        tuple(llc.core_s11_db(gnss, f, match.lg, match.l1, match.ls, coil)
              for f in llc.GNSS_SPAN),
        llc.core_spread_s11(gnss, match, coil, llc.GNSS_SPAN))


def judge_states(figures):
    """Raise SizingError naming every state, frequency and figure over its limit."""
    checks = [
        ("BAND low", "", llc.BANDS, figures.concurrent, llc.CONCURRENT_S11_DB),
        ("BAND low", " over the MIM spread", llc.BANDS, figures.concurrent_spread,
         llc.ACCEPT_S11_DB),
        ("BAND high", "", llc.GNSS_SPAN, figures.gnss, llc.GNSS_S11_DB),
        ("BAND high", " over the MIM spread", llc.GNSS_SPAN, figures.gnss_spread,
         llc.GNSS_S11_DB),
    ]
    failures = []
    for state, where, freqs, values, limit in checks:
        if len(values) != len(freqs):
            raise SizingError(f"{state}: {len(values)} S11 figures for {len(freqs)} frequencies")
        for f, value in zip(freqs, values):
            if not math.isfinite(value):
                raise SizingError(f"{state}: S11 at {f / 1e6:g} MHz is not a number")
            if value > limit:
                failures.append(f"{state}{where}: s11 {value:.2f} dB at {f / 1e6:g} MHz, "
                                f"above {limit:g} dB")
    if failures:
        raise SizingError("the match fails its acceptance: " + "; ".join(failures))


# REPORT

def _mim_text(size):
    width, length, copies = size
    return f"W={width:.2f} L={length:.2f} MF={copies}"


def match_values_text(solution, network, c1_size, cc_size, spread_db, vgate, current):
    match = solution.match
    f1, f2 = llc.BANDS
    device = network.device
    a, b = network.coil
    lines = [
        "* Generated by guestband/sizing.py, do not edit.",
        "* Rerun python3 -m guestband.sizing after a change to lna_cascode, match_caps or the wire loads.",
        f".param lg={match.lg:.6e} l1={match.l1:.6e} ls={match.ls:.6e}",
        f".param coil_a={a:.6e} coil_b={b:.6e}",
        f".param cc_drawn={network.cc:.6e} c1_drawn={match.c1:.6e}",
        f"* c1 {match.c1:.4e} F from XC1 {_mim_text(c1_size)}",
        f"* cc {network.cc:.4e} F from XCc {_mim_text(cc_size)}",
        f"* cex {network.cex:.4e} F inside lna_cascode",
        f"* bias NG {vgate:.4f} V, drain current {current * 1e3:.3f} mA",
        f"* device gate capacitance {device.gate_capacitance(f1):.4e} F at 915 MHz, "
        f"{device.gate_capacitance(f2):.4e} F at 2.44 GHz",
        f"* predicted s11 {solution.s11_db[0]:.2f} dB at 915 MHz, "
        f"{solution.s11_db[1]:.2f} dB at 2.44 GHz",
        f"* worst s11 with Cc, C1 and Cex at +-11.5% {spread_db[0]:.2f} dB at 915 MHz, "
        f"{spread_db[1]:.2f} dB at 2.44 GHz",
    ]
    return "\n".join(lines) + "\n"


def _ohms(z):
    return f"{z.real:.2f}{z.imag:+.2f}j ohm"


def _wanted_text(joint):
    text = (f"cc {joint.cc * 1e12:.4f} pF ({_mim_text(llc.mim_square(joint.cc))}), "
            f"c1 {joint.c1 * 1e12:.4f} pF ({_mim_text(llc.mim_square(joint.c1))})")
    if joint.caps_at_limit:
        low, high = llc.CAP_RANGE
        text += (f", {' and '.join(joint.caps_at_limit)} at the end of the search "
                 f"({low:g} to {high:g} times as drawn)")
    return text


def _db_list(freqs, values):
    return ", ".join(f"{value:.2f} dB at {f / 1e6:g} MHz" for f, value in zip(freqs, values))


def core_values_text(solution, joint, run, core_path, figures, joint_figures):
    match = solution.match
    core = run.concurrent
    f1, f2 = llc.BANDS
    a, b = llc.coil_constants()
    lines = [
        "* Generated by guestband/sizing.py, do not edit.",
        f"* Solved for the core in {core_path} in both BAND states; rerun make match after a "
        "change to the core.",
        f".param lg={match.lg:.6e} l1={match.l1:.6e} ls={match.ls:.6e}",
        f".param coil_a={a:.6e} coil_b={b:.6e}",
        f".param cc_drawn={core.cc:.6e} c1_drawn={core.c1:.6e}",
        f"* c1 {core.c1:.4e} F and cc {core.cc:.4e} F as drawn, inside the core",
        f"* bias NG {run.vgate[0]:.4f} V, supply current {run.current[0] * 1e3:.3f} mA with BAND "
        f"low; NG {run.vgate[1]:.4f} V, {run.current[1] * 1e3:.3f} mA with BAND high",
        f"* core capacitance at NG {core.gate_capacitance(f1):.4e} F at 915 MHz, "
        f"{core.gate_capacitance(f2):.4e} F at 2.44 GHz with BAND low",
        f"* switch path from NB to NG {_ohms(run.gnss.bridge_impedance(llc.GNSS))} at "
        "1575.42 MHz with BAND high",
        f"* BAND low: predicted s11 {_db_list(llc.BANDS, figures.concurrent)}",
        f"* BAND low: worst s11 with Cc and C1 at +-11.5% "
        f"{_db_list(llc.BANDS, figures.concurrent_spread)}",
        f"* BAND high: predicted s11 {_db_list(llc.GNSS_SPAN, figures.gnss)}",
        f"* BAND high: worst s11 with Cc and C1 at +-11.5% "
        f"{_db_list(llc.GNSS_SPAN, figures.gnss_spread)}",
        f"* wanted by the solve with Cc and C1 free: {_wanted_text(joint)}",
        f"* with them: lg {joint.match.lg:.4e} l1 {joint.match.l1:.4e} ls {joint.match.ls:.4e}, "
        f"worst s11 over the MIM spread {max(joint_figures.concurrent_spread):.2f} dB with BAND "
        f"low, {max(joint_figures.gnss_spread):.2f} dB with BAND high",
    ]
    return "\n".join(lines) + "\n"


def _print_figures(name, match, figures):
    print(f"{name}: lg = {match.lg * 1e9:.4f} nH, l1 = {match.l1 * 1e9:.4f} nH, "
          f"ls = {match.ls * 1e9:.4f} nH")
    print(f"  BAND low: s11 {_db_list(llc.BANDS, figures.concurrent)}; worst over the MIM "
          f"spread {_db_list(llc.BANDS, figures.concurrent_spread)}")
    print(f"  BAND high: s11 {_db_list(llc.GNSS_SPAN, figures.gnss)}; worst over the MIM "
          f"spread {_db_list(llc.GNSS_SPAN, figures.gnss_spread)}")


def size_core(arguments):
    library = kit_library()
    caps = match_caps(arguments.netlists / "match_caps.spice")
    run = run_core(arguments.core, library, cc=caps["XCC"][0], c1=caps["XC1"][0])
    for (state, _), vgate, current in zip(STATES, run.vgate, run.current):
        print(f"core bias with BAND {state}: NG = {vgate:.4f} V, supply current "
              f"{current * 1e3:.3f} mA")
    for f in llc.BANDS:
        print(f"core capacitance at NG at {f / 1e6:g} MHz: "
              f"{run.concurrent.gate_capacitance(f) * 1e12:.4f} pF")
    print(f"switch path from NB to NG at 1575.42 MHz with BAND high: "
          f"{_ohms(run.gnss.bridge_impedance(llc.GNSS))}")

    # BAND low alone, for comparison
    alone = llc.solve_core(run.concurrent).match
    _print_figures("BAND low alone", alone, state_figures(run.concurrent, run.gnss, alone))

    # both states, Cc and C1 as drawn
    solution = llc.solve_two_state(run.concurrent, run.gnss)
    figures = state_figures(run.concurrent, run.gnss, solution.match)
    _print_figures("both states, drawn Cc and C1", solution.match, figures)

    # both states, Cc and C1 free
    joint = llc.solve_two_state(run.concurrent, run.gnss, free_caps=True)
    joint_figures = state_figures(run.concurrent.with_caps(joint.cc, joint.c1),
                                  run.gnss.with_caps(joint.cc, joint.c1), joint.match)
    wanted = _wanted_text(joint)
    _print_figures(f"both states, {wanted}", joint.match, joint_figures)

    try:
        judge_states(figures)
    except SizingError as error:
        raise SizingError(f"{error}; the solve with Cc and C1 free wants {wanted} in "
                          "xschem/match_caps.sch") from None
    try:
        shown = arguments.core.resolve().relative_to(ROOT)
    except ValueError:
        shown = arguments.core
    return core_values_text(solution, joint, run, shown, figures, joint_figures)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m guestband.sizing")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "spice",
                        help="folder with lna_cascode, lna_load and match_caps netlists")
    parser.add_argument("--wire-loads", type=Path, default=ROOT / "spice" / "wire_loads.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "spice" / "match_values.spice")
    parser.add_argument("--core", type=Path,
                        help="solve for this core netlist (the extracted guestband_core) "
                             "instead of the leaf cells and wire loads")
    parser.add_argument("--check", action="store_true",
                        help="compare with the output file instead of writing it")
    return parser


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SizingError(f"{library}: no such file")
    return library


def size(arguments):
    library = kit_library()

    # inputs
    netlists = arguments.netlists
    loads = read_params(arguments.wire_loads, WIRE_LOADS + ("cw_rfout",))
    caps = match_caps(netlists / "match_caps.spice")
    cex = gate_source_mim(netlists / "lna_cascode.spice")
    device, vgate, current = run_device(netlists / "lna_cascode.spice",
                                        netlists / "lna_load.spice", library,
                                        c_load=C_LOAD + loads["cw_rfout"])
    network = llc.Network(
        device=device, cc=caps["XCC"][0], cex=cex,
        shunts=llc.Shunts(*(loads[name] for name in WIRE_LOADS)))
    print(f"bias: NG = {vgate:.4f} V, drain current {current * 1e3:.3f} mA")
    for f in llc.BANDS:
        print(f"gate capacitance at {f / 1e6:g} MHz: {device.gate_capacitance(f) * 1e12:.4f} pF")

    # free C1
    free = llc.solve_llc(network).match
    c1_size = llc.mim_square(free.c1)
    print(f"free solve: lg = {free.lg * 1e9:.4f} nH, l1 = {free.l1 * 1e9:.4f} nH, "
          f"c1 = {free.c1 * 1e12:.4f} pF, ls = {free.ls * 1e9:.4f} nH")
    print(f"c1 as cap_mim_m3_1: {_mim_text(c1_size)} "
          f"({llc.mim_capacitance(*c1_size) * 1e12:.4f} pF)")

    # drawn C1
    drawn_c1, *drawn_size = caps["XC1"]
    fixed = llc.solve_llc_fixed_c1(network, drawn_c1)
    match = fixed.match
    print(f"drawn c1 = {drawn_c1 * 1e12:.4f} pF ({_mim_text(drawn_size)}): "
          f"lg = {match.lg * 1e9:.4f} nH, l1 = {match.l1 * 1e9:.4f} nH, "
          f"ls = {match.ls * 1e9:.4f} nH, s11 {fixed.s11_db[0]:.2f} dB at 915 MHz, "
          f"{fixed.s11_db[1]:.2f} dB at 2.44 GHz")
    if max(fixed.s11_db) > FIXED_C1_LIMIT_DB:
        raise SizingError(f"with the drawn C1 the match leaves s11 above {FIXED_C1_LIMIT_DB:g} dB; "
                          f"set C1 in xschem/match_caps.sch to {_mim_text(c1_size)}")

    spread = llc.mim_spread_s11(match, network)
    print(f"MIM spread: worst s11 {spread[0]:.2f} dB at 915 MHz, {spread[1]:.2f} dB at 2.44 GHz")
    if not llc.spread_accepted(spread):
        raise SizingError(f"the match fails {llc.ACCEPT_S11_DB:g} dB over the MIM spread")

    return match_values_text(fixed, network, drawn_size, caps["XCC"][1:], spread, vgate, current)


def write_or_check(arguments, text):
    if arguments.check:
        if not arguments.output.is_file() or arguments.output.read_text() != text:
            raise SizingError(f"{arguments.output} is not what the sizing run gives now; "
                              "rerun python3 -m guestband.sizing")
        print(f"{arguments.output} is up to date")
        return
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        text = size_core(arguments) if arguments.core else size(arguments)
        write_or_check(arguments, text)
    except (SizingError, llc.MatchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
