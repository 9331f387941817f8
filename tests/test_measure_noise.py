import numpy as np
import pytest

from measure import MeasureError
from measure.noise import integrated_rms, snr_db

FREQ = np.geomspace(1e3, 1e9, 121)


def test_white_noise():
    psd = np.full_like(FREQ, 1e-16)
    expected = np.sqrt(1e-16 * 9.9e6)
    assert integrated_rms(FREQ, psd) == pytest.approx(expected, rel=1e-6)
    assert integrated_rms(FREQ, np.sqrt(psd), density="v") == pytest.approx(expected, rel=1e-6)


def test_density_units_not_confused():
    # a V/sqrt(Hz) density read as V^2/Hz gives a result 1e4 times too large here
    amplitude = np.full_like(FREQ, 1e-8)
    as_volts = integrated_rms(FREQ, amplitude, density="v")
    as_power = integrated_rms(FREQ, amplitude, density="v2")
    assert as_power / as_volts == pytest.approx(1e4, rel=1e-6)


def test_flicker_noise():
    psd = 1e-10 / FREQ
    expected = np.sqrt(1e-10 * np.log(100))
    assert integrated_rms(FREQ, psd) == pytest.approx(expected, rel=1e-5)
    expected = np.sqrt(1e-10 * np.log(10))
    assert integrated_rms(FREQ, psd, f_lo=1e6, f_hi=1e7) == pytest.approx(expected, rel=1e-5)


def test_range_not_covered():
    psd = np.full_like(FREQ, 1e-16)
    with pytest.raises(MeasureError, match="covered"):
        integrated_rms(FREQ[FREQ >= 1e6], psd[FREQ >= 1e6])
    with pytest.raises(MeasureError, match="covered"):
        integrated_rms(FREQ[FREQ <= 5e6], psd[FREQ <= 5e6])
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, psd, f_lo=1e7, f_hi=1e6)


def test_garbled_noise():
    psd = np.full_like(FREQ, 1e-16)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, psd[:-1])
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, np.where(FREQ > 1e7, np.nan, psd))
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, psd, density="dB")
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, np.zeros_like(FREQ))


def test_snr():
    assert snr_db(0.5, 5e-5) == pytest.approx(80.0)
    assert snr_db(5e-5, 0.5) == pytest.approx(-80.0)
    with pytest.raises(MeasureError):
        snr_db(0.5, 0.0)
    with pytest.raises(MeasureError):
        snr_db(float("nan"), 1e-5)


def test_noise_too_few_points_and_bad_band():
    psd = np.full_like(FREQ, 1e-16)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ[:1], psd[:1])
    with pytest.raises(MeasureError):
        integrated_rms([], [])
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, psd, f_lo=float("nan"))
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, psd, f_hi=None)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ[::-1], psd)


def test_snr_refuses_garbled_input():
    with pytest.raises(MeasureError):
        snr_db(None, 1e-5)
    with pytest.raises(MeasureError):
        snr_db(0.2, "abc")
    with pytest.raises(MeasureError):
        snr_db(-0.2, 1e-5)
