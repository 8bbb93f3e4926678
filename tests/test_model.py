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
LIMIT = dict(v_dd=1.8)                      # 6 mA either way through 150 ohm
UNLIMITED = dict(v_dd=2e3)                  # near 7 A
KNOWN = dict(FIXED, **WIRING, **LIMIT, g3=-0.5, gamma=1.5)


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
    strong = dict(KNOWN, **UNLIMITED, g3=40.0)
    gains = [abs(model.fundamental(strong, model.F_HIGH, level)[0]) / level for level in levels]
    assert 20 * math.log10(gains[-1] / gains[0]) > 3
    assert model.fit_cubic(dict(strong, g3=0.0), model.F_HIGH, levels, gains) == pytest.approx(
        40.0, rel=0.02)


def test_fit_of_the_cubic_sees_the_limit():
    # at the largest level the limit takes its share, and the fit leaves it there
    levels = [2e-3, 0.0281, 0.0889]
    gains = [abs(model.fundamental(KNOWN, model.F_HIGH, level)[0]) / level for level in levels]
    unlimited = [abs(model.fundamental(dict(KNOWN, **UNLIMITED), model.F_HIGH, level)[0]) / level
                 for level in levels]
    assert 20 * math.log10(unlimited[-1] / gains[-1]) > 0.05
    assert model.fit_cubic(dict(KNOWN, g3=0.0), model.F_HIGH, levels, gains) == pytest.approx(
        KNOWN["g3"], rel=0.02)


def test_cubic_fit_needs_two_rising_levels():
    with pytest.raises(ModelError):
        model.fit_cubic(KNOWN, model.F_HIGH, [1e-3], [10.0])
    with pytest.raises(ModelError):
        model.fit_cubic(KNOWN, model.F_HIGH, [2e-2, 1e-3], [10.0, 10.0])


def test_describing_function_follows_the_cubic_without_feedback():
    # with no source coil the gate sees the gate network alone, so the fundamental of
    # gm*v + g3*v^3 grows by 3/4 g3 |v|^2 exactly while the limit lies far out
    params = dict(KNOWN, **UNLIMITED, ls=1e-15, cgd=0.0, c_ng_mid=0.0, g3=0.5)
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


# LAW AND OUTPUT LIMIT

@pytest.mark.parametrize("g3", [-0.5, 0.3])
def test_law_has_exactly_g3_as_its_third_order_term(g3):
    params = dict(KNOWN, g3=g3)
    assert model.law_g3_ratio(params) == pytest.approx(1.0, abs=1e-6)
    assert model.third_order_term(lambda v: 2 * v - 3 * v ** 3 + 5 * v ** 5, 0.1) == pytest.approx(
        -3.0, rel=1e-9)


def test_compressing_law_stays_monotonic():
    vgs = np.linspace(-2.0, 2.0, 4001)
    current = model.vgs_law(dict(KNOWN, g3=-5.0), vgs)
    assert np.all(np.diff(current) > 0)
    # it settles at gm/sqrt(-2 g3/gm) far out
    assert current[-1] == pytest.approx(KNOWN["gm"] / math.sqrt(10 / KNOWN["gm"]), rel=0.01)


@pytest.mark.parametrize("bound", [4e-3, 8e-3])
def test_limiter_holds_its_bound_with_slope_one_at_zero(bound):
    current = np.array([-1.0, -10 * bound, -bound, 0.5 * bound, 10 * bound, 1.0])
    held = model.limit(current, bound)
    assert np.all(np.abs(held) <= bound)
    assert np.all(np.abs(held[1:-1]) < np.abs(current[1:-1]))
    assert held[0] == pytest.approx(-bound, rel=1e-6) and held[-1] == pytest.approx(bound, rel=1e-6)
    assert held[2] == pytest.approx(-bound * 2 ** (-1 / model.LIMIT_POWER))
    assert held[3] == pytest.approx(0.5 * bound / (1 + 0.5 ** model.LIMIT_POWER)
                                    ** (1 / model.LIMIT_POWER))
    step = 1e-9
    slope = (model.limit(step, bound) - model.limit(-step, bound)) / (2 * step)
    assert slope == pytest.approx(1.0, abs=1e-9)
    assert model.third_order_term(lambda x: model.limit(x, bound), 0.1 * bound) == pytest.approx(
        0.0, abs=1e-6 / bound ** 2)
    # a square power would add -1/(2 L^2), which the same reading finds
    assert model.third_order_term(lambda x: model.limit(x, bound, power=2), 0.1 * bound) \
        == pytest.approx(-0.5 / bound ** 2, rel=1e-4)


def test_describing_function_of_a_hard_limited_sine():
    bound, amplitude = 1.0, 2.0
    ratio = bound / amplitude
    textbook = 2 * amplitude / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    clipped = model.fundamental_of(lambda x: np.clip(x, -bound, bound), amplitude)
    assert clipped == pytest.approx(textbook, rel=1e-3)
    assert model.fundamental_of(lambda x: x, amplitude) == pytest.approx(amplitude, rel=1e-12)
    assert model.fundamental_of(lambda x: x ** 3, amplitude) == pytest.approx(
        0.75 * amplitude ** 3, rel=1e-12)


def test_describing_gm_falls_to_the_limit():
    params = dict(KNOWN, g3=0.0)
    bound = model.current_bound(params)
    assert bound == pytest.approx(6e-3)
    assert model.describing_gm(params, 0.0) == KNOWN["gm"]
    assert model.describing_gm(params, 1e-4) == pytest.approx(KNOWN["gm"], rel=1e-6)
    # far past the bound the current is a square wave
    amplitude = 10.0
    assert model.describing_gm(params, amplitude) * amplitude == pytest.approx(
        4 / math.pi * bound, rel=0.01)


@pytest.mark.parametrize("ratio", [0.5, 1.15, 0.85])
def test_law_whose_third_order_term_misses_g3_fails(ratio):
    params = dict(KNOWN, g3=-0.5)
    gm = params["gm"]
    wrong = (lambda v: gm * v / np.sqrt(1 - params["g3"] / gm * v ** 2)) if ratio == 0.5 else (
        lambda v: gm * v + ratio * params["g3"] * v ** 3)
    found = model.law_g3_ratio(params, wrong)
    assert found == pytest.approx(ratio, rel=1e-4)
    with pytest.raises(ModelError, match="third-order term"):
        model.check_law(found)
    model.check_law(model.law_g3_ratio(params, lambda v: gm * v + 1.05 * params["g3"] * v ** 3))


def test_limit_needs_a_supply():
    for garbled in (dict(KNOWN, v_dd=0.0), dict(KNOWN, v_dd=float("nan")),
                    dict(KNOWN, r_load=-150.0)):
        with pytest.raises(ModelError, match="VDD and RL"):
            model.current_bound(garbled)
    with pytest.raises(KeyError):
        model.current_bound({name: value for name, value in KNOWN.items() if name != "v_dd"})


# LARGE-SIGNAL READING

def tone_run(amplitudes, current=None):
    """A record on the agreement run's grid with the tones {freq: amplitude} from the lead-in."""
    time = np.append(np.arange(0, model.AGREE_STOP, model.AGREE_STEP), model.AGREE_STOP)
    out = 1.2 + sum(amplitude * np.sin(2 * np.pi * freq * (time - model.LEAD_IN))
                    for freq, amplitude in amplitudes.items()) * (time >= model.LEAD_IN)
    run = {"time": time, "v(rfout)": out}
    if current is not None:
        run["i(Vdd)"] = current(time)
    return run


def test_gain_change_of_known_tones_in_both_bands():
    reference = tone_run({model.F_LOW: 0.1, model.F_HIGH: 0.03})
    run = tone_run({model.F_LOW: 0.5, model.F_HIGH: 0.015})
    # the 915 MHz tone has ten times the drive and five times the output: -6.02 dB
    assert model.gain_change_db(run, reference, model.F_LOW, 10.0, 1.0) == pytest.approx(
        20 * math.log10(0.5), abs=1e-3)
    assert model.gain_change_db(run, reference, model.F_HIGH, 1.0, 1.0) == pytest.approx(
        20 * math.log10(0.5), abs=1e-3)
    assert model.gain_change_db(reference, run, model.F_HIGH, 1.0, 1.0) == pytest.approx(
        20 * math.log10(2.0), abs=1e-3)
    with pytest.raises(ModelError, match="no tone"):
        model.gain_change_db(run, reference, model.F_LOW, 0.0, 1.0)
    short = {name: values[:-200] for name, values in run.items()}
    with pytest.raises(MeasureError):
        model.gain_change_db(short, reference, model.F_LOW, 1.0, 1.0)


def supply(lead_ma, window_ma):
    def current(time):
        return np.where(time < model.LEAD_IN + 10e-9, -lead_ma, -window_ma) * 1e-3
    return current


def test_lead_in_and_rectified_current_of_a_known_supply():
    run = tone_run({model.F_LOW: 0.5}, supply(4.4, 5.28))
    lead, window = model.supply_means(run)
    assert lead == pytest.approx(4.4) and window == pytest.approx(5.28)
    percent, milliamps = model.rectified(run)
    assert percent == pytest.approx(20.0) and milliamps == pytest.approx(0.88)
    low = tone_run({model.F_LOW: 0.01}, supply(4.0, 4.0))
    for runs in ({"low": low, "blocked": run}, {"blocked": run, "low": low}):
        assert model.check_lead_in(runs, 4.3) == pytest.approx(4.0 / 4.3)
    with pytest.raises(ModelError, match="lead-in of low"):
        model.check_lead_in({"blocked": run, "low": low}, 4.45)


def test_compression_beyond_the_ladder_is_told_apart_from_garbled_input():
    with pytest.raises(model.NotCompressed, match="no more than -0.5 dB up to -20 dBm"):
        model.compression_point([-30.0, -20.0], [0.0, -0.5])
    with pytest.raises(ModelError) as error:
        model.compression_point([-30.0, -20.0], [0.0, math.nan])
    assert not isinstance(error.value, model.NotCompressed)


def test_compression_point_between_ladder_steps():
    levels = [-30.0, -20.0, -10.0, 0.0]
    assert model.compression_point(levels, [0.0, -0.2, -0.6, -3.0]) == pytest.approx(-10 + 10 / 6)
    # the first step past -1 dB counts, not a later one
    assert model.compression_point(levels, [-0.1, -1.5, -0.5, -3.0]) == pytest.approx(
        -30 + 10 * 0.9 / 1.4)


@pytest.mark.parametrize("levels, changes, match", [
    ([-30.0, -20.0], [0.0, -0.5], "no more than"),
    ([-30.0, -20.0], [-1.2, -3.0], "already"),
    ([-20.0, -30.0], [0.0, -3.0], "rise"),
    ([-30.0, -20.0], [0.0, float("nan")], "finite"),
    ([-30.0, -20.0, -10.0], [0.0, -3.0], "two levels"),
])
def test_garbled_ladder_fails(levels, changes, match):
    with pytest.raises(ModelError, match=match):
        model.compression_point(levels, changes)


def test_missing_tone_runs_fail(tmp_path):
    with pytest.raises(SpiceDataError):
        model.read_tone_run(tmp_path, "agree_reference")
    (tmp_path / "agree_reference.txt").write_text(" time v(rfout)\n 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(SpiceDataError, match="i\\(Vdd\\)"):
        model.read_tone_run(tmp_path, "agree_reference", current=True)
    with pytest.raises(SpiceDataError):
        model.large_changes(tmp_path)


def test_op_gives_the_limit_and_the_knee_from_reversed_fingers(tmp_path):
    devices = netlist.amplifier(OP_CASE)
    values = model.read_op(CASES / "op" / "op_devices.txt")
    assert model.output_params(values, devices) == {"v_dd": 1.8}
    # x2 is written forward and x3 reversed, and both read the same vth
    assert model.m2_knee(values, devices) == pytest.approx(1.15 - 0.65)
    spread = dict(values, **{"@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vth]": 0.66})
    with pytest.raises(ModelError, match="vth from"):
        model.m2_knee(spread, devices)
    for vector, call in (("v(xdut.xcore.vcas)", model.m2_knee),
                         ("@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[vth]", model.m2_knee),
                         ("v(rfout)", model.output_params)):
        with pytest.raises(ModelError, match="no op value"):
            call({key: value for key, value in values.items() if key != vector}, devices)
    with pytest.raises(ModelError, match="outside 0 to VDD"):
        model.output_params(dict(values, **{"v(rfout)": 1.9}), devices)


def test_card_reads_back_and_garbled_cards_fail(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(model.card(KNOWN))
    assert model.read_card(path) == pytest.approx(KNOWN)
    path.write_text(model.card(KNOWN).replace("v_dd=", "v_dd=x"))
    with pytest.raises(ModelError, match="cannot read"):
        model.read_card(path)
    path.write_text(model.card(KNOWN).replace(" v_dd=1.8", ""))
    with pytest.raises(ModelError, match="no v_dd"):
        model.read_card(path)
    with pytest.raises(ModelError):
        model.read_card(tmp_path / "none.txt")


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
    model.run_ngspice(tmp_path, "model.sp", model.model_deck(card, 27.0, ladder=()))
    figures = model.agreement(reference, model.tone_gains(tmp_path, model.SMALL_OPEN / 2))
    worst = max(figures["gain_err_915_db"], figures["gain_err_2440_db"])
    assert (worst <= 1.0) == passes
    if passes:
        assert worst < 0.05


def test_compiled_limit_follows_the_describing_function(tmp_path):
    # the fit takes g3 through the describing function, so the compiled law and limit must
    # compress the 2.44 GHz tone as it does
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    levels = (-20.0, -15.0, -10.0)
    model.run_ngspice(tmp_path, "model.sp", model.model_deck(KNOWN, 27.0, ladder=levels))
    changes = model.ladder_changes(tmp_path, levels)
    expected = [model.describing_change_db(KNOWN, model.F_HIGH, dbm) for dbm in levels]
    assert changes["2440"][:2] == pytest.approx(expected[:2], abs=0.05)
    # at -10 dBm the harmonics, which the describing function leaves out, take a tenth of a dB
    assert changes["2440"][2] == pytest.approx(expected[2], abs=0.25)
    assert expected[2] < -1.0
    assert changes["915"][-1] < changes["915"][0] < 0


LIMIT_CASE = CASES / "limit"


def stored_limit_case():
    """The ss_hot card and the transistors' figures that one run of the model bench gave.

    ss_hot, since at tt M1's law alone already comes within 0.8 dB of the transistors.
    """
    figures = {}
    for line in (LIMIT_CASE / "transistors.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return model.read_card(LIMIT_CASE / "model.txt"), figures


@pytest.mark.parametrize("limited, passes", [(True, True), (False, False)])
def test_output_limit_carries_the_915_mhz_compression(tmp_path, limited, passes):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    card, figures = stored_limit_case()
    if not limited:
        card = dict(card, **UNLIMITED)
    model.run_ngspice(tmp_path, "model.sp", model.model_deck(card, 85.0, ladder=()))
    change, _, _ = model.large_changes(tmp_path)
    # the project's rows hold the model within 1 dB of the transistors
    assert (abs(change - figures["transistor_change_915_m15_db"]) <= 1.0) == passes
