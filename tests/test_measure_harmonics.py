import numpy as np
import pytest

from measure import MeasureError
from measure.harmonics import memory_terms, phasors, series_terms

TONE = 2e6
TIME = np.linspace(0, 4e-6, 8001)
WINDOW = (0, 4e-6)


def polynomial_record(gain, c2, c3, amplitude=0.3, phase=0.4, delay=20e-9):
    x = amplitude * np.cos(2 * np.pi * TONE * (TIME - delay) + phase)
    return gain * (x + c2 * x ** 2 + c3 * x ** 3)


def test_phasors_of_known_tones():
    y = 0.5 * np.cos(2 * np.pi * TONE * TIME + 0.3) - 0.02 * np.sin(2 * np.pi * 3 * TONE * TIME)
    first, second, third = phasors(TIME, y, TONE, [1, 2, 3], WINDOW)
    assert first == pytest.approx(0.5 * np.exp(0.3j), abs=1e-5)
    assert abs(second) < 1e-5
    # -0.02 sin is Re(0.02j exp(j w t))
    assert third == pytest.approx(0.02j, abs=1e-5)


@pytest.mark.parametrize("gain", [2.0, -2.0])
@pytest.mark.parametrize("c2, c3", [(0.1, -0.5), (-0.1, 0.5)])
def test_series_terms_recover_sign_and_size(gain, c2, c3):
    record = polynomial_record(gain, c2, c3)
    first, second, third = phasors(TIME, record, TONE, [1, 2, 3], WINDOW)
    found = series_terms(0.3, first, second, third, gain=gain)
    assert found == pytest.approx((c2, c3), rel=0.02)


def test_series_terms_scale_with_the_drive():
    record = polynomial_record(1.0, 0.0, -0.5)
    parts = phasors(TIME, record, TONE, [1, 2, 3], WINDOW)
    # a drive read at twice its size gives an eighth of the term
    assert series_terms(0.6, *parts, gain=1.0)[1] == pytest.approx(-0.5 / 8, rel=0.02)


def test_phasors_refuse_a_broken_window():
    with pytest.raises(MeasureError):
        phasors(TIME, polynomial_record(1, 0, 0), TONE, [1, 2, 3], (0, 3.9e-6))


@pytest.mark.parametrize("orders", [[], [0], [1.5]])
def test_phasors_refuse_bad_orders(orders):
    with pytest.raises(MeasureError):
        phasors(TIME, polynomial_record(1, 0, 0), TONE, orders, WINDOW)


def test_phasors_refuse_garbled_records():
    record = polynomial_record(1, 0, 0)
    record[100] = np.nan
    with pytest.raises(MeasureError):
        phasors(TIME, record, TONE, [1, 2, 3], WINDOW)
    with pytest.raises(MeasureError):
        phasors(TIME[:-1], polynomial_record(1, 0, 0), TONE, [1, 2, 3], WINDOW)
    with pytest.raises(MeasureError):
        phasors(TIME[::-1], record, TONE, [1, 2, 3], WINDOW)


def test_series_terms_refuse_zero_drive_or_gain():
    with pytest.raises(MeasureError):
        series_terms(0, 1, 0.1, 0.1)
    with pytest.raises(MeasureError):
        series_terms(0.3, 1, 0.1, 0.1, gain=0)
    with pytest.raises(MeasureError):
        series_terms(0.3, np.nan, 0.1, 0.1)


def memory_record(gain, c2, d2, c3, d3, amplitude=0.3, phase=0.4, delay=20e-9):
    """gain (x + c2 x^2 + c3 x^3 + d/dt (d2 x^2 + d3 x^3)), the derivative written out."""
    angle = 2 * np.pi * TONE * (TIME - delay) + phase
    x = amplitude * np.cos(angle)
    slope = -2 * np.pi * TONE * amplitude * np.sin(angle)
    return gain * (x + c2 * x ** 2 + c3 * x ** 3 + 2 * d2 * x * slope + 3 * d3 * x ** 2 * slope)


@pytest.mark.parametrize("gain", [2.0, -2.0])
@pytest.mark.parametrize("terms", [(0.1, 2e-9, -0.5, -8e-9), (-0.1, -2e-9, 0.5, 8e-9)])
def test_memory_terms_recover_static_and_quadrature_parts(gain, terms):
    parts = phasors(TIME, memory_record(gain, *terms), TONE, [1, 2, 3], WINDOW)
    found = memory_terms(0.3, *parts, TONE, gain=gain)
    # the derivative terms also turn the fundamental a little, against which all are read
    assert found == pytest.approx(terms, rel=0.05)


def test_memory_terms_keep_static_and_quadrature_apart():
    static = phasors(TIME, memory_record(1.0, 0.0, 0.0, -0.5, 0.0), TONE, [1, 2, 3], WINDOW)
    c2, d2, c3, d3 = memory_terms(0.3, *static, TONE, gain=1.0)
    assert c3 == pytest.approx(-0.5, rel=0.02) and abs(d3) < 1e-11
    moving = phasors(TIME, memory_record(1.0, 0.0, 0.0, 0.0, -8e-9), TONE, [1, 2, 3], WINDOW)
    c2, d2, c3, d3 = memory_terms(0.3, *moving, TONE, gain=1.0)
    assert d3 == pytest.approx(-8e-9, rel=0.02) and abs(c3) < 0.01
    # the same harmonic read at twice the frequency is half the derivative term
    assert memory_terms(0.3, *moving, 2 * TONE, gain=1.0)[3] == pytest.approx(-4e-9, rel=0.02)
    # and its static terms are those of series_terms
    assert memory_terms(0.3, *static, TONE, gain=1.0)[::2] == pytest.approx(series_terms(0.3, *static, gain=1.0))


@pytest.mark.parametrize("frequency", [0.0, -2e6, float("nan")])
def test_memory_terms_refuse_a_bad_frequency(frequency):
    parts = phasors(TIME, memory_record(1.0, 0.0, 0.0, -0.5, 0.0), TONE, [1, 2, 3], WINDOW)
    with pytest.raises(MeasureError):
        memory_terms(0.3, *parts, frequency, gain=1.0)


def test_memory_terms_refuse_missing_phasors():
    with pytest.raises(MeasureError):
        memory_terms(0.3, 1.0, 0.01, None, TONE)


@pytest.mark.parametrize("c2, c3", [(0.1, -0.5), (-0.1, 0.5)])
def test_series_terms_against_the_drive(c2, c3):
    # an impedance R + j w L whose resistive part alone is nonlinear: the fundamental turns by
    # 30 degrees beside the terms, so only the drive's phase reads them
    resistance = 2.0
    inductance = resistance * np.tan(np.pi / 6) / (2 * np.pi * TONE)
    angle = 2 * np.pi * TONE * TIME + 0.4
    x = 0.3 * np.cos(angle)
    slope = -2 * np.pi * TONE * 0.3 * np.sin(angle)
    record = resistance * (x + c2 * x ** 2 + c3 * x ** 3) + inductance * slope
    parts = phasors(TIME, record, TONE, [1, 2, 3], WINDOW)
    drive = 0.3 * np.exp(0.4j)
    assert series_terms(drive, *parts, gain=resistance, against_drive=True) == pytest.approx((c2, c3), rel=0.02)
    # read against the turned fundamental, the third harmonic lies 90 degrees off and is lost
    assert abs(series_terms(drive, *parts, gain=resistance)[1]) < 0.1 * abs(c3)
