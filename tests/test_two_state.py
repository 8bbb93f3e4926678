import math

import numpy as np
import pytest
from scipy.optimize import least_squares

from guestband import llc, sizing
from guestband.sizing import SizingError

F1, F2 = llc.BANDS
CGS, GM, CC = 2e-12, 0.07, 5.5e-12
SHUNTS = (150e-15, 50e-15, 75e-15, 50e-15, 50e-15)  # RFIN, NA, NB, NG, NS
C_JUNCTION, R_HOLD = 80e-15, 20e3                  # at each switch terminal


def switched_core(freqs, band_high, c1, ron, cb, c_junction=C_JUNCTION, r_hold=R_HOLD,
                  cc=CC, cgs=CGS, gm=GM):
    """Five-port Y of a lumped core with the tank switch, its inner nodes reduced out.

    Nodes 0 to 4 are RFIN, NA, NB, NG and NS; 5 and 6 are the switch terminals, each behind a
    blocking capacitor cb from NB and NG. The switch is Ron between them when band_high.
    """
    y_ports = np.zeros((len(freqs), 5, 5), dtype=complex)
    for index, f in enumerate(freqs):
        s = 2j * math.pi * f
        y = np.zeros((7, 7), dtype=complex)
        llc._stamp(y, 0, 1, s * cc)
        llc._stamp(y, 2, 3, s * c1)
        llc._stamp(y, 1, None, 1 / llc.R_FEED)
        for port, c in enumerate(SHUNTS):
            llc._stamp(y, port, None, s * c)
        device = llc.Device.ideal([f], cgs=cgs, gm=gm).y[0]
        for i, p in ((0, 3), (1, 4)):
            for j, q in ((0, 3), (1, 4)):
                y[p, q] += device[i, j]
        llc._stamp(y, 2, 5, s * cb)
        llc._stamp(y, 3, 6, s * cb)
        for node in (5, 6):
            llc._stamp(y, node, None, s * c_junction + (0 if r_hold is None else 1 / r_hold))
        if band_high:
            llc._stamp(y, 5, 6, 1 / ron)
        y_ports[index] = y[:5, :5] - y[:5, 5:] @ np.linalg.solve(y[5:, 5:], y[5:, :5])
    return llc.Core(freqs, y_ports, cc=cc, c1=c1)


def state_pair(c1, ron, cb, **changes):
    return (switched_core([F1, F2], False, c1, ron, cb, **changes),
            switched_core(list(llc.GNSS_SPAN), True, c1, ron, cb, **changes))


@pytest.fixture(scope="module")
def made():
    """Lg, L1, Ls, C1, Ron and Cb that match all three points exactly (six equations)."""
    scales = np.array([1e-9, 1e-9, 1e-9, 1e-12, 1.0, 1e-12])

    def residual(u):
        lg, l1, ls, c1, ron, cb = np.exp(u) * scales
        concurrent, gnss = state_pair(c1, ron, cb)
        out = []
        for core, f in ((concurrent, F1), (concurrent, F2), (gnss, llc.GNSS)):
            g = llc.reflection(llc.core_input_impedance(core, f, lg, l1, ls))
            out += [g.real, g.imag]
        return np.array(out)

    fit = least_squares(residual, np.log([10.0, 8.0, 1.2, 0.9, 7.0, 5.0]), method="lm",
                        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=5000)
    assert np.max(np.abs(fit.fun)) < 1e-12
    return dict(zip(("lg", "l1", "ls", "c1", "ron", "cb"), np.exp(fit.x) * scales))


# SOLVE

def test_two_state_solve_recovers_the_coils_that_made_the_network(made):
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"])
    solution = llc.solve_two_state(concurrent, gnss)
    for name in ("lg", "l1", "ls"):
        assert getattr(solution.match, name) == pytest.approx(made[name], rel=1e-5), name
    assert max(solution.concurrent_db) < -80 and solution.gnss_db < -80
    assert solution.cc == CC and solution.c1 == made["c1"]


def test_swapped_states_fail(made):
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"])
    with pytest.raises(ValueError, match="no point"):
        llc.solve_two_state(gnss, concurrent)


def test_free_caps_find_the_drawn_values_of_a_network_that_moved(made):
    # drawn 20% off the values that match exactly, the free solve must walk back to them
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"])
    drawn = [core.with_caps(CC * 0.8, made["c1"] * 1.2) for core in (concurrent, gnss)]
    fixed = llc.solve_two_state(*drawn)
    free = llc.solve_two_state(*drawn, free_caps=True)
    assert max(fixed.concurrent_db) > -40
    assert free.cc == pytest.approx(CC, rel=1e-4)
    assert free.c1 == pytest.approx(made["c1"], rel=1e-4)
    assert free.match.lg == pytest.approx(made["lg"], rel=1e-4)
    assert free.caps_at_limit == ()


def test_free_caps_say_when_they_end_on_the_search_range(made):
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"])
    drawn = [core.with_caps(CC * 4, made["c1"]) for core in (concurrent, gnss)]
    free = llc.solve_two_state(*drawn, free_caps=True)
    assert free.cc == pytest.approx(CC * 4 * llc.CAP_RANGE[0], rel=1e-6)
    assert free.caps_at_limit == ("Cc",)


def test_states_with_different_drawn_caps_fail(made):
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"])
    with pytest.raises(ValueError, match="different drawn"):
        llc.solve_two_state(concurrent, gnss.with_caps(CC, made["c1"] * 1.1))


# IDEAL SHORT ACROSS THE TANK

@pytest.mark.parametrize("l1", [5e-9, 20e-9])
def test_an_ideal_short_gives_the_single_band_network(made, l1):
    short = switched_core([llc.GNSS], True, made["c1"], ron=1e-6, cb=1e-6, c_junction=0.0,
                          r_hold=None)
    device = llc.Device.ideal([llc.GNSS], cgs=CGS, gm=GM)
    rfin, na, nb, ng, ns = SHUNTS
    network = llc.Network(device=device, cc=CC,
                          shunts=llc.Shunts(rfin=rfin, na=na, ng=nb + ng, ns=ns))
    single = llc.solve_single_band(network, llc.GNSS)
    z_core = llc.core_input_impedance(short, llc.GNSS, single.lg, l1, single.ls)
    assert z_core == pytest.approx(llc.input_impedance(single, network, llc.GNSS), rel=1e-5)
    assert llc.core_s11_db(short, llc.GNSS, single.lg, l1, single.ls) < -60


# CORE HELPERS

def test_bridge_impedance_is_ron_and_both_blocking_capacitors():
    core = switched_core([llc.GNSS], True, 1.2e-12, ron=6.5, cb=20e-12, c_junction=0.0,
                         r_hold=None)
    expected = 6.5 + 2 / (2j * math.pi * llc.GNSS * 20e-12)
    assert core.bridge_impedance(llc.GNSS) == pytest.approx(expected, rel=1e-9)


def test_redrawn_caps_equal_a_core_drawn_with_them():
    moved = switched_core([F1, F2], False, 1.2e-12, 6.5, 20e-12).with_caps(6e-12, 0.9e-12)
    direct = switched_core([F1, F2], False, 0.9e-12, 6.5, 20e-12, cc=6e-12)
    assert np.allclose(moved.y, direct.y, rtol=1e-12, atol=1e-18)
    assert (moved.cc, moved.c1) == (6e-12, 0.9e-12)
    with pytest.raises(ValueError):
        moved.with_caps(0.0, 1e-12)


# ACCEPTANCE

def figures(concurrent=(-20.0, -20.0), concurrent_spread=(-15.0, -15.0),
            gnss=(-13.0, -14.0, -15.0), gnss_spread=(-12.0, -13.0, -14.0)):
    return sizing.StateFigures(concurrent, concurrent_spread, gnss, gnss_spread)


def test_figures_within_both_limits_pass():
    sizing.judge_states(figures())
    sizing.judge_states(figures(concurrent=(-15.0, -15.0), gnss_spread=(-10.0, -10.0, -10.0)))


@pytest.mark.parametrize("changes, message", [
    (dict(concurrent=(-14.9, -20.0)), "BAND low: s11 -14.90 dB at 915 MHz"),
    (dict(concurrent=(-20.0, -14.9)), "BAND low: s11 -14.90 dB at 2440 MHz"),
    (dict(concurrent_spread=(-9.5, -15.0)), "BAND low over the MIM spread: s11 -9.50 dB at 915"),
    (dict(gnss=(-9.0, -14.0, -15.0)), "BAND high: s11 -9.00 dB at 1559 MHz"),
    (dict(gnss=(-13.0, -14.0, -9.0)), "BAND high: s11 -9.00 dB at 1606 MHz"),
    (dict(gnss_spread=(-12.0, -9.9, -14.0)),
     "BAND high over the MIM spread: s11 -9.90 dB at 1575.42 MHz"),
])
def test_each_failing_point_is_named(changes, message):
    with pytest.raises(SizingError, match=message):
        sizing.judge_states(figures(**changes))


def test_every_failing_point_is_listed():
    with pytest.raises(SizingError) as error:
        sizing.judge_states(figures(concurrent=(-12.0, -20.0), gnss=(-13.0, -8.0, -15.0)))
    assert "915 MHz" in str(error.value) and "1575.42 MHz" in str(error.value)
    assert "2440 MHz" not in str(error.value)


@pytest.mark.parametrize("changes", [dict(gnss=(-13.0, -14.0)),
                                     dict(concurrent=(-20.0, math.nan))])
def test_garbled_figures_fail(changes):
    with pytest.raises(SizingError):
        sizing.judge_states(figures(**changes))


def test_a_switch_too_resistive_fails_the_gnss_state(made):
    concurrent, gnss = state_pair(made["c1"], 200.0, made["cb"])
    solution = llc.solve_two_state(concurrent, gnss)
    with pytest.raises(SizingError, match="BAND high: s11 .* at 1575.42 MHz"):
        sizing.judge_states(sizing.state_figures(concurrent, gnss, solution.match))


def test_a_heavy_switch_fails_the_concurrent_state(made):
    # 1.5 pF of junction on each switch terminal loads NB and NG with the switch off
    concurrent, gnss = state_pair(made["c1"], made["ron"], made["cb"], c_junction=1.5e-12)
    solution = llc.solve_two_state(concurrent, gnss)
    with pytest.raises(SizingError, match="BAND low"):
        sizing.judge_states(sizing.state_figures(concurrent, gnss, solution.match))


def test_the_weights_hold_the_concurrent_state(made):
    # With Ron at 60 ohm the GNSS state cannot reach 50 ohm. Weighted by the limits, the solve
    # leaves it at its own limit and keeps the concurrent state deep; equal weights would give
    # -20.8 dB at 2.44 GHz, and swapped weights -14.4 dB at 915 MHz.
    concurrent, gnss = state_pair(made["c1"], 60.0, made["cb"])
    solution = llc.solve_two_state(concurrent, gnss)
    assert solution.concurrent_db == pytest.approx((-31.38, -27.05), abs=0.3)
    assert solution.gnss_db == pytest.approx(-9.94, abs=0.3)
