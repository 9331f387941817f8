import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "startup_post.py"
RAMP_US = 1.0
TAU_CURRENT = 0.2e-6
# the figure lands on the first settled sample, up to one step late
STEP_US = 2e-3


@pytest.fixture
def startup_post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TRAMP_US", str(RAMP_US))
    spec = importlib.util.spec_from_file_location("startup_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(folder, tau_a, tau_b, start_a=0.2, start_b=0.2, current=2.4e-3):
    # exponential settling after the ramp
    t = np.arange(0, 26e-6, STEP_US * 1e-6)
    after = np.clip(t - RAMP_US * 1e-6, 0, None)
    supply = current * (1 - np.exp(-after / TAU_CURRENT))
    acm = start_a * np.exp(-after / tau_a)
    bcm = start_b * np.exp(-after / tau_b)
    lines = ["time supply acm bcm"] + [" ".join(f"{value:.9e}" for value in row)
                                       for row in zip(t, supply, acm, bcm)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


@pytest.mark.parametrize("tau_a, tau_b", [(1e-6, 0.3e-6), (0.3e-6, 1e-6)])
def test_slower_network_sets_the_time(startup_post, tmp_path, capsys, tau_a, tau_b):
    write_record(tmp_path, tau_a, tau_b)
    startup_post.main()
    # the 15 mV common-mode line is reached after ln(0.2 / 0.015) time constants
    expected = max(tau_a, tau_b) * np.log(0.2 / 0.015) * 1e6
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(expected, abs=STEP_US)


@pytest.mark.parametrize("start_a, start_b", [(0.005, -0.2), (-0.2, 0.005)])
def test_negative_error_counts_by_magnitude(startup_post, tmp_path, capsys, start_a, start_b):
    write_record(tmp_path, 1e-6, 1e-6, start_a, start_b)
    startup_post.main()
    expected = 1e-6 * np.log(0.2 / 0.015) * 1e6
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(expected, abs=STEP_US)


def test_current_sets_the_time(startup_post, tmp_path, capsys):
    write_record(tmp_path, 0.05e-6, 0.05e-6)
    startup_post.main()
    expected = TAU_CURRENT * np.log(50) * 1e6
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(expected, abs=STEP_US)


def test_dead_circuit_prints_no_figure(startup_post, tmp_path, capsys):
    # 1.07 mA is what the holds draw with the bias core dead, below half of 2.4 mA
    write_record(tmp_path, 1e-6, 0.3e-6, current=1.07e-3)
    startup_post.main()
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "dead" in captured.err


def test_missing_record(startup_post):
    with pytest.raises(MeasureError):
        startup_post.main()


@pytest.mark.parametrize("text", [
    "",
    "time supply acm\n0 1e-3 0.1\n1e-9 1e-3 0.1\n",
    "time supply acm bcm\n0 1e-3 0.1 0.1\n1e-9 1e-3 nan 0.1\n",
    "time supply acm bcm\n0 1e-3 0.1 0.1\n1e-9 1e-3 0.1\n",
    "time supply acm bcm\n0 1e-3 0.1 0.1\n",
])
def test_garbled_record(startup_post, tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(MeasureError):
        startup_post.main()
