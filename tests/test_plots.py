import numpy as np
import pytest

from guestband import plots
from guestband.spicedata import SpiceDataError
from guestband.post import BOLTZMANN, RS, ZERO_CELSIUS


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
