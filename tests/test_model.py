import dataclasses
import math
from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from guestband import datasheet, measure, model, netlist
from guestband.measure import MeasureError
from guestband.model import ModelError
from guestband.spicedata import SpiceDataError

CASES = Path(__file__).parent / "cases" / "model"
F1, F2 = 2.435e9, 2.445e9
COILS = {"lg": 9.883e-9, "l1": 11.373e-9, "ls": 0.523e-9, "coil_a": 4.173e8, "coil_b": 4.744e-12}
OP = dict(gm=65e-3, gmbs=11e-3, gds=4.5e-3, cgs=0.52e-12, cgd=0.17e-12, cgb=0.15e-12,
          csb=0.33e-12, cdb=0.26e-12, gm2=57e-3, gmbs2=6.9e-3, gds2=3e-3, cgs2=0.27e-12,
          cgd2=85e-15, csb2=0.13e-12, cdb2=0.1e-12, r_load=150.0)
WIRING = dict(c_rfin=40e-15, g_na=2.4e-4, c_na=90e-15, c_nb=10e-15, c_ng=30e-15, c_ns=8e-15,
              c_mid=6e-15, c_out=80e-15, c_rfin_na=30e-15, c_nb_ng=55e-15, c_ng_ns=22e-15,
              c_ng_mid=17e-15, c_ns_mid=70e-15, c_mid_rfout=36e-15)
FIXED = dict(COILS, cc=5.45e-12, c1=1.17e-12, **OP)
KNOWN = dict(FIXED, **WIRING, g3=-0.5, gamma=1.5)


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
    return np.linspace(*model.GRID)


def test_the_fit_leaves_out_ten_percent_about_each_centre():
    freq = np.array([0.82e9, 0.83e9, 0.915e9, 1.0e9, 1.01e9, 2.19e9, 2.2e9, 2.68e9, 2.69e9])
    assert list(model.held_out(freq)) == [False, True, True, True, False, False, True, True, False]
    freq = grid()
    assert model.held_out(freq)[model.centre_index(freq, model.F_LOW)]
    assert model.held_out(freq)[model.centre_index(freq, model.F_HIGH)]


def test_fit_gives_back_a_known_model_at_the_centres_it_never_saw():
    freq = grid()
    volts = model.small_signal(KNOWN, freq)
    onoise = model.output_noise(KNOWN, freq, 300.0)
    fitted = model.fit_linear(freq, volts, FIXED, (freq, onoise), 300.0)
    centres = [model.F_LOW, model.F_HIGH]
    again = model.small_signal(fitted, centres)
    truth = model.small_signal(KNOWN, centres)
    gain_error = 20 * np.log10(np.abs(again["rfout"]) / np.abs(truth["rfout"]))
    assert np.max(np.abs(gain_error)) < 0.02
    assert np.max(np.abs(again["rfin"] - truth["rfin"])) < 0.005
    assert fitted["gamma"] == pytest.approx(KNOWN["gamma"], rel=0.02)
    for name in model.OP_NAMES + model.DRAWN_NAMES:
        assert fitted[name] == KNOWN[name]


def test_noise_and_voltages_at_the_centres_do_not_reach_the_fit():
    freq = grid()
    volts = model.small_signal(KNOWN, freq)
    onoise = model.output_noise(KNOWN, freq, 300.0)
    reference = model.fit_linear(freq, volts, FIXED, (freq, onoise), 300.0)
    inside = model.held_out(freq)
    bent = {name: np.where(inside, 3.0 * value, value) for name, value in volts.items()}
    fitted = model.fit_linear(freq, bent, FIXED, (freq, np.where(inside, 10 * onoise, onoise)), 300.0)
    for name in model.WIRING_NAMES + ("gamma",):
        assert fitted[name] == pytest.approx(reference[name], rel=1e-6, abs=1e-18)


def test_fit_rejects_garbled_measurements():
    freq = grid()
    volts = model.small_signal(KNOWN, freq)
    noise = (freq, model.output_noise(KNOWN, freq, 300.0))
    broken = dict(volts, ng=volts["ng"].copy())
    broken["ng"][3] = np.nan
    with pytest.raises(ModelError):
        model.fit_linear(freq, broken, FIXED, noise, 300.0)
    with pytest.raises(ModelError):
        model.fit_linear(freq, {k: v for k, v in volts.items() if k != "ns"}, FIXED, noise, 300.0)
    with pytest.raises(ModelError):
        model.fit_linear(freq, volts, FIXED, (noise[0], -noise[1]), 300.0)
    with pytest.raises(ModelError):
        model.fit_linear(freq, volts, {k: v for k, v in FIXED.items() if k != "gm2"}, noise, 300.0)


# OPERATING POINT

OP_CASE = Path(__file__).parent / "cases" / "noise" / "swapped" / "run.sp"


def test_op_of_reversed_fingers_is_summed_by_net():
    devices = netlist.amplifier(OP_CASE)
    params = model.device_params(model.read_op(CASES / "op" / "op_devices.txt"), devices)
    # intrinsic values follow the conducting source, overlap and junctions the written names
    assert params["gm"] == pytest.approx(2 * 30e-3)
    assert params["gmbs"] == pytest.approx(2 * 5e-3)
    assert params["gds"] == pytest.approx(2 * 2e-3)
    assert params["cgs"] == pytest.approx(2 * 2.5e-15 + 1.0e-15 + 1.9e-15)
    assert params["cgd"] == pytest.approx(2 * 0.01e-15 + 1.5e-15 + 1.2e-15)
    assert params["cgb"] == pytest.approx(2 * 0.8e-15)
    assert params["csb"] == pytest.approx(3.0e-15 + 3.1e-15)
    assert params["cdb"] == pytest.approx(2.0e-15 + 2.1e-15)
    assert params["gm2"] == pytest.approx(2 * 28e-3)
    assert params["cgs2"] == pytest.approx(2 * 2.4e-15 + 1.0e-15 + 1.9e-15)
    assert params["cgd2"] == pytest.approx(2 * 0.02e-15 + 1.5e-15 + 1.2e-15)
    assert params["csb2"] == pytest.approx(1.6e-15 + 1.7e-15)
    assert params["cdb2"] == pytest.approx(1.1e-15 + 1.2e-15)
    assert params["r_load"] == pytest.approx(0.6 / (2 * 2e-3))


def test_cc_and_c1_are_their_mims_at_the_corner():
    devices = netlist.amplifier(OP_CASE)
    assert {element.path for element in devices.cc} == {"xdut.xcore.x9", "xdut.xcore.x10"}
    assert [element.path for element in devices.c1] == ["xdut.xcore.x11"]
    values = model.read_op(CASES / "op" / "op_devices.txt")
    params = model.drawn_capacitance(values, devices, {"cc": 3.0e-12, "c1": 1.2e-12})
    assert params["cc"] == pytest.approx(3.3e-12)
    assert params["c1"] == pytest.approx(1.05e-12)


def test_cc_or_c1_missing_or_far_from_typical_fails():
    devices = netlist.amplifier(OP_CASE)
    values = model.read_op(CASES / "op" / "op_devices.txt")
    with pytest.raises(ModelError, match="c1 at the corner"):
        model.drawn_capacitance(values, devices, {"cc": 3.3e-12, "c1": 2.1e-12})
    with pytest.raises(ModelError, match="cc at the corner"):
        model.drawn_capacitance(values, devices, {"cc": 6.6e-12, "c1": 1.05e-12})
    values.pop("@c.xdut.xcore.x10.c1[capacitance]")
    with pytest.raises(ModelError, match="x10"):
        model.drawn_capacitance(values, devices, {"cc": 3.3e-12, "c1": 1.05e-12})
    values = model.read_op(CASES / "op" / "op_devices.txt")
    with pytest.raises(ModelError, match="no MIM of c1"):
        model.drawn_capacitance(values, dataclasses.replace(devices, c1=()),
                                {"cc": 3.3e-12, "c1": 1.05e-12})


def test_finger_conducting_the_wrong_way_fails(tmp_path):
    devices = netlist.amplifier(OP_CASE)
    text = (CASES / "op" / "op_devices.txt").read_text()
    path = tmp_path / "op_devices.txt"
    path.write_text(text.replace("x1.msky130_fd_pr__nfet_01v8[vds] = -", "x1.msky130_fd_pr__nfet_01v8[vds] = "))
    with pytest.raises(ModelError, match="x1"):
        model.device_params(model.read_op(path), devices)


def test_missing_or_garbled_op_fails(tmp_path):
    devices = netlist.amplifier(OP_CASE)
    text = (CASES / "op" / "op_devices.txt").read_text()
    path = tmp_path / "op_devices.txt"
    path.write_text("\n".join(line for line in text.splitlines() if "x3." not in line or "[cgso]" not in line))
    with pytest.raises(ModelError, match="no op value"):
        model.device_params(model.read_op(path), devices)
    path.write_text(text.replace("[gm] = 3.000000e-02", "[gm] = x"))
    with pytest.raises(ModelError):
        model.read_op(path)
    with pytest.raises(ModelError):
        model.read_op(tmp_path / "none.txt")


# CARD

def test_card_names_the_source_of_every_parameter(tmp_path):
    text = model.card(KNOWN)
    sources = {}
    for line in text.splitlines()[:-1]:
        source, _, names = line.lstrip("* ").partition(": ")
        sources.update({name: source for name in names.split()})
    assert sources["gm"] == "operating point" and sources["cc"] == "drawn"
    assert sources["c_ng"] == "fitted" and sources["gamma"] == "fitted"
    path = tmp_path / "model.txt"
    path.write_text(text)
    _, _, params = datasheet.read_model_line(path)
    assert set(params) == set(sources) == set(KNOWN)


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
    params = dict(KNOWN, ls=1e-15, cgd=0.0, c_ng_mid=0.0)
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


@pytest.mark.parametrize("scale, passes", [(1.0, True), (0.7, False), (1.3, False)])
def test_agreement_figure_catches_a_card_with_gm_off(tmp_path, scale, passes):
    # the known network stands in for the transistors, the compiled card for the model
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    truth = model.small_signal(KNOWN, [model.F_LOW, model.F_HIGH])
    reference = {model.F_LOW: abs(truth["rfout"][0]), model.F_HIGH: abs(truth["rfout"][1])}
    card = dict(KNOWN, gm=KNOWN["gm"] * scale)
    model.run_ngspice(tmp_path, "model.sp", model.model_deck(card, 27.0))
    figures = model.agreement(reference, model.tone_gains(tmp_path, model.SMALL_OPEN / 2))
    worst = max(figures["gain_err_915_db"], figures["gain_err_2440_db"])
    assert (worst <= 1.0) == passes
    if passes:
        assert worst < 0.05
