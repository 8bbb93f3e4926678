import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from guestband import measure
from guestband.measure import MeasureError
from guestband.spicedata import read_wrdata

F_LOW, F_HIGH = 915e6, 2.44e9
CASES = Path(__file__).parent / "cases"


def jittered_time(start, stop, step, seed=7):
    """Simulator-like time grid with steps between 0.5 and 1.5 times step."""
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int((stop - start) / step * 1.2) + 10))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


# SMALL SIGNAL

def test_gain_is_over_half_the_open_circuit_voltage():
    assert measure.gain_db(5.0, 1.0) == pytest.approx(20.0)
    assert measure.gain_db(0.5j, 2.0 + 0j) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(np.array([1.0, 10.0]), np.array([2.0, 2.0])) == pytest.approx([0.0, 20.0])


@pytest.mark.parametrize("v_out, v_open", [(1.0, 0.0), (float("nan"), 1.0), ([], [])])
def test_gain_rejects_bad_input(v_out, v_open):
    with pytest.raises(MeasureError):
        measure.gain_db(v_out, v_open)


def test_gain_of_a_dead_output_fails():
    with pytest.raises(MeasureError):
        measure.gain_db(0.0, 1.0)


def test_s11():
    assert measure.s11_db(100.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(25.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(50 + 50j) == pytest.approx(20 * math.log10(50 / math.hypot(100, 50)))
    assert measure.s11_db(150.0, z0=75.0) == pytest.approx(20 * math.log10(1 / 3))


@pytest.mark.parametrize("z", [50.0, float("nan"), -50.0])
def test_s11_rejects_what_has_no_level(z):
    with pytest.raises(MeasureError):
        measure.s11_db(z)


def test_noise_figure_refers_the_excess_to_290_k():
    assert measure.noise_figure_db(2.0, 1.0, 290.0) == pytest.approx(10 * math.log10(2.0))
    assert measure.noise_figure_db(2.0e-17, 1.0e-17, 358.15) == pytest.approx(
        10 * math.log10(1 + 358.15 / 290))
    assert measure.noise_figure_db(1.0, 1.0, 300.0) == pytest.approx(0.0)


@pytest.mark.parametrize("n_out, n_source, temp_k", [
    (1.0, 2.0, 290.0), (1.0, 0.0, 290.0), (2.0, 1.0, 0.0), (2.0, float("nan"), 290.0)])
def test_noise_figure_rejects_bad_input(n_out, n_source, temp_k):
    with pytest.raises(MeasureError):
        measure.noise_figure_db(n_out, n_source, temp_k)


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_stability_of_known_two_ports_in_either_order():
    attenuator = two_port(0, 0.5, 0.5, 0)          # K = 2.125, |D| = 0.25
    mismatched = two_port(0.5, 0.5, 0.5, 0.5)      # K = 1, |D| = 0
    freq = [1e9, 2e9]
    for pair in ([attenuator, mismatched], [mismatched, attenuator]):
        k_min, delta_max = measure.stability(freq, np.array(pair))
        assert k_min == pytest.approx(1.0)
        assert delta_max == pytest.approx(0.25)
    k_min, _ = measure.stability([1e9], np.array([attenuator]))
    assert k_min == pytest.approx(2.125)


def test_stability_agrees_with_scikit_rf_on_a_real_ngspice_run():
    data = read_wrdata(CASES / "sp_tee.txt")
    s = np.array([[[a, b], [c, d]] for a, b, c, d in
                  zip(data["S_1_1"], data["S_1_2"], data["S_2_1"], data["S_2_2"])])
    k_min, delta_max = measure.stability(data["frequency"], s)
    network = skrf.Network(frequency=skrf.Frequency.from_f(data["frequency"], unit="Hz"), s=s)
    assert k_min == pytest.approx(np.min(network.stability), rel=1e-9)
    assert k_min > 1
    assert delta_max == pytest.approx(np.max(np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])))


def test_stability_rejects_bad_input():
    good = np.array([two_port(0, 0.5, 0.5, 0)])
    with pytest.raises(MeasureError):
        measure.stability([1e9], good[:, :1, :])
    with pytest.raises(MeasureError):
        measure.stability([1e9, 2e9], good)
    with pytest.raises(MeasureError):
        measure.stability([1e9], np.array([two_port(0.1, 0, 0, 0.1)]))
    with pytest.raises(MeasureError):
        measure.stability([1e9], good * np.nan)


# TONES

def two_tone(t):
    return (0.5 + 0.3 * np.sin(2 * np.pi * F_LOW * t + 0.4)
            + 0.7 * np.cos(2 * np.pi * F_HIGH * t - 1.1))


def test_tone_amplitude_separates_two_tones_on_a_jittered_grid():
    t = jittered_time(0.95e-6, 1.25e-6, 8e-12)
    x = two_tone(t)
    assert measure.tone_amplitude(t, x, F_LOW, 1.0e-6, 1.2e-6) == pytest.approx(0.3, rel=3e-3)
    assert measure.tone_amplitude(t, x, F_HIGH, 1.0e-6, 1.2e-6) == pytest.approx(0.7, rel=3e-3)


def test_tone_amplitude_needs_whole_periods():
    t = jittered_time(0.95e-6, 1.25e-6, 8e-12)
    x = two_tone(t)
    with pytest.raises(MeasureError, match="whole"):
        measure.tone_amplitude(t, x, F_HIGH, 1.0e-6, 1.0e-6 + 10.25 / F_HIGH)


def test_tone_amplitude_rejects_a_window_outside_the_data():
    t = jittered_time(0.95e-6, 1.15e-6, 8e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_amplitude(t, two_tone(t), F_LOW, 1.0e-6, 1.2e-6)


def test_tone_amplitude_rejects_garbled_waveforms():
    t = jittered_time(0.95e-6, 1.25e-6, 8e-12)
    x = two_tone(t)
    x[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, x, F_LOW, 1.0e-6, 1.2e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t[::-1], x[::-1], F_LOW, 1.0e-6, 1.2e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, x[:-1], F_LOW, 1.0e-6, 1.2e-6)


F_GNSS = 1575.42e6


def fixed_step_time():
    """The grid of a run with TMAX equal to its 20 ps step. On a jittered grid a strong blocker's
    interpolation error spreads over every frequency, which no window can remove."""
    return np.arange(3001) * 20e-12


def blocked(t, wanted, blocker, blocker_freq):
    return (0.4 + wanted * np.sin(2 * np.pi * F_GNSS * t + 0.3)
            + blocker * np.sin(2 * np.pi * blocker_freq * t - 0.7))


@pytest.mark.parametrize("blocker_freq", [F_LOW, F_HIGH])
def test_windowed_amplitude_reads_a_tone_under_a_blocker_100_times_larger(blocker_freq):
    t = fixed_step_time()
    t0, t1 = 30e-9, 30e-9 + 30 / F_GNSS
    alone = measure.windowed_amplitude(t, blocked(t, 3e-3, 0.0, blocker_freq), F_GNSS, t0, t1)
    under = measure.windowed_amplitude(t, blocked(t, 3e-3, 0.3, blocker_freq), F_GNSS, t0, t1)
    # the linear interpolant of 20 ps steps loses about 0.3% at 1.6 GHz, in both alike
    assert alone == pytest.approx(3e-3, rel=5e-3)
    assert under == pytest.approx(alone, rel=1e-3)


def test_windowed_amplitude_scales_with_the_tone():
    t = fixed_step_time()
    t0, t1 = 30e-9, 30e-9 + 30 / F_GNSS
    small = measure.windowed_amplitude(t, blocked(t, 3e-3, 0.1, F_LOW), F_GNSS, t0, t1)
    large = measure.windowed_amplitude(t, blocked(t, 6e-3, 0.1, F_LOW), F_GNSS, t0, t1)
    assert large / small == pytest.approx(2.0, rel=1e-3)


def test_windowed_amplitude_rejects_a_part_period_or_garbled_record():
    t = fixed_step_time()
    x = blocked(t, 3e-3, 0.1, F_LOW)
    with pytest.raises(MeasureError, match="whole"):
        measure.windowed_amplitude(t, x, F_GNSS, 30e-9, 30e-9 + 30.5 / F_GNSS)
    with pytest.raises(MeasureError, match="outside"):
        measure.windowed_amplitude(t, x, F_GNSS, 30e-9, 30e-9 + 60 / F_GNSS)
    x[50] = np.inf
    with pytest.raises(MeasureError):
        measure.windowed_amplitude(t, x, F_GNSS, 30e-9, 30e-9 + 30 / F_GNSS)


def test_window_mean_of_a_step_and_a_ramp():
    t = np.linspace(0.0, 4.0, 401)
    assert measure.window_mean(t, np.where(t < 2.0, 1.0, 3.0), 1.0, 3.0) == pytest.approx(2.0, abs=0.02)
    assert measure.window_mean(t, 2 * t, 1.0, 2.0) == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(t, t, 3.0, 1.0)
    with pytest.raises(MeasureError):
        measure.window_mean(t, t, 1.0, 5.0)


def test_period_average_of_a_ramp_under_a_tone():
    period = 1 / F_HIGH
    t = jittered_time(0.0, 100 * period, period / 40)
    x = 2.0 + 3e6 * t + 0.1 * np.sin(2 * np.pi * F_HIGH * t)
    mids, means = measure.period_average(t, x, period, 10 * period, 20.5 * period)
    assert len(mids) == 10
    assert mids[0] == pytest.approx(10.5 * period)
    assert means == pytest.approx(2.0 + 3e6 * mids, rel=2e-4)


def test_period_average_needs_one_whole_period():
    period = 1 / F_HIGH
    t = np.linspace(0, 10 * period, 401)
    with pytest.raises(MeasureError):
        measure.period_average(t, np.ones_like(t), period, 0.0, 0.5 * period)
    with pytest.raises(MeasureError):
        measure.period_average(t, np.ones_like(t), -period, 0.0, 5 * period)


def test_block_amplitude_follows_a_step_in_amplitude():
    block = 24 / F_HIGH
    t = jittered_time(0.0, 10 * block, 1 / F_HIGH / 40)
    amplitude = np.where(t < 4 * block, 0.1, 0.2)
    x = amplitude * np.sin(2 * np.pi * F_HIGH * t) + 0.05
    mids, values = measure.block_amplitude(t, x, F_HIGH, 0.0, 10 * block, 24)
    assert mids == pytest.approx(block * (np.arange(10) + 0.5))
    assert values[:4] == pytest.approx(0.1, rel=5e-3)
    assert values[4:] == pytest.approx(0.2, rel=5e-3)


def test_block_amplitude_rejects_a_fractional_block():
    t = np.linspace(0, 1e-7, 4001)
    with pytest.raises(MeasureError):
        measure.block_amplitude(t, np.sin(2 * np.pi * F_HIGH * t), F_HIGH, 0.0, 1e-7, 2.5)


# SETTLING

def test_settle_is_the_last_exit_not_the_first_entry():
    edge = 1e-6
    width = 10e-9
    times = edge + width * (np.arange(700) + 0.5)
    values = np.ones_like(times)
    values[:20] = 0.5                       # outside until 200 ns
    values[50:53] = 1.05                    # leaves again, back inside at 530 ns
    settle = measure.settle_time(times, values, edge, edge + 5e-6, 0.02, "relative")
    assert settle == pytest.approx(530e-9)


def test_settle_of_an_exponential_is_tau_ln_50():
    edge, tau, width = 2e-6, 100e-9, 1e-9
    times = edge + width * (np.arange(6000) + 0.5)
    values = 3.0 * (1 - np.exp(-(times - edge) / tau))
    settle = measure.settle_time(times, values, edge, edge + 5e-6, 0.02, "relative")
    assert settle == pytest.approx(tau * math.log(50), abs=width)


def test_settle_in_db_mode():
    edge, width = 0.5e-6, 10e-9
    times = edge + width * (np.arange(600) + 0.5)
    gain = np.full_like(times, 15.0)
    gain[:30] = 13.5                        # 1.5 dB low until 300 ns
    gain[30:40] = 14.2                      # 0.8 dB low is inside
    assert measure.settle_time(times, gain, edge, edge + 5e-6, 1.0, "db") == pytest.approx(300e-9)
    gain[45] = 16.1
    assert measure.settle_time(times, gain, edge, edge + 5e-6, 1.0, "db") == pytest.approx(460e-9)


def test_settle_is_zero_when_nothing_after_the_edge_is_outside():
    width = 10e-9
    times = width * (np.arange(800) + 0.5)
    values = np.ones_like(times)
    values[:10] = 0.0                       # before the edge only
    assert measure.settle_time(times, values, 1e-6, 6e-6, 0.02, "relative") == 0.0


def test_settle_rejects_a_dead_or_missing_reference():
    width = 10e-9
    times = width * (np.arange(700) + 0.5)
    with pytest.raises(MeasureError, match="not positive"):
        measure.settle_time(times, np.zeros_like(times), 0.5e-6, 5.5e-6, 0.02, "relative")
    with pytest.raises(MeasureError, match="not positive"):
        measure.settle_time(times, -np.ones_like(times), 0.5e-6, 5.5e-6, 0.02, "relative")
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(times, np.ones_like(times), 2e-6, 7e-6, 0.02, "relative")
    values = np.ones_like(times)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 0.5e-6, 5.5e-6, 0.02, "relative")
    with pytest.raises(MeasureError):
        measure.settle_time(times, np.ones_like(times), 0.5e-6, 5.5e-6, 0.02, "linear")


def test_worst_in_either_order():
    assert measure.worst([12.0, 10.5, 11.0], "min") == 10.5
    assert measure.worst([11.0, 10.5, 12.0], "min") == 10.5
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([3.0, 1.0], "max") == 3.0


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "mean")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)
