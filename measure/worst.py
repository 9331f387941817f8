"""Worst of several readings of one figure."""

import numpy as np

from ._checks import finite_number, finite_real, same_length
from .errors import MeasureError


def least(values, name="figure"):
    """Least of the readings, for a figure with a lower limit.

    Every reading is checked first, because min() over a NaN gives an answer that depends
    on the order of the readings.
    """
    readings = [finite_number(name, value) for value in values]
    if not readings:
        raise MeasureError(f"no reading of {name}")
    return min(readings)


def larger_magnitude(first, second):
    """Sample by sample, the signed value of whichever record is further from zero.

    A tie goes to `first`.
    """
    first = finite_real("first record", first, minimum_length=1)
    second = finite_real("second record", second, minimum_length=1)
    same_length(("first record", first), ("second record", second))
    return np.where(np.abs(second) > np.abs(first), second, first)
