import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
from PIL import Image

from guestband import measure, post
from guestband.measure import MeasureError
from guestband.post import BOLTZMANN, RS, ZERO_CELSIUS
from guestband.runs import RunError, need, read_json
from guestband.spicedata import SpiceDataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "guestband_lna.sim.sweep" / "spec" / "sweep" / "tt"
BANDS_HZ = (0.915e9, 2.44e9)
DPI = 90
SHOWN_WAKE_US = 1.5             # after the edge, in the wake plot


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


# DATASHEET CURVES

def footer(figure, lines):
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6.5, color="dimgrey", ha="left",
                va="bottom")


def save(figure, output):
    """PNG in a 64-colour palette, a third the size of the full-colour file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(output, optimize=True)


def plot_corners(curves, output, note, limits, title, centres=(post.F_LOW, post.F_HIGH)):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.0), dpi=DPI)
    panels = (("gain_db", "Gain (dB)", limits["gain"]), ("s11_db", "S11 (dB)", limits["s11"]),
              ("nf_db", "NF (dB)", limits["nf"]))
    for axis, (key, label, limit) in zip(axes, panels):
        for corner, curve in curves.items():
            axis.plot(curve["freq"] / 1e9, curve[key], linewidth=1.0, label=corner)
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        for band in centres:
            axis.axvline(band / 1e9, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[2].set_ylim(0, 12)
    axes[2].set_xlabel("Frequency (GHz)")
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, ncol=5, loc="upper center",
                  bbox_to_anchor=(0.5, 0.955), frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.045, 1, 0.95))
    footer(figure, note)
    save(figure, output)


def corner_curves(folder, corners, suffix=""):
    """Sweep curves of every corner of one sweep run."""
    try:
        return {corner: sweep_curves(Path(folder) / (corner + suffix), setting["temp"])
                for corner, setting in corners.items()}
    except (OSError, ValueError, SpiceDataError, MeasureError) as error:
        raise RunError(f"sweep run: {error}") from None


def wake_curves(folder, edge):
    """Drain current over its 5 us value and 2.44 GHz gain after the EN edge."""
    try:
        curves = post.wake_curves(folder, edge)
    except (SpiceDataError, MeasureError, post.PostError) as error:
        raise RunError(f"wake run: {error}") from None
    return {"current_time": curves["current_time"] - edge, "current": curves["current"],
            "gain_time": curves["gain_time"] - edge, "gain_db": curves["gain_db"],
            "gain_reference": float(np.interp(curves["reference"], curves["gain_time"],
                                              curves["gain_db"]))}


def plot_wake(curves, settle, output, note, title):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=DPI)
    shown = curves["current_time"] <= SHOWN_WAKE_US * 1e-6
    axes[0].plot(curves["current_time"][shown] * 1e6, curves["current"][shown], linewidth=1.0)
    axes[0].axhspan(1 - post.CURRENT_BAND, 1 + post.CURRENT_BAND, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("Drain current\nover 5 us value")
    axes[0].set_ylim(0, 1.3)
    shown = curves["gain_time"] <= SHOWN_WAKE_US * 1e-6
    axes[1].plot(curves["gain_time"][shown] * 1e6, curves["gain_db"][shown], linewidth=1.0)
    reference = curves["gain_reference"]
    axes[1].axhspan(reference - post.GAIN_BAND_DB, reference + post.GAIN_BAND_DB,
                    color="tab:green", alpha=0.15)
    axes[1].set_ylabel("2.44 GHz gain (dB)")
    axes[1].set_ylim(reference - 20, reference + 5)
    axes[1].set_xlabel("Time after the EN edge (us)")
    for axis, key in zip(axes, ("current", "gain")):
        axis.axvline(settle[key], color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, note)
    save(figure, output)


def read_two_tone(path):
    record = read_json(path)
    where = str(path)
    series = {}
    for key in ("pin_dbm", "fund_dbm", "im3_dbm"):
        values = need(record, key, list, where)
        try:
            series[key] = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise RunError(f"{where}: {key!r} holds a value that is not a number") from None
        if series[key].size < 2 or not np.all(np.isfinite(series[key])):
            raise RunError(f"{where}: {key!r} needs two finite levels or more")
    if not (series["pin_dbm"].size == series["fund_dbm"].size == series["im3_dbm"].size):
        raise RunError(f"{where}: pin_dbm, fund_dbm and im3_dbm differ in length")
    series["iip3_dbm"] = need(record, "iip3_dbm", float, where)
    series["corner"] = need(record, "corner", str, where)
    return series


def intercept_lines(series, p_in):
    """1:1 line through the lowest fundamental and 3:1 line meeting it at IIP3."""
    lowest = int(np.argmin(series["pin_dbm"]))
    offset = series["fund_dbm"][lowest] - series["pin_dbm"][lowest]
    iip3 = series["iip3_dbm"]
    return p_in + offset, 3 * (p_in - iip3) + iip3 + offset


def plot_two_tone(records, output, note):
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=DPI)
    top = max(record["iip3_dbm"] for record in records) + 5
    for index, record in enumerate(records):
        color = f"C{index}"
        p_in = np.linspace(min(record["pin_dbm"]) - 10, top, 50)
        fundamental, im3 = intercept_lines(record, p_in)
        axis.plot(record["pin_dbm"], record["fund_dbm"], "o", color=color,
                  label=f"{record['corner']} fundamental")
        axis.plot(record["pin_dbm"], record["im3_dbm"], "s", color=color, fillstyle="none",
                  label=f"{record['corner']} IM3")
        axis.plot(p_in, fundamental, "-", color=color, linewidth=0.8)
        axis.plot(p_in, im3, "--", color=color, linewidth=0.8)
        axis.plot([record["iip3_dbm"]], [record["iip3_dbm"] + fundamental[0] - p_in[0]], "x",
                  color=color, markersize=9, label=f"{record['corner']} IIP3 {record['iip3_dbm']:.1f} dBm")
    axis.set_xlabel("Input power per tone (dBm)")
    axis.set_ylabel("Output per tone (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("guestband_lna two tones near 2.44 GHz, model", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, note)
    save(figure, output)


COMPRESSION_BANDS = (("915", "915 MHz"), ("2440", "2.44 GHz"))


def finite_series(record, key, where, least=1):
    try:
        series = np.array(need(record, key, list, where), dtype=float)
    except (TypeError, ValueError):
        raise RunError(f"{where}: {key!r} holds a value that is not a number") from None
    if series.ndim != 1 or series.size < least or not np.all(np.isfinite(series)):
        raise RunError(f"{where}: {key!r} needs {least} finite values or more")
    return series


def read_compression(path):
    """Gain change of the model alone against input level at each centre, its 1 dB compression
    points and the transistor points, from a model run's model_compression.json."""
    record = read_json(path)
    where = str(path)
    if need(record, "source", str, where) != "model":
        raise RunError(f"{where}: the curves are not from the model")
    levels = finite_series(record, "levels_dbm", where, least=2)
    if np.any(np.diff(levels) <= 0):
        raise RunError(f"{where}: levels_dbm does not rise")
    transistors = need(record, "transistors", dict, where)
    unknown = sorted(set(transistors) - {band for band, _ in COMPRESSION_BANDS})
    if unknown:
        raise RunError(f"{where}: transistor points of an unknown band {', '.join(unknown)}")

    found = {"corner": need(record, "corner", str, where), "levels_dbm": levels}
    for band, _ in COMPRESSION_BANDS:
        change = finite_series(record, f"change_{band}_db", where, least=2)
        if change.size != levels.size:
            raise RunError(f"{where}: change_{band}_db and levels_dbm differ in length")
        points = {"levels_dbm": np.array([]), "change_db": np.array([])}
        if band in transistors:
            points = {key: finite_series(transistors[band], key, f"{where} transistors {band}")
                      for key in points}
            if points["levels_dbm"].size != points["change_db"].size:
                raise RunError(f"{where}: the transistor points at {band} differ in length")
        found[band] = {"change_db": change, "transistors": points,
                       "p1db_dbm": need(record, f"p1db_{band}_dbm", float, where)}
    return found


def plot_compression(records, large_points, output, note):
    """Gain change at both centres against input level, a colour a corner: the model as
    curves, the transistors as points."""
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(6.4, 4.2), dpi=DPI)
    for axis, (band, label) in zip(axes, COMPRESSION_BANDS):
        for index, (corner, record) in enumerate(records.items()):
            color = f"C{index}"
            found = record[band]
            axis.plot(record["levels_dbm"], found["change_db"], color=color, linewidth=1.0,
                      label=corner)
            axis.plot(found["transistors"]["levels_dbm"], found["transistors"]["change_db"], "o",
                      color=color)
            level, change = large_points[corner][band]
            axis.plot([level], [change], "s", color=color, fillstyle="none")
            axis.axvline(found["p1db_dbm"], color=color, linestyle=":", linewidth=0.8)
        axis.axhline(-1, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Gain change (dB)")
    handles, labels = axes[0].get_legend_handles_labels()
    keys = [Line2D([], [], color="black", linewidth=1.0),
            Line2D([], [], color="black", marker="o", linestyle="none"),
            Line2D([], [], color="black", marker="s", fillstyle="none", linestyle="none")]
    figure.legend(handles + keys, labels + ["model", "transistors, model bench",
                                            "transistors, large bench"],
                  fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, 0.95), frameon=False)
    figure.suptitle("guestband_lna gain compression, model curves and extracted core points",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 0.88))
    footer(figure, note)
    save(figure, output)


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
