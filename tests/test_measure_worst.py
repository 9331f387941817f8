import numpy as np
import pytest

from measure import MeasureError
from measure.worst import larger_magnitude, least


@pytest.mark.parametrize("readings", [[60.1, 79.8], [79.8, 60.1]])
def test_least_in_either_order(readings):
    assert least(readings) == 60.1


def test_least_of_a_group():
    # keyed as the loop benches key their margins, by (loop, vtune)
    margins = {("a", 0.0): 98.0, ("a", 0.65): 99.4, ("b", 0.0): 79.8, ("b", 0.65): 60.1}
    assert least(margins.values()) == 60.1
    assert least(value for (loop, _), value in margins.items() if loop == "a") == 98.0
    assert least(value for (loop, _), value in margins.items() if loop == "b") == 60.1


def test_least_keeps_the_sign():
    assert least([-3.0, 2.0]) == -3.0
    assert least([2.0, -3.0]) == -3.0


def test_least_of_one_reading():
    assert least([23.9]) == 23.9


@pytest.mark.parametrize("readings", [
    [],
    [float("nan"), 30.0],
    [30.0, float("nan")],
    [30.0, float("inf")],
    [None, 30.0],
    ["abc"],
])
def test_least_refuses(readings):
    with pytest.raises(MeasureError):
        least(readings)


def test_least_refuses_an_empty_group():
    margins = {("a", 0.0): 98.0}
    with pytest.raises(MeasureError, match="no reading of pm_b"):
        least((value for (loop, _), value in margins.items() if loop == "b"), "pm_b")


def test_larger_magnitude_in_either_order():
    small = np.array([0.001, -0.002, 0.0])
    large = np.array([-0.2, 0.05, 0.003])
    assert np.array_equal(larger_magnitude(small, large), large)
    assert np.array_equal(larger_magnitude(large, small), large)


def test_larger_magnitude_sample_by_sample():
    first = np.array([0.1, -0.001, 0.02, -0.03])
    second = np.array([0.01, -0.2, -0.05, 0.004])
    assert np.array_equal(larger_magnitude(first, second), [0.1, -0.2, -0.05, -0.03])
    assert np.array_equal(larger_magnitude(second, first), [0.1, -0.2, -0.05, -0.03])


def test_larger_magnitude_tie_goes_to_first():
    assert np.array_equal(larger_magnitude([0.01, -0.02], [-0.01, 0.02]), [0.01, -0.02])


@pytest.mark.parametrize("first, second", [
    ([], []),
    ([0.1, 0.2], [0.1]),
    ([0.1, np.nan], [0.1, 0.2]),
    ([0.1, 0.2], [np.nan, 0.2]),
    ([0.1, 0.2], [0.1, np.inf]),
    ([[0.1, 0.2]], [[0.1, 0.2]]),
    (["a", "b"], [0.1, 0.2]),
])
def test_larger_magnitude_refuses(first, second):
    with pytest.raises(MeasureError):
        larger_magnitude(first, second)
