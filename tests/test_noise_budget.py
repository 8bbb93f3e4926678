import math
from pathlib import Path
import shutil

import pytest

from guestband import netlist, post
from guestband.spicedata import SpiceDataError

TEMP_C = 27.0
TEMP_K = TEMP_C + post.ZERO_CELSIUS
FREQS = (0.915e9, 1.6775e9, 2.44e9)
SOURCE = 1e-18                  # V^2/Hz of the source resistor at every point

M1 = "onoise.m.xdut.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8"
M2 = "onoise.m.xdut.xcore.xcascode.xm2.msky130_fd_pr__nfet_01v8"
BIAS = "onoise.m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8"
COIL = "onoise_r.xdut.xlg.rseries"
LOAD = "onoise_r.xdut.xcore.xload.xr1.x0.rbody"


CASES = Path(__file__).parent / "cases" / "noise"


def deck(folder, style="schematic"):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / style / name, folder / name)


def share(term):
    """Output PSD that gives this F - 1 term against the source."""
    return term * SOURCE * 290.0 / TEMP_K


def write_terms(folder, terms_low, terms_high, total_scale=1.0, style="schematic"):
    deck(folder, style)
    names = ["onoise_spectrum", "onoise_rs", "onoise_rs_thermal", M1, M1 + ".id", M2, BIAS,
             COIL, COIL + "_thermal", LOAD, "inoise_spectrum"]
    rows = []
    for freq in FREQS:
        terms = terms_high if freq > 2e9 else terms_low
        psd = {M1: share(terms["m1"]), M2: share(terms["m2"]), BIAS: share(terms["bias"]),
               COIL: share(terms["coils"]), LOAD: share(terms["load"]), "onoise_rs": SOURCE}
        total = sum(psd.values()) * total_scale
        values = {
            "onoise_spectrum": math.sqrt(total),
            "onoise_rs": math.sqrt(SOURCE),
            "onoise_rs_thermal": math.sqrt(SOURCE),
            M1: math.sqrt(psd[M1]),
            M1 + ".id": math.sqrt(psd[M1]),
            M2: math.sqrt(psd[M2]),
            BIAS: math.sqrt(psd[BIAS]),
            COIL: math.sqrt(psd[COIL]),
            COIL + "_thermal": math.sqrt(psd[COIL]),
            LOAD: math.sqrt(psd[LOAD]),
            "inoise_spectrum": 1e-9,
        }
        rows.append(" ".join(f"{value:.12e}" for value in [freq] + [values[n] for n in names]))
    (folder / "noise_terms.txt").write_text(" frequency " + " ".join(names) + "\n"
                                            + "\n".join(rows) + "\n")


LOW = {"coils": 0.5, "m1": 0.1, "m2": 0.02, "load": 0.03, "bias": 0.01}
HIGH = {"coils": 0.6, "m1": 0.9, "m2": 0.15, "load": 0.2, "bias": 0.04}


def test_known_terms_at_both_bands(tmp_path):
    write_terms(tmp_path, LOW, HIGH)
    figures = post.noise_budget(tmp_path, TEMP_C)
    for group in LOW:
        assert figures[f"fterm_{group}_915"] == pytest.approx(LOW[group], rel=1e-6)
        assert figures[f"fterm_{group}_2440"] == pytest.approx(HIGH[group], rel=1e-6)


def test_bands_are_not_swapped(tmp_path):
    write_terms(tmp_path, HIGH, LOW)
    figures = post.noise_budget(tmp_path, TEMP_C)
    assert figures["fterm_m1_915"] == pytest.approx(0.9, rel=1e-6)
    assert figures["fterm_m1_2440"] == pytest.approx(0.1, rel=1e-6)


def test_terms_that_miss_the_total_fail(tmp_path):
    write_terms(tmp_path, LOW, HIGH, total_scale=1.5)
    with pytest.raises(post.PostError, match="do not add up"):
        post.noise_budget(tmp_path, TEMP_C)


def test_extracted_core_groups_by_terminal_nets(tmp_path):
    # M1 in two renumbered parts, M2, RL and a bias device of a flat core
    parts = {"m1a": "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8",
             "m1b": "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8",
             "m2": "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8",
             "load": "onoise_r.xdut.xcore.x3.x0.rbody",
             "bias": "onoise.m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8",
             "dummy": "onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8",
             "coils": "onoise_r.xdut.xls.rseries"}
    terms = {"m1a": 0.3, "m1b": 0.5, "m2": 0.15, "load": 0.2, "bias": 0.04, "dummy": 0.01,
             "coils": 0.6}
    deck(tmp_path, "extracted")
    write_flat_terms(tmp_path, parts, terms)
    figures = post.noise_budget(tmp_path, TEMP_C)
    assert figures["fterm_m1_2440"] == pytest.approx(0.8, rel=1e-6)
    assert figures["fterm_m2_2440"] == pytest.approx(0.15, rel=1e-6)
    assert figures["fterm_load_2440"] == pytest.approx(0.2, rel=1e-6)
    assert figures["fterm_bias_2440"] == pytest.approx(0.05, rel=1e-6)
    assert figures["fterm_coils_915"] == pytest.approx(0.6, rel=1e-6)


def write_flat_terms(folder, parts, terms):
    names = ["onoise_spectrum", "onoise_rs"] + list(parts.values())
    rows = []
    for freq in FREQS:
        psd = [share(terms[key]) for key in parts]
        values = [math.sqrt(sum(psd) + SOURCE), math.sqrt(SOURCE)] + [math.sqrt(p) for p in psd]
        rows.append(" ".join(f"{value:.12e}" for value in [freq] + values))
    (folder / "noise_terms.txt").write_text(" frequency " + " ".join(names) + "\n"
                                            + "\n".join(rows) + "\n")


def flat_mos(number):
    return f"onoise.m.xdut.xcore.x{number}.msky130_fd_pr__nfet_01v8"


def test_reversed_fingers_stay_with_their_device():
    devices = netlist.amplifier(CASES / "swapped" / "run.sp")
    assert devices.nets["mid"] == "xdut.xcore.xcascode_mid"
    assert {(f.element.path, f.reversed) for f in devices.m1} == {("xdut.xcore.x0", False),
                                                                  ("xdut.xcore.x1", True)}
    assert {(f.element.path, f.reversed) for f in devices.m2} == {("xdut.xcore.x2", False),
                                                                  ("xdut.xcore.x3", True)}
    assert [element.path for element in devices.load] == ["xdut.xcore.x4"]


def test_budget_counts_reversed_fingers_and_leaves_the_decoys_in_the_bias(tmp_path):
    # X5 has its gate on NG and X6 its gate on VCAS, but neither has its channel on the cascode node
    parts = {"m1a": flat_mos(0), "m1b": flat_mos(1), "m2a": flat_mos(2), "m2b": flat_mos(3),
             "load": "onoise_r.xdut.xcore.x4.x0.rbody", "gate": flat_mos(5), "cascode": flat_mos(6),
             "coils": "onoise_r.xdut.xls.rseries"}
    terms = {"m1a": 0.25, "m1b": 0.2, "m2a": 0.07, "m2b": 0.05, "load": 0.1, "gate": 0.003,
             "cascode": 0.009, "coils": 0.4}
    deck(tmp_path, "swapped")
    write_flat_terms(tmp_path, parts, terms)
    figures = post.noise_budget(tmp_path, TEMP_C)
    assert figures["fterm_m1_915"] == pytest.approx(0.45, rel=1e-6)
    assert figures["fterm_m2_915"] == pytest.approx(0.12, rel=1e-6)
    assert figures["fterm_bias_2440"] == pytest.approx(0.012, rel=1e-6)
    assert figures["fterm_load_2440"] == pytest.approx(0.1, rel=1e-6)


def test_two_cascode_nodes_fail(tmp_path):
    deck(tmp_path, "swapped")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("X3 xcascode_MID", "X3 xcascode_OTHER").replace(
        "X1 NS NG xcascode_MID", "X1 NS NG xcascode_OTHER"))
    with pytest.raises(post.PostError, match="cascode node"):
        post.budget_groups(tmp_path / "run.sp")


def test_empty_group_fails(tmp_path):
    # a core whose cascode gate net lost its name leaves M2 with no device
    deck(tmp_path, "extracted")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("VCAS", "xmirror_VCAS"))
    with pytest.raises(post.PostError, match="M2"):
        post.budget_groups(tmp_path / "run.sp")


def test_groups_of_the_schematic_deck():
    groups = post.budget_groups(CASES / "schematic" / "run.sp")
    assert groups["xdut.xcore.xcascode.xm1"] == "m1"
    assert groups["xdut.xcore.xcascode.xm2"] == "m2"
    assert groups["xdut.xcore.xload.xr1"] == "load"
    assert groups["xdut.xcore.xbias.xmn1"] == "bias"
    assert groups["xdut.xlg.rseries"] == "coils"
    assert groups["rs"] == "source"


def test_term_of_an_unknown_element_fails(tmp_path):
    write_terms(tmp_path, LOW, HIGH)
    terms = tmp_path / "noise_terms.txt"
    terms.write_text(terms.read_text().replace("xdut.xcore.xbias.xmn1", "xdut.xcore.xbias.xmn9"))
    with pytest.raises(post.PostError, match="belongs to no element"):
        post.noise_budget(tmp_path, TEMP_C)


def test_missing_deck_fails(tmp_path):
    write_terms(tmp_path, LOW, HIGH)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(post.PostError):
        post.noise_budget(tmp_path, TEMP_C)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError):
        post.noise_budget(tmp_path, TEMP_C)


def test_missing_temperature_fails(tmp_path):
    write_terms(tmp_path, LOW, HIGH)
    with pytest.raises(post.PostError):
        post.noise_budget(tmp_path, None)


def test_budget_flag_prints_terms(tmp_path, capsys):
    write_terms(tmp_path, LOW, HIGH)
    (tmp_path / "noise_out.txt").write_text(" frequency onoise_psd\n" + "".join(
        f" {f:.10e} {1e-16:.10e}\n" for f in FREQS))
    (tmp_path / "noise_gain.txt").write_text(" frequency transfer\n" + "".join(
        f" {f:.10e} {5.0:.10e}\n" for f in FREQS))
    for name, freq, suffix in post.NOISE_POINTS:
        if suffix:
            (tmp_path / f"noise_out{suffix}.txt").write_text(
                f" frequency onoise_psd\n {freq:.10e} {1e-16:.10e}\n")
            (tmp_path / f"noise_gain{suffix}.txt").write_text(
                f" frequency transfer\n {freq:.10e} {5.0:.10e}\n")
    code = post.main(["noise", str(tmp_path), "--temp-c", "27", "--budget"])
    assert code == 0
    assert "fterm_m1_2440 = 0.9" in capsys.readouterr().out
