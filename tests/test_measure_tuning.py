import numpy as np
import pytest

from measure import MeasureError
from measure.tuning import Bisection, headroom

LO, HI = 0.0, 1.2
V_TRUE = 0.7371


def f0_of(vtune):
    # falls with vtune, 10 MHz at V_TRUE
    return 10e6 * np.exp(-1.5 * (vtune - V_TRUE))


def run(search, model):
    while not search.done:
        vtune = search.next_probe()
        search.update(vtune, model(vtune))
    return search


def test_converges_in_fourteen_steps():
    search = run(Bisection(LO, HI), f0_of)
    assert len(search.probes) == 14
    vtune, f0 = search.result()
    assert abs(vtune - V_TRUE) <= (HI - LO) / 2**14
    assert search.lo <= V_TRUE <= search.hi
    assert search.hi - search.lo == pytest.approx((HI - LO) / 2**14)
    assert f0 == pytest.approx(10e6, rel=2e-4)
    assert search.within()
    with pytest.raises(MeasureError):
        search.next_probe()
    with pytest.raises(MeasureError):
        search.update(vtune, f0)


def test_decision_direction():
    search = Bisection(LO, HI)
    assert search.next_probe() == pytest.approx(0.6)
    search.update(0.6, 12e6)
    assert (search.lo, search.hi) == (0.6, HI)
    search.update(search.next_probe(), 8e6)
    assert (search.lo, search.hi) == pytest.approx((0.6, 0.9))
    search.update(search.next_probe(), None)
    assert (search.lo, search.hi) == pytest.approx((0.6, 0.75))


def test_result_picks_closest_in_either_order():
    for readings in [(10.5e6, 9.8e6), (9.8e6, 10.5e6)]:
        search = Bisection(LO, HI, steps=2)
        search.update(search.next_probe(), readings[0])
        search.update(search.next_probe(), readings[1])
        vtune, f0 = search.result()
        assert f0 == 9.8e6
        assert vtune == search.probes[readings.index(9.8e6)][0]


def test_no_crossing_anywhere():
    search = run(Bisection(LO, HI), lambda vtune: None)
    assert search.result() == (None, None)
    assert not search.within()
    assert search.hi == pytest.approx(LO + (HI - LO) / 2**14)


def test_target_out_of_reach():
    # 10 MHz would need vtune below LO
    search = run(Bisection(LO, HI), lambda vtune: f0_of(vtune + 1.0))
    vtune, f0 = search.result()
    assert vtune < 1e-3
    assert f0 < 0.99 * 10e6
    assert not search.within()


def test_tolerance_edges():
    for f0, inside in [(10.09e6, True), (10.11e6, False), (9.91e6, True), (9.89e6, False)]:
        search = Bisection(LO, HI, steps=1)
        search.update(search.next_probe(), f0)
        assert search.within() is inside


def test_bad_inputs():
    with pytest.raises(MeasureError):
        Bisection(1.0, 1.0)
    with pytest.raises(MeasureError):
        Bisection(1.2, 0.0)
    search = Bisection(LO, HI)
    with pytest.raises(MeasureError):
        search.update(1.5, 10e6)
    with pytest.raises(MeasureError):
        search.update(0.6, float("nan"))


def test_headroom():
    assert headroom(0.3, 0.0, 1.2) == pytest.approx(0.3)
    assert headroom(1.0, 0.0, 1.2) == pytest.approx(0.2)
    assert headroom(-0.1, 0.0, 1.2) == pytest.approx(-0.1)
    with pytest.raises(MeasureError):
        headroom(0.6, 1.2, 0.0)


def test_headroom_refuses_garbled_input():
    with pytest.raises(MeasureError):
        headroom(float("nan"), 0.0, 1.2)
    with pytest.raises(MeasureError):
        headroom(0.6, None, 1.2)
    with pytest.raises(MeasureError):
        headroom(0.6, 0.0, float("inf"))


def test_bisection_refuses_bad_settings():
    for settings in [dict(steps=0), dict(steps=2.5), dict(target=-10e6), dict(tolerance=-0.01),
                     dict(target=float("nan"))]:
        with pytest.raises(MeasureError):
            Bisection(LO, HI, **settings)
    with pytest.raises(MeasureError):
        Bisection(float("nan"), HI)
    search = Bisection(LO, HI)
    for f0 in (0.0, -10e6, float("inf"), "abc"):
        with pytest.raises(MeasureError):
            search.update(0.6, f0)
    with pytest.raises(MeasureError):
        search.update(None, 10e6)
    assert search.probes == []
