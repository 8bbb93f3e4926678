import argparse
import json
import math
import os
from pathlib import Path
import subprocess
import sys

import numpy as np
from scipy import optimize

from . import llc, measure, runs, sizing
from .netlist import NetlistError, amplifier as amplifier_devices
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

# ac and noise grid, with both centres on it (915 MHz is point 4, 2.44 GHz point 24)
GRID = (0.61e9, 3.2025e9, 35)
HOLD_OUT = 0.1                  # the fit leaves out this fraction either side of each centre
MIM_SPREAD_BOUND = 0.25         # Cc and C1 at a corner against their typical values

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

# agreement runs, transistors and model through the same settings, read over 6 common
# periods after the coils' start-up
AGREE_STEP = 20e-12
LEAD_IN = 2e-9                  # the tones start here, the bias is checked before
AGREE_START = 32e-9
AGREE_PERIODS = 6
AGREE_STOP = math.ceil((AGREE_START + AGREE_PERIODS * COMMON_PERIOD) / 1e-12) * 1e-12
COMPRESS_DBM = -15.0            # 915 MHz alone
BLOCKER_DBM = -20.0             # 915 MHz CW beside the 2.44 GHz tone at -44 dBm
BIAS_BAND = 0.1                 # lead-in supply current against the op

# level ladder of the model alone for the 1 dB compression point at each centre
LADDER_DBM = (-30.0, -27.0, -24.0, -22.0, -20.0, -18.0, -16.0, -15.0, -14.0, -12.0, -10.0,
              -8.0, -6.0, -4.0, -2.0)
COMPRESSION_DB = -1.0

# M1's law and output limit, as in model/guestband_lna.va
LIMIT_POWER = 8                 # x/(1 + (x/L)^8)^(1/8)
DESCRIBING_POINTS = 256         # samples of one period for the fundamental
LAW_G3_TOLERANCE = 0.1
VTH_SPREAD = 2e-3               # V between M2's fingers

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

# PARAMETERS, by where each comes from
COIL_NAMES = ("lg", "l1", "ls", "coil_a", "coil_b")
DRAWN_NAMES = COIL_NAMES + ("cc", "c1")
M1_NAMES = ("gm", "gmbs", "gds", "cgs", "cgd", "cgb", "csb", "cdb")
M2_NAMES = ("gm2", "gmbs2", "gds2", "cgs2", "cgd2", "csb2", "cdb2")
OP_NAMES = M1_NAMES + M2_NAMES + ("r_load",)
LIMIT_NAMES = ("v_dd",)
WIRING_NAMES = ("c_rfin", "g_na", "c_na", "c_nb", "c_ng", "c_ns", "c_mid", "c_out",
                "c_rfin_na", "c_nb_ng", "c_ng_ns", "c_ng_mid", "c_ns_mid", "c_mid_rfout")
FITTED_NAMES = WIRING_NAMES + ("gamma", "g3")
SOURCES = (("operating point", OP_NAMES + LIMIT_NAMES), ("drawn", DRAWN_NAMES),
           ("fitted", FITTED_NAMES))
START = {"c_rfin": 0.1e-12, "g_na": 3e-4, "c_na": 0.1e-12, "c_nb": 0.1e-12, "c_ng": 0.1e-12,
         "c_ns": 0.05e-12, "c_mid": 0.05e-12, "c_out": 0.1e-12, "c_rfin_na": 0.1e-12,
         "c_nb_ng": 0.05e-12, "c_ng_ns": 0.02e-12, "c_ng_mid": 0.02e-12, "c_ns_mid": 0.05e-12,
         "c_mid_rfout": 0.03e-12}
FIT_RANGE = 30.0                # each wiring element from zero to START times this
GAMMA_RANGE = (0.1, 10.0)
NODES = ("rfin", "na", "nb", "ng", "ns", "mid", "rfout")
PIN_NODES = ("na", "nb", "ng", "ns", "rfout")


class ModelError(Exception):
    pass


class NotCompressed(ModelError):
    """The gain stays within the target over the whole ladder."""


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

    def source(start, end, control_plus, control_minus, value):
        """Current value*V(control_plus, control_minus) through the element from start to end."""
        for node, sign in ((start, 1), (end, -1)):
            row = _index(node)
            if control_plus is not None:
                y[:, row, _index(control_plus)] += sign * value
            if control_minus is not None:
                y[:, row, _index(control_minus)] -= sign * value

    # input network
    branch("rfin", None, 1.0 / RS + s * params["c_rfin"])
    branch("rfin", "na", s * params["cc"])
    branch("na", None, params["g_na"] + s * params["c_na"])
    branch("na", "nb", coil_admittance(params, params["lg"], freq))
    branch("nb", None, s * params["c_nb"])
    branch("nb", "ng", coil_admittance(params, params["l1"], freq) + s * params["c1"])
    branch("ng", None, s * params["c_ng"])
    branch("ns", None, coil_admittance(params, params["ls"], freq) + s * params["c_ns"])
    branch("rfin", "na", s * params["c_rfin_na"])
    branch("nb", "ng", s * params["c_nb_ng"])
    branch("ng", "ns", s * params["c_ng_ns"])
    branch("ng", "mid", s * params["c_ng_mid"])
    branch("ns", "mid", s * params["c_ns_mid"])
    branch("mid", "rfout", s * params["c_mid_rfout"])

    # M1, its current leaving the cascode node for NS
    gm = np.broadcast_to(np.asarray(gm, dtype=complex), freq.shape)
    source("mid", "ns", "ng", "ns", gm)
    source("mid", "ns", None, "ns", params["gmbs"])
    branch("mid", "ns", params["gds"] + 0 * s)
    branch("ng", "ns", s * params["cgs"])
    branch("ng", "mid", s * params["cgd"])
    branch("ng", None, s * params["cgb"])
    branch("ns", None, s * params["csb"])
    branch("mid", None, s * params["cdb"])

    # M2 with its gate at AC ground, and the load
    source("rfout", "mid", None, "mid", params["gm2"] + params["gmbs2"])
    branch("rfout", "mid", params["gds2"] + 0 * s)
    branch("mid", None, s * (params["cgs2"] + params["csb2"] + params["c_mid"]))
    branch("rfout", None, 1.0 / params["r_load"]
           + s * (params["cgd2"] + params["cdb2"] + params["c_out"] + c_load))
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
    drain = (share("mid", "ns", thermal * params["gm"])
             + share("rfout", "mid", thermal * params["gm2"]))
    return passive, drain


def output_noise(params, freq, temp_k, c_load=C_LOAD):
    passive, drain = noise_terms(params, freq, temp_k, c_load)
    return passive + params["gamma"] * drain


# LARGE SIGNAL
# M1's current as model/guestband_lna.va writes it: a vgs law with exactly g3 as its
# third-order term, held within VDD/(2 RL) either way.

def vgs_law(params, vgs):
    gm, g3 = params["gm"], params["g3"]
    vgs = np.asarray(vgs, dtype=float)
    if g3 < 0:
        return gm * vgs / np.sqrt(1 - 2 * g3 / gm * vgs ** 2)
    return gm * vgs + g3 * vgs ** 3


def current_bound(params):
    """M1's signal current with RFOUT swinging from rail to rail about mid-rail."""
    bound = params["v_dd"] / (2 * params["r_load"])
    if not (bound > 0 and math.isfinite(bound)):
        raise ModelError(f"the output limit needs VDD and RL above zero, got "
                         f"{params['v_dd']:.4g} V and {params['r_load']:.4g} ohm")
    return bound


def limit(current, bound, power=LIMIT_POWER):
    """Smooth bound of current to +-bound, slope 1 and no third-order term at zero."""
    current = np.asarray(current, dtype=float)
    return current / (1 + (current / bound) ** power) ** (1 / power)


def m1_current(params, vgs):
    return limit(vgs_law(params, vgs), current_bound(params))


def fundamental_of(curve, amplitude, points=DESCRIBING_POINTS):
    """Cosine amplitude at the fundamental of curve(amplitude*cos) over one period."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    return 2.0 / points * float(np.sum(curve(amplitude * np.cos(phase)) * np.cos(phase)))


def describing_gm(params, amplitude):
    if amplitude == 0:
        return params["gm"]
    return fundamental_of(lambda vgs: m1_current(params, vgs), amplitude) / amplitude


def fundamental(params, freq, incident, c_load=C_LOAD):
    """Output and gate-source amplitudes of one tone through M1's law and limit.

    incident is the incident wave's amplitude. M1 acts with its describing transconductance
    at the amplitude of vgs, which is solved for so that the network gives back that amplitude.
    """
    ng, ns, rfout = _index("ng"), _index("ns"), _index("rfout")
    drive = _drive([freq], incident)[0]

    def solve(amplitude):
        y = admittance(params, [freq], c_load, describing_gm(params, amplitude))[0]
        return np.linalg.solve(y, drive)

    def excess(amplitude):
        volts = solve(amplitude)
        return abs(volts[ng] - volts[ns]) - amplitude

    upper = 2 * excess(0.0)
    for _ in range(60):
        if excess(upper) < 0:
            break
        upper *= 2
    else:
        raise ModelError(f"describing function found no vgs at {incident:.4g} V incident")
    amplitude = optimize.brentq(excess, 0.0, upper, xtol=1e-15, rtol=1e-13)
    volts = solve(amplitude)
    return volts[rfout], volts[ng] - volts[ns]


def linear_vgs(params, freq):
    """M1's gate-source voltage for a unit incident wave, small signal."""
    volts = small_signal(params, [freq])
    return complex(volts["ng"][0] - volts["ns"][0])


def third_order_term(curve, scale, degree=9, points=64):
    """Third-order Taylor coefficient of curve at zero, from a polynomial over +-scale."""
    unit = np.cos(np.pi * (np.arange(points) + 0.5) / points)
    coefficients = np.polynomial.polynomial.polyfit(unit, curve(scale * unit), degree)
    return float(coefficients[3] / scale ** 3)


def law_g3_ratio(params, curve=None):
    """Third-order term of M1's current at the op over the fitted g3."""
    if params["g3"] == 0:
        raise ModelError("g3 is zero, so the law has no third-order term to check")
    curve = curve or (lambda vgs: m1_current(params, vgs))
    gm = params["gm"]
    scale = 0.1 * min(math.sqrt(gm / abs(params["g3"])), current_bound(params) / gm)
    return third_order_term(curve, scale) / params["g3"]


def check_law(ratio):
    if not abs(ratio - 1) <= LAW_G3_TOLERANCE:
        raise ModelError(f"M1's law has {ratio:.4g} times the fitted g3 as its third-order term")


# OPERATING POINT
# ngspice reports gm, gds, gmbs and the intrinsic capacitances (cgs, cgd, cgb) of a BSIM4
# instance for the terminal that acts as the source, so a finger written with drain and source
# exchanged gives the same values as one written the right way round. The overlap (cgso, cgdo)
# and junction (capbs, capbd) capacitances follow the terminal names as written. vth is
# reported for the conducting source too (one finger written both ways reads the same).

FINGER_QUANTITIES = ("vds", "id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo",
                     "capbs", "capbd", "vth")


def finger_vector(element, quantity):
    return f"@m.{element.path}.m{element.model}[{quantity}]"


def mim_vector(element):
    """The capacitance of a MIM at the corner: the kit's subcircuit holds it as its element c1."""
    return f"@c.{element.path}.c1[capacitance]"


def op_prints(devices, file="op_devices.txt"):
    """Control lines that write every finger's op quantities, the load's nodes, VCAS and the
    MIMs of Cc and C1 to file."""
    nets = " ".join(f"v({devices.nets[name]})" for name in ("vdd", "rfout", "vcas"))
    lines = [f"print {nets} > {file}"]
    for finger in devices.m1 + devices.m2:
        vectors = " ".join(finger_vector(finger.element, quantity)
                           for quantity in FINGER_QUANTITIES)
        lines.append(f"print {vectors} >> {file}")
    vectors = " ".join(mim_vector(element) for element in devices.cc + devices.c1)
    lines.append(f"print {vectors} >> {file}")
    return "\n".join(lines)


def read_op(path):
    """{vector name: value} of the 'name = value' lines that print wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise ModelError(f"{path}: cannot read {line.strip()!r}") from None
        if not equals:
            raise ModelError(f"{path}: cannot read {line.strip()!r}")
    if not values:
        raise ModelError(f"{path}: no values")
    return values


def _finger(values, finger, nets, source_net, role):
    """(gm, gds, gmbs, {frozenset of two nets: capacitance}) of one finger."""
    element = finger.element

    def value(quantity):
        name = finger_vector(element, quantity)
        if name not in values:
            raise ModelError(f"no op value {name}")
        return values[name]

    drain, gate, source, bulk = element.nets
    if bulk != nets["vss"]:
        raise ModelError(f"{element.path}: body on {bulk}, not on VSS")
    acting_drain, acting_source = (drain, source) if value("vds") >= 0 else (source, drain)
    if acting_source != source_net:
        raise ModelError(f"{role} finger {element.path} conducts with its source on "
                         f"{acting_source}, not on {source_net}")
    caps = {}

    def add(a, b, capacitance):
        key = frozenset((a, b))
        caps[key] = caps.get(key, 0.0) + capacitance

    # the intrinsic matrix holds dQg/dVx, negative off the diagonal
    add(gate, acting_source, -value("cgs"))
    add(gate, acting_drain, -value("cgd"))
    add(gate, bulk, -value("cgb"))
    add(gate, source, value("cgso"))
    add(gate, drain, value("cgdo"))
    add(source, bulk, value("capbs"))
    add(drain, bulk, value("capbd"))
    return value("gm"), value("gds"), value("gmbs"), value("id"), caps


def device_params(values, devices):
    """M1, M2 and the load of the card, summed over fingers from the op values."""
    nets = devices.nets
    params = {}
    current = 0.0
    for role, fingers, source_net, names, layout in (
            ("M1", devices.m1, nets["ns"], M1_NAMES,
             {"cgs": ("ng", "ns"), "cgd": ("ng", "mid"), "cgb": ("ng", "vss"),
              "csb": ("ns", "vss"), "cdb": ("mid", "vss")}),
            ("M2", devices.m2, nets["mid"], M2_NAMES,
             {"cgs2": ("vcas", "mid"), "cgd2": ("vcas", "rfout"), "csb2": ("mid", "vss"),
              "cdb2": ("rfout", "vss"), None: ("vcas", "vss")})):
        gm = gds = gmbs = drain_current = 0.0
        caps = {}
        for finger in fingers:
            finger_gm, finger_gds, finger_gmbs, finger_id, finger_caps = _finger(
                values, finger, nets, source_net, role)
            gm, gds, gmbs = gm + finger_gm, gds + finger_gds, gmbs + finger_gmbs
            drain_current += finger_id
            for key, capacitance in finger_caps.items():
                caps[key] = caps.get(key, 0.0) + capacitance
        params.update(zip(names[:3], (gm, gmbs, gds)))
        for name, (a, b) in layout.items():
            capacitance = caps.pop(frozenset((nets[a], nets[b])), 0.0)
            if name is not None:
                params[name] = capacitance
        if caps:
            pairs = ", ".join("-".join(sorted(key)) for key in caps)
            raise ModelError(f"{role} has capacitance between nets the model does not hold: {pairs}")
        if role == "M2":
            current = drain_current
    drop = values.get(f"v({nets['vdd']})", math.nan) - values.get(f"v({nets['rfout']})", math.nan)
    if not (drop > 0 and current > 0):
        raise ModelError(f"no drop across the load ({drop:.4g} V) or no M2 current ({current:.4g} A)")
    params["r_load"] = drop / current
    for name in OP_NAMES:
        if not (math.isfinite(params[name]) and params[name] >= 0):
            raise ModelError(f"{name} from the op is {params[name]:.4g}")
    if not (params["gm"] > 0 and params["gm2"] > 0):
        raise ModelError("M1 or M2 has no transconductance at the op")
    return params


def _node(values, devices, net):
    vector = f"v({devices.nets[net]})"
    if vector not in values or not math.isfinite(values[vector]):
        raise ModelError(f"no op value {vector}")
    return values[vector]


def output_params(values, devices):
    """VDD at the op, for the output limit, with RFOUT between the rails."""
    params = {"v_dd": _node(values, devices, "vdd")}
    rfout = _node(values, devices, "rfout")
    if not 0 < rfout < params["v_dd"]:
        raise ModelError(f"RFOUT at {rfout:.4g} V lies outside 0 to VDD ({params['v_dd']:.4g} V)")
    return params


def m2_knee(values, devices):
    """VCAS less M2's threshold at the op, where RFOUT takes M2 out of saturation."""
    thresholds = []
    for finger in devices.m2:
        vector = finger_vector(finger.element, "vth")
        if vector not in values or not math.isfinite(values[vector]):
            raise ModelError(f"no op value {vector}")
        thresholds.append(values[vector])
    if not thresholds:
        raise ModelError("M2 has no fingers")
    if max(thresholds) - min(thresholds) > VTH_SPREAD:
        raise ModelError(f"M2's fingers read vth from {min(thresholds):.4g} to "
                         f"{max(thresholds):.4g} V")
    return _node(values, devices, "vcas") - float(np.mean(thresholds))


def drawn_capacitance(values, devices, nominal):
    """Cc and C1 as drawn, at the corner's MIM capacitance, summed over their MIMs.

    nominal holds the values at typical from the sizing routine. A corner moves a MIM by about
    12%, so a sum more than 25% from it means that the wrong elements were found.
    """
    params = {}
    for name, elements in (("cc", devices.cc), ("c1", devices.c1)):
        if not elements:
            raise ModelError(f"no MIM of {name} in the netlist")
        total = 0.0
        for element in elements:
            vector = mim_vector(element)
            if vector not in values:
                raise ModelError(f"no op value {vector}")
            total += values[vector]
        if not abs(total / nominal[name] - 1) <= MIM_SPREAD_BOUND:
            raise ModelError(f"{name} at the corner is {total:.4g} F, against {nominal[name]:.4g} F "
                             "drawn at typical")
        params[name] = total
    return params


# FITTING

def held_out(freq):
    """True where a frequency lies within HOLD_OUT of a band centre."""
    freq = np.asarray(freq, dtype=float)
    return np.any([np.abs(freq - centre) <= HOLD_OUT * centre for centre in (F_LOW, F_HIGH)],
                  axis=0)


def fit_network(freq, measured, fixed, start=None):
    """Wiring of the network fitted to the transistors' node voltages away from the centres.

    measured holds rfin and the PIN_NODES as complex arrays over freq, for a unit incident
    wave; fixed holds every parameter from the operating point and as drawn. Returns the
    full parameter dict, with gamma = 1 and g3 = 0 until they are fitted.
    """
    freq = np.asarray(freq, dtype=float)
    for name in ("rfin",) + PIN_NODES:
        if name not in measured or np.shape(measured[name]) != freq.shape:
            raise ModelError(f"measured {name} is missing or not on the fit grid")
        if not np.all(np.isfinite(measured[name])) or np.any(measured[name] == 0):
            raise ModelError(f"measured {name} is not finite and non-zero")
    for name in DRAWN_NAMES + OP_NAMES:
        value = fixed.get(name)
        if value is None or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} is missing or negative")
    for name in COIL_NAMES + ("cc", "c1", "gm", "gm2", "r_load"):
        if not fixed[name] > 0:
            raise ModelError(f"{name} must be positive")
    keep = ~held_out(freq)
    if np.count_nonzero(keep) < len(WIRING_NAMES):
        raise ModelError("too few fit points away from the band centres")
    freq = freq[keep]
    target = {name: np.asarray(measured[name])[keep] for name in ("rfin",) + PIN_NODES}
    base = np.array([dict(START, **(start or {}))[name] for name in WIRING_NAMES])

    def unpack(x):
        params = dict(fixed, gamma=1.0, g3=0.0)
        params.update(zip(WIRING_NAMES, base * x))
        return params

    def residual(x):
        volts = small_signal(unpack(x), freq)
        parts = [2.0 * (gamma_in(volts) - (target["rfin"] - 1.0))]
        for name in PIN_NODES:
            parts.append((volts[name] - target[name]) / np.abs(target[name]))
        error = np.concatenate(parts)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.ones(base.size), bounds=(0.0, FIT_RANGE),
                                    x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise ModelError(f"the small-signal fit did not converge: {result.message}")
    # an element that the fit drove onto its lower bound is written as zero
    return unpack(np.where(result.x < 1e-6, 0.0, result.x))


def fit_gamma(params, noise_freq, onoise, temp_k):
    """Drain noise factor from the output noise away from the band centres.

    The output noise at a centre scales with the gain there, which the fit must not see.
    """
    noise_freq = np.asarray(noise_freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if onoise.shape != noise_freq.shape or not np.all(onoise > 0):
        raise ModelError("output noise must be positive at every noise frequency")
    if not temp_k > 0:
        raise ModelError(f"temperature must be positive in kelvin, got {temp_k}")
    keep = ~held_out(noise_freq)
    if np.count_nonzero(keep) < 2:
        raise ModelError("too few noise points away from the band centres")
    passive, drain = noise_terms(params, noise_freq[keep], temp_k)

    def error(log_gamma):
        return float(np.sum(np.log((passive + math.exp(log_gamma) * drain) / onoise[keep]) ** 2))

    low, high = (math.log(bound) for bound in GAMMA_RANGE)
    result = optimize.minimize_scalar(error, bounds=(low, high), method="bounded",
                                      options={"xatol": 1e-6})
    gamma = math.exp(result.x)
    if not GAMMA_RANGE[0] * 1.01 < gamma < GAMMA_RANGE[1] / 1.01:
        raise ModelError(f"the drain noise factor ran onto its bound at {gamma:.3g}")
    return gamma


def fit_linear(freq, measured, fixed, noise, temp_k, start=None):
    """The network, then gamma, each on the points away from the band centres."""
    params = fit_network(freq, measured, fixed, start)
    params["gamma"] = fit_gamma(params, noise[0], noise[1], temp_k)
    return params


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

    # At the largest vgs the search takes at most 90% of gm away but may add up to ten times
    # gm, since a device in weak inversion expands without such a bound.
    vgs = linear_vgs(params, freq) * incident[-1]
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
    vgs_intercept = math.sqrt(4.0 / 3.0 * abs(params["gm"] / params["g3"]))
    incident = vgs_intercept / abs(linear_vgs(params, freq))
    return measure.available_dbm(2.0 * incident)


def open_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes dbm available."""
    return math.sqrt(10 ** (dbm / 10) * 1e-3 * 8 * RS)


# DECKS

def _include(path, base):
    """An include line, relative to the deck's folder base when one is given."""
    return f".include {os.path.relpath(path, base) if base is not None else path}"


def lna_text(root=ROOT, base=None):
    """guestband_lna and the coil model, with the core left to the sign-off netlist."""
    spice = Path(root) / "spice"
    lines = []
    for line in (spice / "guestband_lna.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if name == "guestband_core.spice":
                continue
            line = _include(spice / name, base)
        lines.append(line)
    if not any(line.lower().startswith(".subckt guestband_lna") for line in lines):
        raise ModelError(f"{spice / 'guestband_lna.spice'} holds no guestband_lna subcircuit")
    return "\n".join(lines)


def _bands_window():
    stop = BANDS_STOP
    return stop - BANDS_PERIODS * COMMON_PERIOD, stop


def _large_window():
    return LARGE_STOP - LARGE_PERIODS / F_HIGH, LARGE_STOP


def _agree_window():
    return AGREE_START, AGREE_START + AGREE_PERIODS * COMMON_PERIOD


def agree_runs():
    """(file stem, 915 MHz and 2.44 GHz open-circuit amplitudes) of the agreement runs."""
    return (("agree_reference", SMALL_OPEN, SMALL_OPEN),
            ("agree_compress", open_amplitude(COMPRESS_DBM), 0.0),
            ("agree_block", open_amplitude(BLOCKER_DBM), SMALL_OPEN))


def ladder_runs(levels=LADDER_DBM):
    runs = []
    for index, dbm in enumerate(levels):
        amplitude = open_amplitude(dbm)
        runs.append((f"ladder_915_{index}", amplitude, 0.0))
        runs.append((f"ladder_2440_{index}", 0.0, amplitude))
    return tuple(runs)


def _tone_runs(runs, save):
    """One transient a run at the agreement settings, both tones starting after the lead-in."""
    return "".join(f"alter @Vs915[sin] = [ 0 {low:.6g} {F_LOW} {LEAD_IN} ]\n"
                   f"alter @Vs2440[sin] = [ 0 {high:.6g} {F_HIGH} {LEAD_IN} ]\n"
                   f"tran {AGREE_STEP} {AGREE_STOP:.6g} 0 {AGREE_STEP}\n"
                   f"wrdata {stem}.txt {save}\n"
                   for stem, low, high in runs)


def _runs(source915, source2440, probes, save, large=True):
    """The .control lines both decks share: ac, noise and the transients.

    Only the transistors run the large single tones that the cubic is fitted to. The model's
    own large tones are its level ladder.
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
noise v(rfout) {source915} lin {GRID[2]} {GRID[0]} {GRID[1]}
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata noise.txt onoise_psd

* SMALL SIGNAL
ac lin {GRID[2]} {GRID[0]} {GRID[1]}
wrdata ac_grid.txt {probes}

* BOTH BANDS, SMALL
save {save}
tran {TRAN_STEP} {BANDS_STOP} 0 {TRAN_STEP}
wrdata tran_bands.txt {save}
{single}"""


TRANSISTOR_PROBES = "v(rfin) v(xdut.na) v(xdut.nb) v(xdut.ng) v(xdut.ns) v(rfout)"


def _amplifier(title, header, netlist, root, sources, base=None):
    """Deck head with the whole amplifier in transistors, driven and loaded as the benches do.

    With base, the deck's folder, everything but the kit's header is included by a relative
    path, which netlist.flatten follows to find the devices.
    """
    return f"""* {title}
.include {Path(header).resolve()}
{_include(netlist, base)}
{lna_text(root, base)}
{_include(Path(root) / 'benches' / 'bias_nodeset.inc', base)}
* KLU breaks .noise, so these decks keep the sparse solver.
.options sparse

Vdd vdd 0 {{vdd}}
Ren vdd en 1k
Rband band 0 1k
{sources}
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def transistor_deck(header, netlist, folder, devices=None, root=ROOT):
    """The transistor runs, written to be read from folder; devices adds the op of M1 and M2."""
    sources = (f"Vs915 mid 0 dc 0 ac 2 sin(0 {SMALL_OPEN} {F_LOW})\n"
               f"Vs2440 src mid dc 0 sin(0 {SMALL_OPEN} {F_HIGH})")
    prints = "" if devices is None else op_prints(devices) + "\n"
    return _amplifier("guestband_lna model bench: transistor runs of the whole amplifier",
                      header, Path(netlist).resolve(), root, sources,
                      Path(folder).resolve()) + f"""op
let ibias_ma = -1e3*i(Vdd)
print ibias_ma
wrdata op.txt ibias_ma
{prints}{_runs("Vs915", "Vs2440", TRANSISTOR_PROBES, "v(rfout) i(Vdd)")}
* AGREEMENT RUNS
{_tone_runs(agree_runs(), "v(rfout) i(Vdd)")}.endc
.end
"""


def model_line(params, name="lna"):
    values = " ".join(f"{key}={params[key]:.8g}" for _, names in SOURCES for key in names)
    return f".model {name} guestband_lna {values}"


def card(params, name="lna"):
    """The .model line with one comment line above it for each source of parameters."""
    lines = [f"* {source}: {' '.join(names)}" for source, names in SOURCES]
    return "\n".join(lines + [model_line(params, name)]) + "\n"


def read_card(path):
    """{parameter: value} of a card that card() wrote; every parameter must be on it."""
    try:
        _, _, params = runs.read_model_line(path)
    except runs.RunError as error:
        raise ModelError(str(error)) from None
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"{path}: cannot read {', '.join(bad)}")
    missing = [name for _, names in SOURCES for name in names if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


def _two_tone_runs(amplitudes, settle, step):
    """One transient a level, both sources moved to the two tones near 2.44 GHz."""
    stop = settle + TWO_TONE_WINDOW
    return "".join(f"alter @Vs915[sin] = [ 0 {amplitude:.6g} {TONES[0]} ]\n"
                   f"alter @Vs2440[sin] = [ 0 {amplitude:.6g} {TONES[1]} ]\n"
                   f"tran {step} {stop} 0 {step}\n"
                   f"wrdata two_tone_{level}.txt v(rfout)\n"
                   for level, amplitude in enumerate(amplitudes))


def model_deck(params, temp_c, two_tone_open=(), osdi=OSDI, ladder=LADDER_DBM):
    """The fitted model through the same runs, the two-tone runs near 2.44 GHz, the
    agreement runs and the level ladder at each centre."""
    tones = _two_tone_runs(two_tone_open, TWO_TONE_SETTLE, TWO_TONE_STEP)
    large = _tone_runs(agree_runs() + ladder_runs(ladder), "v(rfout)")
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
{tones}
* AGREEMENT RUNS AND LEVEL LADDER
{large}.endc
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

def _grid_frequencies(freq, what):
    expected = np.linspace(*GRID)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-9):
        raise ModelError(f"{what} is not on the fit grid")
    for centre in (F_LOW, F_HIGH):
        if np.count_nonzero(np.isclose(freq, centre, rtol=1e-9, atol=0.0)) != 1:
            raise ModelError(f"{what} has no single point at {centre:.6g} Hz")
    return freq


def centre_index(freq, centre):
    return int(np.flatnonzero(np.isclose(freq, centre, rtol=1e-9, atol=0.0))[0])


def read_ac(folder, names):
    """{frequency, node: complex array} from ac_grid.txt."""
    columns = ["frequency"] + [f"v({name})" for name in names]
    part = read_wrdata(Path(folder) / "ac_grid.txt", columns)
    data = {"frequency": _grid_frequencies(np.real(part["frequency"]), "the ac run")}
    for name, column in zip(names, columns[1:]):
        data[name.split(".")[-1]] = part[column]
    return data


def read_noise(folder):
    """(frequency, output PSD) over the grid from noise.txt."""
    data = read_wrdata(Path(folder) / "noise.txt", ["frequency", "onoise_psd"])
    freq = _grid_frequencies(np.real(data["frequency"]), "the noise run")
    return freq, np.real(data["onoise_psd"])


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


def read_tone_run(folder, stem, current=False):
    """{time, v(rfout)[, i(Vdd)]} of one run at the agreement settings."""
    columns = ["time", "v(rfout)"] + (["i(Vdd)"] if current else [])
    data = read_wrdata(Path(folder) / f"{stem}.txt", columns)
    return {name: np.real(data[name]) for name in columns}


def gain_change_db(run, reference, freq, amplitude, reference_amplitude):
    """Gain at freq in run against the reference run, both read over the agreement window.

    The amplitudes are the tone's open-circuit amplitudes in each run.
    """
    if not (amplitude > 0 and reference_amplitude > 0):
        raise ModelError(f"no tone at {freq:.6g} Hz to read a gain from")
    t0, t1 = _agree_window()
    gain = measure.tone_amplitude(run["time"], run["v(rfout)"], freq, t0, t1) / amplitude
    base = (measure.tone_amplitude(reference["time"], reference["v(rfout)"], freq, t0, t1)
            / reference_amplitude)
    if not (gain > 0 and base > 0):
        raise ModelError(f"no output at {freq:.6g} Hz")
    return 20 * math.log10(gain / base)


def large_changes(folder, current=False):
    """(915 MHz change alone at COMPRESS_DBM, 2.44 GHz change beside the 915 MHz blocker,
    {stem: run}) of the agreement runs in folder."""
    runs = {stem: (read_tone_run(folder, stem, current), low, high)
            for stem, low, high in agree_runs()}
    reference, reference_low, reference_high = runs["agree_reference"]
    compress, low, _ = runs["agree_compress"]
    block, _, high = runs["agree_block"]
    return (gain_change_db(compress, reference, F_LOW, low, reference_low),
            gain_change_db(block, reference, F_HIGH, high, reference_high),
            {stem: run for stem, (run, _, _) in runs.items()})


def supply_means(run):
    """Mean supply current in mA over the tone-free lead-in and over the agreement window."""
    time, current = run["time"], -1e3 * run["i(Vdd)"]
    _, lead = measure.period_average(time, current, LEAD_IN, 0.0, LEAD_IN)
    t0, t1 = _agree_window()
    _, window = measure.period_average(time, current, t1 - t0, t0, t1)
    return float(lead[0]), float(window[0])


def check_lead_in(runs, ibias_ma):
    """Lead-in supply current of each run against the op; returns the one furthest off."""
    worst = 1.0
    for stem, run in runs.items():
        ratio = supply_means(run)[0] / ibias_ma
        if not abs(ratio - 1) <= BIAS_BAND:
            raise ModelError(f"supply current in the lead-in of {stem} is {ratio:.3f} of the op")
        worst = max(worst, ratio, key=lambda value: abs(value - 1))
    return worst


def window_low_and_mean(run):
    """Lowest and mean RFOUT over the agreement window."""
    t0, t1 = _agree_window()
    inside = (run["time"] >= t0) & (run["time"] <= t1)
    if np.count_nonzero(inside) < 2:
        raise ModelError("no points in the agreement window")
    _, mean = measure.period_average(run["time"], run["v(rfout)"], t1 - t0, t0, t1)
    return float(np.min(run["v(rfout)"][inside])), float(mean[0])


def rectified(run):
    """(percent, mA) by which the mean supply current in the window exceeds the lead-in's."""
    lead, window = supply_means(run)
    return 100 * (window / lead - 1), window - lead


def ladder_changes(folder, levels=LADDER_DBM):
    """{band: gain change at each level} of the model's ladder, against its reference run."""
    reference = read_tone_run(folder, "agree_reference")
    _, reference_low, reference_high = agree_runs()[0]
    changes = {"915": [], "2440": []}
    for stem, low, high in ladder_runs(levels):
        run = read_tone_run(folder, stem)
        if low > 0:
            changes["915"].append(gain_change_db(run, reference, F_LOW, low, reference_low))
        else:
            changes["2440"].append(gain_change_db(run, reference, F_HIGH, high, reference_high))
    return changes


def compression_point(levels, changes, target=COMPRESSION_DB):
    """Input level where the gain change first reaches target, linear between ladder steps."""
    levels = np.asarray(levels, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if levels.ndim != 1 or levels.shape != changes.shape or levels.size < 2:
        raise ModelError("a compression point needs two levels or more, each with its change")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(changes))):
        raise ModelError("levels and changes must be finite")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("levels must rise")
    reached = np.flatnonzero(changes <= target)
    if reached.size == 0:
        raise NotCompressed(f"the gain changes by no more than {changes.min():.3g} dB up to "
                         f"{levels[-1]:g} dBm")
    first = reached[0]
    if first == 0:
        raise ModelError(f"the gain has changed by {changes[0]:.3g} dB already at "
                         f"{levels[0]:g} dBm")
    low, high = levels[first - 1], levels[first]
    before, after = changes[first - 1], changes[first]
    return float(low + (target - before) * (high - low) / (after - before))


def describing_change_db(params, freq, dbm):
    """Gain change of one tone at dbm against -44 dBm from the describing function."""
    small, large = SMALL_OPEN / 2, open_amplitude(dbm) / 2
    return 20 * math.log10(abs(fundamental(params, freq, large)[0]) / large
                           / (abs(fundamental(params, freq, small)[0]) / small))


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


def centre_figures(ac, noise, temp_k):
    """{band: (gain dB, S11 dB, NF dB)} at both centres from an ac and a noise run on the grid."""
    noise_freq, onoise = noise
    figures = {}
    for centre, band in ((F_LOW, "915"), (F_HIGH, "2440")):
        out = ac["rfout"][centre_index(ac["frequency"], centre)]
        reflection = ac["rfin"][centre_index(ac["frequency"], centre)] - 1.0
        source = 4 * BOLTZMANN * temp_k * RS * abs(out / 2) ** 2
        nf = measure.noise_figure_db(onoise[centre_index(noise_freq, centre)], source, temp_k)
        figures[band] = (20 * math.log10(abs(out)), 20 * math.log10(abs(reflection)), nf)
    return figures


def agreement(transistor_gains, model_gains):
    """Transient gain of the model at each centre against the transistors'."""
    figures = {}
    for freq, band in ((F_LOW, "915"), (F_HIGH, "2440")):
        transistors = 20 * math.log10(transistor_gains[freq])
        model = 20 * math.log10(model_gains[freq])
        figures[f"transistor_gain_{band}_db"] = transistors
        figures[f"model_tran_gain_{band}_db"] = model
        figures[f"gain_err_{band}_db"] = abs(model - transistors)
    return figures


def bench(folder, header, netlist, temp_c, corner="", osdi=OSDI):
    folder = Path(folder)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi}: no compiled model, run make model")
    temp_k = temp_c + ZERO_CELSIUS
    figures = {}

    # transistor runs, the deck written once to find M1 and M2 in it
    transistors = folder / "transistors"
    transistors.mkdir(parents=True, exist_ok=True)
    deck = transistors / "transistors.sp"
    deck.write_text(transistor_deck(header, netlist, transistors))
    try:
        devices = amplifier_devices(deck)
    except NetlistError as error:
        raise ModelError(str(error)) from None
    run_ngspice(transistors, deck.name, transistor_deck(header, netlist, transistors, devices))
    ibias = float(np.real(read_wrdata(transistors / "op.txt", ["ibias_ma"])["ibias_ma"][0]))
    figures["ibias_ma"] = ibias
    transistor_compress, transistor_block, runs = large_changes(transistors, current=True)
    figures["lead_in_idd_ratio"] = check_lead_in(runs, ibias)
    measured = read_ac(transistors, ("rfin", "xdut.na", "xdut.nb", "xdut.ng", "xdut.ns", "rfout"))
    noise = read_noise(transistors)
    tran_gains = tone_gains(transistors, SMALL_OPEN / 2)
    large = large_gains(transistors)

    # parameters from the op and as drawn, then the wiring, gamma and the cubic fitted
    try:
        drawn = sizing.read_params(ROOT / "spice" / "match_values.spice",
                                   COIL_NAMES + ("cc_drawn", "c1_drawn"))
    except sizing.SizingError as error:
        raise ModelError(str(error)) from None
    fixed = {name: drawn[name] for name in COIL_NAMES}
    op = read_op(transistors / "op_devices.txt")
    fixed.update(drawn_capacitance(op, devices, {"cc": drawn["cc_drawn"], "c1": drawn["c1_drawn"]}))
    fixed.update(device_params(op, devices))
    fixed.update(output_params(op, devices))
    figures["m2_knee_v"] = m2_knee(op, devices)
    figures["transistor_rfout_min_915_m15_v"], figures["transistor_rfout_mean_915_m15_v"] = (
        window_low_and_mean(runs["agree_compress"]))
    params = fit_linear(measured["frequency"], measured, fixed, noise, temp_k)
    incident = [SMALL_OPEN / 2] + [open_amplitude(dbm) / 2 for dbm in LARGE_DBM]
    params["g3"] = fit_cubic(params, F_HIGH, incident, [tran_gains[F_HIGH]] + large)
    figures["law_g3_ratio"] = law_g3_ratio(params)
    check_law(figures["law_g3_ratio"])
    estimate = iip3_estimate_dbm(params, F_HIGH)
    p_in = [estimate - below for below in TWO_TONE_BELOW_DB]
    (folder / "model.txt").write_text(card(params))

    # model runs
    model = folder / "model"
    run_ngspice(model, "model.sp",
                model_deck(params, temp_c, [open_amplitude(dbm) for dbm in p_in], osdi))
    model_ac = read_ac(model, ("rfin", "rfout"))
    _check_against_network(params, model_ac)
    model_gains = tone_gains(model, SMALL_OPEN / 2)
    model_noise = read_noise(model)

    # agreement at the centres, which the fit left out
    figures.update(agreement(tran_gains, model_gains))

    # gain, S11 and NF at the centres, from ac and noise of each
    for who, ac, run_noise in (("transistor", measured, noise), ("model", model_ac, model_noise)):
        for band, (gain, s11, nf) in centre_figures(ac, run_noise, temp_k).items():
            gain_name = "transistor_ac_gain" if who == "transistor" else "model_gain"
            figures[f"{gain_name}_{band}_db"] = gain
            figures[f"{who}_s11_{band}_db"] = s11
            figures[f"{who}_nf_{band}_db"] = nf

    # how well the fit holds over the grid, the held-out points too
    tr_gain = 20 * np.log10(np.abs(measured["rfout"]))
    md_gain = 20 * np.log10(np.abs(model_ac["rfout"]))
    figures["fit_gain_err_max_db"] = float(np.max(np.abs(md_gain - tr_gain)))
    figures["fit_gamma_err_max"] = float(np.max(np.abs(model_ac["rfin"] - measured["rfin"])))
    figures["gamma"] = params["gamma"]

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

    # large signals, outside the fit
    model_compress, model_block, _ = large_changes(model)
    figures["transistor_change_915_m15_db"] = transistor_compress
    figures["model_change_915_m15_db"] = model_compress
    figures["agree_915_m15_db"] = abs(model_compress - transistor_compress)
    figures["transistor_block_2440_m20_db"] = transistor_block
    figures["model_block_2440_m20_db"] = model_block
    figures["agree_block_2440_m20_db"] = abs(model_block - transistor_block)
    figures["rectified_915_m20_pct"], figures["rectified_915_m20_ma"] = rectified(
        runs["agree_block"])

    # compression of the model alone
    changes = ladder_changes(model)
    figures["describing_err_2440_db"] = _check_ladder_against_describing(params, changes)
    compression = {"corner": corner, "source": "model", "levels_dbm": list(LADDER_DBM),
                   "change_915_db": changes["915"], "change_2440_db": changes["2440"]}
    for band in ("915", "2440"):
        # A weak amplifier may not compress by 1 dB within the ladder. That is printed as a
        # bound rather than failing the bench, whose rows judge other figures.
        try:
            figures[f"model_p1db_{band}_dbm"] = compression[f"p1db_{band}_dbm"] = (
                compression_point(LADDER_DBM, changes[band]))
        except NotCompressed:
            figures[f"model_p1db_{band}_above_dbm"] = LADDER_DBM[-1]
            compression[f"p1db_{band}_dbm"] = None
    compression["transistors"] = {"915": {"levels_dbm": [COMPRESS_DBM],
                                          "change_db": [transistor_compress]}}
    compression["transistors_left_out"] = (
        "2.44 GHz: the fit's single-tone runs take another step, window and reference")
    (folder / "model_compression.json").write_text(json.dumps(compression, indent=1) + "\n")
    return figures, params


def _check_ladder_against_describing(params, changes, top_dbm=COMPRESS_DBM, bound=0.05):
    """The compiled model's 2.44 GHz ladder against the describing function that fits g3.

    The fit is only consistent with the compiled model while both hold the same law and
    limit. Returns the largest difference in dB over the levels up to top_dbm.
    """
    worst = 0.0
    for dbm, change in zip(LADDER_DBM, changes["2440"]):
        if dbm <= top_dbm:
            worst = max(worst, abs(change - describing_change_db(params, F_HIGH, dbm)))
    if not worst <= bound:
        raise ModelError(f"the compiled model's 2.44 GHz compression departs from the "
                         f"describing function by {worst:.3f} dB; is the .osdi stale?")
    return worst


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
