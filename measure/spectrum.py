"""Tone amplitudes from transient results by coherent single-bin DFT."""

import numpy as np

from ._checks import finite_number, finite_real, increasing, same_length
from .errors import MeasureError

POINTS_PER_PERIOD = 64
PERIOD_TOLERANCE = 1e-6


def tone_amplitudes(t, y, freqs, periods_of=None, window=None):
    """Peak amplitude of every frequency in `freqs` over `window` = (t_start, t_stop).

    The window must hold a whole number of periods of every frequency. The samples are
    resampled by linear interpolation onto a uniform grid with at least 64 points per
    period of the highest frequency, or of `periods_of` when that is higher.
    The whole record is used when `window` is None.
    """
    t = increasing("time", finite_real("time", t))
    y = finite_real("signal", y)
    same_length(("time", t), ("signal", y))
    freqs = finite_real("frequencies", np.atleast_1d(freqs), minimum_length=1)
    if np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")

    t_start, t_stop = _window(t, window)
    length = t_stop - t_start

    periods = freqs * length
    whole = np.round(periods)
    bad = (whole < 1) | (np.abs(periods - whole) > PERIOD_TOLERANCE * periods)
    if np.any(bad):
        raise MeasureError(
            f"window of {length:g} s is not a whole number of periods of {freqs[bad]} Hz")

    highest = np.max(freqs)
    if periods_of is not None:
        highest = max(highest, finite_number("periods_of", periods_of))
    count = int(np.ceil(POINTS_PER_PERIOD * highest * length))
    grid = t_start + length * np.arange(count) / count
    samples = np.interp(grid, t, y)

    # exact bin phases from the whole period counts, so the DFT stays coherent
    phase = 2 * np.pi * np.outer(whole, np.arange(count) / count)
    return 2 / count * np.abs(np.exp(-1j * phase) @ samples)


def _window(t, window):
    if window is None:
        window = (t[0], t[-1])
    try:
        t_start, t_stop = window
    except (TypeError, ValueError) as error:
        raise MeasureError(f"window must be (t_start, t_stop), got {window!r}") from error
    t_start = finite_number("window start", t_start)
    t_stop = finite_number("window stop", t_stop)
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= t_start < t_stop <= t[-1] + slack):
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is empty or outside the record "
            f"{t[0]:g} to {t[-1]:g} s")
    return t_start, t_stop


def window_mean(t, y, window):
    """Time average of `y` over `window`, exact for a piecewise-linear record."""
    t = increasing("time", finite_real("time", t))
    y = finite_real("signal", y)
    same_length(("time", t), ("signal", y))
    t_start, t_stop = _window(t, window)
    inside = (t > t_start) & (t < t_stop)
    knots = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(knots, t, y)
    return float(np.sum(np.diff(knots) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start))


def _harmonic_amplitudes(t, y, fundamental, window, orders):
    """Amplitudes of the listed harmonics over that of the fundamental."""
    fundamental = finite_number("fundamental", fundamental)
    orders = list(orders)
    if not orders or any(int(order) != order or order < 2 for order in orders):
        raise MeasureError(f"harmonic orders must be integers of 2 or more, got {orders}")
    freqs = fundamental * np.array([1] + orders, dtype=float)
    amplitudes = tone_amplitudes(t, y, freqs, window=window)
    if amplitudes[0] == 0:
        raise MeasureError("fundamental amplitude is zero")
    return amplitudes[1:] / amplitudes[0]


def harmonics_db(t, y, fundamental, window, orders=(2, 3)):
    """Each listed harmonic over the fundamental, in dB."""
    ratios = _harmonic_amplitudes(t, y, fundamental, window, orders)
    if np.any(ratios == 0):
        raise MeasureError("a harmonic is exactly zero")
    return [float(value) for value in 20 * np.log10(ratios)]


def thd_db(t, y, fundamental, window, harmonics=range(2, 10)):
    ratios = _harmonic_amplitudes(t, y, fundamental, window, harmonics)
    distortion = np.sqrt(np.sum(ratios ** 2))
    if distortion == 0:
        raise MeasureError("harmonic content is exactly zero")
    return float(20 * np.log10(distortion))


def rejection_db(t, y, low, high, window):
    """Amplitude of the `low` tone over the `high` tone in dB."""
    amplitudes = tone_amplitudes(t, y, [low, high], window=window)
    if np.any(amplitudes == 0):
        raise MeasureError("a tone amplitude is exactly zero")
    return float(20 * np.log10(amplitudes[0] / amplitudes[1]))
