from pathlib import Path

import numpy as np
from PIL import Image
import pytest

from guestband import plots
from guestband.runs import RunError
from guestband.spicedata import SpiceDataError
from guestband.post import BOLTZMANN, RS, ZERO_CELSIUS

CASE = Path(__file__).parent / "cases" / "datasheet"


def write_sweep(folder, freq, gamma, transfer, psd):
    with open(folder / "sweep_ac.txt", "w") as out:
        out.write(" frequency gamma gamma transfer\n")
        for f, g, t in zip(freq, gamma, transfer):
            out.write(f" {f:.10e} {g.real:.10e} {g.imag:.10e} {t:.10e}\n")
    with open(folder / "sweep_noise.txt", "w") as out:
        out.write(" frequency onoise_psd\n")
        for f, n in zip(freq, psd):
            out.write(f" {f:.10e} {n:.10e}\n")


def test_known_sweep(tmp_path):
    freq = np.array([1e9, 2e9])
    gamma = np.array([0.1 + 0j, 0 - 0.5j])
    transfer = np.array([5.0, 2.5])
    temp_k = 27 + ZERO_CELSIUS
    source = 4 * BOLTZMANN * temp_k * RS * transfer ** 2
    # F = 2 at the first point and 4 at the second, referred to 290 K
    psd = source * (1 + np.array([1.0, 3.0]) * 290 / temp_k)
    write_sweep(tmp_path, freq, gamma, transfer, psd)
    curves = plots.sweep_curves(tmp_path, 27)
    assert curves["gain_db"] == pytest.approx(20 * np.log10([10.0, 5.0]), abs=1e-6)
    assert curves["s11_db"] == pytest.approx([-20.0, 20 * np.log10(0.5)], abs=1e-6)
    assert curves["nf_db"] == pytest.approx(10 * np.log10([2.0, 4.0]), abs=1e-6)


def test_mismatched_frequencies_fail(tmp_path):
    write_sweep(tmp_path, [1e9, 2e9], np.array([0.1, 0.1]), [1.0, 1.0], [1e-18, 1e-18])
    (tmp_path / "sweep_noise.txt").write_text(" frequency onoise_psd\n 1e9 1e-18\n 3e9 1e-18\n")
    with pytest.raises(ValueError):
        plots.sweep_curves(tmp_path, 27)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SpiceDataError):
        plots.sweep_curves(tmp_path, 27)


# DATASHEET CURVES

def test_missing_or_garbled_sweep_fails(tmp_path):
    corners = {"tt": {"temp": 27.0}}
    with pytest.raises(RunError):
        plots.corner_curves(tmp_path, corners)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "sweep_ac.txt").write_text(" frequency gamma gamma transfer\n 1e9 0.1 x 2\n")
    (tmp_path / "tt" / "sweep_noise.txt").write_text(" frequency onoise_psd\n 1e9 1e-18\n")
    with pytest.raises(RunError):
        plots.corner_curves(tmp_path, corners)


def test_missing_wake_fails(tmp_path):
    with pytest.raises(RunError):
        plots.wake_curves(tmp_path, 0.2e-6)


def test_two_tone_lines_meet_at_iip3():
    record = plots.read_two_tone(CASE / "model" / "tt" / "model_iip3.json")
    fundamental, im3 = plots.intercept_lines(record, np.array([-40.0, -10.0]))
    assert fundamental == pytest.approx([-22.0, 8.0])
    assert im3 == pytest.approx([-82.0, 8.0])


def test_garbled_two_tone_fails(tmp_path):
    text = (CASE / "model" / "tt" / "model_iip3.json").read_text()
    path = tmp_path / "model_iip3.json"
    path.write_text(text.replace('"iip3_dbm": -10.0,', ""))
    with pytest.raises(RunError):
        plots.read_two_tone(path)
    path.write_text(text.replace("-82.0", '"x"'))
    with pytest.raises(RunError):
        plots.read_two_tone(path)


# COMPRESSION

COMPRESSION = CASE / "large" / "model" / "tt" / "model_compression.json"


def test_compression_record_is_read():
    record = plots.read_compression(COMPRESSION)
    assert record["corner"] == "tt"
    assert record["levels_dbm"] == pytest.approx([-30, -26, -22, -18, -14, -10, -6])
    assert record["915"]["change_db"][3] == pytest.approx(-0.24)
    assert record["2440"]["p1db_dbm"] == pytest.approx(-9.9)
    assert record["915"]["transistors"]["levels_dbm"] == pytest.approx([-15.0])
    assert record["915"]["transistors"]["change_db"] == pytest.approx([-0.519])
    assert record["2440"]["transistors"]["change_db"].size == 0


@pytest.mark.parametrize("change", [
    ('"source": "model"', '"source": "transistors"'),                  # not the model's curves
    ('"p1db_2440_dbm": -9.9,', ""),                                    # a compression point missing
    ('"p1db_2440_dbm": -9.9', '"p1db_2440_dbm": NaN'),                 # not finite
    ("-30.0,", ""),                                                    # a level short
    ("-30.0,", "-20.0,"),                                              # levels out of order
    ("-0.015,", '"x",'),                                               # not a number
    ('"915": {', '"868": {'),                                          # unknown band
    ("-0.519", "-0.519, -0.8"),                                        # transistor points uneven
])
def test_garbled_compression_record_fails(tmp_path, change):
    text = COMPRESSION.read_text().replace("\n", " ")
    text = " ".join(text.split())
    assert change[0] in text
    path = tmp_path / "model_compression.json"
    path.write_text(text.replace(*change))
    with pytest.raises(RunError):
        plots.read_compression(path)


def test_missing_compression_record_fails(tmp_path):
    with pytest.raises(RunError):
        plots.read_compression(tmp_path / "model_compression.json")


def test_compression_plot_is_written(tmp_path):
    records = {"tt": plots.read_compression(COMPRESSION)}
    plots.plot_compression(records, {"tt": {"915": (-25.0, -0.06), "2440": (-25.0, -0.04)}},
                           tmp_path / "compression.png", ["note"])
    with Image.open(tmp_path / "compression.png") as image:
        assert image.size == (576, 378)
