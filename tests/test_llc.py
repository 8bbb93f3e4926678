import math

import numpy as np
import pytest

from guestband import llc

F1, F2 = llc.BANDS
LOSSLESS = (0.0, 0.0)
WIRE = llc.Shunts(rfin=200e-15, na=50e-15, nb=65e-15, ng=50e-15, ns=50e-15)


def bare(device, **changes):
    """Network with lossless coils and nothing around the four unknowns."""
    settings = dict(device=device, cc=None, rfeed=None, shunts=llc.Shunts(), coil=LOSSLESS)
    settings.update(changes)
    return llc.Network(**settings)


def textbook_zin(freq, match, cgs, gm):
    s = 2j * math.pi * freq
    return (s * (match.lg + match.ls) + 1 / (s * cgs) + gm * match.ls / cgs
            + s * match.l1 / (1 + s * s * match.l1 * match.c1))


def close(a, b, rtol):
    return abs(a / b - 1) < rtol


# COIL

def test_coil_q_is_ten_at_both_centres_for_any_inductance():
    a, b = llc.coil_constants()
    for inductance in (0.4e-9, 12e-9, 50e-9):
        q = llc.coil_q(inductance, np.array([F1, F2]), a, b)
        assert q == pytest.approx([10.0, 10.0], rel=1e-9)


def test_coil_q_between_the_centres_is_above_ten():
    a, b = llc.coil_constants()
    assert 11.0 < llc.coil_q(12e-9, 1.6e9, a, b) < 11.4


def test_coil_impedance_is_series_resistor_inside_parallel_resistor():
    a, b = llc.coil_constants()
    inductance, freq = 12e-9, 915e6
    series = 2j * math.pi * freq * inductance + a * inductance
    expected = 1 / (1 / series + b / inductance)
    assert llc.coil_impedance(inductance, freq, a, b) == pytest.approx(expected, rel=1e-12)
    assert a * 12e-9 == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("f1, f2", [(2.44e9, 915e6), (915e6, 915e6), (0.0, 1e9)])
def test_coil_constants_reject_bad_centres(f1, f2):
    with pytest.raises(ValueError):
        llc.coil_constants(f1, f2)


# DEVICE AND LADDER

def test_cex_change_equals_a_larger_cgs():
    base = llc.Device.ideal([F1, F2], cgs=0.9e-12, gm=0.06)
    moved = base.with_cex_change(0.1e-12)
    direct = llc.Device.ideal([F1, F2], cgs=1.0e-12, gm=0.06)
    assert np.allclose(moved.y, direct.y, rtol=1e-12)


def test_device_has_no_point_off_its_frequencies():
    device = llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06)
    with pytest.raises(ValueError):
        device.at(1.6e9)


def test_device_rejects_nan():
    with pytest.raises(ValueError):
        llc.Device([F1], np.full((1, 2, 2), np.nan))


def test_zin_of_ideal_device_is_the_textbook_form():
    cgs, gm = 1e-12, 0.06
    device = llc.Device.ideal([F1, F2], cgs=cgs, gm=gm)
    match = llc.Match(lg=13e-9, l1=12e-9, c1=0.8e-12, ls=0.4e-9)
    for f in (F1, F2):
        z = llc.input_impedance(match, bare(device), f)
        assert z == pytest.approx(textbook_zin(f, match, cgs, gm), rel=1e-12)


def test_each_ladder_element_sits_where_it_should():
    device = llc.Device.ideal([F1], cgs=1e-12, gm=0.06)
    match = llc.Match(lg=13e-9, l1=12e-9, c1=0.8e-12, ls=0.4e-9)
    s = 2j * math.pi * F1
    core = llc.input_impedance(match, bare(device), F1)

    with_cc = llc.input_impedance(match, bare(device, cc=9e-12), F1)
    assert with_cc == pytest.approx(core + 1 / (s * 9e-12), rel=1e-12)

    with_rfin = llc.input_impedance(match, bare(device, shunts=llc.Shunts(rfin=0.2e-12)), F1)
    assert with_rfin == pytest.approx(1 / (1 / core + s * 0.2e-12), rel=1e-12)

    with_feed = llc.input_impedance(match, bare(device, rfeed=5e3), F1)
    assert with_feed == pytest.approx(1 / (1 / core + 1 / 5e3), rel=1e-12)

    # NG shunt is inside the tank, so it must not act like the RFIN one
    with_ng = llc.input_impedance(match, bare(device, shunts=llc.Shunts(ng=0.2e-12)), F1)
    assert abs(with_ng - with_rfin) > 1.0

    with_ns = llc.input_impedance(match, bare(device, shunts=llc.Shunts(ns=0.05e-12)), F1)
    y_source = 1 / (s * match.ls) + s * 0.05e-12
    gate = llc.Device.ideal([F1], cgs=1e-12, gm=0.06).at(F1)
    z_gate = 1 / (gate[0, 0] - gate[0, 1] * gate[1, 0] / (gate[1, 1] + y_source))
    tank = 1 / (1 / (s * match.l1) + s * match.c1)
    assert with_ns == pytest.approx(z_gate + tank + s * match.lg, rel=1e-12)


# SOLVERS

def test_single_band_without_tank_is_the_series_resonance():
    cgs, gm = 1e-12, 0.06
    w = 2 * math.pi * F2
    device = llc.Device.ideal([F2], cgs=cgs, gm=gm)
    match = llc.solve_single_band(bare(device), F2)
    assert match.ls == pytest.approx(50 * cgs / gm, rel=1e-6)
    assert match.lg + match.ls == pytest.approx(1 / (w * w * cgs), rel=1e-6)
    assert match.l1 is None


def test_single_band_fails_when_the_real_part_cannot_reach_50_ohm():
    # At 0.08 pF the Q = 10 coil that resonates the gate alone loses about 80 ohm.
    device = llc.Device.ideal([F2], cgs=0.08e-12, gm=0.06)
    with pytest.raises(llc.MatchError, match="single band"):
        llc.solve_single_band(llc.Network(device=device), F2)


def required_device(match, network, bands):
    """Per-band (Cgs, gm) device for which match gives 50 + j0 at every band."""
    a, b = network.coil
    shunts = network.shunts
    y = []
    for f in bands:
        s = 2j * math.pi * f
        z = 1 / (1 / 50 - s * shunts.rfin) - 1 / (s * network.cc)
        z = 1 / (1 / z - s * shunts.na - 1 / network.rfeed) - llc.coil_impedance(match.lg, f, a, b)
        tank = 1 / (1 / llc.coil_impedance(match.l1, f, a, b) + s * match.c1)
        z = 1 / (1 / z - s * shunts.nb) - tank
        z_gate = 1 / (1 / z - s * shunts.ng)
        z_source = 1 / (1 / llc.coil_impedance(match.ls, f, a, b) + s * shunts.ns)
        # Zgate = Zs + (1 + gm Zs)/(s Cgs), solved for real Cgs and gm
        rest = z_gate - z_source
        cgs = 1 / ((2 * math.pi * f) * (-rest.imag - rest.real * z_source.real / z_source.imag))
        gm = 2 * math.pi * f * cgs * rest.real / z_source.imag
        assert cgs > 0 and gm > 0
        y.append(llc.Device.ideal([f], cgs=cgs, gm=gm).y[0])
    return llc.Device(list(bands), np.array(y))


def test_solve_recovers_a_known_network():
    known = llc.Match(lg=13e-9, l1=13.5e-9, c1=0.7e-12, ls=0.5e-9)
    template = llc.Network(device=llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06),
                           cc=9.09e-12, shunts=WIRE)
    device = required_device(known, template, (F1, F2))
    network = llc.Network(device=device, cc=9.09e-12, shunts=WIRE)
    assert max(abs(llc.reflection(llc.input_impedance(known, network, f))) for f in (F1, F2)) < 1e-9

    solution = llc.solve_llc(network)
    for name in ("lg", "l1", "c1", "ls"):
        assert close(getattr(solution.match, name), getattr(known, name), 0.01), name
    assert max(solution.s11_db) < -40
    assert solution.valid >= 1 and solution.evaluations > 0


def test_too_small_a_gate_fails_with_the_band_pair_named():
    device = llc.Device.ideal([F1, F2], cgs=0.3e-12, gm=0.06)
    with pytest.raises(llc.MatchError, match=r"915 MHz / 2440 MHz.*50 ohm"):
        llc.solve_llc(llc.Network(device=device, cc=9.09e-12))


@pytest.mark.parametrize("f1, f2", [(2.44e9, 915e6), (915e6, 915e6)])
def test_band_pair_out_of_order_fails(f1, f2):
    device = llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06)
    with pytest.raises(llc.MatchError, match="second centre must lie above"):
        llc.solve_llc(llc.Network(device=device), f1, f2)


def test_miller_load_moves_the_solution_like_a_larger_cgs():
    cgs, cgd, gain = 0.72e-12, 0.025e-12, 10.0
    miller = llc.Device.ideal([F1, F2], cgs=cgs, gm=0.06, cgd=cgd, gain=gain)
    plain = llc.Device.ideal([F1, F2], cgs=cgs + cgd * (1 + gain), gm=0.06)
    without = llc.Device.ideal([F1, F2], cgs=cgs, gm=0.06)
    solve = [llc.solve_llc(llc.Network(device=d, cc=9.09e-12)).match
             for d in (miller, plain, without)]

    for name in ("lg", "l1", "c1"):
        assert close(getattr(solve[0], name), getattr(solve[1], name), 0.01), name
        assert not close(getattr(solve[2], name), getattr(solve[1], name), 0.2), name
    # The Miller current leaves through the drain, not through Ls, so Ls grows by
    # the ratio of the whole gate capacitance to the part that does.
    ratio = (cgs + cgd * (1 + gain)) / (cgs + cgd * gain)
    assert close(solve[0].ls, solve[1].ls * ratio, 0.01)


def test_fixed_c1_reports_its_residual():
    device = llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06)
    network = llc.Network(device=device, cc=9.09e-12, shunts=WIRE)
    free = llc.solve_llc(network).match

    exact = llc.solve_llc_fixed_c1(network, free.c1)
    assert max(exact.s11_db) < -60
    for name in ("lg", "l1", "ls"):
        assert close(getattr(exact.match, name), getattr(free, name), 0.001), name
    assert exact.match.c1 == free.c1

    off = llc.solve_llc_fixed_c1(network, free.c1 * 2.0)
    assert -60 < max(off.s11_db) < -3
    assert all(math.isfinite(value) for value in off.s11_db)


def test_fixed_c1_must_be_positive():
    device = llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06)
    with pytest.raises(ValueError):
        llc.solve_llc_fixed_c1(llc.Network(device=device), 0.0)


def test_least_inductance_in_either_order():
    small = (llc.Match(lg=10e-9, l1=10e-9, c1=1e-12, ls=0.4e-9), (0.001, 0.001))
    large = (llc.Match(lg=12e-9, l1=10e-9, c1=1e-12, ls=0.4e-9), (0.0001, 0.0001))
    assert llc.least_inductance([small, large]) is small
    assert llc.least_inductance([large, small]) is small
    with pytest.raises(ValueError):
        llc.least_inductance([])


# MIM SPREAD

def test_spread_worst_is_the_largest_s11_of_every_corner():
    device = llc.Device.ideal([F1, F2], cgs=0.92e-12, gm=0.06)
    network = llc.Network(device=device, cc=9.09e-12, cex=0.08e-12, shunts=WIRE)
    match = llc.solve_llc(network).match
    worst = llc.mim_spread_s11(match, network)

    corners = []
    for sign in (-1, 1):
        moved = llc.Network(device=device.with_cex_change(sign * 0.115 * 0.08e-12),
                            cc=9.09e-12 * (1 + sign * 0.115), cex=0.08e-12, shunts=WIRE)
        trial = llc.Match(match.lg, match.l1, match.c1 * (1 + sign * 0.115), match.ls)
        corners.append([llc.s11_db(trial, moved, f) for f in (F1, F2)])
    for band in range(2):
        assert worst[band] >= max(corner[band] for corner in corners) - 1e-9
        assert worst[band] > max(llc.s11_db(match, network, f) for f in (F1, F2)) + 5
    assert llc.mim_spread_s11(match, network, spread=0.0) == pytest.approx(
        tuple(llc.s11_db(match, network, f) for f in (F1, F2)))


def test_spread_acceptance_in_either_order():
    assert llc.spread_accepted((-12.0, -11.0))
    assert not llc.spread_accepted((-12.0, -9.5))
    assert not llc.spread_accepted((-9.5, -12.0))
    with pytest.raises(ValueError):
        llc.spread_accepted((-12.0, float("nan")))
    with pytest.raises(ValueError):
        llc.spread_accepted(())


# MIM CAPACITOR

def test_mim_capacitance():
    assert llc.mim_capacitance(30, 30, 5) == pytest.approx(5 * 2e-15 * 30.15 ** 2, rel=1e-12)
    assert llc.mim_capacitance(20, 10) == pytest.approx(2e-15 * 20.15 * 10.15, rel=1e-12)
    with pytest.raises(ValueError):
        llc.mim_capacitance(0, 10)


def test_mim_square_sizes():
    assert llc.mim_square(2e-15 * 20.15 ** 2) == (20.0, 20.0, 1)
    assert llc.mim_square(2e-15 * 19.58 ** 2) == (19.43, 19.43, 1)
    width, length, copies = llc.mim_square(9.09e-12)
    assert (width, copies) == (30.0, 5) and width == length
    width, _, copies = llc.mim_square(1.8e-12)
    assert copies == 1 and width <= 30.0
    width, _, copies = llc.mim_square(1.95e-12)
    assert copies == 2 and width <= 30.0


@pytest.mark.parametrize("target", [0.0, -1e-12, float("nan"), 1e-18])
def test_mim_square_rejects_bad_targets(target):
    with pytest.raises(ValueError):
        llc.mim_square(target)
