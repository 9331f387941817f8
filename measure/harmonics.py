"""Harmonic phasors of a transient record, and the power-series terms of a block behind them."""

import numpy as np

from ._checks import finite_complex, finite_number, finite_real, increasing, same_length
from .errors import MeasureError
from .spectrum import POINTS_PER_PERIOD, PERIOD_TOLERANCE, _window


def phasors(t, y, fundamental, orders, window):
    """Complex amplitude P_n of each harmonic n, with y = sum of Re(P_n exp(j n w t)).

    The window must hold a whole number of periods of the fundamental.
    """
    t = increasing("time", finite_real("time", t))
    y = finite_real("signal", y)
    same_length(("time", t), ("signal", y))
    fundamental = finite_number("fundamental", fundamental)
    if fundamental <= 0:
        raise MeasureError("fundamental must be positive")
    orders = list(orders)
    if not orders or any(int(order) != order or order < 1 for order in orders):
        raise MeasureError(f"harmonic orders must be positive integers, got {orders}")

    t_start, t_stop = _window(t, window)
    periods = fundamental * (t_stop - t_start)
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasureError(f"window of {t_stop - t_start:g} s is not a whole number of periods")

    count = int(POINTS_PER_PERIOD * max(orders) * whole)
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    samples = np.interp(grid, t, y)
    angle = 2 * np.pi * fundamental * grid
    return [complex(2 / count * np.sum(samples * np.exp(-1j * order * angle))) for order in orders]


def series_terms(drive, first, second, third, gain=None, against_drive=False):
    """Terms c2, c3 of out = g (x + c2 x^2 + c3 x^3) for a tone x = Re(drive exp(j w t)).

    first, second and third are the output phasors at the three harmonics. Each harmonic is
    read against the phase of the output's fundamental, so a delay through the block does not
    turn a term's sign. g is the signed small-signal gain when given, else |first| / |drive|.
    With against_drive the harmonics are read against the drive's phase instead, for an output
    whose linear part turns the fundamental beside the terms (an impedance with reactance
    in series with a resistive nonlinearity) rather than after them.
    """
    second_term, third_term = _complex_terms(drive, first, second, third, gain, against_drive)
    return float(second_term.real), float(third_term.real)


def memory_terms(drive, first, second, third, frequency, gain=None):
    """Terms c2, d2, c3, d3 of out = g (x + c2 x^2 + c3 x^3 + d/dt (d2 x^2 + d3 x^3)).

    The static terms c2, c3 are those of series_terms. A term that lies in quadrature with the
    fundamental is read as the time derivative of a power of x, as a lag that depends on the
    signal gives: d/dt (d3 x^3) puts j 3 w d3 |x|^3 / 4 on the third harmonic, and d/dt (d2 x^2)
    puts j 2 w d2 |x|^2 / 2 on the second, against the fundamental's phase. frequency is the
    tone's, in Hz.
    """
    frequency = finite_number("frequency", frequency)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    second_term, third_term = _complex_terms(drive, first, second, third, gain)
    omega = 2 * np.pi * frequency
    return (float(second_term.real), float(second_term.imag / (2 * omega)),
            float(third_term.real), float(third_term.imag / (3 * omega)))


def _complex_terms(drive, first, second, third, gain, against_drive=False):
    drive, first, second, third = finite_complex("phasors", [drive, first, second, third], minimum_length=4)
    if abs(drive) == 0 or abs(first) == 0:
        raise MeasureError("drive and fundamental must not be zero")
    g = abs(first) / abs(drive) if gain is None else finite_number("gain", gain)
    if g == 0:
        raise MeasureError("gain must not be zero")
    turn = drive / abs(drive) if against_drive else (first / g) / abs(first / g)
    return (2 * (second / turn ** 2) / (g * abs(drive) ** 2),
            4 * (third / turn ** 3) / (g * abs(drive) ** 3))
