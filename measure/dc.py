"""Input-referred DC offset from two operating points."""

import math

from ._checks import finite_number
from .errors import MeasureError


def offset_mv(vout_diff_zero, vout_diff_step, step_v):
    """Offset in mV at the input, from the output at zero input and at an input step of `step_v`."""
    zero = finite_number("vout_diff_zero", vout_diff_zero)
    stepped = finite_number("vout_diff_step", vout_diff_step)
    step_v = finite_number("step_v", step_v)
    if step_v == 0:
        raise MeasureError("input step must not be zero")
    gain = (stepped - zero) / step_v
    if not math.isfinite(gain) or abs(gain) < 1e-3:
        raise MeasureError(f"DC gain {gain:.3g} is too small or not finite to refer the offset to the input")
    return 1e3 * zero / gain
