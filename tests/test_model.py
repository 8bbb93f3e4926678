import math
from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from guestband import measure, model
from guestband.measure import MeasureError
from guestband.model import ModelError
from guestband.spicedata import SpiceDataError

CASES = Path(__file__).parent / "cases" / "model"
F1, F2 = 2.435e9, 2.445e9
COILS = {"lg": 9.883e-9, "l1": 11.373e-9, "ls": 0.523e-9, "coil_a": 4.173e8, "coil_b": 4.744e-12}
KNOWN = dict(COILS, cc=5.6e-12, c1=1.2e-12, c_rfin=30e-15, g_na=2e-4, c_na=0.1e-12,
             c_nb=20e-15, c_ng=0.35e-12, cgs=0.6e-12, c_ns=0.4e-12, c_gd=0.2e-12, gm=58e-3,
             g_mid=30e-3, g_ds=2e-3, c_mid=0.5e-12, r_load=200.0, c_out=0.2e-12, g3=-0.5, gamma=1.5)


def cubic_record(a1, a3, amplitude, low=F1, high=F2, extra=None):
    """Two tones of equal amplitude through a1*x + a3*x^3, 5 ps uniform grid."""
    time = np.arange(0, 200e-9 + 2.5e-12, 5e-12)
    x = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    y = a1 * x + a3 * x ** 3
    for freq, level in (extra or {}).items():
        y = y + level * np.cos(2 * np.pi * freq * time)
    return time, y


def textbook_dbm(a1, a3):
    """IIP3 of a memoryless cubic as available power, the tone being the incident wave."""
    return measure.available_dbm(2 * math.sqrt(4.0 / 3.0 * abs(a1 / a3)))


# TWO-TONE MEASUREMENT

@pytest.mark.parametrize("low, high", [(F1, F2), (F2, F1)])
def test_cubic_gives_the_textbook_iip3_in_both_tone_orders(low, high):
    a1, a3, amplitude = 10.0, -40.0, 0.005
    time, y = cubic_record(a1, a3, amplitude, low, high)
    tones = measure.two_tone(time, y, low, high, 0.0, 200e-9)
    assert tones["low"] == pytest.approx(a1 * amplitude, rel=1e-3)
    iip3 = measure.iip3_dbm(measure.available_dbm(2 * amplitude), tones)
    assert iip3 == pytest.approx(textbook_dbm(a1, a3), abs=0.3)


def test_twice_the_cubic_lowers_iip3_by_3_db():
    results = []
    for a3 in (-40.0, -80.0):
        time, y = cubic_record(10.0, a3, 0.005)
        results.append(measure.iip3_dbm(measure.available_dbm(0.01),
                                        measure.two_tone(time, y, F1, F2, 0.0, 200e-9)))
    assert results[0] - results[1] == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("side", ["im3_low", "im3_high"])
def test_worst_product_sets_iip3(side):
    a1, a3, amplitude = 10.0, -40.0, 0.005
    product = 2 * F1 - F2 if side == "im3_low" else 2 * F2 - F1
    clean_time, clean = cubic_record(a1, a3, amplitude)
    clean_tones = measure.two_tone(clean_time, clean, F1, F2, 0.0, 200e-9)
    # a second product in phase with the cubic's own doubles that side alone
    time, y = cubic_record(a1, a3, amplitude, extra={product: -clean_tones[side]})
    tones = measure.two_tone(time, y, F1, F2, 0.0, 200e-9)
    assert tones[side] == pytest.approx(2 * clean_tones[side], rel=1e-3)
    p_in = measure.available_dbm(2 * amplitude)
    assert measure.iip3_dbm(p_in, tones) == pytest.approx(
        measure.iip3_dbm(p_in, clean_tones) - 10 * math.log10(2), abs=0.05)


def test_three_to_one_slopes_pass_and_others_fail():
    assert measure.intercept_slopes([-30, -20], [-10, 0], [-70, -40]) == pytest.approx((1, 3))
    measure.check_slopes(1.0, 3.0)
    with pytest.raises(MeasureError):
        measure.check_slopes(1.0, 2.0)
    with pytest.raises(MeasureError):
        measure.check_slopes(0.5, 3.0)
    with pytest.raises(MeasureError):
        measure.intercept_slopes([-30, -29.9], [-10, -9.9], [-70, -69.7])


def test_garbled_two_tone_input_fails():
    time, y = cubic_record(10.0, -40.0, 0.005)
    with pytest.raises(MeasureError):
        measure.two_tone(time, y[:-3], F1, F2, 0.0, 200e-9)
    with pytest.raises(MeasureError):
        measure.two_tone(time, y, F1, F2, 0.0, 199e-9)     # not whole periods
    with pytest.raises(MeasureError):
        measure.two_tone(time, y, F1, F1, 0.0, 200e-9)
    with pytest.raises(MeasureError):
        measure.iip3_dbm(-30.0, {"low": 1.0, "high": 1.0, "im3_low": 0.0, "im3_high": 1e-3})
    with pytest.raises(MeasureError):
        measure.iip3_dbm(-30.0, {"low": 1.0, "high": 1.0, "im3_low": 1e-3})


def test_available_power_of_a_known_source():
    # 4 mV open circuit behind 50 ohm is 40 nW available, -44 dBm
    assert measure.available_dbm(4e-3) == pytest.approx(-43.98, abs=0.01)
    assert model.open_amplitude(measure.available_dbm(4e-3)) == pytest.approx(4e-3)


# NETWORK AND FIT

def grid():
    return np.concatenate([np.linspace(*model.GRID[:2], model.GRID[2]), [model.F_LOW, model.F_HIGH]])


def test_fit_gives_back_a_known_model():
    freq = grid()
    volts = model.small_signal(KNOWN, freq)
    noise_freq = [model.F_LOW, model.F_HIGH]
    onoise = model.output_noise(KNOWN, noise_freq, 300.0)
    start = {"cc": 5.45e-12, "c1": 1.17e-12}
    fitted = model.fit_linear(freq, volts, COILS, (noise_freq, onoise), 300.0, start)
    again = model.small_signal(fitted, freq)
    gain_error = 20 * np.log10(np.abs(again["rfout"]) / np.abs(volts["rfout"]))
    assert np.max(np.abs(gain_error)) < 0.02
    assert np.max(np.abs(again["rfin"] - volts["rfin"])) < 0.005
    assert model.output_noise(fitted, noise_freq, 300.0) == pytest.approx(onoise, rel=0.02)


def test_fit_rejects_garbled_measurements():
    freq = grid()
    volts = model.small_signal(KNOWN, freq)
    noise = ([model.F_LOW, model.F_HIGH], model.output_noise(KNOWN, [model.F_LOW, model.F_HIGH], 300.0))
    broken = dict(volts, ng=volts["ng"].copy())
    broken["ng"][3] = np.nan
    with pytest.raises(ModelError):
        model.fit_linear(freq, broken, COILS, noise, 300.0)
    with pytest.raises(ModelError):
        model.fit_linear(freq, {k: v for k, v in volts.items() if k != "ns"}, COILS, noise, 300.0)
    with pytest.raises(ModelError):
        model.fit_linear(freq, volts, COILS, (noise[0], -noise[1]), 300.0)


def test_fit_of_the_cubic_gives_back_a_known_g3():
    levels = [2e-3, 0.0281, 0.0889]
    gains = [abs(model.fundamental(KNOWN, model.F_HIGH, level)[0]) / level for level in levels]
    fitted = model.fit_cubic(dict(KNOWN, g3=0.0), model.F_HIGH, levels, gains)
    assert fitted == pytest.approx(KNOWN["g3"], rel=0.02)
    expanding = [abs(model.fundamental(dict(KNOWN, g3=0.8), model.F_HIGH, level)[0]) / level
                 for level in levels]
    assert model.fit_cubic(KNOWN, model.F_HIGH, levels, expanding) == pytest.approx(0.8, rel=0.02)


def test_fit_of_the_cubic_follows_a_strong_expansion():
    levels = [2e-3, 0.0281, 0.0889]
    strong = dict(KNOWN, g3=40.0)
    gains = [abs(model.fundamental(strong, model.F_HIGH, level)[0]) / level for level in levels]
    assert 20 * math.log10(gains[-1] / gains[0]) > 3
    assert model.fit_cubic(KNOWN, model.F_HIGH, levels, gains) == pytest.approx(40.0, rel=0.02)


def test_cubic_fit_needs_two_rising_levels():
    with pytest.raises(ModelError):
        model.fit_cubic(KNOWN, model.F_HIGH, [1e-3], [10.0])
    with pytest.raises(ModelError):
        model.fit_cubic(KNOWN, model.F_HIGH, [2e-2, 1e-3], [10.0, 10.0])


def test_describing_function_follows_the_cubic_without_feedback():
    # with no source coil the gate sees the gate network alone, so the fundamental of
    # gm*v + g3*v^3 grows by 3/4 g3 |v|^2 exactly
    params = dict(KNOWN, ls=1e-15, c_gd=0.0)
    small_out, small_vgs = model.fundamental(dict(params, g3=0.0), model.F_HIGH, 0.05)
    out, vgs = model.fundamental(params, model.F_HIGH, 0.05)
    expected = 1 + 0.75 * params["g3"] * abs(vgs) ** 2 / params["gm"]
    assert abs(out) / abs(small_out) == pytest.approx(expected * abs(vgs) / abs(small_vgs), rel=1e-6)


def test_iip3_levels_check_their_slopes():
    a1, a3 = 10.0, -40.0
    rows = []
    for amplitude in (0.002, 0.0063):
        time, y = cubic_record(a1, a3, amplitude)
        rows.append((measure.available_dbm(2 * amplitude),
                     measure.two_tone(time, y, F1, F2, 0.0, 200e-9)))
    iip3, record = model.iip3_from_levels(rows, 20.0)
    assert iip3 == pytest.approx(textbook_dbm(a1, a3), abs=0.3)
    assert record["slope_im3"] == pytest.approx(3.0, abs=0.1)
    flat = [(rows[0][0], rows[0][1]), (rows[1][0], dict(rows[1][1], im3_low=rows[0][1]["im3_low"] * 3,
                                                             im3_high=rows[0][1]["im3_high"] * 3))]
    with pytest.raises(MeasureError):
        model.iip3_from_levels(flat, 20.0)


# RUNS ON DISK

def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(SpiceDataError):
        model.read_ac(tmp_path, ("rfin", "rfout"))
    with pytest.raises(SpiceDataError):
        model.read_noise(CASES / "garbled")
    with pytest.raises(ModelError):
        model.read_ac(CASES / "wrong_centres", ("rfin", "rfout"))


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_fails_without_the_compiled_model(tmp_path):
    with pytest.raises(ModelError):
        model.bench(tmp_path, "header.spice", "cells.spice", 27.0, osdi=tmp_path / "none.osdi")


# COMPILED MODEL

def test_compiled_model_matches_the_network(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    freq = [0.915e9, 1.7e9, 2.44e9]
    deck = f"""compiled model against the network
{model.model_line(KNOWN)}
Vs src 0 dc 0 ac 2
Rs src rfin 50
N1 rfin rfout 0 lna
Cmixer rfout 0 100f
.control
pre_osdi {model.OSDI}
set wr_singlescale
set wr_vecnames
ac lin 3 {freq[0]} {freq[2]}
wrdata ac.txt v(rfin) v(rfout)
.endc
.end
"""
    model.run_ngspice(tmp_path, "check.sp", deck)
    from guestband.spicedata import read_wrdata
    data = read_wrdata(tmp_path / "ac.txt", ["frequency", "v(rfin)", "v(rfout)"])
    volts = model.small_signal(KNOWN, np.real(data["frequency"]))
    assert np.abs(data["v(rfout)"]) == pytest.approx(np.abs(volts["rfout"]), rel=1e-4)
    assert data["v(rfin)"] == pytest.approx(volts["rfin"], abs=1e-5)
