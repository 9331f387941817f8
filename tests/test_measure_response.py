import numpy as np
import pytest

from measure import MeasureError
from measure.response import (attenuation_db, dc_gain_db, falling_crossing, fit_poles,
                              gain_db, pole_pair)

F0 = 10e6
FREQ = np.geomspace(1e4, 1e9, 401)
S = 1j * FREQ / F0


def lowpass(q=3.0, s=S):
    return 1 / (s**2 + s / q + 1)


def third_order(s=S):
    return 1 / (1 + 0.474 * s + s**2 + 0.141 * s**3)


def test_second_order_lowpass():
    assert falling_crossing(FREQ, lowpass()) == pytest.approx(F0, rel=1e-4)
    f0, q = pole_pair(FREQ, lowpass())
    assert f0 == pytest.approx(F0, rel=1e-6)
    assert q == pytest.approx(3.0, rel=1e-6)


def test_third_order_crossing_differs_from_pair():
    h = third_order()
    assert falling_crossing(FREQ, h) == pytest.approx(10.00e6, rel=1e-4)
    f0, q = pole_pair(FREQ, h)
    assert f0 == pytest.approx(10.2505e6, rel=1e-4)
    assert q == pytest.approx(2.994, rel=1e-3)

    fit = fit_poles(FREQ, h)
    assert fit["order"] == 3
    assert fit["error"] < 1e-9
    real = fit["poles"][np.abs(fit["poles"].imag) < 1]
    assert real.real / (2 * np.pi) == pytest.approx([-67.498e6], rel=1e-4)


def test_fit_gain_and_zeros():
    fit = fit_poles(FREQ, -2 * (1 + S / 30) * lowpass())
    assert fit["order"] == 2
    assert fit["zeros"] / (2 * np.pi) == pytest.approx([-30 * F0], rel=1e-4)
    # zero-pole-gain form in rad/s, so the gain is -2 w0 / 30
    assert fit["gain"] == pytest.approx(-2 * 2 * np.pi * F0 / 30, rel=1e-6)


def test_lowest_pair_with_enough_q():
    # the Q 0.55 pair sits lower but must be skipped
    f0, q = pole_pair(FREQ, lowpass(0.55, S * 2) * lowpass(2.0, S))
    assert f0 == pytest.approx(F0, rel=1e-5)
    assert q == pytest.approx(2.0, rel=1e-5)
    for low_q, high_q in [(2.0, 4.0), (4.0, 2.0)]:
        f0, q = pole_pair(FREQ, lowpass(low_q) * lowpass(high_q, S / 4))
        assert f0 == pytest.approx(F0, rel=1e-5)
        assert q == pytest.approx(low_q, rel=1e-5)
        f0, q = pole_pair(FREQ, lowpass(high_q, S / 4) * lowpass(low_q))
        assert f0 == pytest.approx(F0, rel=1e-5)


def test_inverted_and_highpass():
    assert falling_crossing(FREQ, -lowpass()) == pytest.approx(F0, rel=1e-4)
    assert pole_pair(FREQ, -lowpass()) == pytest.approx((F0, 3.0), rel=1e-6)
    highpass = S**2 * lowpass(5.0)
    assert falling_crossing(FREQ, highpass) == pytest.approx(F0, rel=1e-4)
    assert pole_pair(FREQ, highpass) == pytest.approx((F0, 5.0), rel=1e-6)


def test_no_falling_crossing():
    # f0 far above the sweep, phase stays near zero
    assert falling_crossing(FREQ[:200], lowpass(3.0, S[:200] / 1e3)) is None
    # phase lead rises through +45 degrees only
    lead = 1 + S
    assert falling_crossing(FREQ, lead, degrees=45.0) is None
    # the crossing is relative to the phase at the lowest frequency
    expected = F0 * np.tan(np.pi / 4 + np.arctan(FREQ[0] / F0))
    assert falling_crossing(FREQ, 1 / lead, degrees=-45.0) == pytest.approx(expected, rel=1e-4)


def test_first_falling_crossing_after_rise():
    phase = np.interp(np.log10(FREQ), [4, 6, 7, 8, 9], [0, -120, -60, -60, -150])
    h = np.exp(1j * np.radians(phase))
    # falls through -90 at 10^5.5, rises back at 10^6.5 and falls again at 10^8.33
    assert falling_crossing(FREQ, h) == pytest.approx(10**5.5, rel=1e-3)
    assert falling_crossing(FREQ, h, degrees=-100.0) == pytest.approx(10**(4 + 5 / 3), rel=1e-3)


def test_no_pair():
    with pytest.raises(MeasureError, match="pole pair"):
        pole_pair(FREQ, lowpass(0.5))


def test_gains():
    assert dc_gain_db(FREQ, 2 * lowpass()) == pytest.approx(20 * np.log10(2), abs=1e-5)
    assert gain_db(FREQ, lowpass(), F0) == pytest.approx(20 * np.log10(3), abs=1e-4)
    at = 60e6
    expected = 20 * np.log10(abs((1j * at / F0) ** 2 + 1j * at / F0 / 3 + 1))
    assert attenuation_db(FREQ, lowpass()) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(30.90, abs=0.01)
    with pytest.raises(MeasureError):
        gain_db(FREQ, lowpass(), 2e9)
    with pytest.raises(MeasureError):
        dc_gain_db(FREQ[100:], lowpass()[100:])


@pytest.mark.parametrize("function", [falling_crossing, fit_poles, pole_pair, dc_gain_db])
def test_garbled_response(function):
    h = lowpass()
    with pytest.raises(MeasureError):
        function(FREQ[:-1], h)
    broken = h.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        function(FREQ, broken)
    reversed_order = FREQ.copy()
    reversed_order[[10, 11]] = reversed_order[[11, 10]]
    with pytest.raises(MeasureError):
        function(reversed_order, h)
    with pytest.raises(MeasureError):
        function([], [])


@pytest.mark.parametrize("function", [lambda f, h: gain_db(f, h, 60e6), attenuation_db])
def test_garbled_response_at_a_frequency(function):
    h = lowpass()
    with pytest.raises(MeasureError):
        function(FREQ[:-1], h)
    broken = h.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        function(FREQ, broken)
    with pytest.raises(MeasureError):
        function(FREQ[::-1], h)
    with pytest.raises(MeasureError):
        function(FREQ[:1], h[:1])
    with pytest.raises(MeasureError):
        function([], [])


def test_attenuation_is_relative_to_the_passband():
    # a gain of 2 moves both ends by 6 dB and leaves the attenuation alone
    assert attenuation_db(FREQ, 2 * lowpass()) == pytest.approx(attenuation_db(FREQ, lowpass()), abs=1e-9)
    assert attenuation_db(FREQ, lowpass(), at=F0) == pytest.approx(-20 * np.log10(3), abs=1e-4)


def test_fit_refuses_too_few_points_and_bad_order():
    with pytest.raises(MeasureError, match="too few"):
        fit_poles(FREQ[::50], lowpass()[::50])
    with pytest.raises(MeasureError):
        pole_pair(FREQ[::50], lowpass()[::50])
    for order in (0, 2.5, -1):
        with pytest.raises(MeasureError):
            fit_poles(FREQ, lowpass(), order=order)
    with pytest.raises(MeasureError):
        fit_poles(FREQ, np.zeros_like(S))
