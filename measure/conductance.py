"""The turn-off law of a triode pMOS resistor against its gate voltage."""

import numpy as np
from scipy.optimize import least_squares

from ._checks import finite_number, finite_real, increasing, same_length
from .errors import MeasureError


def softplus(v, gon, von, slope, goff):
    """g = gon s ln(1 + exp((von - v) / s)) + goff: gon (von - v) well on, goff once off."""
    return gon * slope * np.logaddexp(0.0, (von - np.asarray(v, dtype=float)) / slope) + goff


# points below this share of the largest conductance are near off: they weigh little in the
# fit, because the filter is never tuned there, and the worst error leaves them out
NEAR_OFF = 0.05
FIT_FLOOR = 0.02


def fit_softplus(v, g):
    """(gon, von, s, goff, worst relative error) of the law through conductances g at gate voltages v."""
    v = increasing("gate voltage", finite_real("gate voltage", v, minimum_length=5))
    g = finite_real("conductance", g, minimum_length=5)
    same_length(("gate voltage", v), ("conductance", g))
    if np.any(g <= 0):
        raise MeasureError("conductance must be positive")
    if not (g[0] > g[1] > g[2] and g[0] > 10 * g[-1]):
        raise MeasureError("conductance does not fall as the gate voltage rises")

    # start from the straight line through the two lowest gate voltages
    gon0 = (g[0] - g[1]) / (v[1] - v[0])
    start = [np.log(gon0), v[0] + g[0] / gon0, np.log(0.05), np.log(np.min(g))]

    def residual(x):
        law = softplus(v, np.exp(x[0]), x[1], np.exp(x[2]), np.exp(x[3]))
        return (law - g) / (g + FIT_FLOOR * np.max(g))

    solution = least_squares(residual, start, method="lm", max_nfev=4000)
    if not solution.success:
        raise MeasureError(f"turn-off law did not fit: {solution.message}")
    gon, von, slope, goff = np.exp(solution.x[0]), solution.x[1], np.exp(solution.x[2]), np.exp(solution.x[3])
    on = g >= NEAR_OFF * np.max(g)
    error = float(np.max(np.abs(softplus(v[on], gon, von, slope, goff) / g[on] - 1)))
    return float(gon), float(von), float(slope), float(goff), error


def anchor(gon, von, slope, goff, v, g):
    """gon rescaled so that the law passes exactly through conductance g at gate voltage v."""
    v = finite_number("gate voltage", v)
    g = finite_number("conductance", g)
    on = softplus(v, gon, von, slope, 0.0)
    if not g > goff or on <= 0:
        raise MeasureError(f"conductance {g:g} S at {v:g} V is below the law's floor")
    return float(gon * (g - goff) / on)
