import pytest

from measure import MeasureError
from measure.dc import offset_mv


def test_offset_known_values():
    # gain 2, 4 mV at the output is 2 mV at the input
    assert offset_mv(0.004, 0.024, 0.01) == pytest.approx(2.0)
    assert offset_mv(-0.004, 0.016, 0.01) == pytest.approx(-2.0)


def test_offset_inverting_gain():
    assert offset_mv(0.004, -0.016, 0.01) == pytest.approx(-2.0)


def test_offset_rejects_bad_gain():
    with pytest.raises(MeasureError):
        offset_mv(0.004, 0.004, 0.01)
    with pytest.raises(MeasureError):
        offset_mv(0.004, 0.004005, 0.01)
    with pytest.raises(MeasureError):
        offset_mv(0.004, 0.02, 0.0)
    with pytest.raises(MeasureError):
        offset_mv(float("nan"), 0.02, 0.01)
    with pytest.raises(MeasureError):
        offset_mv(0.004, None, 0.01)
