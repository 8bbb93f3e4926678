import math

import numpy as np
import skrf

T_REFERENCE = 290.0
POINTS_PER_PERIOD = 64
WHOLE_PERIOD_TOLERANCE = 1e-3
MAX_RESAMPLE_POINTS = 1 << 22


class MeasureError(Exception):
    pass


def _finite(name, values, allow_complex=False):
    array = np.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not allow_complex and np.iscomplexobj(array):
        raise MeasureError(f"{name} must be real")
    array = array.astype(complex if allow_complex else float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is not finite")
    return array


def _db20(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0):
        raise MeasureError("a zero magnitude has no level in dB")
    return 20.0 * np.log10(ratio)


def _scalar_or_array(value):
    return float(value) if np.ndim(value) == 0 else value


# SMALL SIGNAL

def gain_db(v_out, v_open):
    """|v_out| over the incident wave, half the source's open-circuit voltage."""
    v_out = np.abs(_finite("v_out", v_out, allow_complex=True))
    v_open = np.abs(_finite("v_open", v_open, allow_complex=True))
    if np.any(v_open == 0):
        raise MeasureError("open-circuit source voltage is zero")
    return _scalar_or_array(_db20(v_out / (v_open / 2.0)))


def s11_db(z_in, z0=50.0):
    z_in = _finite("z_in", z_in, allow_complex=True)
    if not z0 > 0:
        raise MeasureError(f"reference impedance must be positive, got {z0}")
    if np.any(z_in == -z0):
        raise MeasureError("input impedance equals -z0")
    return _scalar_or_array(_db20(np.abs((z_in - z0) / (z_in + z0))))


def noise_figure_db(n_out, n_source, temp_k):
    """NF referred to 290 K from output noise PSDs (V^2/Hz) at temperature temp_k.

    n_source is the share of the 50 ohm source resistor, which the simulator
    evaluates at temp_k, hence the T/290 factor on the excess noise.
    """
    n_out = _finite("n_out", n_out)
    n_source = _finite("n_source", n_source)
    if not (temp_k > 0 and math.isfinite(temp_k)):
        raise MeasureError(f"temperature must be positive in kelvin, got {temp_k}")
    if np.any(n_source <= 0):
        raise MeasureError("source noise share must be positive")
    if np.any(n_out < n_source * (1 - 1e-9)):
        raise MeasureError("output noise is below the source share alone")
    factor = 1.0 + (n_out - n_source) * temp_k / (n_source * T_REFERENCE)
    return _scalar_or_array(10.0 * np.log10(factor))


def stability(freq, s):
    """(k_min, delta_max) of a two-port over the given points, Rollett K."""
    freq = _finite("freq", freq)
    s = _finite("s", s, allow_complex=True)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != freq.size:
        raise MeasureError(f"s must be ({freq.size}, 2, 2), got {s.shape}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    if np.any(coupling == 0):
        raise MeasureError("S12*S21 is zero, K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * coupling)
    return float(np.min(k)), float(np.max(np.abs(delta)))


# WAVEFORMS

def _waveform(t, x):
    t = _finite("time", t)
    x = _finite("waveform", x)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and waveform differ in shape: {t.shape}, {x.shape}")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must have two points or more and never decrease")
    return t, x


def _window(t, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s lies outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def _whole_periods(freq, t0, t1):
    if not (freq > 0 and math.isfinite(freq)):
        raise MeasureError(f"frequency must be positive, got {freq}")
    periods = (t1 - t0) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_PERIOD_TOLERANCE:
        raise MeasureError(f"window of {t1 - t0:.6g} s holds {periods:.6f} periods of "
                           f"{freq:.6g} Hz, not a whole number")
    return whole


def _amplitude(t, x, freq, t0, t1, periods):
    # A uniform grid over whole periods makes every tone with a whole number of
    # periods in the window orthogonal to this one, DC included.
    inside = np.searchsorted(t, t0, "right") - 1, np.searchsorted(t, t1, "left") + 1
    raw = inside[1] - inside[0]
    count = max(POINTS_PER_PERIOD * periods, 2 * raw)
    if count > MAX_RESAMPLE_POINTS:
        raise MeasureError(f"window needs {count} points to resample, over the limit")
    grid = t0 + (t1 - t0) * np.arange(count) / count
    lo, hi = max(inside[0], 0), min(inside[1], t.size)
    samples = np.interp(grid, t[lo:hi], x[lo:hi])
    phase = np.exp(-2j * np.pi * freq * (grid - t0))
    return 2.0 * abs(np.dot(samples, phase)) / count


def tone_amplitude(t, x, freq, t0, t1):
    """Amplitude of the tone at freq over [t0, t1], a whole number of its periods."""
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    periods = _whole_periods(freq, t0, t1)
    return _amplitude(t, x, freq, t0, t1, periods)


# four-term Blackman-Harris, sidelobes 92 dB down
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


def windowed_amplitude(t, x, freq, t0, t1):
    """Amplitude of the tone at freq over [t0, t1], whole periods of it, under a window.

    For records whose other tones share no short common period with freq. The window is
    applied to the exact Fourier integral of the linear interpolant, term by term, so no
    resampling grid folds a strong tone's interpolation images onto freq.
    """
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    _whole_periods(freq, t0, t1)
    omega = 2 * np.pi * freq
    step = 2 * np.pi / (t1 - t0)
    total = 0j
    for order, weight in enumerate(WINDOW_TERMS):
        sign = (-1) ** order
        for shift in ((0,) if order == 0 else (-order, order)):
            share = weight if order == 0 else weight / 2
            total += sign * share * _fourier_integral(t, x, omega + shift * step, t0, t1)
    return 2.0 * abs(total) / (WINDOW_TERMS[0] * (t1 - t0))


def window_mean(t, x, t0, t1):
    """Mean of the linear interpolant of x over [t0, t1]."""
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    return float((_integral(t, x, t1) - _integral(t, x, t0)) / (t1 - t0))


def _integral(t, x, at):
    """Integral of the linear interpolant of x from t[0] to each point of at."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, at, "right") - 1, 0, t.size - 2)
    edge = np.interp(at, t, x)
    return area[index] + (at - t[index]) * (x[index] + edge) / 2


def _blocks(t0, t1, length):
    count = int(math.floor((t1 - t0) / length * (1 + 1e-12)))
    if count < 1:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s holds no whole block of {length:.6g} s")
    starts = t0 + length * np.arange(count)
    return starts, starts + length


def period_average(t, x, period, t0, t1):
    """Means of x over consecutive whole periods from t0; returns (mid times, means)."""
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"period must be positive, got {period}")
    starts, ends = _blocks(t0, t1, period)
    means = (_integral(t, x, ends) - _integral(t, x, starts)) / period
    return (starts + ends) / 2, means


def block_amplitude(t, x, freq, t0, t1, periods_per_block):
    """Tone amplitude over consecutive blocks of whole periods; (mid times, amplitudes)."""
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    if not (freq > 0 and math.isfinite(freq)):
        raise MeasureError(f"frequency must be positive, got {freq}")
    if int(periods_per_block) != periods_per_block or periods_per_block < 1:
        raise MeasureError(f"periods per block must be a whole number, got {periods_per_block}")
    periods_per_block = int(periods_per_block)
    starts, ends = _blocks(t0, t1, periods_per_block / freq)
    amplitudes = np.array([_amplitude(t, x, freq, a, b, periods_per_block)
                           for a, b in zip(starts, ends)])
    return (starts + ends) / 2, amplitudes


# SETTLING

def settle_time(times, values, t_edge, t_ref, band, mode, width=None):
    """Time after t_edge of the last exit from the band around the value at t_ref.

    times are block mid-times and width the block length (taken from the spacing
    when not given). The answer is the end of the last block after the edge that
    lies outside the band, or 0 when every such block is inside.
    """
    times, values = _waveform(times, values)
    if not (t_ref >= times[0] and t_ref <= times[-1]):
        raise MeasureError(f"reference time {t_ref:.6g} s lies outside the data "
                           f"[{times[0]:.6g}, {times[-1]:.6g}] s")
    if not (math.isfinite(t_edge) and t_edge < t_ref):
        raise MeasureError(f"edge at {t_edge} s must come before the reference time")
    if not (band > 0 and math.isfinite(band)):
        raise MeasureError(f"band must be positive, got {band}")
    if width is None:
        steps = np.diff(times)
        if not np.allclose(steps, steps[0], rtol=1e-6):
            raise MeasureError("blocks are not evenly spaced, give their width")
        width = steps[0]
    if not width > 0:
        raise MeasureError(f"block width must be positive, got {width}")

    reference = float(np.interp(t_ref, times, values))
    if mode == "relative":
        if not (reference > 0 and math.isfinite(reference)):
            raise MeasureError(f"reference value {reference} at {t_ref:.6g} s is not positive")
        limit = band * reference
    elif mode == "db":
        limit = band
    else:
        raise MeasureError(f"mode must be 'relative' or 'db', got {mode!r}")

    ends = times + width / 2
    outside = (np.abs(values - reference) > limit) & (ends > t_edge)
    if not np.any(outside):
        return 0.0
    return float(np.max(ends[outside]) - t_edge)


def worst(values, sense):
    values = _finite("values", values).ravel()
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")


# TWO-TONE LINEARITY

SLOPE_TOLERANCE_FUNDAMENTAL = 0.1
SLOPE_TOLERANCE_IM3 = 0.3


def available_dbm(v_open, r_source=50.0):
    """Available power in dBm of a sine of amplitude v_open behind r_source."""
    if not (v_open > 0 and math.isfinite(v_open)):
        raise MeasureError(f"source amplitude must be positive, got {v_open}")
    return 10.0 * math.log10(v_open ** 2 / (8.0 * r_source) / 1e-3)


def two_tone(t, x, f1, f2, t0, t1):
    """Tone and third-order product amplitudes of a two-tone record.

    Returns a dict with the amplitudes at f1, f2, 2*f1 - f2 and 2*f2 - f1 under
    the keys low, high, im3_low and im3_high, low being the lower tone whichever
    order the tones are given in.
    """
    if not (f1 > 0 and f2 > 0 and f1 != f2):
        raise MeasureError(f"tones must be positive and distinct, got {f1} and {f2}")
    low, high = sorted((f1, f2))
    if 2 * low - high <= 0:
        raise MeasureError("the lower third-order product lies at or below zero frequency")
    t, x = _waveform(t, x)
    _window(t, t0, t1)
    tones = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    for freq in tones.values():
        _whole_periods(freq, t0, t1)
    return {name: _linear_fourier(t, x, freq, t0, t1) for name, freq in tones.items()}


def _linear_fourier(t, x, freq, t0, t1):
    """Tone amplitude from the exact Fourier integral of the linear interpolant.

    Resampling onto a grid that drifts against the simulator's steps leaves sidebands
    at the drift rate, which can land on the third-order products; integrating the
    interpolant segment by segment leaves none.
    """
    return 2.0 * abs(_fourier_integral(t, x, 2 * np.pi * freq, t0, t1)) / (t1 - t0)


def _fourier_integral(t, x, omega, t0, t1):
    """Integral over [t0, t1] of the linear interpolant of x times exp(-j omega (t - t0))."""
    inside = (t > t0) & (t < t1)
    time = np.concatenate(([t0], t[inside], [t1]))
    value = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, value = time[keep], value[keep]
    if omega == 0:
        return complex(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))
    phase = np.exp(-1j * omega * (time - t0))
    slope = np.diff(value) / np.diff(time)
    return ((value[0] * phase[0] - value[-1] * phase[-1]) / (1j * omega)
            + np.sum(slope * np.diff(phase)) / omega ** 2)


def iip3_dbm(p_in_dbm, tones):
    """Worst IIP3 over both third-order products from the amplitudes of two_tone.

    Each product is set against the tone beside it, so IIP3 = Pin + (Pfund - Pim3)/2.
    """
    for key in ("low", "high", "im3_low", "im3_high"):
        if key not in tones or not (tones[key] > 0 and math.isfinite(tones[key])):
            raise MeasureError(f"two-tone amplitude {key} is missing or not positive")
    low = p_in_dbm + (_db20(tones["low"]) - _db20(tones["im3_low"])) / 2.0
    high = p_in_dbm + (_db20(tones["high"]) - _db20(tones["im3_high"])) / 2.0
    return float(min(low, high))


def intercept_slopes(p_in_dbm, fundamental_db, im3_db):
    """(fundamental slope, IM3 slope) in dB/dB between two input levels."""
    p_in = _finite("p_in_dbm", p_in_dbm)
    fundamental = _finite("fundamental_db", fundamental_db)
    im3 = _finite("im3_db", im3_db)
    if p_in.shape != (2,) or fundamental.shape != (2,) or im3.shape != (2,):
        raise MeasureError("slopes need exactly two levels")
    step = p_in[1] - p_in[0]
    if abs(step) < 1.0:
        raise MeasureError(f"levels {p_in[0]} and {p_in[1]} dBm are too close for a slope")
    return float((fundamental[1] - fundamental[0]) / step), float((im3[1] - im3[0]) / step)


def check_slopes(slope_fundamental, slope_im3):
    """Fail unless the tones rise 1:1 and the products 3:1."""
    if abs(slope_fundamental - 1.0) > SLOPE_TOLERANCE_FUNDAMENTAL:
        raise MeasureError(f"fundamental rises {slope_fundamental:.3f} dB/dB, not 1")
    if abs(slope_im3 - 3.0) > SLOPE_TOLERANCE_IM3:
        raise MeasureError(f"third-order products rise {slope_im3:.3f} dB/dB, not 3")
