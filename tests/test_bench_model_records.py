import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_records  # noqa: E402


@pytest.mark.parametrize("tone", model_records.TONES)
def test_record_covers_the_window(tone):
    window, stop = model_records.tone_window(tone)
    # wrdata writes time with nine digits
    assert float(f"{float(stop):.8e}") >= window[1]
    assert float(stop) - window[1] == pytest.approx(model_records.STEP, rel=1e-3)
    assert (window[1] - window[0]) * tone == pytest.approx(8)


@pytest.mark.parametrize("tone, name", [(0.5e6, "500k"), (1e6, "1m"), (2e6, "2m"), (6e6, "6m"), (8e6, "8m")])
def test_tone_names(tone, name):
    assert model_records.tone_name(tone) == name


@pytest.mark.parametrize("amplitude, name", [(0.05, "50mv"), (0.3, "300mv"), (1.5, "1500mv")])
def test_amplitude_names(amplitude, name):
    assert model_records.millivolts(amplitude) == name
