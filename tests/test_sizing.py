from pathlib import Path

import numpy as np
import pytest

from guestband import llc, sizing
from guestband.sizing import SizingError

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).parent.parent
F1, F2 = llc.BANDS


@pytest.mark.parametrize("text, value", [
    ("200f", 200e-15), ("1.5p", 1.5e-12), ("3n", 3e-9), ("2u", 2e-6), ("4m", 4e-3),
    ("5k", 5e3), ("2meg", 2e6), ("2MEG", 2e6), ("1e-12", 1e-12), (".5p", 0.5e-12),
    ("-3m", -3e-3), ("65F", 65e-15)])
def test_spice_numbers(text, value):
    assert sizing.parse_spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["200ff", "200fF", "abc", "1.2.3", "", "5 k", "10mil", "1e"])
def test_spice_numbers_that_must_fail(text):
    with pytest.raises(SizingError):
        sizing.parse_spice_number(text)


def test_wire_loads_file():
    loads = sizing.read_params(ROOT / "spice" / "wire_loads.spice", sizing.WIRE_LOADS + ("cw_rfout",))
    assert loads == pytest.approx({"cw_rfin": 200e-15, "cw_na": 50e-15, "cw_nb": 65e-15,
                                   "cw_ng": 50e-15, "cw_ns": 50e-15, "cw_rfout": 30e-15},
                                  rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (".param cw_na=50x\n", "SPICE number"),
    (".include other.spice\n", "not a .param"),
    (".param cw_na 50f\n", "cannot read"),
    (".param cw_na=50f\n", "missing cw_rfin"),
])
def test_garbled_wire_loads_fail(tmp_path, text, message):
    path = tmp_path / "loads.spice"
    path.write_text("* estimates\n" + text)
    with pytest.raises(SizingError, match=message):
        sizing.read_params(path, sizing.WIRE_LOADS)


def test_params_file_must_exist(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        sizing.read_params(tmp_path / "absent.spice")


def test_match_caps_from_a_netlist_with_a_continuation_line():
    caps = sizing.match_caps(CASES / "match_caps.spice")
    assert caps["XCC"] == pytest.approx((5 * 2e-15 * 30.15 ** 2, 30, 30, 5))
    assert caps["XC1"] == pytest.approx((2e-15 * 20.15 ** 2, 20, 20, 1))


@pytest.mark.parametrize("old, new, message", [
    ("MF=5 m=5", "MF=5 m=1", "m=1 but MF=5"),
    ("XC1 NG NB", "XC2 NG NB", "no cap_mim_m3_1 instance XC1"),
    ("W=30 L=30", "W=30", "no W or L"),
])
def test_bad_match_caps_fail(tmp_path, old, new, message):
    path = tmp_path / "match_caps.spice"
    path.write_text((CASES / "match_caps.spice").read_text().replace(old, new))
    with pytest.raises(SizingError, match=message):
        sizing.match_caps(path)


def test_cex_is_the_gate_source_mim_of_the_cascode():
    assert sizing.gate_source_mim(CASES / "lna_cascode.spice") == pytest.approx(2e-15 * 6.15 ** 2)
    assert sizing.gate_source_mim(CASES / "match_caps.spice") == 0.0


def test_a_netlist_without_subckt_fails_before_ngspice():
    with pytest.raises(SizingError, match="top_is_subckt"):
        sizing.run_device(CASES / "ideal_cascode.spice", CASES / "no_subckt.spice", None)


def test_device_run_on_an_ideal_cell_gives_its_y():
    device, vgate, current = sizing.run_device(
        CASES / "ideal_cascode.spice", CASES / "ideal_load.spice", None)
    assert vgate == pytest.approx(0.7, abs=1e-3)
    assert current == pytest.approx(4.2e-3, rel=1e-3)
    expected = llc.Device.ideal([F1, F2], cgs=1e-12, gm=6e-3)
    assert device.freq == pytest.approx([F1, F2])
    assert np.allclose(device.y, expected.y, rtol=1e-6, atol=1e-9)
    assert device.gate_capacitance(F2) == pytest.approx(1e-12, rel=1e-6)


def test_device_run_fails_when_the_current_is_never_reached():
    with pytest.raises(SizingError, match="never 4.2 mA"):
        sizing.run_device(CASES / "weak_cascode.spice", CASES / "ideal_load.spice", None)


def test_match_values_file_is_deterministic():
    device = llc.Device.ideal([F1, F2], cgs=1e-12, gm=0.06)
    network = llc.Network(device=device, cc=9.09e-12, cex=75e-15)
    texts = []
    for _ in range(2):
        solution = llc.solve_llc_fixed_c1(network, 0.85e-12)
        spread = llc.mim_spread_s11(solution.match, network)
        texts.append(sizing.match_values_text(solution, network, (20.46, 20.46, 1),
                                              (30.0, 30.0, 5), spread, 0.74, 4.2e-3))
    assert texts[0] == texts[1]
    lines = texts[0].splitlines()
    assert "generated" in lines[0].lower() and "do not edit" in lines[0].lower()
    params = [line for line in lines if line.startswith(".param")]
    assert params[0].startswith(".param lg=") and " l1=" in params[0] and " ls=" in params[0]
    lg = float(params[0].split()[1].split("=")[1])
    assert lg == pytest.approx(solution.match.lg, rel=1e-6)
    a, b = llc.coil_constants()
    assert params[1] == f".param coil_a={a:.6e} coil_b={b:.6e}"


def test_sizing_needs_pdk_root(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sizing.main([]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


# WHOLE RUN ON AN IDEAL CELL

FLOW = CASES / "flow"


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(sizing, "kit_library", lambda: None)


def test_sizing_run_writes_the_match_and_checks_it(tmp_path, no_kit, capsys):
    output = tmp_path / "match_values.spice"
    assert sizing.main(["--netlists", str(FLOW), "--output", str(output)]) == 0
    text = output.read_text()

    cex = 2e-15 * 6.15 ** 2
    device = llc.Device.ideal([F1, F2], cgs=0.92e-12 + cex, gm=0.06)
    loads = sizing.read_params(ROOT / "spice" / "wire_loads.spice", sizing.WIRE_LOADS + ("cw_rfout",))
    network = llc.Network(device=device, cc=5 * 2e-15 * 30.15 ** 2, cex=cex,
                          shunts=llc.Shunts(*(loads[name] for name in sizing.WIRE_LOADS)))
    expected = llc.solve_llc_fixed_c1(network, 2e-15 * 20.15 ** 2).match
    params = dict(word.split("=") for line in text.splitlines() if line.startswith(".param lg")
                  for word in line.split()[1:])
    for name in ("lg", "l1", "ls"):
        assert float(params[name]) == pytest.approx(getattr(expected, name), rel=1e-4), name

    assert sizing.main(["--netlists", str(FLOW), "--output", str(output), "--check"]) == 0
    output.write_text(text.replace(params["lg"], "1.2e-08"))
    assert sizing.main(["--netlists", str(FLOW), "--output", str(output), "--check"]) == 1
    assert "rerun" in capsys.readouterr().err


def test_sizing_run_names_the_c1_to_draw(tmp_path, no_kit, capsys):
    for name in ("lna_cascode.spice", "lna_load.spice"):
        (tmp_path / name).write_text((FLOW / name).read_text())
    (tmp_path / "match_caps.spice").write_text(
        (FLOW / "match_caps.spice").read_text().replace("W=20\n+ L=20", "W=10\n+ L=10"))
    output = tmp_path / "match_values.spice"
    assert sizing.main(["--netlists", str(tmp_path), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    cex = 2e-15 * 6.15 ** 2
    device = llc.Device.ideal([F1, F2], cgs=0.92e-12 + cex, gm=0.06)
    loads = sizing.read_params(ROOT / "spice" / "wire_loads.spice", sizing.WIRE_LOADS + ("cw_rfout",))
    network = llc.Network(device=device, cc=5 * 2e-15 * 30.15 ** 2, cex=cex,
                          shunts=llc.Shunts(*(loads[name] for name in sizing.WIRE_LOADS)))
    side = llc.mim_square(llc.solve_llc(network).match.c1)[0]
    assert "xschem/match_caps.sch" in error and f"W={side:.2f} L={side:.2f} MF=1" in error
    assert not output.exists()
