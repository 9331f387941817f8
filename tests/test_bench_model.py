import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import modelbench  # noqa: E402


def sine_value(source, time):
    words = source[source.index("(") + 1:source.index(")")].split()
    level, amplitude, frequency, _, _, phase = (float(word) for word in words)
    return level + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))


@pytest.mark.parametrize("phasor", [0.1, -0.1, 0.1j, 0.05 - 0.08j])
def test_sine_source_is_the_phasor(phasor):
    time = np.linspace(0, 1e-6, 101)
    expected = 0.5 + (phasor * np.exp(2j * np.pi * modelbench.TONE * time)).real
    assert sine_value(modelbench.sine(0.5, phasor), time) == pytest.approx(expected, abs=1e-9)


def test_model_card_has_the_transistor_level_ports():
    parameters = {name: 1.0 for name in modelbench.MODEL_PARAMETERS}
    card = modelbench.model_card(parameters).splitlines()
    top = (ROOT / "spice" / "skbiquad.sp").read_text().splitlines()
    assert card[0].split() == next(line for line in top if line.startswith(".subckt")).split()
    for name in modelbench.MODEL_PARAMETERS:
        assert f" {name}=1 " in card[-1] + " "


def test_model_card_refuses_a_missing_parameter():
    parameters = {name: 1.0 for name in modelbench.MODEL_PARAMETERS}
    parameters.pop("lin")
    with pytest.raises(KeyError):
        modelbench.model_card(parameters)


def test_every_model_parameter_is_declared_in_the_model():
    source = (ROOT / "model" / "skbiquad.va").read_text()
    declared = {line.split()[2] for line in source.splitlines() if line.strip().startswith("parameter real")}
    assert set(modelbench.MODEL_PARAMETERS) == declared
