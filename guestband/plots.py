import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from guestband import measure
from guestband.measure import MeasureError
from guestband.post import BOLTZMANN, RS, ZERO_CELSIUS
from guestband.spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "guestband_lna.sim.sweep" / "spec" / "sweep" / "tt"
BANDS_HZ = (0.915e9, 2.44e9)


def sweep_curves(folder, temp_c):
    """Gain over the incident wave, S11 and NF against frequency from one sweep run."""
    small = read_wrdata(folder / "sweep_ac.txt", ["frequency", "gamma", "transfer"])
    noise = read_wrdata(folder / "sweep_noise.txt", ["frequency", "onoise_psd"])
    freq = np.real(small["frequency"])
    if not np.allclose(freq, np.real(noise["frequency"]), rtol=1e-9):
        raise ValueError("the ac and noise sweeps have different frequencies")
    transfer = np.abs(small["transfer"])
    temp_k = temp_c + ZERO_CELSIUS
    n_source = 4 * BOLTZMANN * temp_k * RS * transfer ** 2
    return {
        "freq": freq,
        "gain_db": measure.gain_db(transfer, 1.0),
        "s11_db": 20 * np.log10(np.abs(small["gamma"])),
        "nf_db": measure.noise_figure_db(noise["onoise_psd"], n_source, temp_k),
    }


def plot(curves, output, label):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 6.5), dpi=90)
    ghz = curves["freq"] / 1e9
    for axis, key, name, limit in ((axes[0], "gain_db", "Gain (dB)", 10),
                                   (axes[1], "s11_db", "S11 (dB)", -7),
                                   (axes[2], "nf_db", "NF (dB)", 5.5)):
        axis.plot(ghz, curves[key], color="tab:blue")
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        for band in BANDS_HZ:
            axis.axvline(band / 1e9, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.3)
    axes[2].set_ylim(0, 12)
    axes[2].set_xlabel("Frequency (GHz)")
    axes[0].set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guestband.plots")
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--temp-c", type=float, default=27.0)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "sweep_tt.png")
    arguments = parser.parse_args(argv)
    try:
        curves = sweep_curves(arguments.run, arguments.temp_c)
    except (OSError, ValueError, SpiceDataError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plot(curves, arguments.output,
         "guestband_lna, extracted core, tt 1.8 V 27 C (signoff sim, bench sweep)")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
