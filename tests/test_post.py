import math
from pathlib import Path
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from guestband import post
from guestband.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
F_LOW, F_HIGH, F_GNSS = 915e6, 2.44e9, 1575.42e6


def write_wrdata(path, columns):
    """Real columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    header = "".join(f" {name:<15}" for name in names)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def run(capsys, *arguments):
    code = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else captured.err


# STABILITY

def test_stability_figures_of_a_real_sp_run(tmp_path, capsys):
    shutil.copy(CASES / "sp_tee.txt", tmp_path / "sparams.txt")
    code, result = run(capsys, "stability", tmp_path)
    assert code == 0
    data = read_wrdata(CASES / "sp_tee.txt")
    s = np.array([[[a, b], [c, d]] for a, b, c, d in
                  zip(data["S_1_1"], data["S_1_2"], data["S_2_1"], data["S_2_2"])])
    network = skrf.Network(frequency=skrf.Frequency.from_f(data["frequency"], unit="Hz"), s=s)
    assert result["k_min"] == pytest.approx(np.min(network.stability), rel=1e-5)
    assert result["delta_max"] == pytest.approx(
        np.max(np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])), rel=1e-5)


def test_stability_without_s22_fails(tmp_path, capsys):
    lines = (CASES / "sp_tee.txt").read_text().splitlines()
    (tmp_path / "sparams.txt").write_text(
        "\n".join(line.replace("S_2_2", "S_3_3") for line in lines) + "\n")
    code, error = run(capsys, "stability", tmp_path)
    assert code == 1 and "S_2_2" in error


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    code, error = run(capsys, "stability", tmp_path / "absent")
    assert code == 1 and "no such file" in error
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["stability"]) == 2


# TOUCHSTONE

def series_resistor(resistance):
    """S11 and S21 of a series resistor between two 50 ohm ports."""
    return resistance / (resistance + 100), 100 / (resistance + 100)


def stability_run(folder, freq, resistance=30.0, block=1e-9, load=100e-15):
    """A stability run of a series resistor seen through the bench's mixer load and DC block."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    reflect, through = series_resistor(resistance)
    device = np.tile(np.array([[reflect, through], [through, reflect]]), (len(freq), 1, 1))
    whole = skrf.Network(frequency=frequency, s=device, z0=50)
    for part in (post.shunt_block(freq, load), post.series_block(freq, block)):
        whole = whole ** skrf.Network(frequency=frequency, s=part, z0=50)
    lines = [" frequency" + "".join(f" {name} {name}" for name in ("S_1_1", "S_1_2", "S_2_1",
                                                                    "S_2_2"))]
    for index, f in enumerate(freq):
        fields = [f] + [part for value in whole.s[index].ravel()
                        for part in (value.real, value.imag)]
        lines.append(" ".join(f"{field:.12e}" for field in fields))
    (folder / "sparams.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text("* deck\nCmixer rfout 0 100f\nCblock rfout p2 1n\n")


def test_dc_block_and_mixer_load_are_taken_out(tmp_path):
    freq = np.array([0.1e9, 1e9, 5e9])
    stability_run(tmp_path, freq)
    network = post.amplifier_network(tmp_path)
    reflect, through = series_resistor(30.0)
    assert network.s[:, 0, 0] == pytest.approx(np.full(3, reflect), abs=1e-9)
    assert network.s[:, 1, 0] == pytest.approx(np.full(3, through), abs=1e-9)
    assert network.s[:, 1, 1] == pytest.approx(np.full(3, reflect), abs=1e-9)


def test_shunt_capacitor_of_known_admittance():
    # omega*C*50 = 2, so Y*z0 = 2j
    freq = np.array([1e9])
    capacitance = 2 / (2 * math.pi * 1e9 * 50)
    s = post.shunt_block(freq, capacitance)[0]
    assert s[0, 0] == pytest.approx(-2j / (2 + 2j))
    assert s[1, 0] == pytest.approx(2 / (2 + 2j))
    assert abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 == pytest.approx(1)


def test_dc_block_and_load_must_be_named(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\nCblock rfout p2 1n\n")
    assert post.deck_capacitance(tmp_path / "run.sp", "Cblock") == pytest.approx(1e-9)
    with pytest.raises(post.PostError):
        post.deck_capacitance(tmp_path / "run.sp", "Cmixer")
    with pytest.raises(post.PostError):
        post.deck_capacitance(tmp_path / "absent.sp", "Cblock")


def touchstone_tree(root):
    """A git tree with a configuration of two corners."""
    (root / "signoff").mkdir()
    (root / "signoff" / "guestband_lna.toml").write_text(
        '[library]\nlayout = "build/layout/guestband_core.gds"\n\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n'
        'res = "high"\ncap = "high"\n')
    for arguments in (["init", "-q"], ["add", "signoff"],
                      ["-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q",
                       "-m", "configuration"]):
        subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True)


def test_touchstone_files_of_an_existing_run(tmp_path):
    root, run_folder, output = tmp_path / "tree", tmp_path / "run", tmp_path / "s2p"
    root.mkdir()
    touchstone_tree(root)
    freq = np.array([0.5e9, 1e9, 2e9, 4e9])
    stability_run(run_folder / "tt", freq, resistance=30.0)
    stability_run(run_folder / "ss_cold", freq, resistance=60.0)
    post.write_s2p(root, output, run_folder)
    assert sorted(path.name for path in output.iterdir()) == ["guestband_lna_ss_cold.s2p",
                                                              "guestband_lna_tt.s2p"]
    for corner, resistance in (("tt", 30.0), ("ss_cold", 60.0)):
        network = skrf.Network(str(output / f"guestband_lna_{corner}.s2p"))
        reflect, through = series_resistor(resistance)
        assert network.f == pytest.approx(freq)
        assert network.s[:, 0, 0] == pytest.approx(np.full(4, reflect), abs=1e-9)
        assert network.s[:, 1, 0] == pytest.approx(np.full(4, through), abs=1e-9)
    comments = (output / "guestband_lna_ss_cold.s2p").read_text()
    assert "extracted core (capacitance only) with the three coils" in comments
    assert "corner ss_cold: ss, 1.62 V, -40 C, res high, cap high" in comments
    assert "revision unknown (an existing run folder was given)" in comments
    assert "the 1 nF DC block at port 2 and the 100 fF mixer load" in comments


def test_touchstone_of_a_missing_run_fails(tmp_path, capsys, monkeypatch):
    root = tmp_path / "tree"
    root.mkdir()
    touchstone_tree(root)
    monkeypatch.setattr(post.runs, "ROOT", root)
    code = post.main(["s2p", "--run", str(tmp_path / "absent"), "--output", str(tmp_path / "s2p")])
    assert code == 1 and "absent" in capsys.readouterr().err
    assert not list(tmp_path.glob("s2p/*.s2p"))


# WAKE

EDGE = 0.2e-6
TAU_CURRENT = 100e-9
TAU_GAIN = 100e-9
SOURCE_OPEN = 0.004
RL_DROP = 0.63
CURRENT_STEP = 0.1e-9
TONE_STEP = 1 / F_HIGH / 16
GAIN_SPAN = (0.18e-6, 0.82e-6)
REFERENCE_SPAN = (5.15e-6, 5.22e-6)
FC_WIDTH = 0.45e-6
WAKE_FILES = ("wake_current.txt", "wake_gain.txt", "wake_reference.txt")


def wake_current(t, scale, bump_at):
    current = scale * (1 - np.exp(-np.clip(t - EDGE, 0.0, None) / TAU_CURRENT))
    if bump_at is not None:
        current = current * np.where((t > EDGE + bump_at - 20e-9) & (t < EDGE + bump_at), 1.05, 1.0)
    return current


def wake_case(folder, current_stop=EDGE + 5.2e-6, gain_span=GAIN_SPAN,
              reference_span=REFERENCE_SPAN, current_scale=1.0, bump_at=440e-9,
              reference_gain_db=15.0, fc_width=FC_WIDTH, tone=F_HIGH):
    """The three runs of the wake bench: current without a tone, gain, and the 5 us reference."""
    t = np.arange(0.0, current_stop, CURRENT_STEP)
    vdd = np.full_like(t, 1.8)
    fc = np.where((t > EDGE + 5e-9) & (t < EDGE + fc_width), 1.8, 0.0)
    write_wrdata(folder / "wake_current.txt", {
        "time": t, "vdd": vdd, "rfout": vdd - RL_DROP * wake_current(t, current_scale, bump_at),
        "fc": fc})
    for name, (start, stop), gain_db in (("wake_gain.txt", gain_span, 15.0),
                                         ("wake_reference.txt", reference_span, reference_gain_db)):
        t = np.arange(start, stop, TONE_STEP)
        gain = 10 ** (gain_db / 20) * (1 - np.exp(-np.clip(t - EDGE, 0.0, None) / TAU_GAIN))
        # each run starts its tone at its own time zero
        wave = np.sin(2 * np.pi * tone * (t - start))
        write_wrdata(folder / name, {"time": t, "rfout": 1.2 - gain * SOURCE_OPEN / 2 * wave,
                                     "src": SOURCE_OPEN * wave})


def gain_settle(reference_gain_db):
    """Time after the edge at which the gain enters 1 dB around the reference."""
    low = 10 ** ((reference_gain_db - 1.0 - 15.0) / 20)
    return -TAU_GAIN * math.log(1 - low)


def test_wake_settle_times_are_the_last_exits(tmp_path, capsys):
    wake_case(tmp_path)
    code, result = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 0
    # the 5% bump ends 440 ns after the edge, after the first entry at tau ln 50 (391 ns)
    assert result["id_settle_us"] == pytest.approx(0.440, abs=0.001)
    # one 24-period block of slack
    assert result["gain_settle_us"] == pytest.approx(gain_settle(15.0) * 1e6, abs=0.0099)


def test_wake_gain_band_lies_around_the_reference_run(tmp_path, capsys):
    wake_case(tmp_path, reference_gain_db=15.5)
    code, result = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 0
    assert result["gain_settle_us"] == pytest.approx(gain_settle(15.5) * 1e6, abs=0.0099)
    assert gain_settle(15.5) - gain_settle(15.0) > 0.05e-6

    curves = post.wake_curves(tmp_path, EDGE)
    assert np.all(np.diff(curves["gain_time"]) > 0)
    assert np.interp(curves["reference"], curves["gain_time"], curves["gain_db"]) == \
        pytest.approx(15.5, abs=0.01)
    assert curves["gain_db"][0] < 15.0 - 20.0
    assert curves["current"][-1] == pytest.approx(1.0, abs=1e-6)


def test_wake_current_without_the_bump_settles_at_tau_ln_50(tmp_path, capsys):
    wake_case(tmp_path, bump_at=None)
    code, result = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 0
    assert result["id_settle_us"] == pytest.approx(TAU_CURRENT * math.log(50) * 1e6, abs=0.001)


def test_wake_with_band_high_reads_the_gnss_tone(tmp_path, capsys):
    wake_case(tmp_path, tone=F_GNSS, reference_gain_db=15.5)
    code, result = run(capsys, "wake", tmp_path, "--edge", EDGE, "--band", 1)
    assert code == 0
    # one 16-period block of slack at 1575.42 MHz
    assert result["gain_settle_us"] == pytest.approx(gain_settle(15.5) * 1e6, abs=0.0102)
    assert result["id_settle_us"] == pytest.approx(0.440, abs=0.001)
    curves = post.wake_curves(tmp_path, EDGE, 1)
    assert curves["block"] == pytest.approx(16 / F_GNSS)
    assert np.interp(curves["reference"], curves["gain_time"], curves["gain_db"]) == \
        pytest.approx(15.5, abs=0.01)


def test_wake_takes_the_band_from_the_environment(tmp_path, capsys, monkeypatch):
    wake_case(tmp_path, tone=F_GNSS)
    monkeypatch.setenv("SIGNOFF_BAND", "1.0")
    code, result = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 0
    assert result["gain_settle_us"] == pytest.approx(gain_settle(15.0) * 1e6, abs=0.0102)
    monkeypatch.setenv("SIGNOFF_BAND", "0")
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and "source tone is at" in error


@pytest.mark.parametrize("tone, band, found, read", [
    (F_GNSS, 0, 1.57542e9, 2.44e9), (F_HIGH, 1, 2.44e9, 1.57542e9)])
def test_wake_fails_when_the_tone_is_not_the_band_read(tmp_path, capsys, tone, band, found, read):
    wake_case(tmp_path, tone=tone)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE, "--band", band)
    assert code == 1 and "wake_gain.txt" in error
    assert f"source tone is at {found:.6g} Hz, not at the {read:.6g} Hz read" in error


def test_wake_fails_for_a_band_it_does_not_know(tmp_path, capsys):
    wake_case(tmp_path)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE, "--band", 0.5)
    assert code == 1 and "BAND is 0.5" in error


@pytest.mark.parametrize("bump_at, reference_gain_db, what", [
    (0.58e-6, 15.0, "drain current"), (None, 17.0, "gain")])
def test_wake_fails_when_nothing_shows_the_gain_settled(tmp_path, capsys, bump_at,
                                                        reference_gain_db, what):
    wake_case(tmp_path, bump_at=bump_at, reference_gain_db=reference_gain_db)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and f"the {what} settles" in error and "too short" in error


def test_wake_gain_run_must_outlast_the_fast_charge_pulse(tmp_path, capsys):
    wake_case(tmp_path, fc_width=0.6e-6)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and "after FC falls at" in error
    assert float(error.split("FC falls at ")[1].split()[0]) == pytest.approx(0.8, abs=0.001)
    wake_case(tmp_path, fc_width=6e-6)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and "FC is still high" in error


def test_wake_fails_short_of_five_microseconds(tmp_path, capsys):
    wake_case(tmp_path, current_stop=EDGE + 4.9e-6)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and "short of" in error


def test_wake_fails_for_a_dead_bias(tmp_path, capsys):
    wake_case(tmp_path, current_scale=0.0, bump_at=None)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and "bias is dead" in error


@pytest.mark.parametrize("name", WAKE_FILES)
def test_wake_fails_without_any_of_its_files(tmp_path, capsys, name):
    wake_case(tmp_path)
    (tmp_path / name).unlink()
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and name in error and "no such file" in error


@pytest.mark.parametrize("name, damage, message", [
    ("wake_current.txt", lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:],
     "could not convert"),
    ("wake_gain.txt", lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:],
     "fields"),
    ("wake_reference.txt", lambda lines: [lines[0].replace("src", "vin")] + lines[1:], "no vector src"),
])
def test_wake_fails_on_a_garbled_file(tmp_path, capsys, name, damage, message):
    wake_case(tmp_path)
    path = tmp_path / name
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and name in error and message in error


@pytest.mark.parametrize("spans, message", [
    ({"reference_span": (5.45e-6, 5.52e-6)}, "outside wake_current.txt"),
    ({"reference_span": (5.19e-6, 5.26e-6)}, "miss the reference"),
    ({"gain_span": (0.21e-6, 0.82e-6)}, "wake_gain.txt starts"),
])
def test_wake_fails_on_a_gap_between_the_runs(tmp_path, capsys, spans, message):
    wake_case(tmp_path, **spans)
    code, error = run(capsys, "wake", tmp_path, "--edge", EDGE)
    assert code == 1 and message in error


# FUNCTION

def function_case(folder, gain_low_db, gain_high_db, edge=0.3e-6):
    t = np.arange(edge + 0.98e-6, edge + 1.22e-6, 1 / F_HIGH / 16)
    low = 0.004 * np.sin(2 * np.pi * F_LOW * t + 0.3)
    high = 0.006 * np.cos(2 * np.pi * F_HIGH * t)
    write_wrdata(folder / "function.txt", {
        "time": t,
        "rfout": 1.2 - 10 ** (gain_low_db / 20) * low / 2 - 10 ** (gain_high_db / 20) * high / 2,
        "src": low + high,
    })
    return edge


@pytest.mark.parametrize("low, high", [(24.0, 15.0), (12.0, 16.5)])
def test_function_gains_and_the_lesser(tmp_path, capsys, low, high):
    edge = function_case(tmp_path, low, high)
    code, result = run(capsys, "function", tmp_path, "--edge", edge)
    assert code == 0
    assert result["gain_915_db"] == pytest.approx(low, abs=0.02)
    assert result["gain_2440_db"] == pytest.approx(high, abs=0.02)
    assert result["gain_min_db"] == pytest.approx(min(low, high), abs=0.02)


def test_function_fails_when_the_window_is_not_in_the_data(tmp_path, capsys):
    edge = function_case(tmp_path, 24.0, 15.0)
    code, error = run(capsys, "function", tmp_path, "--edge", edge + 0.1e-6)
    assert code == 1 and "outside" in error


def test_function_fails_without_rfout(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 11)
    write_wrdata(tmp_path / "function.txt", {"time": t, "src": t})
    code, error = run(capsys, "function", tmp_path, "--edge", 0.3e-6)
    assert code == 1 and "rfout" in error


# REWAKE

def rewake_case(folder, edge=2.0e-6, low=50e-9, stop=7.3e-6):
    t = np.arange(0.0, stop, 1 / F_HIGH / 8)
    after = np.clip(t - (edge + low), 0.0, None)
    current = np.where((t > edge) & (t < edge + low), 0.3, 1 - 0.7 * np.exp(-after / TAU_CURRENT))
    current = np.where(t <= edge, 1.0, current)
    vdd = np.full_like(t, 1.8)
    write_wrdata(folder / "rewake.txt", {"time": t, "vdd": vdd, "rfout": vdd - RL_DROP * current})


def test_rewake_settles_after_the_low_pulse(tmp_path, capsys):
    rewake_case(tmp_path)
    code, result = run(capsys, "rewake", tmp_path, "--edge", 2.0e-6)
    assert code == 0
    expected = 50e-9 + TAU_CURRENT * math.log(0.7 / 0.02)
    assert result["id_settle_us"] == pytest.approx(expected * 1e6, abs=0.001)


def test_rewake_fails_short_of_five_microseconds(tmp_path, capsys):
    rewake_case(tmp_path, stop=6.9e-6)
    code, error = run(capsys, "rewake", tmp_path, "--edge", 2.0e-6)
    assert code == 1 and "short of" in error


# NOISE

def test_noise_figure_of_a_matched_resistor_at_27_c(capsys):
    code, result = run(capsys, "noise", CASES / "noise", "--temp-c", 27)
    assert code == 0
    expected = 10 * math.log10(1 + 300.15 / 290)
    for name in ("nf_915_db", "nf_2440_db", "nf_868_db", "nf_1575_db", "nf_2380_db"):
        assert result[name] == pytest.approx(expected, abs=1e-4)


NOISE_CASE = {"": {915e6: (5.0, 2.0), 1677.5e6: (4.0, 9.0), 2.44e9: (3.0, 4.0)},
              "_868": {868e6: (6.0, 1.0)}, "_1575": {F_GNSS: (7.0, 1.5)},
              "_2380": {2.38e9: (2.5, 5.0)}}


def noise_case(folder, temp_c=27.0):
    """Each point with its own transfer and NF (dB), so a point read from another file shows."""
    temp_k = temp_c + 273.15
    for suffix, points in NOISE_CASE.items():
        freq = np.array(list(points))
        transfer = np.array([value[0] for value in points.values()])
        factor = 10 ** (np.array([value[1] for value in points.values()]) / 10)
        source = 4 * post.BOLTZMANN * temp_k * post.RS * transfer ** 2
        psd = source * (1 + (factor - 1) * 290 / temp_k)
        write_wrdata(folder / f"noise_out{suffix}.txt", {"frequency": freq, "onoise_psd": psd})
        write_wrdata(folder / f"noise_gain{suffix}.txt", {"frequency": freq, "transfer": transfer})


def test_noise_figure_at_every_point_from_its_own_files(tmp_path, capsys):
    noise_case(tmp_path)
    code, result = run(capsys, "noise", tmp_path, "--temp-c", 27)
    assert code == 0
    expected = {"nf_915_db": 2.0, "nf_2440_db": 4.0, "nf_868_db": 1.0, "nf_1575_db": 1.5,
                "nf_2380_db": 5.0}
    assert {name: result[name] for name in expected} == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("suffix", ["_868", "_1575", "_2380"])
def test_noise_fails_without_a_point_file(tmp_path, capsys, suffix):
    noise_case(tmp_path)
    (tmp_path / f"noise_gain{suffix}.txt").unlink()
    code, error = run(capsys, "noise", tmp_path, "--temp-c", 27)
    assert code == 1 and f"noise_gain{suffix}.txt" in error and "no such file" in error


def test_noise_fails_when_a_point_is_at_another_frequency(tmp_path, capsys):
    noise_case(tmp_path)
    write_wrdata(tmp_path / "noise_out_1575.txt", {"frequency": np.array([1.5e9]),
                                                   "onoise_psd": np.array([1e-17])})
    code, error = run(capsys, "noise", tmp_path, "--temp-c", 27)
    assert code == 1 and "noise_out_1575.txt has no single point at 1.57542e+09 Hz" in error


def test_noise_fails_on_a_garbled_point_file(tmp_path, capsys):
    noise_case(tmp_path)
    (tmp_path / "noise_out_2380.txt").write_text(" frequency onoise_psd\n 2.38e9 nan-ish\n")
    code, error = run(capsys, "noise", tmp_path, "--temp-c", 27)
    assert code == 1 and "noise_out_2380.txt" in error


def test_noise_takes_the_corner_temperature(capsys, monkeypatch):
    # The stored PSD comes from a 27 C run, so at 85 C the source share grows
    # and Nout/Nsource drops to 2*300.15/358.15.
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    code, result = run(capsys, "noise", CASES / "noise")
    assert code == 0
    ratio = 2 * 300.15 / 358.15
    expected = 10 * math.log10(1 + (ratio - 1) * 358.15 / 290)
    assert result["nf_915_db"] == pytest.approx(expected, abs=1e-4)


def test_noise_without_a_temperature_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, error = run(capsys, "noise", CASES / "noise")
    assert code == 1 and "temperature" in error


def test_noise_without_the_gain_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "noise" / "noise_out.txt", tmp_path)
    code, error = run(capsys, "noise", tmp_path, "--temp-c", 27)
    assert code == 1 and "noise_gain.txt" in error


def test_command_line_exit_codes(tmp_path):
    good = subprocess.run([sys.executable, "-m", "guestband.post", "noise", str(CASES / "noise"),
                           "--temp-c", "27"], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.startswith("nf_915_db = ")
    bad = subprocess.run([sys.executable, "-m", "guestband.post", "wake", str(tmp_path),
                          "--edge", "1e-6"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "wake_current.txt" in bad.stderr


# BAND CHANGE

RISE, FALL = 0.5e-6, 4.5e-6
TAU_BAND = 0.4e-6
DROP = {"low": 0.6116, "high": 0.6115}
GATE = {"low": 0.7492, "high": 0.7490}


def band_case(folder, id_steps=(0.2, 0.1), vg_steps=(0.04, -0.02), stop=8e-6,
              rise=RISE, fall=FALL, scale=1.0):
    """Drain current and gate bias that settle exponentially after each BAND edge.

    Each step is the relative current error, or the gate bias error in V, just after its edge.
    """
    t = np.linspace(0.0, stop, round(stop / 2e-9) + 1)
    vdd = np.full_like(t, 1.8)
    high = (t >= rise) & (t < fall)
    drop = np.where(high, DROP["high"], DROP["low"])
    gate = np.where(high, GATE["high"], GATE["low"])
    for edge, until, id_step, vg_step in ((rise, fall, id_steps[0], vg_steps[0]),
                                          (fall, stop, id_steps[1], vg_steps[1])):
        inside = (t >= edge) & (t < until)
        decay = np.where(inside, np.exp(-np.clip(t - edge, 0.0, None) / TAU_BAND), 0.0)
        drop = drop * (1 + id_step * decay)
        gate = gate + vg_step * decay
    write_wrdata(folder / "band.txt", {"time": t, "vdd": vdd, "rfout": vdd - scale * drop,
                                       "ng": gate, "band": np.where(high, 1.8, 0.0)})


def band_error(step):
    """Error 1 us after the edge, where each reading window opens and the decay is largest."""
    return abs(step) * math.exp(-1e-6 / TAU_BAND)


@pytest.mark.parametrize("id_steps, vg_steps", [
    ((0.2, 0.1), (0.04, -0.02)), ((0.1, -0.2), (-0.02, 0.04))])
def test_band_errors_after_both_edges_and_the_worse(tmp_path, capsys, id_steps, vg_steps):
    band_case(tmp_path, id_steps=id_steps, vg_steps=vg_steps)
    code, result = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 0
    for direction, id_step, vg_step in zip(("rise", "fall"), id_steps, vg_steps):
        assert result[f"band_id_{direction}_pct"] == \
            pytest.approx(100 * band_error(id_step), rel=0.01)
        assert result[f"band_vg_{direction}_mv"] == \
            pytest.approx(1e3 * band_error(vg_step), rel=0.01)
    assert result["band_id_error_pct"] == pytest.approx(100 * band_error(0.2), rel=0.01)
    assert result["band_vg_error_mv"] == pytest.approx(1e3 * band_error(0.04), rel=0.01)


def test_band_settled_value_is_that_of_each_state(tmp_path, capsys):
    # A step between the states alone, read against one state's value, would show 0.016%.
    band_case(tmp_path, id_steps=(0.0, 0.0), vg_steps=(0.0, 0.0))
    code, result = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 0
    assert result["band_id_error_pct"] < 1e-6 and result["band_vg_error_mv"] < 1e-6


@pytest.mark.parametrize("rise, fall, message", [
    (0.6e-6, FALL, "BAND should rise once at 6e-07 s, found 4.99e-07"),
    (RISE, 4.4e-6, "BAND should fall once at 4.4e-06 s, found 4.50"),
    (FALL, RISE, "BAND should rise once at 4.5e-06 s, found 4.99e-07"),
])
def test_band_fails_on_edges_the_data_does_not_show(tmp_path, capsys, rise, fall, message):
    band_case(tmp_path)
    code, error = run(capsys, "band", tmp_path, "--rise", rise, "--fall", fall)
    assert code == 1 and message in error


def test_band_fails_when_the_high_state_has_no_settled_window(tmp_path, capsys):
    band_case(tmp_path, fall=3.9e-6, stop=7.4e-6)
    code, error = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", 3.9e-6)
    assert code == 1 and "leave no settled window" in error


def test_band_fails_short_of_the_last_settled_window(tmp_path, capsys):
    band_case(tmp_path, stop=7.9e-6)
    code, error = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 1 and "outside the data" in error


def test_band_fails_for_a_dead_bias(tmp_path, capsys):
    band_case(tmp_path, scale=0.0)
    code, error = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 1 and "bias is dead" in error


def test_band_fails_without_its_file(tmp_path, capsys):
    code, error = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 1 and "band.txt" in error and "no such file" in error


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:], "could not convert"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:], "fields"),
    (lambda lines: [lines[0].replace("ng", "gate")] + lines[1:], "no vector ng"),
])
def test_band_fails_on_a_garbled_file(tmp_path, capsys, damage, message):
    band_case(tmp_path)
    path = tmp_path / "band.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, error = run(capsys, "band", tmp_path, "--rise", RISE, "--fall", FALL)
    assert code == 1 and "band.txt" in error and message in error


# LARGE SIGNALS

OP_MA = 4.4
LARGE_STEP = 20e-12


def large_record(folder, run, tones, current_rise=0.0, lead_ma=OP_MA, stop=51.7e-9):
    """One run of the large-signal decks: tones {freq: amplitude at RFOUT} after the lead-in."""
    t = np.arange(int(round(stop / LARGE_STEP)) + 1) * LARGE_STEP
    on = t >= post.LARGE_LEAD
    rfout = 1.2 + sum(amplitude * np.sin(2 * np.pi * freq * (t - post.LARGE_LEAD)) * on
                      for freq, amplitude in tones.items())
    current = np.where(on, OP_MA + current_rise, lead_ma)
    write_wrdata(folder / f"large_{run}.txt", {"time": t, "v(rfout)": rfout,
                                              "i(Vdd)": -1e-3 * current})


def large_case(folder, low_change=0.9, high_change=1.1, alone_change=(0.8, 1.05)):
    """BAND-low runs whose wanted tones move by the given amplitude ratios; gain 10 at both."""
    write_wrdata(folder / "large_op.txt", {"idd_op_ma": np.array([OP_MA])})
    small = 10 * 2e-3
    large_record(folder, "reference", {F_LOW: small, F_HIGH: small})
    large_record(folder, "block_by_915", {F_LOW: 10 * 10e-3, F_HIGH: small * low_change},
                 current_rise=0.44)
    large_record(folder, "block_by_2440", {F_LOW: small * high_change, F_HIGH: 10 * 10e-3})
    large_record(folder, "alone_915", {F_LOW: 10 * 17.785e-3 * alone_change[0]})
    large_record(folder, "alone_2440", {F_HIGH: 10 * 17.785e-3 * alone_change[1]})


@pytest.mark.parametrize("low_change, high_change", [(0.9, 1.1), (1.1, 0.9)])
def test_large_changes_are_signed_against_the_reference(tmp_path, capsys, low_change, high_change):
    large_case(tmp_path, low_change, high_change)
    code, result = run(capsys, "large", tmp_path)
    assert code == 0
    assert result["change_2440_by_915_m30_db"] == pytest.approx(20 * math.log10(low_change), abs=2e-3)
    assert result["change_915_by_2440_m30_db"] == pytest.approx(20 * math.log10(high_change), abs=2e-3)
    assert result["change_915_m25_db"] == pytest.approx(20 * math.log10(0.8), abs=2e-3)
    assert result["change_2440_m25_db"] == pytest.approx(20 * math.log10(1.05), abs=2e-3)
    assert result["gain_915_small_db"] == pytest.approx(20.0, abs=0.05)
    assert result["rectified_block_by_915_pct"] == pytest.approx(10.0, abs=0.05)
    assert result["rectified_block_by_2440_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["idd_op_ma"] == pytest.approx(OP_MA)


def test_large_gnss_reads_the_wanted_tone_under_each_blocker(tmp_path, capsys):
    write_wrdata(tmp_path / "large_op.txt", {"idd_op_ma": np.array([OP_MA])})
    small = 10 * 2e-3
    large_record(tmp_path, "reference", {F_GNSS: small})
    large_record(tmp_path, "block_by_915", {F_GNSS: small * 0.5, F_LOW: 0.3})
    large_record(tmp_path, "block_by_2440", {F_GNSS: small * 1.2, F_HIGH: 0.2})
    code, result = run(capsys, "large_gnss", tmp_path)
    assert code == 0
    assert result["change_1575_by_915_m30_db"] == pytest.approx(20 * math.log10(0.5), abs=5e-3)
    assert result["change_1575_by_2440_m30_db"] == pytest.approx(20 * math.log10(1.2), abs=5e-3)


def test_large_fails_when_the_lead_in_is_off_the_op(tmp_path, capsys):
    large_case(tmp_path)
    large_record(tmp_path, "alone_2440", {F_HIGH: 0.17785}, lead_ma=0.8 * OP_MA)
    code, error = run(capsys, "large", tmp_path)
    assert code == 1 and "alone_2440" in error and "lead-in" in error


def test_large_fails_short_of_the_window(tmp_path, capsys):
    large_case(tmp_path)
    large_record(tmp_path, "block_by_2440", {F_LOW: 0.02, F_HIGH: 0.1}, stop=45e-9)
    code, error = run(capsys, "large", tmp_path)
    assert code == 1 and "block_by_2440 ends at 4.5e-08 s" in error


@pytest.mark.parametrize("missing", ["large_op.txt", "large_reference.txt", "large_alone_915.txt"])
def test_large_fails_without_any_of_its_files(tmp_path, capsys, missing):
    large_case(tmp_path)
    (tmp_path / missing).unlink()
    code, error = run(capsys, "large", tmp_path)
    assert code == 1 and missing in error


def test_large_fails_on_a_garbled_file(tmp_path, capsys):
    large_case(tmp_path)
    path = tmp_path / "large_block_by_915.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300] + [lines[300].rsplit(" ", 1)[0]] + lines[301:]) + "\n")
    code, error = run(capsys, "large", tmp_path)
    assert code == 1 and "large_block_by_915.txt" in error
