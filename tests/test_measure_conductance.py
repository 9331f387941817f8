import numpy as np
import pytest

from measure import MeasureError
from measure.conductance import anchor, fit_softplus, softplus

LEVELS = np.linspace(0, 1.35, 14)
TRUE = (6.8e-3, 0.88, 0.045, 3e-6)


def test_fit_recovers_a_known_law():
    gon, von, slope, goff, error = fit_softplus(LEVELS, softplus(LEVELS, *TRUE))
    assert gon == pytest.approx(TRUE[0], rel=0.01)
    assert von == pytest.approx(TRUE[1], abs=0.005)
    assert error < 0.002


def test_fit_reports_a_point_it_misses():
    g = softplus(LEVELS, *TRUE)
    g[3] *= 1.2
    assert fit_softplus(LEVELS, g)[4] > 0.1


def test_anchor_passes_through_the_point():
    gon, von, slope, goff = 7e-3, 0.87, 0.04, 3e-6
    moved = anchor(gon, von, slope, goff, 0.41, 1.6e-3)
    assert softplus(0.41, moved, von, slope, goff) == pytest.approx(1.6e-3, rel=1e-9)
    # half the conductance over the floor halves gon
    assert anchor(gon, von, slope, goff, 0.41, (softplus(0.41, gon, von, slope, goff) - goff) / 2 + goff) \
        == pytest.approx(gon / 2, rel=1e-9)


def test_anchor_refuses_a_point_below_the_floor():
    with pytest.raises(MeasureError):
        anchor(7e-3, 0.87, 0.04, 3e-6, 0.41, 1e-6)


def test_fit_refuses_a_rising_or_garbled_law():
    g = softplus(LEVELS, *TRUE)
    with pytest.raises(MeasureError):
        fit_softplus(LEVELS, g[::-1])
    with pytest.raises(MeasureError):
        fit_softplus(LEVELS[::-1], g)
    bad = g.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        fit_softplus(LEVELS, bad)
    with pytest.raises(MeasureError):
        fit_softplus(LEVELS[:3], g[:3])
    with pytest.raises(MeasureError):
        fit_softplus(LEVELS, -g)
