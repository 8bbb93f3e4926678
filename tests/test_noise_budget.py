import math

import pytest

from guestband import post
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


def share(term):
    """Output PSD that gives this F - 1 term against the source."""
    return term * SOURCE * 290.0 / TEMP_K


def write_terms(folder, terms_low, terms_high, total_scale=1.0):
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
    code = post.main(["noise", str(tmp_path), "--temp-c", "27", "--budget"])
    assert code == 0
    assert "fterm_m1_2440 = 0.9" in capsys.readouterr().out
