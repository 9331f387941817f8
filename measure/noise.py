"""Integrated output noise and SNR."""

import numpy as np

from ._checks import finite_number, finite_real, frequency_axis, same_length
from .errors import MeasureError

POINTS_PER_DECADE = 1000


def integrated_rms(f, psd, f_lo=0.1e6, f_hi=10e6, density="v2"):
    """RMS value of a noise density integrated from `f_lo` to `f_hi`.

    `density` is 'v2' for V^2/Hz or 'v' for V/sqrt(Hz), the unit of ngspice onoise_spectrum.
    """
    f = frequency_axis(f)
    psd = finite_real("noise density", psd)
    same_length(("frequency", f), ("noise density", psd))
    f_lo = finite_number("f_lo", f_lo)
    f_hi = finite_number("f_hi", f_hi)
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasureError(
            f"band {f_lo:g} to {f_hi:g} Hz is not covered by data {f[0]:g} to {f[-1]:g} Hz")

    if density == "v":
        power = psd ** 2
    elif density == "v2":
        power = psd
    else:
        raise MeasureError(f"density must be 'v' or 'v2', got {density!r}")
    if np.any(power <= 0):
        raise MeasureError("noise power density must be positive")

    decades = np.log10(f_hi / f_lo)
    grid = np.geomspace(f_lo, f_hi, max(int(np.ceil(POINTS_PER_DECADE * decades)), 2) + 1)
    fine = np.exp(np.interp(np.log(grid), np.log(f), np.log(power)))
    return float(np.sqrt(np.trapezoid(fine, grid)))


def snr_db(signal_rms, noise_rms):
    signal_rms = finite_number("signal rms", signal_rms)
    noise_rms = finite_number("noise rms", noise_rms)
    if signal_rms <= 0 or noise_rms <= 0:
        raise MeasureError("signal and noise rms must be positive")
    return float(20 * np.log10(signal_rms / noise_rms))
