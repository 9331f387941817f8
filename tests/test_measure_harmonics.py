import numpy as np
import pytest

from measure import MeasureError
from measure.harmonics import phasors, series_terms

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
