"""Large-signal figures from amplitude sweeps: where THD crosses a limit, and 1 dB compression."""

import numpy as np

from ._checks import finite_number, finite_real, increasing, same_length
from .errors import MeasureError


def _sweep(amplitude, values, name):
    amplitude = increasing("amplitude", finite_real("amplitude", amplitude))
    if amplitude[0] <= 0:
        raise MeasureError("amplitudes must be positive")
    values = finite_real(name, values)
    same_length(("amplitude", amplitude), (name, values))
    return amplitude, values


def _between(amplitude, values, index, level):
    """Amplitude where `values` meets `level` between points index - 1 and index, linearly."""
    low, high = values[index - 1], values[index]
    fraction = (level - low) / (high - low)
    return float(amplitude[index - 1] + fraction * (amplitude[index] - amplitude[index - 1]))


def limit_crossing(amplitude, thd_db, limit_db):
    """Amplitude at which THD first rises above `limit_db`, interpolated linearly in amplitude.

    A point exactly at the limit passes. The curve must start at or below the limit and
    leave it somewhere in the sweep, otherwise there is no crossing to report.
    """
    amplitude, thd = _sweep(amplitude, thd_db, "THD")
    limit = finite_number("limit", limit_db)
    above = np.flatnonzero(thd > limit)
    if above.size == 0:
        raise MeasureError(f"THD stays at or below {limit:g} dB up to {amplitude[-1]:g}")
    if above[0] == 0:
        raise MeasureError(f"THD is above {limit:g} dB already at {amplitude[0]:g}")
    return _between(amplitude, thd, above[0], limit)


def compression_point(amplitude, gain_db, drop_db=1.0):
    """Amplitude at which the gain first falls `drop_db` below its value at the smallest amplitude.

    The smallest amplitude is the small-signal reference. Gain above the reference (expansion)
    is no compression. The crossing is interpolated linearly in amplitude.
    """
    amplitude, gain = _sweep(amplitude, gain_db, "gain")
    drop = finite_number("drop", drop_db)
    if drop <= 0:
        raise MeasureError(f"compression drop must be positive, got {drop:g} dB")
    level = gain[0] - drop
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise MeasureError(f"gain stays within {drop:g} dB of the reference up to {amplitude[-1]:g}")
    return _between(amplitude, gain, below[0], level)
