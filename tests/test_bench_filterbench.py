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


def lowpass(f0=F0, q=3.0):
    s = 1j * FREQ / f0
    return 1 / (s**2 + s / q + 1)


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
