import numpy as np
import pytest

from measure import MeasureError
from measure.loop import double_injection, phase_margin, suppression_db

FREQ = np.geomspace(1.0, 1e9, 901)


def one_pole(a0=1e3, pole=1e3):
    return a0 / (1 + 1j * FREQ / pole)


def test_one_pole():
    result = phase_margin(FREQ, one_pole())
    assert result["f_unity"] == pytest.approx(1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(90.0 + np.degrees(np.arctan(1e-3)), abs=0.01)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-4)


def test_two_pole_against_analytic():
    a0, p1, p2 = 1e4, 1e3, 1e7
    loop = a0 / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))
    # |T| = 1 is a quadratic in x = f^2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 / (p1 * p2) ** 2
    x = (-b + np.sqrt(b * b + 4 * c * (a0**2 - 1))) / (2 * c)
    f_unity = np.sqrt(x)
    pm = 180 - np.degrees(np.arctan(f_unity / p1) + np.arctan(f_unity / p2))
    assert pm == pytest.approx(51.8, abs=0.05)
    result = phase_margin(FREQ, loop)
    assert result["f_unity"] == pytest.approx(f_unity, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.05)


def test_worst_of_two_crossings_in_either_order():
    x = np.log10(FREQ)
    magnitude = 10 ** np.interp(x, [0, 3, 4, 9], [3, -0.3, 0.3, -4.2])
    first = 10 ** (3 * 3 / 3.3)
    second = 10 ** (4 + 0.3 / 0.9)
    for phases, worst, at in [([-120, -150], 30.0, second), ([-150, -120], 30.0, first)]:
        phase = np.interp(x, [0, 2, 3.5, 3.9, 9], [-10, phases[0], phases[0], phases[1], phases[1]])
        result = phase_margin(FREQ, magnitude * np.exp(1j * np.radians(phase)))
        assert result["pm_deg"] == pytest.approx(worst, abs=1e-6)
        assert result["f_unity"] == pytest.approx(at, rel=1e-6)


def test_positive_feedback_sign():
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(FREQ, -one_pole())


def test_dc_gain_below_one():
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(FREQ, one_pole(a0=0.8))


def test_no_crossing_in_range():
    with pytest.raises(MeasureError, match="unity"):
        phase_margin(FREQ[:500], one_pole()[:500])


def test_garbled_loop():
    loop = one_pole()
    with pytest.raises(MeasureError):
        phase_margin(FREQ[1:], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQ, broken)
    with pytest.raises(MeasureError):
        phase_margin(FREQ[::-1], loop)


def band_pass(gain=10.0, low=1e4, high=1e8):
    s_low = 1j * FREQ / low
    return gain * s_low / (1 + s_low) / (1 + 1j * FREQ / high) ** 2


def test_band_pass_against_analytic():
    from measure.loop import band_phase_margin

    gain, low, high = 10.0, 1e4, 1e8
    result = band_phase_margin(FREQ, band_pass(gain, low, high))

    # falling crossing: |T| = 1 with the high poles only, since f >> low there
    f_fall = high * np.sqrt(gain - 1)
    pm_fall = 180 - (2 * np.degrees(np.arctan(f_fall / high)) - np.degrees(np.arctan(low / f_fall)))
    assert result["f_unity"] == pytest.approx(f_fall, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(pm_fall, abs=0.1)
    assert result["peak_gain_db"] == pytest.approx(20.0, abs=0.05)


def test_band_pass_takes_the_rising_crossing_when_it_is_worse():
    from measure.loop import band_phase_margin

    # a second low-frequency pole makes the rising crossing lead by nearly 180 degrees
    s_low = 1j * FREQ / 1e4
    loop = 10.0 * s_low**2 / (1 + s_low) ** 2 / (1 + 1j * FREQ / 1e8)
    result = band_phase_margin(FREQ, loop)
    assert result["f_unity"] < 1e4
    assert result["pm_deg"] < 40


def test_band_pass_sign_and_gain_are_checked():
    from measure.loop import band_phase_margin

    with pytest.raises(MeasureError):
        band_phase_margin(FREQ, -band_pass())
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ, band_pass(gain=0.5))


def test_suppression_of_a_one_pole_loop():
    # closed = opened / (1 + T) with T = 100 / (1 + j f / 1e5): |1 + T| falls with frequency
    opened = 1e3 / (1 + 1j * FREQ / 1e6)
    loop = 100 / (1 + 1j * FREQ / 1e5)
    closed = opened / (1 + loop)
    expected = 20 * np.log10(abs(1 + 100 / (1 + 1j * 40)))
    assert suppression_db(FREQ, opened, closed, (1e5, 4e6)) == pytest.approx(expected, abs=0.05)
    assert suppression_db(FREQ, closed, opened, (1e5, 4e6)) == pytest.approx(
        -20 * np.log10(abs(1 + 100 / (1 + 1j))), abs=0.05)


def test_suppression_finds_a_dip_inside_the_band():
    x = np.log10(FREQ)
    dip_db = np.interp(x, [0, 5.5, 6, 6.5, 9], [40, 40, 12, 40, 40])
    opened = np.ones_like(FREQ, dtype=complex)
    closed = 10 ** (-dip_db / 20) + 0j
    assert suppression_db(FREQ, opened, closed, (1e5, 4e6)) == pytest.approx(12.0, abs=0.1)
    assert suppression_db(FREQ, opened, closed, (2e6, 4e6)) > 25


def test_suppression_refuses_bad_input():
    opened = np.ones_like(FREQ, dtype=complex)
    with pytest.raises(MeasureError):
        suppression_db(FREQ, opened, opened[:-1], (1e5, 4e6))
    with pytest.raises(MeasureError):
        suppression_db(FREQ, opened, opened, (4e6, 1e5))
    with pytest.raises(MeasureError):
        suppression_db(FREQ, opened, opened, (1e5, 4e9))
    broken = opened.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        suppression_db(FREQ, broken, opened, (1e5, 4e6))


def test_band_pass_rising_crossing_against_analytic():
    from measure.loop import band_phase_margin

    # |10 x^2 / (1 + x^2)| = 1 at x = 1/3, where the two zeros and poles lead by 2 atan(3)
    s_low = 1j * FREQ / 1e4
    loop = 10.0 * s_low**2 / (1 + s_low) ** 2 / (1 + 1j * FREQ / 1e8)
    f_rise = 1e4 / 3
    lead = 2 * np.degrees(np.arctan(3.0)) - np.degrees(np.arctan(f_rise / 1e8))
    result = band_phase_margin(FREQ, loop)
    assert result["f_unity"] == pytest.approx(f_rise, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(180 - lead, abs=0.05)
    assert result["pm_deg"] == pytest.approx(36.87, abs=0.05)


def test_band_pass_garbled():
    from measure.loop import band_phase_margin

    loop = band_pass()
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ[1:], loop)
    broken = loop.copy()
    broken[400] = np.nan
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ, broken)
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ[::-1], loop)
    with pytest.raises(MeasureError):
        band_phase_margin([], [])
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ[:1], loop[:1])


def test_band_pass_without_a_crossing():
    from measure.loop import band_phase_margin

    inside = (FREQ > 1e5) & (FREQ < 1e7)
    with pytest.raises(MeasureError, match="unity"):
        band_phase_margin(FREQ[inside], band_pass()[inside])


def test_band_pass_refuses_a_sweep_that_starts_above_unity():
    from measure.loop import band_phase_margin

    # the worse, rising crossing (36.9 deg at 3.3 kHz) lies below this sweep
    s_low = 1j * FREQ / 1e4
    loop = 10.0 * s_low**2 / (1 + s_low) ** 2 / (1 + 1j * FREQ / 1e8)
    above = FREQ >= 1e4
    with pytest.raises(MeasureError):
        band_phase_margin(FREQ[above], loop[above])


def test_phase_margin_refuses_a_sweep_that_ends_above_unity():
    x = np.log10(FREQ)
    magnitude = 10 ** np.interp(x, [0, 4, 6, 8, 9], [3, -0.5, -0.5, 0.5, 0.5])
    phase = np.interp(x, [0, 3, 9], [-10, -120, -160])
    with pytest.raises(MeasureError):
        phase_margin(FREQ, magnitude * np.exp(1j * np.radians(phase)))


def test_phase_margin_too_few_points():
    with pytest.raises(MeasureError):
        phase_margin(FREQ[:1], one_pole()[:1])
    with pytest.raises(MeasureError):
        phase_margin([], [])


@pytest.mark.parametrize("band", [None, (1e5,), (1e5, 4e6, 1e7), ("low", 4e6), (np.nan, 4e6)])
def test_suppression_refuses_a_garbled_band(band):
    opened = np.ones_like(FREQ, dtype=complex)
    with pytest.raises(MeasureError):
        suppression_db(FREQ, opened, opened, band)


def test_suppression_refuses_zero_and_too_few_points():
    opened = np.ones_like(FREQ, dtype=complex)
    closed = opened.copy()
    closed[500] = 0
    with pytest.raises(MeasureError):
        suppression_db(FREQ, opened, closed, (1e5, 4e6))
    with pytest.raises(MeasureError):
        suppression_db(FREQ[:1], opened[:1], opened[:1], (1e5, 4e6))
    with pytest.raises(MeasureError):
        suppression_db([], [], [], (1e5, 4e6))


def driver_and_load(a0=30.0, pole=1e6):
    """A loop of gain A = a0 / (1 + s/pole) from its driver, a 2 kohm source with 2 pF, into
    a 1 pF gate: the return ratios of each injection and the loop gain itself."""
    s = 2j * np.pi * FREQ
    gain = a0 / (1 + 1j * FREQ / pole)
    source = 2e3 / (1 + s * 2e3 * 2e-12)
    load = 1 / (s * 1e-12)
    ratio = source / load
    loop = gain / (1 + ratio)
    return gain + ratio, (1 + gain) / ratio, loop


def test_double_injection_gives_the_loop_gain():
    t_voltage, t_current, loop = driver_and_load()
    combined = double_injection(t_voltage, t_current)
    assert np.allclose(combined, loop, rtol=1e-9)
    # the voltage ratio alone reads the margin high, the combination does not
    exact = phase_margin(FREQ, loop)["pm_deg"]
    assert phase_margin(FREQ, combined)["pm_deg"] == pytest.approx(exact, abs=1e-6)
    assert phase_margin(FREQ, t_voltage)["pm_deg"] > exact + 5


def test_double_injection_is_symmetric_in_its_ratios():
    t_voltage, t_current, _ = driver_and_load()
    assert np.allclose(double_injection(t_voltage, t_current), double_injection(t_current, t_voltage))


def test_double_injection_of_garbled_ratios():
    t_voltage, t_current, _ = driver_and_load()
    with pytest.raises(MeasureError):
        double_injection(t_voltage[1:], t_current)
    broken = t_current.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        double_injection(t_voltage, broken)
    with pytest.raises(MeasureError, match="-2"):
        double_injection(np.array([-1.0, 1.0]), np.array([-1.0, 1.0]))
