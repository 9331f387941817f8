import numpy as np

from .errors import MeasureError


def finite_real(name, values, minimum_length=2):
    if np.iscomplexobj(np.asarray(values)):
        raise MeasureError(f"{name} must be real")
    return _finite(name, values, float, minimum_length)


def finite_complex(name, values, minimum_length=2):
    return _finite(name, values, complex, minimum_length)


def _finite(name, values, kind, minimum_length):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    try:
        array = array.astype(kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.size < minimum_length:
        raise MeasureError(f"{name} has {array.size} points, needs {minimum_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return values


def same_length(*pairs):
    lengths = {name: len(array) for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"length mismatch: {lengths}")


def finite_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def frequency_axis(f):
    f = increasing("frequency", finite_real("frequency", f))
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    return f


def log_interpolate(x, at, values):
    """Interpolate `values` linearly in log(x) at the point `at`."""
    return float(np.interp(np.log(at), np.log(x), values))
