import importlib.util
import re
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


# ideal parts of the B loop, on netlists as xschem writes them and as the extraction does

SCHEMATIC = """.subckt cccs vdd vss x1 x2 z1 z2 vcm vcp vcn ibias
XMcmc1 z1 vcnc ncm vss sg13_hv_nmos w=12u l=2u ng=2 m=1
XMcmc2 z2 vcnc ncm vss sg13_hv_nmos w=12u l=2u ng=2 m=1
XMcm ncm vcm vss vss sg13_hv_nmos w=40u l=0.5u ng=4 m=1
.ends
.subckt cmfb vdd vss agnd a1 a2 b1 b2 vcm ar ibias
XMb1 nb bs tb vdd sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XMlb nb nb vss vss sg13_hv_nmos w=60u l=1u ng=12 m=1
XMlo vcm nb vss vss sg13_hv_nmos w=60u l=1u ng=12 m=1
XRzb vcm vcmz vss rppd w=1e-6 l=26e-6 m=1 b=0
.ends
"""

EXTRACTED = """.subckt cccs vdd vss x1 x2 z1 z2 vcm vcp vcn ibias
X1 vss vcm ncm vss sg13_hv_nmos w=10u l=0.5u
X2 ncm vcm vss vss sg13_hv_nmos w=10u l=0.5u
X3 ncm vcnc z1 vss sg13_hv_nmos w=6u l=2u
Cw1 vcm vss 6.6e-15
.ends
.subckt cmfb vdd vss agnd a1 a2 b1 b2 vcm ar ibias
X4 tb bs nb vdd sg13_hv_pmos w=10u l=0.5u
X5 vss nb vcm vss sg13_hv_nmos w=5u l=1u
X6 nb nb vss vss sg13_hv_nmos w=5u l=1u
X7 vcmz vcm vss rppd l=26u w=1u
Cw2 tb vcm 1.4e-14
Cw3 vcmz vss 2.2e-14
.ends
"""


def cell_lines(netlist, cell):
    lines = netlist.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    end = lines.index(".ends", start)
    return [line.split() for line in lines[start + 1:end]]


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED])
def test_ideal_sink_gate_buffers_every_sink_finger(filterbench, netlist):
    edited = cell_lines(filterbench.ideal_sink_gate(netlist), "cccs")
    sinks = [words for words in edited if words[0].startswith("X") and "ncm" in (words[1], words[3])
             and words[5] == "sg13_hv_nmos" and words[2] != "vcnc"]
    assert sinks and all(words[2] == "vcm_ideal" for words in sinks)
    assert ["e_ideal_sink", "vcm_ideal", "vss", "vcm", "vss", "1"] in edited


def test_ideal_vcm_wiring_drops_only_wiring_on_vcm(filterbench):
    edited = filterbench.ideal_vcm_wiring(EXTRACTED)
    assert "Cw1" not in edited and "Cw2" not in edited and "Cw3" in edited
    assert "X7 vcmz vcm" in edited
    assert filterbench.ideal_vcm_wiring(SCHEMATIC) == SCHEMATIC


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED])
def test_ideal_ota_mirror_buffers_the_mirror_gates(filterbench, netlist):
    edited = cell_lines(filterbench.ideal_ota_mirror(netlist), "cmfb")
    gates = [words[2] for words in edited if words[0].startswith("X") and words[5] == "sg13_hv_nmos"]
    assert gates and set(gates) == {"nb_ideal"}
    assert ["e_ideal_mirror", "nb_ideal", "vss", "nb", "vss", "1"] in edited


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED])
def test_ideal_cascodes_move_the_sink_drain_only(filterbench, netlist):
    edited = cell_lines(filterbench.ideal_cascodes(filterbench.ideal_sink_gate(netlist)), "cccs")
    on_ncm_ideal = [words for words in edited if "ncm_ideal" in words[1:4] and words[0].startswith("X")]
    assert on_ncm_ideal and all(words[2] == "vcm_ideal" for words in on_ncm_ideal)
    cascodes = [words for words in edited if words[0].startswith("X") and words[2] == "vcnc"]
    assert cascodes and all("ncm" in words[1:4] for words in cascodes)
    assert ["f_ideal_z1", "z1_ideal", "vss", "v_ideal_sink", "0.5"] in edited


def test_ideal_part_needs_its_net(filterbench):
    with pytest.raises(filterbench.SimulationError):
        filterbench.ideal_ota_mirror(re.sub(r"\bnb\b", "nx", SCHEMATIC))


def test_ideal_parts_option(filterbench):
    assert filterbench.ideal_parts("none") == []
    assert filterbench.ideal_parts("cascodes,vcm_wiring") == ["cascodes", "vcm_wiring"]
    with pytest.raises(Exception, match="no such part"):
        filterbench.ideal_parts("cascode")
