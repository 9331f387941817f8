"""Phase margin from a return-ratio (loop gain) AC run."""

import numpy as np

from ._checks import finite_complex, frequency_axis, same_length
from .errors import MeasureError


def phase_margin(f, t):
    """Worst phase margin over every falling unity-gain crossing of the loop gain `t`.

    `t` is signed so that negative feedback has a positive real value at low frequency.
    """
    f = frequency_axis(f)
    t = finite_complex("loop gain", t)
    same_length(("frequency", f), ("loop gain", t))
    if not (abs(t[0]) > 1 and t[0].real > 0):
        raise MeasureError("no negative-feedback loop gain")
    if abs(t[-1]) > 1:
        raise MeasureError("loop gain is above unity at the top of the sweep")

    # unwrap from the lowest frequency, where the phase is within 90 degrees of zero
    phase = np.degrees(np.unwrap(np.angle(t)))
    crossings = [(180.0 + crossing_phase, f_unity)
                 for crossing_phase, f_unity in _unity_crossings(f, t, phase, rising=False)]
    pm_deg, f_unity = min(crossings)
    return {
        "pm_deg": float(pm_deg),
        "f_unity": f_unity,
        "dc_gain_db": float(20 * np.log10(abs(t[0]))),
    }


def band_phase_margin(f, t):
    """Worst phase margin of an AC-coupled loop, over its rising and falling unity crossings.

    The loop gain `t` has no DC value, so the negative-feedback check is made where |t| peaks:
    there it must exceed one with a positive real part. The phase is referred to that peak,
    and the margin at each unity crossing is 180 degrees less the phase's distance from zero.
    """
    f = frequency_axis(f)
    t = finite_complex("loop gain", t)
    same_length(("frequency", f), ("loop gain", t))
    peak = int(np.argmax(np.abs(t)))
    if not (abs(t[peak]) > 1 and t[peak].real > 0):
        raise MeasureError("no negative-feedback loop gain in the band")
    if abs(t[0]) > 1 or abs(t[-1]) > 1:
        raise MeasureError("loop gain is above unity at an end of the sweep, so a crossing lies outside it")

    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    crossings = [(180.0 - abs(crossing_phase), f_unity)
                 for crossing_phase, f_unity in _unity_crossings(f, t, phase, rising=True)]
    pm_deg, f_unity = min(crossings)
    return {
        "pm_deg": float(pm_deg),
        "f_unity": f_unity,
        "peak_gain_db": float(20 * np.log10(abs(t[peak]))),
    }


def double_injection(t_voltage, t_current):
    """Loop gain from a series voltage injection and a shunt current injection at one break.

    `t_voltage` is the voltage return ratio, minus the driver-side voltage over the load-side
    voltage, and `t_current` the current return ratio, the current into the driver over the
    current into the load. Each alone is exact only where one side's impedance dominates, and
    (Middlebrook) 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti) holds for any pair.
    """
    t_voltage = finite_complex("voltage return ratio", t_voltage)
    t_current = finite_complex("current return ratio", t_current)
    same_length(("voltage return ratio", t_voltage), ("current return ratio", t_current))
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise MeasureError("the return ratios sum to -2, so the loop gain is undefined there")
    return (t_voltage * t_current - 1) / denominator


def _unity_crossings(f, t, phase, rising):
    """(phase, frequency) at each unity crossing of |t|: falling ones, and rising ones if asked."""
    log_f = np.log(f)
    log_magnitude = np.log(np.abs(t))
    crossings = []
    for index in range(len(f) - 1):
        first, second = log_magnitude[index], log_magnitude[index + 1]
        if (first > 0 >= second) or (rising and first <= 0 < second):
            fraction = first / (first - second)
            f_unity = float(np.exp(log_f[index] + fraction * (log_f[index + 1] - log_f[index])))
            crossings.append((phase[index] + fraction * (phase[index + 1] - phase[index]), f_unity))
    if not crossings:
        raise MeasureError("loop gain does not cross unity inside the frequency range")
    return crossings


def suppression_db(f, opened, closed, band):
    """Least ratio of the open-loop to the closed-loop response over `band` = (f_low, f_high), in dB.

    Both responses are taken at the same node for the same injected signal, once with the loop
    opened for AC and once closed. The band must lie inside the sweep.
    """
    f = frequency_axis(f)
    opened = finite_complex("open-loop response", opened)
    closed = finite_complex("closed-loop response", closed)
    same_length(("frequency", f), ("open-loop response", opened), ("closed-loop response", closed))
    try:
        f_low, f_high = (float(value) for value in band)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"band must be (f_low, f_high), got {band!r}") from error
    if not (f[0] <= f_low < f_high <= f[-1]):
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is empty or outside the sweep")
    if np.any(closed == 0) or np.any(opened == 0):
        raise MeasureError("a response is exactly zero")

    ratio_db = 20 * np.log10(np.abs(opened) / np.abs(closed))
    log_f = np.log(f)
    inside = (f > f_low) & (f < f_high)
    edges = np.interp(np.log([f_low, f_high]), log_f, ratio_db)
    return float(min(np.min(ratio_db[inside], initial=np.inf), *edges))
