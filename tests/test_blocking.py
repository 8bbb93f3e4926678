import json
import math
from pathlib import Path

import numpy as np
import pytest

from guestband import blocking, model
from guestband.blocking import BlockingError, Run

CASES = Path(__file__).parent / "cases" / "blocking"
F_LOW, F_HIGH = model.F_LOW, model.F_HIGH
INCIDENT = blocking.WANTED_OPEN / 2


def run_time(stop):
    """The grid of a run held at its 20 ps step, with the breakpoint where the tones start."""
    grid = np.arange(0.0, stop + blocking.STEP / 2, blocking.STEP)
    return np.unique(np.concatenate((grid, [blocking.LEAD_IN, stop])))


def record(run, gain, blocker_ratio=0.0, blocker_gain=None):
    """v(rfout) of a run: the wanted tone at gain, the blocker blocker_ratio above it."""
    time = run_time(run.stop)
    on = time >= blocking.LEAD_IN
    wanted = gain * INCIDENT * np.sin(2 * np.pi * run.wanted * (time - blocking.LEAD_IN) + 0.4)
    blocker = (blocker_ratio * gain * INCIDENT
               * np.sin(2 * np.pi * run.blocker * (time - blocking.LEAD_IN) - 1.1))
    return time, 1.2 + np.where(on, wanted + blocker, 0.0)


def write_record(path, time, *columns, names=("v(rfout)",)):
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def nearest_blockers(wanted):
    grid = blocking.blocker_grid(wanted)
    below, above = grid[grid < wanted], grid[grid > wanted]
    return [below.max(), above.min()]


# READER

@pytest.mark.parametrize("band, wanted", blocking.BANDS)
def test_a_blocker_30_db_above_at_the_nearest_drawn_frequency_leaks_under_a_hundredth_of_a_db(
        band, wanted):
    window = blocking.curve_window(wanted)
    reference = Run("ref", wanted, wanted, None, window)
    gain_ref = blocking.wanted_gain(*record(reference, 8.0), wanted, window)
    for blocker in nearest_blockers(wanted):
        run = Run("blocked", wanted, blocker, blocking.BLOCKER_DBM, window)
        gain = blocking.wanted_gain(*record(run, 8.0, blocker_ratio=10 ** 1.5), wanted, window)
        assert abs(blocking.change_db(gain, gain_ref)) < 0.003


def test_a_blocker_30_db_above_leaks_under_3_thousandths_of_a_db_anywhere_past_the_clearance():
    # Grid points sit on whole bins, where the window has its nulls, so try between them too.
    window = blocking.curve_window(F_LOW)
    reference = Run("ref", F_LOW, F_LOW, None, window)
    gain_ref = blocking.wanted_gain(*record(reference, 19.0), F_LOW, window)
    worst = 0.0
    for bins in np.arange(blocking.CLEARANCE_BINS, blocking.CLEARANCE_BINS + 4, 0.125):
        for side in (-1, 1):
            run = Run("blocked", F_LOW, F_LOW + side * bins / window, blocking.BLOCKER_DBM,
                      window)
            gain = blocking.wanted_gain(*record(run, 19.0, blocker_ratio=10 ** 1.5), F_LOW,
                                        window)
            worst = max(worst, abs(blocking.change_db(gain, gain_ref)))
    assert 1e-4 < worst < 0.003


@pytest.mark.parametrize("band, wanted", blocking.BANDS)
def test_the_span_ends_leak_under_a_hundredth_of_a_db_in_the_short_window(band, wanted):
    runs = blocking.end_runs(band, wanted)
    gain_ref = blocking.wanted_gain(*record(runs[0], 8.0), wanted, runs[0].window)
    for run in runs[1:]:
        gain = blocking.wanted_gain(*record(run, 8.0, blocker_ratio=10 ** 1.5), wanted, run.window)
        assert abs(blocking.change_db(gain, gain_ref)) < 0.003


@pytest.mark.parametrize("loss", [0.5, 2.0, -0.3])
def test_the_change_has_its_size_and_sign_under_the_blocker(loss):
    window = blocking.curve_window(F_HIGH)
    reference = Run("ref", F_HIGH, F_LOW, None, window)
    blocked = Run("blocked", F_HIGH, F_LOW, blocking.BLOCKER_DBM, window)
    gain_ref = blocking.wanted_gain(*record(reference, 5.4), F_HIGH, window)
    gain = blocking.wanted_gain(*record(blocked, 5.4 * 10 ** (-loss / 20), blocker_ratio=20.0),
                                F_HIGH, window)
    assert gain_ref == pytest.approx(5.4, rel=0.02)
    assert blocking.change_db(gain, gain_ref) == pytest.approx(-loss, abs=0.005)


def test_a_record_is_read_from_its_file(tmp_path):
    run = blocking.end_runs("915", F_LOW)[1]
    time, rfout = record(run, 19.0, blocker_ratio=3.0)
    write_record(tmp_path / f"{run.name}.txt", time, rfout)
    assert blocking.read_gain(tmp_path, run) == pytest.approx(19.0, rel=0.02)


def test_a_missing_short_or_garbled_record_fails(tmp_path):
    run = blocking.end_runs("915", F_LOW)[1]
    with pytest.raises(BlockingError, match="no such file"):
        blocking.read_gain(tmp_path, run)

    time, rfout = record(run, 19.0)
    keep = time < run.stop - 1e-9
    write_record(tmp_path / f"{run.name}.txt", time[keep], rfout[keep])
    with pytest.raises(BlockingError, match="before"):
        blocking.read_gain(tmp_path, run)

    write_record(tmp_path / f"{run.name}.txt", time, rfout)
    lines = (tmp_path / f"{run.name}.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / f"{run.name}.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockingError):
        blocking.read_gain(tmp_path, run)

    (tmp_path / f"{run.name}.txt").write_text(" time v(rfout)\n")
    with pytest.raises(BlockingError):
        blocking.read_gain(tmp_path, run)


def test_a_dead_output_has_no_change():
    with pytest.raises(BlockingError):
        blocking.change_db(0.0, 5.0)
    with pytest.raises(BlockingError):
        blocking.change_db(5.0, float("nan"))


# 1 DB LEVEL

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_crossing_is_interpolated_in_log_change_in_either_order(order, sign):
    levels = [-20.0, -15.0][::order]
    changes = [sign * -0.25, sign * -2.0][::order]
    # log |change| runs from -0.602 to 0.301, so 1 dB lies two thirds of the way
    assert blocking.crossing_level(levels, changes) == pytest.approx(-20 + 5 * 2 / 3)


def test_the_lowest_crossing_is_taken():
    levels = [-30, -10, -25, -20, -15]
    changes = [-0.05, -3.0, -0.5, -1.2, -0.8]
    expected = -25 + 5 * math.log10(1 / 0.5) / math.log10(1.2 / 0.5)
    assert blocking.crossing_level(levels, changes) == pytest.approx(expected)


def test_no_crossing_or_a_crossing_below_the_runs():
    assert blocking.crossing_level([-30, -20], [-0.1, -0.9]) is None
    with pytest.raises(BlockingError, match="lowest level"):
        blocking.crossing_level([-30, -20], [-1.5, -3.0])
    with pytest.raises(BlockingError):
        blocking.crossing_level([-30, -30], [-0.1, -1.5])
    with pytest.raises(BlockingError):
        blocking.crossing_level([-30, -20], [-0.1])


def power_law(one_db, sign=-1.0, decades_per_db=0.1):
    """A change that reaches 1 dB at one_db and grows as a power of the blocker level."""
    calls = []

    def change_at(level):
        calls.append(level)
        return sign * 10 ** (decades_per_db * (level - one_db))
    return change_at, calls


@pytest.mark.parametrize("one_db, sign, slope", [(-17.3, -1, 0.1), (-6.2, -1, 0.1),
                                                 (-21.7, 1, 0.1), (-12.4, -1, 0.35)])
def test_the_search_finds_a_known_level_in_few_runs(one_db, sign, slope):
    change_at, calls = power_law(one_db, sign, slope)
    level, points = blocking.one_db_search(change_at)
    assert level == pytest.approx(one_db, abs=0.02)
    assert calls[0] == blocking.BLOCKER_DBM and len(calls) == len(set(calls)) <= 10
    assert points[blocking.BLOCKER_DBM] == change_at(blocking.BLOCKER_DBM)


def test_the_search_goes_down_when_minus_30_dbm_already_moves_the_gain():
    change_at, calls = power_law(-34.6)
    level, _ = blocking.one_db_search(change_at)
    assert level == pytest.approx(-34.6, abs=0.02)
    assert min(calls) < -34.6 < blocking.BLOCKER_DBM


def test_the_search_stops_at_its_top_level():
    change_at, calls = power_law(4.0)
    level, points = blocking.one_db_search(change_at)
    assert level is None and max(calls) == blocking.LEVEL_TOP
    assert all(abs(change) < 1 for change in points.values())


def test_a_jump_in_the_change_is_a_breakdown_not_a_1_db_level():
    def change_at(level):
        return 5.82 if level > -5.6 else -0.3 * 10 ** (0.1 * (level + 6))
    with pytest.raises(blocking.Breakdown) as caught:
        blocking.one_db_search(change_at)
    assert -5.6 - blocking.RESOLUTION <= caught.value.level < -5.6
    assert caught.value.points[blocking.BLOCKER_DBM] == change_at(blocking.BLOCKER_DBM)


def test_a_steep_law_that_lands_near_1_db_is_no_breakdown():
    # the last step up lands past 2 dB, and the next run sits on 1 dB
    change_at, _ = power_law(-9.9, decades_per_db=0.8)
    level, points = blocking.one_db_search(change_at)
    assert level == pytest.approx(-9.9, abs=0.02)
    assert max(abs(change) for change in points.values()) > 2


def test_the_search_fails_when_even_the_floor_moves_the_gain():
    with pytest.raises(BlockingError, match="even with"):
        blocking.one_db_search(lambda level: -3.0)


# WORST OVER THE SPAN

@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_change_is_the_largest_of_either_sign(order):
    freqs = np.array([0.7e9, 0.9e9, 1.5e9, 2.4e9])[::order]
    assert blocking.worst_change(freqs, np.array([-0.02, -0.09, 0.05, -0.01])[::order]) == (
        pytest.approx(-0.09), pytest.approx(0.9e9))
    assert blocking.worst_change(freqs, np.array([-0.02, 0.03, 0.12, -0.11])[::order]) == (
        pytest.approx(0.12), pytest.approx(1.5e9))


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_1_db_level_skips_frequencies_that_never_reach_it(order):
    freqs = [0.7e9, 0.9e9, 1.5e9, 3.2e9][::order]
    levels = [-18.3, -19.4, None, -3.6][::order]
    assert blocking.lowest_level(freqs, levels) == (pytest.approx(-19.4), pytest.approx(0.9e9))
    assert blocking.lowest_level(freqs, [None] * 4) == (None, None)
    with pytest.raises(BlockingError):
        blocking.worst_change([], [])
    with pytest.raises(BlockingError):
        blocking.worst_change(freqs, [0.1, float("nan"), 0.0, 0.2])


# PLAN

def test_the_span_lies_inside_the_model_fit():
    assert model.GRID[0] <= blocking.SPAN[0] < blocking.SPAN[1] <= model.GRID[1]


@pytest.mark.parametrize("band, wanted", blocking.BANDS)
def test_the_grid_holds_both_ends_and_keeps_clear_of_the_wanted_tone(band, wanted):
    grid = blocking.blocker_grid(wanted)
    window = blocking.curve_window(wanted)
    assert grid[0] == blocking.SPAN[0] and grid[-1] == blocking.SPAN[1]
    assert np.all(np.abs(grid - wanted) * window >= blocking.CLEARANCE_BINS * (1 - 1e-9))
    other = F_HIGH if wanted == F_LOW else F_LOW
    assert other in grid
    assert round(window * wanted) == pytest.approx(window * wanted, abs=1e-9)


def test_a_blocker_whose_harmonic_lands_on_the_wanted_tone_is_left_out():
    grid = blocking.blocker_grid(F_HIGH)
    assert 1.22e9 not in grid and 1.18e9 in grid
    assert 1.82e9 not in blocking.blocker_grid(F_LOW)
    # 0.61 GHz is a quarter of 2.44 GHz
    assert blocking.product_offset(F_HIGH, 0.61e9) == 0.0


@pytest.mark.parametrize("band, wanted", blocking.BANDS)
def test_the_short_window_is_whole_periods_and_clears_both_ends(band, wanted):
    window = blocking.end_window(wanted)
    periods = window * wanted
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert all(blocking.clears(wanted, end, window) for end in blocking.SPAN)
    assert not all(blocking.clears(wanted, end, (round(periods) - 1) / wanted)
                   for end in blocking.SPAN)


# CARD AND DECKS

def test_the_card_is_read_whatever_its_parameters():
    name, line = blocking.read_card(CASES / "model.txt")
    assert name == "lna"
    assert line.startswith(".model lna guestband_lna gm=0.064811226 ")
    assert " v_dd=1.8 v_out=1.1906 v_cas=1.2051 vth2=0.7712 " in line
    assert line.endswith(" g3=-1.0593571")


def test_a_card_on_continuation_lines_reads_the_same(tmp_path):
    _, line = blocking.read_card(CASES / "model.txt")
    words = line.split()
    (tmp_path / "model.txt").write_text("* card\n" + " ".join(words[:10]) + "\n+ "
                                        + " ".join(words[10:]) + "\n")
    assert blocking.read_card(tmp_path / "model.txt")[1] == line


@pytest.mark.parametrize("text", [
    "* no card\n",
    ".model lna guestband_lna gm=0.06 g3=-1\n.model lnb guestband_lna gm=0.06\n",
    ".model lna guestband_lna gm=0.06 g3=\n",
    ".model lna guestband_lna gm=0.06 cgs 5e-13\n",
    ".model lna bsim4 gm=0.06\n",
    ".model lna guestband_lna\n"])
def test_a_garbled_card_fails(tmp_path, text):
    (tmp_path / "model.txt").write_text(text)
    with pytest.raises(BlockingError):
        blocking.read_card(tmp_path / "model.txt")


def test_a_missing_card_fails(tmp_path):
    with pytest.raises(BlockingError, match="model.txt"):
        blocking.read_card(tmp_path / "model.txt")


def test_the_model_deck_carries_the_card_and_the_fixed_step():
    card = blocking.read_card(CASES / "model.txt")
    run = Run("level_m30", F_HIGH, 0.915e9, -30.0, blocking.curve_window(F_HIGH))
    deck = blocking.model_deck(card, -40.0, [run], Path("/x/guestband_lna.osdi"))
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and card[1] in lines
    assert "N1 rfin rfout 0 lna" in lines and "Cmixer rfout 0 100f" in lines
    assert ".temp -40" in lines and "set num_threads=1" in lines
    assert f"tran 2e-11 {run.stop:.12g} 0 2e-11" in lines
    assert "alter @Vblocker[sin] = [ 0 0.02 915000000 2e-09 ]" in lines
    assert "alter @Vwanted[sin] = [ 0 0.004 2440000000 2e-09 ]" in lines


def test_the_transistor_deck_drives_and_loads_the_amplifier_as_the_other_benches():
    runs = blocking.transistor_plan()
    deck = blocking.transistor_deck("/run/header.spice", "/run/cells.spice", runs)
    lines = deck.splitlines()
    for line in (".include /run/header.spice", ".include /run/cells.spice", "Vdd vdd 0 {vdd}",
                 "Ren vdd en 1k", "Rband band 0 1k", "Rs src rfin 50",
                 "xdut vdd 0 en band rfin rfout guestband_lna", "Cmixer rfout 0 100f",
                 "set num_threads=1", "op"):
        assert line in lines
    assert sum(line.startswith("tran 2e-11 ") and line.endswith(" 0 2e-11") for line in lines) == 6
    assert [run.name for run in runs] == ["ref_915", "end_915_0", "end_915_1", "ref_2440",
                                          "end_2440_0", "end_2440_1"]


# TRANSISTOR RECORD

def transistor_record(corner="tt"):
    bands = {}
    for band, wanted in blocking.BANDS:
        bands[band] = {"wanted_hz": wanted, "window_s": blocking.end_window(wanted),
                       "reference": 10.0,
                       "ends": [[blocking.SPAN[0], -0.05], [blocking.SPAN[1], -0.002]]}
    return {"corner": corner, "ibias_ma": 4.38, "step_s": blocking.STEP,
            "window_start_s": blocking.WINDOW_START, "blocker_dbm": blocking.BLOCKER_DBM,
            "span_hz": list(blocking.SPAN), "bands": bands}


def test_a_transistor_record_of_this_plan_is_read(tmp_path):
    path = tmp_path / blocking.RECORD
    path.write_text(json.dumps(transistor_record()))
    assert blocking.read_transistor_record(path, "tt")["bands"]["915"]["ends"][0][1] == -0.05


def test_a_missing_stale_or_garbled_transistor_record_fails(tmp_path):
    path = tmp_path / blocking.RECORD
    with pytest.raises(BlockingError, match="no such file"):
        blocking.read_transistor_record(path, "tt")
    path.write_text(json.dumps(transistor_record()))
    with pytest.raises(BlockingError, match="another corner"):
        blocking.read_transistor_record(path, "ss_cold")
    stale = transistor_record()
    stale["bands"]["2440"]["ends"][0][0] = 0.61e9
    path.write_text(json.dumps(stale))
    with pytest.raises(BlockingError):
        blocking.read_transistor_record(path, "tt")
    broken = transistor_record()
    broken["bands"]["915"]["ends"][1][1] = "n/a"
    path.write_text(json.dumps(broken))
    with pytest.raises(BlockingError, match="not a number"):
        blocking.read_transistor_record(path, "tt")
    path.write_text(json.dumps(transistor_record())[:-20])
    with pytest.raises(BlockingError, match="cannot read"):
        blocking.read_transistor_record(path, "tt")


def test_the_model_error_is_the_model_less_the_transistors():
    curve = {"blocker_hz": [0.7e9, 1.5e9, 3.2e9], "change_db": [-0.06, -0.02, -0.003],
             "one_db_dbm": [-18.3, None, -3.6], "breakdown_dbm": [None, -5.7, None],
             "ends": [[0.7e9, -0.055], [3.2e9, -0.0018]]}
    bands = transistor_record()["bands"]
    entry = blocking.summary(curve, bands, "915")
    assert entry["worst_db"] == pytest.approx(-0.06) and entry["worst_hz"] == 0.7e9
    assert entry["one_db_dbm"] == pytest.approx(-18.3)
    assert (entry["breakdowns"], entry["frequencies"], entry["breakdown_hz"]) == (1, 3, 1.5e9)
    assert entry["ends"][0]["error_db"] == pytest.approx(-0.055 - -0.05)
    assert entry["ends"][1]["error_db"] == pytest.approx(-0.0018 - -0.002)


def test_a_bench_that_ended_on_a_figure_finished(tmp_path):
    (tmp_path / "command.log").write_text("ibias_ma = 4.38\nchange_915_blocker_700mhz_db = -0.02\n")
    assert blocking.bench_finished(tmp_path)
    (tmp_path / "command.log").write_text("blocking failed: ngspice exited 1\n")
    assert not blocking.bench_finished(tmp_path)
    assert not blocking.bench_finished(tmp_path / "elsewhere")


def test_the_corners_come_from_the_locked_limits(tmp_path):
    settings = blocking.corner_settings()
    assert tuple(corner for corner in blocking.CORNERS if corner in settings) == blocking.CORNERS
    assert settings["ss_cold"] == (-40.0, "ss devices, 1.62 V, -40 C, passives high")
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n'
                                          'temp = 27\n')
    with pytest.raises(BlockingError, match="no corner"):
        blocking.corner_settings(tmp_path / "limits.toml")
