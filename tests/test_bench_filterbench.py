import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "filterbench.py"
F0 = 10e6
FREQ = np.geomspace(1e5, 3e8, 111)


@pytest.fixture(scope="module")
def filterbench():
    spec = importlib.util.spec_from_file_location("filterbench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lowpass(f0=F0, q=3.0, freq=FREQ):
    s = 1j * freq / f0
    return 1 / (s**2 + s / q + 1)


def sweep_points(sweep):
    """The frequencies of an `ac dec` line as ngspice steps them."""
    kind, scale, per_decade, start, stop = sweep.split()
    assert (kind, scale) == ("ac", "dec")
    count = int(np.floor(int(per_decade) * np.log10(float(stop) / float(start)) + 1e-9)) + 1
    return float(start) * 10 ** (np.arange(count) / int(per_decade))


@pytest.mark.parametrize("f0", [8e6, 12e6])
def test_pole_frequency_of_a_biquad(filterbench, f0):
    assert filterbench.pole_frequency(FREQ, lowpass(f0)) == pytest.approx(f0, rel=1e-6)


def test_no_falling_crossing_reads_as_too_low(filterbench):
    # a rising crossing, as the Rin feedthrough gives with the resistors off, is not counted
    assert filterbench.pole_frequency(FREQ, 1j * FREQ / F0 / (1 + 1j * FREQ / F0)) is None
    assert filterbench.pole_frequency(FREQ, lowpass(1e9)) is None


def test_no_pole_pair_reads_as_too_low(filterbench, capsys):
    # two real poles cross -90 degrees but hold no pair with Q above 0.6
    assert filterbench.pole_frequency(FREQ, lowpass(q=0.5)) is None
    assert "no pole pair" in capsys.readouterr().err


def test_sweep_points_match_ngspice(filterbench):
    # ngspice wrote 70 and 41 rows for these two sweeps
    assert len(sweep_points(filterbench.AC_SWEEP)) == 70
    assert len(sweep_points(filterbench.SEARCH_SWEEP)) == 41


@pytest.mark.parametrize("f0", [5e6, 10e6, 16e6, 24e6])
def test_search_sweep_finds_the_pole_pair(filterbench, f0):
    freq = sweep_points(filterbench.SEARCH_SWEEP)
    assert filterbench.pole_frequency(freq, lowpass(f0, freq=freq)) == pytest.approx(f0, rel=1e-6)


def test_search_sweep_reads_a_crossing_above_it_as_too_low(filterbench):
    # with the resistors off, the only crossing sat at 236 MHz (ss_cold, sample 18)
    freq = sweep_points(filterbench.SEARCH_SWEEP)
    assert filterbench.pole_frequency(freq, lowpass(236e6, freq=freq)) is None


def test_tuning_search_sweeps_the_bottom_in_full(filterbench, monkeypatch):
    sweeps = []

    def response(spice, workdir, vtune, vdd, sweep=filterbench.AC_SWEEP):
        sweeps.append(sweep)
        freq = sweep_points(sweep)
        # 16 MHz at vtune = 0, 10 MHz at 0.75 V
        return freq, lowpass(16e6 - 8e6 * vtune, freq=freq)

    monkeypatch.setattr(filterbench, "response", response)
    search = filterbench.tuning_search(None, None, 3.3)
    assert [vtune for vtune, _ in search.probes] == pytest.approx([0.0, 0.675, 1.0125, 0.75], abs=1e-6)
    assert sweeps == [filterbench.AC_SWEEP] + 3 * [filterbench.SEARCH_SWEEP]
    assert search.reach() == pytest.approx(16e6, rel=1e-6)
    vtune, f0 = search.result()
    assert f0 == pytest.approx(10e6, rel=5e-4)
    assert filterbench.tuned(search) == vtune


def test_untuned_search_prints_f0_alone(filterbench, monkeypatch, capsys):
    def response(spice, workdir, vtune, vdd, sweep=filterbench.AC_SWEEP):
        freq = sweep_points(sweep)
        return freq, lowpass(9e6 - 4e6 * vtune, freq=freq)

    monkeypatch.setattr(filterbench, "response", response)
    assert filterbench.tuned(filterbench.tuning_search(None, None, 3.3)) is None
    out = capsys.readouterr()
    assert out.out == "f0_mhz = 9\n"
    assert "outside 10 MHz" in out.err


@pytest.mark.parametrize("tone", [0.1e6, 0.25e6, 0.5e6, 1e6, 2e6, 4e6, 6e6, 8e6])
def test_thd_window_opens_at_the_startup_limit(filterbench, tone):
    window, stop = filterbench.thd_window(tone)
    assert window[0] == filterbench.STARTUP_LIMIT == 10e-6
    assert (window[1] - window[0]) * tone == pytest.approx(8)
    # the tone has started, and the quiet microsecond before it lies after the supply ramp
    assert 1e-6 < filterbench.THD_TONE_ON - 1e-6 < filterbench.THD_TONE_ON < window[0]
    # wrdata writes time with nine digits, and the record must reach the window's end within
    # the slack that the spectrum allows
    assert float(f"{float(stop):.8e}") >= window[1] * (1 - 1e-9)
    assert float(stop) - window[1] < 1e-9


def test_main_window_opens_at_the_startup_limit(filterbench):
    start, stop = filterbench.MAIN_WINDOW
    assert start == filterbench.STARTUP_LIMIT
    for tone in (1e6, 60e6):
        periods = (stop - start) * tone
        assert periods == pytest.approx(round(periods)) and round(periods) >= 2
