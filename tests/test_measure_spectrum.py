import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import harmonics_db, rejection_db, thd_db, tone_amplitudes, window_mean

F1 = 1e6
WINDOW = (2e-6, 7e-6)


def spice_time(stop=8e-6, seed=7):
    # uneven steps of 0.2 to 1 ns, like a transient with a step ceiling
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 1.0e-9, int(stop / 0.5e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def tones(t, parts, offset=0.1):
    y = np.full_like(t, offset)
    for frequency, amplitude, phase in parts:
        y += amplitude * np.sin(2 * np.pi * frequency * t + phase)
    return y


def test_amplitudes_of_known_tones():
    t = spice_time()
    y = tones(t, [(F1, 1.0, 0.3), (2 * F1, 1e-3, 1.0), (3 * F1, 3e-3, -2.0)])
    amplitudes = tone_amplitudes(t, y, [F1, 2 * F1, 3 * F1, 4 * F1], window=WINDOW)
    assert amplitudes[:3] == pytest.approx([1.0, 1e-3, 3e-3], rel=1e-3)
    assert amplitudes[3] < 1e-6


def test_thd():
    t = spice_time()
    y = tones(t, [(F1, 1.0, 0.3), (2 * F1, 1e-3, 1.0), (3 * F1, 3e-3, -2.0)])
    assert thd_db(t, y, F1, WINDOW) == pytest.approx(10 * np.log10(1e-6 + 9e-6), abs=0.01)
    assert thd_db(t, y, F1, WINDOW) == pytest.approx(-50.0, abs=0.01)
    assert thd_db(t, y, F1, WINDOW, harmonics=[3]) == pytest.approx(20 * np.log10(3e-3), abs=0.01)


def test_ninth_harmonic_counted():
    t = spice_time()
    y = tones(t, [(F1, 0.5, 0.0), (9 * F1, 5e-3, 0.7)])
    assert thd_db(t, y, F1, WINDOW) == pytest.approx(-40.0, abs=0.02)


def test_rejection_sign():
    t = spice_time()
    y = tones(t, [(F1, 0.8, 0.0), (20 * F1, 0.008, 0.4)])
    assert rejection_db(t, y, F1, 20 * F1, WINDOW) == pytest.approx(40.0, abs=0.01)
    assert rejection_db(t, y, 20 * F1, F1, WINDOW) == pytest.approx(-40.0, abs=0.01)


def test_window_not_whole_periods():
    t = spice_time()
    y = tones(t, [(F1, 1.0, 0.0)])
    with pytest.raises(MeasureError, match="whole number"):
        tone_amplitudes(t, y, [F1], window=(2e-6, 6.5e-6))
    with pytest.raises(MeasureError, match="whole number"):
        thd_db(t, y, 1.1e6, WINDOW)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, y, [F1], window=(4e-6, 9e-6))


def test_garbled_transient():
    t = spice_time()
    y = tones(t, [(F1, 1.0, 0.0)])
    with pytest.raises(MeasureError):
        tone_amplitudes(t, y[:-1], [F1], window=WINDOW)
    broken = y.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        thd_db(t, broken, F1, WINDOW)
    with pytest.raises(MeasureError):
        tone_amplitudes(t[::-1], y, [F1], window=WINDOW)
    with pytest.raises(MeasureError):
        thd_db(t, np.zeros_like(t), F1, WINDOW)


def test_harmonics_each_order():
    t = spice_time()
    y = tones(t, [(F1, 0.5, 0.2), (2 * F1, 5e-4, 1.0), (3 * F1, 5e-3, -0.4)])
    hd2, hd3 = harmonics_db(t, y, F1, WINDOW)
    assert hd2 == pytest.approx(-60.0, abs=0.01)
    assert hd3 == pytest.approx(-40.0, abs=0.01)
    assert harmonics_db(t, y, F1, WINDOW, orders=[3, 2]) == pytest.approx([hd3, hd2], abs=1e-9)


def test_harmonics_refuse_bad_input():
    t = spice_time()
    y = tones(t, [(F1, 0.5, 0.0)])
    with pytest.raises(MeasureError):
        harmonics_db(t, y, F1, WINDOW, orders=[1])
    with pytest.raises(MeasureError):
        harmonics_db(t, np.zeros_like(t), F1, WINDOW)


def test_window_mean():
    t = spice_time()
    # offset 0.1 plus a ramp of 2e3 V/s and a tone of whole periods
    y = 0.1 + 2e3 * t + 0.3 * np.sin(2 * np.pi * F1 * t)
    expected = 0.1 + 2e3 * (WINDOW[0] + WINDOW[1]) / 2
    assert window_mean(t, y, WINDOW) == pytest.approx(expected, abs=1e-5)
    assert window_mean(t, -y, WINDOW) == pytest.approx(-expected, abs=1e-5)
    step = np.where(t < 4e-6, 0.0, 1.0)
    assert window_mean(t, step, (3e-6, 7e-6)) == pytest.approx(0.75, abs=1e-3)


def test_window_mean_refuses_bad_input():
    t = spice_time()
    y = np.ones_like(t)
    with pytest.raises(MeasureError):
        window_mean(t, y, (7e-6, 2e-6))
    with pytest.raises(MeasureError):
        window_mean(t, y, (2e-6, 9e-6))
    with pytest.raises(MeasureError):
        window_mean(t, y[:-1], WINDOW)
    broken = y.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError):
        window_mean(t, broken, WINDOW)


def test_rejection_refuses_garbled_input():
    t = spice_time()
    y = tones(t, [(F1, 0.8, 0.0), (20 * F1, 0.008, 0.4)])
    broken = y.copy()
    broken[200] = np.nan
    with pytest.raises(MeasureError):
        rejection_db(t, broken, F1, 20 * F1, WINDOW)
    with pytest.raises(MeasureError):
        rejection_db(t, y[:-1], F1, 20 * F1, WINDOW)
    with pytest.raises(MeasureError):
        rejection_db(t, y, F1, 20 * F1, (2e-6, 9e-6))
    with pytest.raises(MeasureError):
        rejection_db(t, np.zeros_like(t), F1, 20 * F1, WINDOW)
    with pytest.raises(MeasureError):
        rejection_db(t[:1], y[:1], F1, 20 * F1, WINDOW)


def test_harmonics_refuse_garbled_record():
    t = spice_time()
    y = tones(t, [(F1, 0.5, 0.0), (3 * F1, 5e-3, 0.0)])
    broken = y.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        harmonics_db(t, broken, F1, WINDOW)
    with pytest.raises(MeasureError):
        harmonics_db(t, y[:-1], F1, WINDOW)
    with pytest.raises(MeasureError):
        harmonics_db(t, y, F1, WINDOW, orders=[])
    with pytest.raises(MeasureError):
        harmonics_db(t, y, float("nan"), WINDOW)


@pytest.mark.parametrize("freqs", [[], [-F1], [0.0], [np.nan], ["abc"]])
def test_tone_amplitudes_refuse_bad_frequencies(freqs):
    t = spice_time()
    with pytest.raises(MeasureError):
        tone_amplitudes(t, tones(t, [(F1, 1.0, 0.0)]), freqs, window=WINDOW)


@pytest.mark.parametrize("window", ["abc", (2e-6,), (2e-6, np.nan), (2e-6, 4e-6, 6e-6)])
def test_garbled_window(window):
    t = spice_time()
    y = tones(t, [(F1, 1.0, 0.0)])
    with pytest.raises(MeasureError):
        tone_amplitudes(t, y, [F1], window=window)
    with pytest.raises(MeasureError):
        window_mean(t, y, window)


def test_ripple_at_twice_the_tone():
    # the ripple figures read the common mode at twice the tone, in peak volts
    t = spice_time()
    common = tones(t, [(F1, 2e-3, 0.0), (2 * F1, 0.9e-3, 0.5)], offset=0.02)
    assert tone_amplitudes(t, common, [2 * F1], window=WINDOW)[0] == pytest.approx(0.9e-3, rel=1e-3)
