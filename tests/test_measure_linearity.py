import numpy as np
import pytest

from measure import MeasureError
from measure.linearity import compression_point, limit_crossing

AMPLITUDE = np.array([0.1, 0.2, 0.3, 0.4])


def test_crossing_known_answer():
    assert limit_crossing(AMPLITUDE, [-70.0, -60.0, -50.0, -40.0], -55.0) == pytest.approx(0.25)


def test_crossing_is_read_from_the_lower_edge():
    # a quarter of the way from -60 to -40 dB, so a quarter of the way from 0.1 to 0.2 V
    assert limit_crossing([0.1, 0.2], [-60.0, -40.0], -55.0) == pytest.approx(0.125)


def test_crossing_of_a_third_order_curve():
    # HD3 grows as the square of the amplitude, 40 dB a decade, through -50 dB at 0.37 V
    amplitude = np.linspace(0.05, 1.5, 300)
    thd = -50.0 + 40 * np.log10(amplitude / 0.37)
    assert limit_crossing(amplitude, thd, -50.0) == pytest.approx(0.37, rel=2e-3)
    assert limit_crossing(amplitude, thd, -56.0) == pytest.approx(0.37 * 10 ** (-6 / 40), rel=2e-3)


def test_a_point_at_the_limit_passes():
    assert limit_crossing(AMPLITUDE, [-70.0, -60.0, -50.0, -40.0], -50.0) == pytest.approx(0.3)


@pytest.mark.parametrize("thd, expected", [
    ([-60.0, -45.0, -55.0, -40.0], 0.1 + 0.1 * 10 / 15),
    ([-60.0, -30.0, -55.0, -45.0], 0.1 + 0.1 * 10 / 30),
    ([-60.0, -55.0, -45.0, -52.0], 0.2 + 0.1 * 5 / 10),
])
def test_crossing_is_the_first_of_several(thd, expected):
    assert limit_crossing(AMPLITUDE, thd, -50.0) == pytest.approx(expected)


@pytest.mark.parametrize("amplitude, thd, limit", [
    ([], [], -50.0),
    ([0.1], [-60.0], -50.0),
    ([0.1, 0.2], [-60.0], -50.0),
    ([0.1, 0.2, 0.3], [-60.0, np.nan, -40.0], -50.0),
    ([0.1, np.nan, 0.3], [-60.0, -55.0, -40.0], -50.0),
    ([0.1, 0.2, 0.3], [-60.0, -55.0, np.inf], -50.0),
    ([0.1, 0.2], [-60.0, -40.0], np.nan),
    ([0.3, 0.2, 0.1], [-40.0, -55.0, -60.0], -50.0),
    ([0.1, 0.3, 0.2], [-60.0, -40.0, -55.0], -50.0),
    ([0.1, 0.1, 0.2], [-60.0, -58.0, -40.0], -50.0),
    ([0.0, 0.1, 0.2], [-70.0, -60.0, -40.0], -50.0),
    ([-0.1, 0.1, 0.2], [-70.0, -60.0, -40.0], -50.0),
    ([[0.1, 0.2]], [[-60.0, -40.0]], -50.0),
    (["a", "b"], [-60.0, -40.0], -50.0),
])
def test_crossing_refuses_garbled_input(amplitude, thd, limit):
    with pytest.raises(MeasureError):
        limit_crossing(amplitude, thd, limit)


def test_crossing_refuses_a_curve_that_stays_below():
    with pytest.raises(MeasureError, match="stays at or below"):
        limit_crossing(AMPLITUDE, [-70.0, -60.0, -55.0, -50.0], -50.0)


def test_crossing_refuses_a_curve_that_starts_above():
    with pytest.raises(MeasureError, match="already"):
        limit_crossing(AMPLITUDE, [-49.0, -60.0, -55.0, -40.0], -50.0)


def test_crossing_takes_the_limit_with_its_sign():
    # -40 dB lies above a -50 dB limit; a positive 50 dB limit is never reached
    with pytest.raises(MeasureError):
        limit_crossing(AMPLITUDE, [-70.0, -60.0, -50.0, -40.0], 50.0)


def test_compression_known_answer():
    assert compression_point([0.03, 0.5, 1.0], [2.0, 1.5, 0.5]) == pytest.approx(0.75)


def test_compression_of_a_cubic_amplifier():
    # out = a - c a^3, gain 20 log10(1 - c a^2), referred to the gain at the first point
    c = 0.17
    amplitude = np.linspace(0.03, 1.5, 150)
    gain = 20 * np.log10(1 - c * amplitude ** 2)
    expected = np.sqrt((1 - (1 - c * 0.03 ** 2) * 10 ** (-1 / 20)) / c)
    assert compression_point(amplitude, gain) == pytest.approx(expected, rel=2e-3)
    expected_3db = np.sqrt((1 - (1 - c * 0.03 ** 2) * 10 ** (-3 / 20)) / c)
    assert compression_point(amplitude, gain, drop_db=3.0) == pytest.approx(expected_3db, rel=2e-3)


def test_compression_ignores_expansion():
    # the gain rises 2 dB before it falls, so only the fall counts
    assert compression_point([0.03, 0.1, 0.2, 0.3], [0.0, 2.0, 0.0, -2.0]) == pytest.approx(0.25)


@pytest.mark.parametrize("gain, expected", [
    ([-11.0, -11.5, -12.5, -11.2, -14.0], 0.2 + 0.1 * 0.5 / 1.0),
    ([-11.0, -11.5, -13.0, -11.2, -12.5], 0.2 + 0.1 * 0.5 / 1.5),
    ([-11.0, -11.2, -11.5, -12.2, -12.5], 0.3 + 0.1 * 0.5 / 0.7),
])
def test_compression_is_the_first_of_several(gain, expected):
    assert compression_point([0.03, 0.2, 0.3, 0.4, 0.5], gain) == pytest.approx(expected)


@pytest.mark.parametrize("amplitude, gain, drop", [
    ([], [], 1.0),
    ([0.03], [-11.0], 1.0),
    ([0.03, 0.5], [-11.0], 1.0),
    ([0.03, 0.5, 1.0], [-11.0, np.nan, -13.0], 1.0),
    ([0.03, np.nan, 1.0], [-11.0, -11.5, -13.0], 1.0),
    ([0.03, 0.5, 1.0], [-11.0, -11.5, -np.inf], 1.0),
    ([1.0, 0.5, 0.03], [-13.0, -11.5, -11.0], 1.0),
    ([0.03, 0.03, 1.0], [-11.0, -11.0, -13.0], 1.0),
    ([0.0, 0.5, 1.0], [-11.0, -11.5, -13.0], 1.0),
    ([0.03, 0.5, 1.0], [-11.0, -11.5, -13.0], 0.0),
    ([0.03, 0.5, 1.0], [-11.0, -11.5, -13.0], -1.0),
    ([0.03, 0.5, 1.0], [-11.0, -11.5, -13.0], np.nan),
    ([0.03, 0.5, 1.0], [-11.0, -11.5, -11.9], 1.0),
    ([0.03, 0.5, 1.0], [-11.0, -10.0, -9.0], 1.0),
    ([0.03, 0.5, 1.0], [-11.0 + 0.5j, -11.5, -13.0], 1.0),
])
def test_compression_refuses(amplitude, gain, drop):
    with pytest.raises(MeasureError):
        compression_point(amplitude, gain, drop)
