import numpy as np
import pytest

from measure import MeasureError
from measure.tuning import RegulaFalsi, headroom

LO, HI = 0.0, 1.2
V_TRUE = 0.7371


def exponential(vtune):
    # falls with vtune, 10 MHz at V_TRUE
    return 10e6 * np.exp(-1.5 * (vtune - V_TRUE))


def linear(vtune):
    return 10e6 * (1 - 0.8 * (vtune - V_TRUE))


def run(search, model):
    while not search.done:
        vtune = search.next_probe()
        search.update(vtune, model(vtune))
    return search


def test_linear_is_exact_once_bracketed():
    # bottom, two halvings until the top end has an f0, then one secant
    search = run(RegulaFalsi(LO, HI), linear)
    assert [vtune for vtune, _ in search.probes] == pytest.approx([0.0, 0.6, 0.9, V_TRUE], abs=1e-12)
    vtune, f0 = search.result()
    assert vtune == pytest.approx(V_TRUE, abs=1e-9)
    assert f0 == pytest.approx(10e6, rel=1e-9)
    assert search.within()
    with pytest.raises(MeasureError):
        search.next_probe()
    with pytest.raises(MeasureError):
        search.update(vtune, f0)


def test_exponential_converges_within_the_count():
    search = run(RegulaFalsi(LO, HI), exponential)
    assert len(search.probes) == 7
    vtune, f0 = search.result()
    assert abs(f0 / 10e6 - 1) <= 5e-4
    assert vtune == pytest.approx(V_TRUE, abs=5e-4 / 1.5)
    assert search.lo <= V_TRUE <= search.hi


def test_illinois_halves_the_end_kept_twice():
    search = RegulaFalsi(LO, HI, steps=20, precision=0)
    for vtune, f0 in ((0.0, 20e6), (0.6, 5e6)):
        search.update(vtune, f0)
    # linear between the ends: 20 MHz at 0, 5 MHz at 0.6, so 10 MHz at 0.4
    assert search.next_probe() == pytest.approx(0.4)
    search.update(0.4, 11e6)
    assert (search.lo, search.hi) == (0.4, 0.6)
    assert search.hi_error == pytest.approx(-0.5)
    search.update(search.next_probe(), 10.5e6)
    # the top end was kept twice, so its error is halved
    assert search.hi_error == pytest.approx(-0.25)
    assert search.lo_error == pytest.approx(0.05)

    search = RegulaFalsi(LO, HI, steps=20, precision=0)
    for vtune, f0 in ((0.0, 20e6), (0.6, 5e6), (0.4, 9e6)):
        search.update(vtune, f0)
    assert search.lo_error == pytest.approx(1.0)
    search.update(search.next_probe(), 9.5e6)
    assert search.lo_error == pytest.approx(0.5)
    assert search.hi_error == pytest.approx(-0.05)


def test_decision_direction():
    search = RegulaFalsi(LO, HI)
    assert search.next_probe() == 0.0
    search.update(0.0, 12e6)
    assert (search.lo, search.hi) == (0.0, HI)
    assert search.next_probe() == pytest.approx(0.6)
    search.update(0.6, 11e6)
    assert (search.lo, search.hi) == (0.6, HI)
    search.update(search.next_probe(), None)
    assert (search.lo, search.hi) == pytest.approx((0.6, 0.9))
    assert search.next_probe() == pytest.approx(0.75)
    search.update(0.75, 8e6)
    assert (search.lo, search.hi) == pytest.approx((0.6, 0.75))
    # secant between 11 MHz and 8 MHz
    assert search.next_probe() == pytest.approx(0.6 + 0.15 / 3)


def test_top_without_crossing_halves_until_an_f0():
    # no f0 above 0.5 V, as with the resistors off
    model = lambda vtune: None if vtune > 0.5 else linear(vtune + 0.3)
    search = run(RegulaFalsi(LO, HI), model)
    assert search.probes[1] == (pytest.approx(0.6), None)
    assert search.probes[2][0] == pytest.approx(0.3)
    vtune, f0 = search.result()
    assert vtune == pytest.approx(V_TRUE - 0.3, abs=1e-6)
    assert search.within()


def test_no_crossing_at_the_bottom():
    search = run(RegulaFalsi(LO, HI), lambda vtune: None)
    assert len(search.probes) == 1
    assert search.result() == (None, None)
    assert search.reach() is None
    assert not search.within()


def test_reach_is_the_bottom_probe():
    search = run(RegulaFalsi(LO, HI), exponential)
    assert search.reach() == pytest.approx(exponential(0.0))
    with pytest.raises(MeasureError):
        RegulaFalsi(LO, HI).reach()


def test_target_above_the_reach():
    # 10 MHz would need vtune below LO, so the bottom is the answer
    search = run(RegulaFalsi(LO, HI), lambda vtune: exponential(vtune + 1.0))
    assert len(search.probes) == 1
    vtune, f0 = search.result()
    assert vtune == LO
    assert f0 == pytest.approx(exponential(1.0))
    assert not search.within()


def test_target_below_the_reach():
    # f0 stays above 10 MHz up to HI, so the search climbs to the top
    search = run(RegulaFalsi(LO, HI), lambda vtune: exponential(vtune - 1.0))
    assert len(search.probes) == search.steps
    vtune, f0 = search.result()
    assert vtune == pytest.approx(HI * (1 - 2.0 ** -(search.steps - 1)))
    assert f0 > 1.01 * 10e6
    assert not search.within()


@pytest.mark.parametrize("readings", [(10.3e6, 9.9e6), (9.9e6, 10.3e6), (10.2e6, 9.7e6), (9.7e6, 10.2e6)])
def test_result_picks_closest_in_either_order(readings):
    search = RegulaFalsi(LO, HI, steps=3)
    search.update(search.next_probe(), 12e6)
    for f0 in readings:
        search.update(search.next_probe(), f0)
    best = min(readings, key=lambda f0: abs(f0 / 10e6 - 1))
    vtune, f0 = search.result()
    assert f0 == best
    assert vtune == search.probes[1 + readings.index(best)][0]


def test_stops_at_the_precision():
    search = RegulaFalsi(LO, HI)
    search.update(0.0, 12e6)
    search.update(search.next_probe(), 10.004e6)
    assert search.done
    search = RegulaFalsi(LO, HI)
    search.update(0.0, 12e6)
    search.update(search.next_probe(), 10.006e6)
    assert not search.done


def test_tolerance_edges():
    for f0, inside in [(10.09e6, True), (10.11e6, False), (9.91e6, True), (9.89e6, False)]:
        search = RegulaFalsi(LO, HI, steps=2)
        search.update(search.next_probe(), 12e6)
        search.update(search.next_probe(), f0)
        assert search.within() is inside


def test_bad_inputs():
    with pytest.raises(MeasureError):
        RegulaFalsi(1.0, 1.0)
    with pytest.raises(MeasureError):
        RegulaFalsi(1.2, 0.0)
    search = RegulaFalsi(LO, HI)
    with pytest.raises(MeasureError):
        search.update(1.5, 10e6)
    with pytest.raises(MeasureError):
        search.update(0.6, 12e6)
    with pytest.raises(MeasureError):
        search.update(0.0, float("nan"))
    search.update(0.0, 12e6)
    search.update(0.6, 9e6)
    with pytest.raises(MeasureError):
        search.update(0.9, 9.5e6)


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


def test_search_refuses_bad_settings():
    for settings in [dict(steps=0), dict(steps=2.5), dict(target=-10e6), dict(tolerance=-0.01),
                     dict(precision=-1e-4), dict(target=float("nan")), dict(precision=float("nan"))]:
        with pytest.raises(MeasureError):
            RegulaFalsi(LO, HI, **settings)
    with pytest.raises(MeasureError):
        RegulaFalsi(float("nan"), HI)
    search = RegulaFalsi(LO, HI)
    for f0 in (0.0, -10e6, float("inf"), "abc"):
        with pytest.raises(MeasureError):
            search.update(0.0, f0)
    with pytest.raises(MeasureError):
        search.update(None, 10e6)
    assert search.probes == []
