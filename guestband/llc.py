"""With an ideal device (Cgs, gm), lossless coils and no shunts, input_impedance
reduces to equation 2 of Andriesei, "Approaches in Implementing Multi-band CMOS
Low Noise Amplifiers" (section III.A):

    Zin = s(Lg + Ls) + 1/(s Cgs) + gm Ls/Cgs + s L1/(1 + s^2 L1 C1)

The paper prints the tank denominator as 1 - s^2 L1 C1, which is a sign slip.
"""

from dataclasses import dataclass, field, replace
import math

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
BANDS = (915e6, 2.44e9)
GNSS = 1575.42e6
GNSS_SPAN = (1559e6, GNSS, 1606e6)
COIL_Q = 10.0
R_FEED = 5e3
MIM_SPREAD = 0.115
MIM_AREA_CAP = 2e-15            # F/um^2
MIM_EDGE = 0.15                 # um
MIM_MAX_SIDE = 30.0             # um
MIM_GRID = 0.01                 # um
MAX_MIM_COPIES = 100
GAMMA_LIMIT = 0.01
ACCEPT_S11_DB = -10.0
CONCURRENT_S11_DB = -15.0       # BAND low, at both centres as drawn
GNSS_S11_DB = -10.0             # BAND high, over GNSS_SPAN and the MIM spread


class MatchError(Exception):
    """No usable LLC network for a band pair."""


# COIL MODEL

def coil_constants(f1=BANDS[0], f2=BANDS[1], q=COIL_Q):
    """Return (a, b) so that a coil with Rs = a*L and Rp = L/b has Q = q at f1 and f2.

    Q = w/(a + b(a^2 + w^2)) holds for every L, so two centres fix a and b.
    """
    if not (f1 > 0 and f2 > f1 and q > 0):
        raise ValueError(f"coil constants need 0 < f1 < f2 and q > 0, got {f1}, {f2}, {q}")
    w1 = 2 * math.pi * f1
    w2 = 2 * math.pi * f2
    b = 1.0 / (q * (w1 + w2))
    c = b * w1 * w1 - w1 / q
    a = (-1.0 + math.sqrt(1.0 - 4.0 * b * c)) / (2.0 * b)
    return a, b


def coil_impedance(inductance, freq, a, b):
    """Impedance of L + a*L in series, all across L/b."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return inductance * (a + s) / (1.0 + b * (a + s))


def coil_q(inductance, freq, a, b):
    z = coil_impedance(inductance, freq, a, b)
    return z.imag / z.real


# DEVICE

@dataclass(frozen=True)
class Device:
    """Two-port Y of the input device, port 1 the gate (NG), port 2 the source (NS)."""

    freq: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        freq = np.atleast_1d(np.asarray(self.freq, dtype=float))
        y = np.asarray(self.y, dtype=complex).reshape(len(freq), 2, 2)
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
            raise ValueError("device data is not finite")
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "y", y)

    @classmethod
    def ideal(cls, freq, cgs, gm, cgd=0.0, gain=0.0):
        """Small-signal device (Cgs, gm) at each frequency.

        With cgd, the drain follows -gain times the gate-source voltage, as an
        ideal cascode node would. The Miller current through Cgd then enters the
        gate but returns through the drain, never through the source.
        """
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        s = 2j * np.pi * freq
        y = np.empty((len(freq), 2, 2), dtype=complex)
        y[:, 0, 0] = s * (cgs + cgd * (1.0 + gain))
        y[:, 0, 1] = -s * (cgs + cgd * gain)
        y[:, 1, 0] = -(gm + s * cgs)
        y[:, 1, 1] = gm + s * cgs
        return cls(freq, y)

    def at(self, freq):
        index = np.flatnonzero(np.isclose(self.freq, freq, rtol=1e-9, atol=0.0))
        if index.size == 0:
            raise ValueError(f"device data has no point at {freq:.6g} Hz")
        return self.y[index[0]]

    def with_cex_change(self, delta_c):
        """Move a gate-source capacitor inside the device by delta_c."""
        s = 2j * np.pi * self.freq
        step = (s * delta_c)[:, None, None] * np.array([[1, -1], [-1, 1]])
        return Device(self.freq, self.y + step)

    def gate_capacitance(self, freq):
        return self.at(freq)[0, 0].imag / (2 * math.pi * freq)


# NETWORK

@dataclass(frozen=True)
class Shunts:
    rfin: float = 0.0
    na: float = 0.0
    nb: float = 0.0
    ng: float = 0.0
    ns: float = 0.0


@dataclass(frozen=True)
class Network:
    """Everything around the four unknowns. cc=None is a short, rfeed=None an open."""

    device: Device
    cc: float | None = None
    cex: float = 0.0
    rfeed: float | None = R_FEED
    shunts: Shunts = field(default_factory=Shunts)
    coil: tuple = field(default_factory=coil_constants)


@dataclass(frozen=True)
class Match:
    lg: float
    l1: float | None
    c1: float | None
    ls: float

    @property
    def inductance(self):
        return self.lg + self.ls + (self.l1 or 0.0)


def _coil(inductance, w, a, b):
    s = complex(a, w)
    return inductance * s / (1.0 + b * s)


def _band_terms(network, freq):
    """Per-frequency constants of the network, as plain complex numbers."""
    w = 2 * math.pi * freq
    y = network.device.at(freq)
    shunts = network.shunts
    y_na = 1j * w * shunts.na + (0.0 if network.rfeed is None else 1.0 / network.rfeed)
    z_cc = 0.0 if network.cc is None else 1.0 / (1j * w * network.cc)
    return (w, complex(y[0, 0]), complex(y[0, 1] * y[1, 0]), complex(y[1, 1]) + 1j * w * shunts.ns,
            1j * w * shunts.ng, 1j * w * shunts.nb, y_na, z_cc, 1j * w * shunts.rfin)


def _impedance(terms, coil, lg, l1, c1, ls):
    w, y11, y12y21, y22, y_ng, y_nb, y_na, z_cc, y_rfin = terms
    a, b = coil
    z = 1.0 / (y11 - y12y21 / (y22 + 1.0 / _coil(ls, w, a, b)))
    z = 1.0 / (1.0 / z + y_ng)
    if l1 is not None:
        y_tank = 1.0 / _coil(l1, w, a, b) + 1j * w * c1
        z = 1.0 / (1.0 / (z + 1.0 / y_tank) + y_nb)
    z = 1.0 / (1.0 / (z + _coil(lg, w, a, b)) + y_na) + z_cc
    return 1.0 / (1.0 / z + y_rfin)


def input_impedance(match, network, freq):
    """Zin at RFIN. A match with l1=None has no tank.

        RFIN -+- Cc -+- Lg -+- L1 || C1 -+- gate   source -+- Ls - VSS
              |      |      |            |                 |
            c_rfin  c_na   c_nb         c_ng              c_ns
                   Rfeed
    """
    return _impedance(_band_terms(network, freq), network.coil,
                      match.lg, match.l1, match.c1, match.ls)


def reflection(z, z0=Z0):
    return (z - z0) / (z + z0)


def s11_db(match, network, freq):
    return 20.0 * math.log10(abs(reflection(input_impedance(match, network, freq))))


# SOLVERS

L_SCALE = 1e-9
C_SCALE = 1e-12
MAX_EVALUATIONS = 400           # per start
LOG_LOW = -12.0
LOG_HIGH = 6.0


def _residual(match, terms, coil):
    out = []
    for band in terms:
        g = reflection(_impedance(band, coil, match.lg, match.l1, match.c1, match.ls))
        out += [g.real, g.imag]
    return np.array(out)


def _check_bands(f1, f2):
    if not (f1 > 0 and np.isfinite(f2) and f2 > f1):
        raise MatchError(f"band pair {f1 / 1e6:.6g} MHz / {f2 / 1e6:.6g} MHz: "
                         "the second centre must lie above the first")


def _estimates(network, f1, f2):
    """Gate capacitance and gm seen at f1, for the starting points."""
    y = network.device.at(f1)
    w1 = 2 * math.pi * f1
    c_gate = y[0, 0].imag / w1 + network.shunts.ng
    gm = abs(y[1, 0] + y[0, 0])
    if not (c_gate > 0 and gm > 0):
        raise MatchError(f"band pair {f1 / 1e6:.6g} MHz / {f2 / 1e6:.6g} MHz: "
                         "the device shows no gate capacitance or gm at the first centre")
    return c_gate, gm


def _starts(network, f1, f2):
    """Fixed starting points around the lossless ideal-device solutions."""
    c_gate, gm = _estimates(network, f1, f2)
    w1 = 2 * math.pi * f1
    w2 = 2 * math.pi * f2
    ls_guess = Z0 * c_gate / gm
    starts = []
    for ls_factor in (0.3, 1.0):
        ls = ls_guess * ls_factor
        for place in (0.25, 0.5, 0.75):
            w0 = w1 * (w2 / w1) ** place
            for l1 in np.geomspace(0.2, 5.0, 5) / (w1 * w2 * c_gate):
                c1 = 1.0 / (w0 * w0 * l1)
                x_tank = w1 * l1 / (1.0 - (w1 / w0) ** 2)
                total = (1.0 / (w1 * c_gate) - x_tank) / w1
                lg = max(total - ls, 0.1 * total, 0.2e-9)
                starts.append((lg, l1, c1, ls))
    return starts


def _fit(network, bands, start, unpack, scales):
    terms = [_band_terms(network, f) for f in bands]

    # Work on the log of each value over its scale, so every value stays positive.
    # The clip keeps a wild step from overflowing.
    def residual(u):
        return _residual(unpack(np.exp(np.clip(u, LOG_LOW, LOG_HIGH)) * scales),
                         terms, network.coil)

    u0 = np.log(np.asarray(start) / scales)
    with np.errstate(all="ignore"):
        result = least_squares(residual, u0, method="lm", max_nfev=MAX_EVALUATIONS,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
    match = unpack(np.exp(np.clip(result.x, LOG_LOW, LOG_HIGH)) * scales)
    gammas = [abs(complex(*pair)) for pair in result.fun.reshape(-1, 2)]
    return match, gammas, result.nfev


@dataclass(frozen=True)
class Solution:
    match: Match
    s11_db: tuple               # at each band
    starts: int
    valid: int
    evaluations: int


def _to_db(gammas):
    return tuple(20.0 * math.log10(max(g, 1e-15)) for g in gammas)


def least_inductance(candidates):
    """The (match, gammas) pair with the least Lg + L1 + Ls."""
    if not candidates:
        raise ValueError("no candidate matches")
    return min(candidates, key=lambda item: item[0].inductance)


def solve_llc(network, f1=BANDS[0], f2=BANDS[1]):
    """Lg, L1, C1, Ls for Zin = 50 + j0 at both centres.

    Returns the valid solution with the least total inductance, and raises
    MatchError when no start reaches |Gamma| < 0.01 at both bands.
    """
    _check_bands(f1, f2)
    scales = np.array([L_SCALE, L_SCALE, C_SCALE, L_SCALE])

    def unpack(x):
        return Match(lg=x[0], l1=x[1], c1=x[2], ls=x[3])

    starts = _starts(network, f1, f2)
    valid = []
    best_gammas = None
    evaluations = 0
    for start in starts:
        match, gammas, count = _fit(network, (f1, f2), start, unpack, scales)
        evaluations += count
        if best_gammas is None or max(gammas) < max(best_gammas):
            best_gammas = gammas
        if max(gammas) < GAMMA_LIMIT:
            valid.append((match, gammas))

    if not valid:
        raise MatchError(
            f"band pair {f1 / 1e6:.6g} MHz / {f2 / 1e6:.6g} MHz: no positive Lg, L1, C1, Ls "
            f"reaches |Gamma| < {GAMMA_LIMIT} at both bands; the best of {len(starts)} starts "
            f"left |Gamma| = {best_gammas[0]:.3f} and {best_gammas[1]:.3f}, so the device "
            "and coil loss cannot be brought to 50 ohm at both centres")

    match, gammas = least_inductance(valid)
    return Solution(match, _to_db(gammas), len(starts), len(valid), evaluations)


def solve_llc_fixed_c1(network, c1, f1=BANDS[0], f2=BANDS[1]):
    """Lg, L1, Ls by least squares on Gamma at both bands, with C1 given.

    The residual S11 is reported, not judged. Among starts that end within
    0.1 dB of the best, the least total inductance wins.
    """
    _check_bands(f1, f2)
    if not c1 > 0:
        raise ValueError(f"C1 must be positive, got {c1}")
    scales = np.array([L_SCALE, L_SCALE, L_SCALE])

    def unpack(x):
        return Match(lg=x[0], l1=x[1], c1=c1, ls=x[2])

    starts = []
    seen = set()
    for lg, l1, _, ls in _starts(network, f1, f2):
        key = (round(math.log(lg), 3), round(math.log(l1), 3), round(math.log(ls), 3))
        if key not in seen:
            seen.add(key)
            starts.append((lg, l1, ls))

    results = []
    evaluations = 0
    for start in starts:
        match, gammas, count = _fit(network, (f1, f2), start, unpack, scales)
        evaluations += count
        results.append((match, gammas))

    best = min(max(g) for _, g in results)
    near = [item for item in results if max(item[1]) <= best * 10 ** (0.1 / 20) + 1e-12]
    match, gammas = least_inductance(near)
    return Solution(match, _to_db(gammas), len(starts), len(near), evaluations)


def solve_single_band(network, freq):
    """Lg and Ls for Zin = 50 + j0 at one frequency with the tank removed."""
    if not freq > 0:
        raise MatchError(f"single band at {freq} Hz: the frequency must be positive")
    c_gate, gm = _estimates(network, freq, freq)
    w = 2 * math.pi * freq
    ls0 = Z0 * c_gate / gm
    lg0 = max(1.0 / (w * w * c_gate) - ls0, 0.1 / (w * w * c_gate))
    scales = np.array([L_SCALE, L_SCALE])

    def unpack(x):
        return Match(lg=x[0], l1=None, c1=None, ls=x[1])

    best = None
    for factor in (1.0, 0.5, 2.0):
        match, gammas, _ = _fit(network, (freq,), (lg0 * factor, ls0 * factor), unpack, scales)
        if best is None or gammas[0] < best[1][0]:
            best = (match, gammas)
    match, gammas = best
    if gammas[0] >= GAMMA_LIMIT:
        raise MatchError(f"single band at {freq / 1e6:.6g} MHz: no positive Lg, Ls reaches "
                         f"|Gamma| < {GAMMA_LIMIT} (best {gammas[0]:.3f})")
    return match


# MIM SPREAD

def mim_spread_s11(match, network, bands=BANDS, spread=MIM_SPREAD):
    """Worst S11 in dB at each band with Cc, C1 and Cex each at -spread, 0, +spread."""
    worst = [-math.inf] * len(bands)
    steps = (-spread, 0.0, spread)
    for step_cc in steps:
        for step_c1 in steps:
            for step_cex in steps:
                moved = replace(
                    network,
                    cc=None if network.cc is None else network.cc * (1 + step_cc),
                    device=network.device.with_cex_change(network.cex * step_cex),
                )
                trial = replace(match, c1=None if match.c1 is None else match.c1 * (1 + step_c1))
                for i, f in enumerate(bands):
                    worst[i] = max(worst[i], s11_db(trial, moved, f))
    return tuple(worst)


def spread_accepted(worst_db, limit=ACCEPT_S11_DB):
    values = np.asarray(worst_db, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"spread result is empty or not finite: {worst_db}")
    return bool(np.all(values <= limit))


# MIM CAPACITOR

def mim_capacitance(width, length, copies=1):
    """Typical cap_mim_m3_1 capacitance in F for W and L in um."""
    if not (width > 0 and length > 0 and copies >= 1):
        raise ValueError(f"bad MIM size W={width} L={length} MF={copies}")
    return MIM_AREA_CAP * (width + MIM_EDGE) * (length + MIM_EDGE) * copies


def mim_square(target):
    """(W, L, MF) of square copies on the 0.01 um grid nearest to target."""
    if not (target > 0 and math.isfinite(target)):
        raise ValueError(f"MIM target must be positive, got {target}")
    for copies in range(1, MAX_MIM_COPIES + 1):
        side = math.sqrt(target / copies / MIM_AREA_CAP) - MIM_EDGE
        if side <= MIM_MAX_SIDE:
            break
    else:
        raise ValueError(f"MIM target {target:.4g} F needs more than {MAX_MIM_COPIES} copies")
    if side < 2 * MIM_GRID:
        raise ValueError(f"MIM target {target:.4g} F is below one drawable square")
    side = round(side / MIM_GRID) * MIM_GRID
    side = round(side, 2)
    return side, side, copies


# DRAWN CORE

CORE_PORTS = ("rfin", "na", "nb", "ng", "ns")


@dataclass(frozen=True)
class Core:
    """Five-port Y of the drawn core at RFIN, NA, NB, NG and NS (in that order), against ground.

    Cc and C1 are inside it, as drawn and extracted. cc and c1 are their nominal values, used
    only to move them for the MIM spread.
    """

    freq: np.ndarray
    y: np.ndarray
    cc: float
    c1: float

    def __post_init__(self):
        freq = np.atleast_1d(np.asarray(self.freq, dtype=float))
        y = np.asarray(self.y, dtype=complex).reshape(len(freq), 5, 5)
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
            raise ValueError("core data is not finite")
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "y", y)

    def at(self, freq):
        index = np.flatnonzero(np.isclose(self.freq, freq, rtol=1e-9, atol=0.0))
        if index.size == 0:
            raise ValueError(f"core data has no point at {freq:.6g} Hz")
        return self.y[index[0]]

    def gate_capacitance(self, freq):
        return self.at(freq)[3, 3].imag / (2 * math.pi * freq)

    def bridge_impedance(self, freq):
        """Impedance that the core puts across NB and NG besides C1 (the switch with BAND high)."""
        bridge = -self.at(freq)[2, 3] - 2j * math.pi * freq * self.c1
        return complex(1.0 / bridge) if abs(bridge) > 0 else complex(math.inf)

    def with_caps(self, cc, c1):
        """The same core with Cc and C1 redrawn at cc and c1."""
        if not (cc > 0 and c1 > 0):
            raise ValueError(f"Cc and C1 must be positive, got {cc} and {c1}")
        y = self.y.copy()
        for index, f in enumerate(self.freq):
            s = 2j * math.pi * f
            _stamp(y[index], 0, 1, s * (cc - self.cc))
            _stamp(y[index], 2, 3, s * (c1 - self.c1))
        return Core(self.freq, y, cc=cc, c1=c1)


def _stamp(y, i, j, admittance):
    """Add a two-terminal admittance between ports i and j (j=None is ground)."""
    y[i, i] += admittance
    if j is not None:
        y[j, j] += admittance
        y[i, j] -= admittance
        y[j, i] -= admittance


def core_input_impedance(core, freq, lg, l1, ls, coil=None, cc_step=0.0, c1_step=0.0):
    """Zin at RFIN with Lg from NA to NB, L1 from NB to NG and Ls from NS to ground."""
    a, b = coil or coil_constants()
    w = 2 * math.pi * freq
    y = core.at(freq).copy()
    _stamp(y, 1, 2, 1.0 / _coil(lg, w, a, b))
    _stamp(y, 2, 3, 1.0 / _coil(l1, w, a, b))
    _stamp(y, 4, None, 1.0 / _coil(ls, w, a, b))
    _stamp(y, 0, 1, 1j * w * core.cc * cc_step)
    _stamp(y, 2, 3, 1j * w * core.c1 * c1_step)
    return complex(np.linalg.inv(y)[0, 0])


def core_s11_db(core, freq, lg, l1, ls, coil=None, cc_step=0.0, c1_step=0.0):
    z = core_input_impedance(core, freq, lg, l1, ls, coil, cc_step, c1_step)
    return 20.0 * math.log10(abs(reflection(z)))


def solve_core(core, coil=None, bands=BANDS):
    """Lg, L1 and Ls by least squares on Gamma at both centres for the drawn core.

    Starts on a fixed grid; among the starts that end within 0.1 dB of the best, the least total
    inductance wins. The residual S11 is reported, not judged.
    """
    coil = coil or coil_constants()

    def residual(u):
        lg, l1, ls = np.exp(np.clip(u, LOG_LOW, LOG_HIGH)) * L_SCALE
        out = []
        for f in bands:
            g = reflection(core_input_impedance(core, f, lg, l1, ls, coil))
            out += [g.real, g.imag]
        return np.array(out)

    results = []
    for lg in (3.0, 10.0, 30.0):
        for l1 in (3.0, 10.0, 30.0):
            for ls in (0.2, 0.6, 2.0):
                with np.errstate(all="ignore"):
                    fit = least_squares(residual, np.log([lg, l1, ls]), method="lm",
                                        max_nfev=MAX_EVALUATIONS, xtol=1e-12, ftol=1e-12,
                                        gtol=1e-12)
                values = np.exp(np.clip(fit.x, LOG_LOW, LOG_HIGH)) * L_SCALE
                gammas = [abs(complex(*pair)) for pair in fit.fun.reshape(-1, 2)]
                results.append((Match(lg=values[0], l1=values[1], c1=core.c1, ls=values[2]),
                                gammas))
    best = min(max(g) for _, g in results)
    near = [item for item in results if max(item[1]) <= best * 10 ** (0.1 / 20) + 1e-12]
    match, gammas = least_inductance(near)
    return Solution(match, _to_db(gammas), len(results), len(near), len(results))


def core_spread_s11(core, match, coil=None, bands=BANDS, spread=MIM_SPREAD):
    """Worst S11 in dB at each band with Cc and C1 each at -spread, 0, +spread."""
    worst = [-math.inf] * len(bands)
    for cc_step in (-spread, 0.0, spread):
        for c1_step in (-spread, 0.0, spread):
            for i, f in enumerate(bands):
                worst[i] = max(worst[i], core_s11_db(core, f, match.lg, match.l1, match.ls, coil,
                                                     cc_step, c1_step))
    return tuple(worst)


# BOTH BAND STATES

@dataclass(frozen=True)
class TwoStateSolution:
    match: Match
    cc: float                   # F, the Cc of the solve
    c1: float                   # F, the C1 of the solve
    concurrent_db: tuple        # S11 at each of BANDS with BAND low
    gnss_db: float              # S11 at GNSS with BAND high
    caps_at_limit: tuple        # names of the capacitors that ended on CAP_RANGE
    starts: int
    near: int


CAP_RANGE = (0.5, 2.0)          # Cc and C1 of the free solve, as factors on the drawn values
BOUND_MARGIN = 1e-6             # in log units, a fit this close to a bound ended on it


def solve_two_state(concurrent, gnss, coil=None, free_caps=False, bands=BANDS, gnss_freq=GNSS):
    """Lg, L1 and Ls by least squares on Gamma in both BAND states of the drawn core.

    concurrent is the core with BAND low, gnss the core with BAND high. With free_caps, Cc and
    C1 move too (within CAP_RANGE of the drawn values) and the solution names the values it
    wants. A fit with a coil on the bounds of the search is dropped. Among the other starts that
    end within 0.1 dB of the best, the least total inductance wins. The residual S11 is
    reported, not judged.
    """
    coil = coil or coil_constants()
    if not (math.isclose(concurrent.cc, gnss.cc, rel_tol=1e-9)
            and math.isclose(concurrent.c1, gnss.c1, rel_tol=1e-9)):
        raise ValueError("the two BAND states carry different drawn Cc or C1")

    # Each Gamma is divided by its state's acceptance limit (-15 dB with BAND low, -10 dB with
    # BAND high), so the fit weighs margins to the limits rather than raw reflections, and the
    # concurrent state counts 1.8 times as much as the GNSS state, which accepts a larger Gamma.
    points = [(concurrent, f, 10 ** (-CONCURRENT_S11_DB / 20)) for f in bands]
    points.append((gnss, gnss_freq, 10 ** (-GNSS_S11_DB / 20)))

    def unpack(u):
        lg, l1, ls = np.exp(u[:3]) * L_SCALE
        cc_step, c1_step = (math.exp(u[3]) - 1.0, math.exp(u[4]) - 1.0) if free_caps else (0, 0)
        return lg, l1, ls, cc_step, c1_step

    def gammas(u):
        lg, l1, ls, cc_step, c1_step = unpack(u)
        return [reflection(core_input_impedance(core, f, lg, l1, ls, coil, cc_step, c1_step))
                for core, f, _ in points]

    def residual(u):
        out = []
        for g, (_, _, weight) in zip(gammas(u), points):
            out += [g.real * weight, g.imag * weight]
        return np.array(out)

    low = [LOG_LOW] * 3 + ([math.log(CAP_RANGE[0])] * 2 if free_caps else [])
    high = [LOG_HIGH] * 3 + ([math.log(CAP_RANGE[1])] * 2 if free_caps else [])
    results = []
    starts = 0
    for lg in (3.0, 10.0, 30.0):
        for l1 in (3.0, 10.0, 30.0):
            for ls in (0.2, 0.6, 2.0):
                starts += 1
                u0 = np.log([lg, l1, ls] + ([1.0, 1.0] if free_caps else []))
                with np.errstate(all="ignore"):
                    fit = least_squares(residual, u0, bounds=(low, high), method="trf",
                                        max_nfev=MAX_EVALUATIONS, xtol=1e-12, ftol=1e-12,
                                        gtol=1e-12)
                on_bound = (np.any(fit.x[:3] <= LOG_LOW + BOUND_MARGIN)
                            or np.any(fit.x[:3] >= LOG_HIGH - BOUND_MARGIN))
                if np.all(np.isfinite(fit.fun)) and not on_bound:
                    results.append((fit.x, float(np.sum(fit.fun ** 2))))
    if not results:
        raise MatchError(f"none of {starts} starts of the two-state solve ended on finite "
                         "coils inside the search")

    best = min(cost for _, cost in results)
    near = [u for u, cost in results if cost <= best * 10 ** (0.2 / 20) + 1e-24]
    u = min(near, key=lambda x: sum(unpack(x)[:3]))
    lg, l1, ls, cc_step, c1_step = unpack(u)
    found = gammas(u)
    at_limit = tuple(name for name, value in zip(("Cc", "C1"), u[3:])
                     if min(abs(value - math.log(side)) for side in CAP_RANGE) < BOUND_MARGIN)
    return TwoStateSolution(
        match=Match(lg=lg, l1=l1, c1=concurrent.c1 * (1 + c1_step), ls=ls),
        cc=concurrent.cc * (1 + cc_step), c1=concurrent.c1 * (1 + c1_step),
        concurrent_db=_to_db([abs(g) for g in found[:len(bands)]]),
        gnss_db=_to_db([abs(found[-1])])[0],
        caps_at_limit=at_limit, starts=starts, near=len(near))
