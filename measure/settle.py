"""Start-up settling of supply current and output common mode."""

import numpy as np

from ._checks import finite_number, finite_real, increasing, same_length
from .errors import MeasureError

FINAL_FRACTION = 0.05


def settle_time(t, i_supply, cm_error, t_ramp_end, i_design, current_tol=0.02, cm_tol=0.015):
    """Time after `t_ramp_end` from which the supply current and common mode stay settled.

    Final values are time averages over the last 5% of the record. A circuit that
    settles to less than half the design current is reported as dead, not as settled.
    """
    t = increasing("time", finite_real("time", t))
    current = finite_real("supply current", i_supply)
    cm_error = finite_real("common-mode error", cm_error)
    same_length(("time", t), ("supply current", current), ("common-mode error", cm_error))
    t_ramp_end = finite_number("t_ramp_end", t_ramp_end)
    i_design = finite_number("i_design", i_design)
    current_tol = finite_number("current_tol", current_tol)
    cm_tol = finite_number("cm_tol", cm_tol)
    if i_design == 0:
        raise MeasureError("design current must not be zero")
    if current_tol <= 0 or cm_tol <= 0:
        raise MeasureError("tolerances must be positive")
    if not t[0] <= t_ramp_end < t[-1]:
        raise MeasureError(f"ramp end {t_ramp_end:g} s is outside the record")

    tail_start = t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    current_final = _tail_mean(t, current, tail_start)
    cm_final = _tail_mean(t, cm_error, tail_start)
    if abs(current_final) < 0.5 * abs(i_design):
        raise MeasureError(
            f"dead circuit: final supply current {current_final:.3g} A, design {i_design:.3g} A")
    if abs(cm_final) > cm_tol:
        raise MeasureError(
            f"dead circuit: final common-mode error {cm_final:.3g} V exceeds {cm_tol:g} V")

    after = t >= t_ramp_end
    times = t[after]
    settled = ((np.abs(current[after] - current_final) <= current_tol * abs(current_final))
               & (np.abs(cm_error[after]) <= cm_tol))
    if settled.all():
        return 0.0
    if not settled[-1]:
        raise MeasureError("not settled at the end of the record")
    last_unsettled = np.flatnonzero(~settled)[-1]
    return float(times[last_unsettled + 1] - t_ramp_end)


def _tail_mean(t, values, tail_start):
    tail = t >= tail_start
    if np.count_nonzero(tail) < 2:
        return float(values[-1])
    return float(np.trapezoid(values[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
