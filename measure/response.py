"""AC response of the filter: crossing, pole fit and gains."""

import numpy as np
import scipy.linalg

from ._checks import finite_complex, finite_number, frequency_axis, log_interpolate, same_length
from .errors import MeasureError

FIT_ORDERS = range(2, 6)
FIT_TARGET = 1e-3
PAIR_FIT_LIMIT = 1e-2
PAIR_MIN_Q = 0.6
DC_MAX_FREQUENCY = 100e3


def _response(f, h):
    f = frequency_axis(f)
    h = finite_complex("response", h)
    same_length(("frequency", f), ("response", h))
    return f, h


def falling_crossing(f, h, degrees=-90.0):
    """Frequency where the phase, relative to the lowest frequency, first falls through `degrees`.

    Returns None when there is no falling crossing, which the tuning search reads as f0 too low.
    """
    f, h = _response(f, h)
    level = finite_number("degrees", degrees)
    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= phase[0]

    for index in range(len(f) - 1):
        above, below = phase[index], phase[index + 1]
        if above > level >= below:
            fraction = (above - level) / (above - below)
            log_f = np.log(f[index]) + fraction * (np.log(f[index + 1]) - np.log(f[index]))
            return float(np.exp(log_f))
    return None


def fit_poles(f, h, order=None):
    """Fit a rational function to the response by vector fitting.

    The model is H(s) = gain * prod(s - zeros) / prod(s - poles) with s in rad/s.
    Without `order`, denominator orders 2 to 5 are tried and the lowest one with a
    relative error (max |h_fit - h| / max |h|) below 1e-3 is kept, else the best one.
    """
    f, h = _response(f, h)
    if order is None:
        orders = FIT_ORDERS
    else:
        if int(order) != order or order < 1:
            raise MeasureError(f"fit order must be a positive integer, got {order!r}")
        orders = [int(order)]
    if len(f) < 4 * max(orders) + 2:
        raise MeasureError(f"{len(f)} points are too few for a fit of order {max(orders)}")
    if np.max(np.abs(h)) == 0:
        raise MeasureError("response is zero everywhere")

    # scale s to about 1 so that pole and residue values stay well conditioned
    f_scale = np.sqrt(f[0] * f[-1])
    s = 1j * f / f_scale

    best = None
    for n in orders:
        fit = _vector_fit(s, h, n)
        if best is None or fit["error"] < best["error"]:
            best = fit
        if fit["error"] < FIT_TARGET:
            best = fit
            break

    omega_scale = 2 * np.pi * f_scale
    poles = best["poles"] * omega_scale
    zeros = best["zeros"] * omega_scale
    gain = best["gain"] * omega_scale ** (len(poles) - len(zeros))
    return {
        "poles": poles,
        "zeros": zeros,
        "gain": float(gain),
        "order": len(poles),
        "error": float(best["error"]),
    }


def pole_pair(f, h):
    """(f0 in Hz, Q) of the complex pole pair with the lowest natural frequency and Q > 0.6."""
    fit = fit_poles(f, h)
    if fit["error"] > PAIR_FIT_LIMIT:
        raise MeasureError(f"pole fit error {fit['error']:.2e} exceeds {PAIR_FIT_LIMIT:g}")

    pairs = []
    for pole in fit["poles"]:
        if pole.imag <= 0:
            continue
        if pole.real == 0:
            raise MeasureError("pole pair on the imaginary axis")
        q = abs(pole) / (2 * abs(pole.real))
        if q > PAIR_MIN_Q:
            pairs.append(pole)
    if not pairs:
        raise MeasureError(f"no complex pole pair with Q > {PAIR_MIN_Q}")

    pole = min(pairs, key=abs)
    if pole.real > 0:
        raise MeasureError("dominant pole pair is in the right half plane")
    return float(abs(pole) / (2 * np.pi)), float(abs(pole) / (2 * abs(pole.real)))


def gain_db(f, h, at):
    f, h = _response(f, h)
    at = finite_number("frequency", at)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz is outside the data range {f[0]:g} to {f[-1]:g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response magnitude is zero at some frequency")
    return 20 * log_interpolate(f, at, np.log10(magnitude))


def dc_gain_db(f, h):
    f, h = _response(f, h)
    if f[0] > DC_MAX_FREQUENCY:
        raise MeasureError(f"lowest frequency {f[0]:g} Hz is too high for a DC gain")
    if h[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")
    return float(20 * np.log10(abs(h[0])))


def attenuation_db(f, h, at=60e6):
    """Passband gain minus the gain at `at`, positive for a lowpass."""
    return dc_gain_db(f, h) - gain_db(f, h, at)


def _vector_fit(s, h, order, iterations=30):
    poles = _starting_poles(s, order)
    for _ in range(iterations):
        new_poles = _relocate(s, h, poles)
        # flip unstable poles back, the usual way to keep the iteration converging
        new_poles = np.where(new_poles.real > 0, -new_poles.conj(), new_poles)
        # a pair can split into two real poles, which changes the list length
        settled = len(new_poles) == len(poles) and np.allclose(
            np.sort_complex(new_poles), np.sort_complex(poles), rtol=1e-10, atol=0)
        poles = new_poles
        if settled:
            break

    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1))])
    solution = _real_lstsq(matrix, h)
    residues, direct = solution[:-1], solution[-1]
    h_fit = matrix @ solution
    error = np.max(np.abs(h_fit - h)) / np.max(np.abs(h))

    state, input_vector = _realization(poles)
    zeros = _zeros(state, input_vector, residues, direct, np.max(np.abs(s)))
    reference = 1j
    value = (np.hstack([_basis(np.array([reference]), poles), [[1.0]]]) @ solution)[0]
    gain = value * np.prod(reference - _complex_poles(poles)) / np.prod(reference - zeros)
    return {"poles": _complex_poles(poles), "zeros": zeros, "gain": gain.real, "error": error}


def _starting_poles(s, order):
    # complex pairs spread over the band with small damping, one real pole for odd orders
    low, high = np.abs(s[0]), np.abs(s[-1])
    pairs = order // 2
    poles = []
    for beta in np.geomspace(low, high, pairs + 2)[1:-1]:
        poles.append(complex(-beta / 100, beta))
    if order % 2:
        poles.append(complex(-np.sqrt(low * high), 0))
    return np.array(poles)


def _basis(s, poles):
    """Real-parameter basis: 1/(s-a) per real pole, two columns per conjugate pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            first = 1 / (s - pole)
            second = 1 / (s - pole.conjugate())
            columns.append(first + second)
            columns.append(1j * first - 1j * second)
    return np.column_stack(columns)


def _realization(poles):
    blocks, inputs = [], []
    for pole in poles:
        if pole.imag == 0:
            blocks.append(np.array([[pole.real]]))
            inputs.extend([1.0])
        else:
            blocks.append(np.array([[pole.real, pole.imag], [-pole.imag, pole.real]]))
            inputs.extend([2.0, 0.0])
    return scipy.linalg.block_diag(*blocks), np.array(inputs)


def _complex_poles(poles):
    result = []
    for pole in poles:
        if pole.imag == 0:
            result.append(complex(pole.real, 0))
        else:
            result.extend([pole, pole.conjugate()])
    return np.array(result)


def _relocate(s, h, poles):
    basis = _basis(s, poles)
    width = basis.shape[1]
    matrix = np.hstack([basis, np.ones((len(s), 1)), -h[:, None] * basis])
    solution = _real_lstsq(matrix, h)
    weights = solution[width + 1:]
    state, input_vector = _realization(poles)
    eigenvalues = np.linalg.eigvals(state - np.outer(input_vector, weights))
    return _representatives(eigenvalues)


def _representatives(eigenvalues):
    """One entry per real pole and per conjugate pair (the one with positive imaginary part)."""
    real = [complex(value.real, 0) for value in eigenvalues if value.imag == 0]
    upper = [value for value in eigenvalues if value.imag > 0]
    return np.array(sorted(upper, key=abs) + sorted(real, key=abs))


def _real_lstsq(matrix, rhs):
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
    return solution / scale


def _zeros(state, input_vector, residues, direct, s_max):
    """Finite transmission zeros from the generalized eigenvalues of the system pencil."""
    size = len(state)
    pencil = np.zeros((size + 1, size + 1))
    pencil[:size, :size] = state
    pencil[:size, size] = input_vector
    pencil[size, :size] = residues
    pencil[size, size] = direct
    mass = np.zeros_like(pencil)
    mass[:size, :size] = np.eye(size)
    values = scipy.linalg.eigvals(pencil, mass)
    # a fitted direct term that is zero but for rounding puts a zero far outside the data
    keep = np.isfinite(values) & (np.abs(values) < 100 * s_max)
    return np.sort_complex(values[keep])
