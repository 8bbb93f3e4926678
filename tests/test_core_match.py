import math

import numpy as np
import pytest

from guestband import llc

F1, F2 = llc.BANDS
CGS, GM, CC, C1 = 0.95e-12, 0.06, 5.5e-12, 1.17e-12
SHUNTS = llc.Shunts(rfin=150e-15, na=50e-15, nb=75e-15, ng=50e-15, ns=50e-15)


def lumped_core(freqs, cc=CC, c1=C1):
    """Five-port Y of Cc, C1, Rfeed, the shunts and an ideal device, stamped by hand."""
    device = llc.Device.ideal(freqs, cgs=CGS, gm=GM)
    y = np.zeros((len(freqs), 5, 5), dtype=complex)
    for index, f in enumerate(freqs):
        s = 2j * math.pi * f
        llc._stamp(y[index], 0, 1, s * cc)
        llc._stamp(y[index], 2, 3, s * c1)
        llc._stamp(y[index], 1, None, 1 / llc.R_FEED)
        for port, c in enumerate((SHUNTS.rfin, SHUNTS.na, SHUNTS.nb, SHUNTS.ng, SHUNTS.ns)):
            llc._stamp(y[index], port, None, s * c)
        d = device.y[index]
        for i, p in ((0, 3), (1, 4)):
            for j, q in ((0, 3), (1, 4)):
                y[index, p, q] += d[i, j]
    return llc.Core(freqs, y, cc=cc, c1=c1)


def lumped_network():
    return llc.Network(device=llc.Device.ideal([F1, F2], cgs=CGS, gm=GM), cc=CC, shunts=SHUNTS)


def test_core_impedance_equals_the_lumped_network():
    core = lumped_core([F1, F2])
    match = llc.Match(lg=11e-9, l1=13e-9, c1=C1, ls=0.6e-9)
    for f in (F1, F2):
        expected = llc.input_impedance(match, lumped_network(), f)
        assert llc.core_input_impedance(core, f, 11e-9, 13e-9, 0.6e-9) == pytest.approx(
            expected, rel=1e-9)


def test_core_solve_agrees_with_the_fixed_c1_solve():
    expected = llc.solve_llc_fixed_c1(lumped_network(), C1)
    got = llc.solve_core(lumped_core([F1, F2]))
    for name in ("lg", "l1", "ls"):
        assert getattr(got.match, name) == pytest.approx(getattr(expected.match, name), rel=1e-4)
    assert got.s11_db == pytest.approx(expected.s11_db, abs=0.05)


def test_spread_moves_cc_and_c1():
    # a core drawn with Cc and C1 11.5% high is one corner of the spread of the nominal core
    nominal = lumped_core([F1, F2])
    high = lumped_core([F1, F2], cc=CC * 1.115, c1=C1 * 1.115)
    match = llc.solve_core(nominal).match
    worst = llc.core_spread_s11(nominal, match)
    for i, f in enumerate((F1, F2)):
        corner = llc.core_s11_db(high, f, match.lg, match.l1, match.ls)
        assert corner <= worst[i] + 1e-9
        assert llc.core_s11_db(nominal, f, match.lg, match.l1, match.ls, cc_step=0.115,
                               c1_step=0.115) == pytest.approx(corner, abs=1e-9)


def test_core_without_the_band_fails():
    with pytest.raises(ValueError):
        lumped_core([F1]).at(F2)
