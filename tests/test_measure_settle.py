import numpy as np
import pytest

from measure import MeasureError
from measure.settle import settle_time

TAU = 50e-9
T_RAMP = 100e-9
I_DESIGN = 1e-3


def record(current_final=1.1e-3, cm_final=0.004):
    t = np.linspace(0, 3e-6, 30001)
    decay = np.exp(-np.clip(t - T_RAMP, 0, None) / TAU)
    current = current_final * (1 - decay)
    cm_error = cm_final + 0.2 * decay
    return t, current, cm_error


def test_exponential_settle():
    t, current, cm_error = record()
    # current needs ln(50) tau, the common mode ln(0.2 / 0.011) tau
    expected = TAU * np.log(50)
    assert settle_time(t, current, cm_error, T_RAMP, I_DESIGN) == pytest.approx(expected, rel=1e-3)
    looser = settle_time(t, current, cm_error, T_RAMP, I_DESIGN, current_tol=0.2)
    assert looser == pytest.approx(TAU * np.log(0.2 / 0.011), rel=1e-3)


def test_negative_supply_current():
    t, current, cm_error = record()
    expected = TAU * np.log(50)
    assert settle_time(t, -current, cm_error, T_RAMP, I_DESIGN) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, -current, cm_error, T_RAMP, -I_DESIGN) == pytest.approx(expected, rel=1e-3)


def test_already_settled():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, 1e-3)
    assert settle_time(t, current, np.zeros_like(t), T_RAMP, I_DESIGN) == 0.0


def test_dead_circuit():
    t = np.linspace(0, 1e-6, 101)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError, match="dead"):
        settle_time(t, flat, flat, T_RAMP, I_DESIGN)
    t, current, cm_error = record(current_final=0.45e-3)
    with pytest.raises(MeasureError, match="dead"):
        settle_time(t, current, cm_error, T_RAMP, I_DESIGN)
    t, current, cm_error = record(cm_final=-0.02)
    with pytest.raises(MeasureError, match="dead"):
        settle_time(t, current, cm_error, T_RAMP, I_DESIGN)


def test_late_disturbance():
    t, current, cm_error = record()
    late = (t > 1.5e-6) & (t < 1.6e-6)
    current[late] *= 1.05
    assert settle_time(t, current, cm_error, T_RAMP, I_DESIGN) == pytest.approx(1.6e-6 - T_RAMP, rel=1e-3)


def test_garbled_record():
    t, current, cm_error = record()
    with pytest.raises(MeasureError):
        settle_time(t[:-1], current, cm_error, T_RAMP, I_DESIGN)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, broken, cm_error, T_RAMP, I_DESIGN)
    with pytest.raises(MeasureError):
        settle_time(t, current, cm_error, 5e-6, I_DESIGN)


def test_too_few_points_and_bad_settings():
    t, current, cm_error = record()
    with pytest.raises(MeasureError):
        settle_time(t[:1], current[:1], cm_error[:1], T_RAMP, I_DESIGN)
    with pytest.raises(MeasureError):
        settle_time([], [], [], T_RAMP, I_DESIGN)
    broken = cm_error.copy()
    broken[-1] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, current, broken, T_RAMP, I_DESIGN)
    with pytest.raises(MeasureError):
        settle_time(t, current, cm_error, T_RAMP, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, current, cm_error, T_RAMP, float("nan"))
    with pytest.raises(MeasureError):
        settle_time(t, current, cm_error, float("nan"), I_DESIGN)
    with pytest.raises(MeasureError):
        settle_time(t, current, cm_error, T_RAMP, I_DESIGN, cm_tol=0.0)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], current, cm_error, T_RAMP, I_DESIGN)


def test_not_settled_at_the_end():
    t, current, cm_error = record()
    late = t > 2.99e-6
    current[late] *= 1.2
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, current, cm_error, T_RAMP, I_DESIGN)
