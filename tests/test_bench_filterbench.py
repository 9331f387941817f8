import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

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
    """The frequencies of an `ac dec` line as ngspice steps them, evenly in log from start to stop."""
    kind, scale, per_decade, start, stop = sweep.split()
    assert (kind, scale) == ("ac", "dec")
    count = int(np.floor(int(per_decade) * np.log10(float(stop) / float(start)) + 1e-9)) + 1
    return np.geomspace(float(start), float(stop), count)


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


def test_search_band_of_the_full_sweep(filterbench):
    freq = sweep_points(filterbench.AC_SWEEP)
    band, _ = filterbench.search_band(freq, lowpass(freq=freq))
    assert len(band) == 40
    assert 1e6 < band[0] < 1.1e6 and 0.9e8 < band[-1] < 1e8


def test_sweep_outside_the_search_band_fails(filterbench):
    freq = np.geomspace(2e6, 5e7, 9)
    band, h = filterbench.search_band(freq, lowpass(freq=freq))
    assert len(band) == len(h) == 9
    band, h = filterbench.search_band(freq * 100, lowpass(freq=freq))
    assert len(band) == len(h) == 0
    with pytest.raises(MeasureError):
        filterbench.pole_frequency(band, h)


@pytest.mark.parametrize("f0", [5e6, 10e6, 16e6, 24e6])
def test_search_band_finds_the_pole_pair(filterbench, f0):
    freq = sweep_points(filterbench.AC_SWEEP)
    band = filterbench.search_band(freq, lowpass(f0, freq=freq))
    assert filterbench.pole_frequency(*band) == pytest.approx(f0, rel=1e-6)


def test_search_band_reads_a_crossing_above_it_as_too_low(filterbench):
    # with the resistors off, the only crossing sat at 236 MHz (ss_cold, sample 18)
    freq = sweep_points(filterbench.AC_SWEEP)
    assert filterbench.pole_frequency(*filterbench.search_band(freq, lowpass(236e6, freq=freq))) is None


def probe_responses(filterbench, monkeypatch, law):
    """checked_response replaced by a biquad whose f0 follows law(vtune), with op plots counted."""
    plots = []

    def checked_response(spice, workdir, vtune, vdd):
        plots.append(f"op{len(plots) + 1}")
        freq = sweep_points(filterbench.AC_SWEEP)
        return freq, lowpass(law(vtune), freq=freq), plots[-1]

    monkeypatch.setattr(filterbench, "checked_response", checked_response)
    return plots


def test_tuning_search_keeps_every_probes_response(filterbench, monkeypatch):
    # 16 MHz at vtune = 0, 10 MHz at 0.75 V
    plots = probe_responses(filterbench, monkeypatch, lambda vtune: 16e6 - 8e6 * vtune)
    search, responses = filterbench.tuning_search(None, None, 3.3)
    assert [vtune for vtune, _ in search.probes] == pytest.approx([0.0, 0.675, 1.0125, 0.75], abs=1e-6)
    assert list(responses) == [vtune for vtune, _ in search.probes]
    assert [plot for _, _, plot in responses.values()] == plots == ["op1", "op2", "op3", "op4"]
    assert search.reach() == pytest.approx(16e6, rel=1e-6)
    vtune, f0 = search.result()
    assert f0 == pytest.approx(10e6, rel=5e-4)
    assert filterbench.tuned(search) == vtune
    f, h, _ = responses[vtune]
    assert filterbench.pole_pair(f, h)[0] == pytest.approx(f0, rel=1e-9)


def test_tuning_search_reads_the_bottom_over_the_whole_sweep(filterbench, monkeypatch):
    # the bottom's pole lies above the band, so only the whole sweep gives the reach
    probe_responses(filterbench, monkeypatch, lambda vtune: 150e6 - 190e6 * vtune)
    search, _ = filterbench.tuning_search(None, None, 3.3)
    assert search.reach() == pytest.approx(150e6, rel=1e-6)
    assert search.within()


def test_untuned_search_prints_f0_alone(filterbench, monkeypatch, capsys):
    probe_responses(filterbench, monkeypatch, lambda vtune: 9e6 - 4e6 * vtune)
    search, _ = filterbench.tuning_search(None, None, 3.3)
    assert filterbench.tuned(search) is None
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


# operating point kept by the ac sweep

LISTING = """ngspice 10012 -> setplot
List of plots available:

Current ac2\t* skbiquad tune at tt (AC Analysis)
\top2\t* skbiquad tune at tt (AC Operating Point)
\tac1\t* skbiquad tune at tt (AC Analysis)
\top1\t* skbiquad tune at tt (AC Operating Point)
\tconst\tConstant values (constants)
"""


def test_kept_operating_point_is_the_current_sweeps(filterbench):
    assert filterbench.kept_operating_point(LISTING) == "op2"


@pytest.mark.parametrize("listing", [
    "",
    LISTING.replace("Current ac2", "\tac2"),
    LISTING.replace("\top2", "Current op2").replace("Current ac2", "\tac2"),
    LISTING.replace("\top2\t* skbiquad tune at tt (AC Operating Point)\n", ""),
    "Current ac1\t* deck (AC Analysis)\n",
    "Current tran1\t* deck (Transient Analysis)\n\top1\t* deck (AC Operating Point)\n",
])
def test_no_kept_operating_point_fails(filterbench, listing):
    with pytest.raises(filterbench.SimulationError):
        filterbench.kept_operating_point(listing)


def small_deck(folder, options, supply_load="1k", common="0"):
    """A first-order RC pair around agnd with the fixture's node names, for the checks alone."""
    deck = folder / "check.sp"
    deck.write_text("\n".join([
        "* operating point check",
        "vdd vdd 0 dc 3.3",
        f"rload vdd 0 {supply_load}",
        "ragnd1 vdd agnd 100k",
        "ragnd2 agnd 0 100k",
        "vtune vtune 0 dc 0",
        f"vginp ginp agnd dc {common} ac 0.5",
        f"vginn ginn agnd dc {common} ac -0.5",
        "rp ginp outp 1k",
        "rn ginn outn 1k",
        "cp outp 0 16p",
        "cn outn 0 16p",
        options,
        ".end",
        ""]))
    return deck


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose .spiceinit is the benches' own, over an empty kit init."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    run = tmp_path / "run"
    run.mkdir()
    return run


def run_response(filterbench, folder, deck, sweep="ac dec 10 1e6 1e8"):
    filterbench.spice_init(folder)
    spice = filterbench.Spice(deck, folder)
    try:
        return filterbench.response(spice, folder, 0.5, 3.3, sweep=sweep)
    finally:
        spice.close()


def test_full_sweep_points_match_ngspice(filterbench, folder):
    f, _ = run_response(filterbench, folder, small_deck(folder, filterbench.DECK_OPTIONS),
                        sweep=filterbench.AC_SWEEP)
    assert f == pytest.approx(sweep_points(filterbench.AC_SWEEP), rel=1e-8)


def test_response_checks_the_sweeps_operating_point(filterbench, folder):
    f, h = run_response(filterbench, folder, small_deck(folder, filterbench.DECK_OPTIONS))
    assert len(f) == 21
    # a 10 MHz pole
    assert h[0] == pytest.approx(1 / (1 + 0.1j), rel=1e-3)


@pytest.mark.parametrize("supply_load, common", [("100k", "0"), ("1k", "0.1")])
def test_response_of_a_circuit_not_working_fails(filterbench, folder, supply_load, common):
    # 0.05 mA of supply current, or the output common mode 100 mV off agnd
    deck = small_deck(folder, filterbench.DECK_OPTIONS, supply_load, common)
    with pytest.raises(filterbench.NotWorking):
        run_response(filterbench, folder, deck)


def test_response_without_a_kept_operating_point_fails(filterbench, folder):
    deck = small_deck(folder, filterbench.DECK_OPTIONS.replace(" keepopinfo", ""))
    with pytest.raises(filterbench.SimulationError):
        run_response(filterbench, folder, deck)


# transient steps

@pytest.mark.parametrize("tone, step", [(2e6, 2e-9), (4e6, 1e-9), (8e6, 0.5e-9), (20e6, 0.5e-9), (1e5, 2e-9)])
def test_tone_step(filterbench, tone, step):
    assert filterbench.tone_step(tone) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("tone", [0.0, -2e6, float("nan"), float("inf")])
def test_tone_step_of_no_tone_fails(filterbench, tone):
    with pytest.raises(MeasureError):
        filterbench.tone_step(tone)


def test_main_tones_start_ahead_of_their_window(filterbench):
    # two periods of the 1 MHz tone before the window, as long as the thd tone gets
    lead = filterbench.MAIN_WINDOW[0] - filterbench.MAIN_TONE_ON
    assert lead == pytest.approx(2e-6)
    assert lead == pytest.approx(filterbench.THD_START - filterbench.THD_TONE_ON)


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


TOP = """.subckt skbiquad vdd vss b1 b2
xcccs vdd vss x1 x2 b1 b2 cccs
xrcnet b1 b2 rcnet
.ends
.subckt cmfb vdd vca vss
X1 d vca vss vss sg13_hv_nmos w=1u l=1u
X2 e vca vss vss sg13_hv_nmos w=1u l=1u
X3 f g vss vss sg13_hv_nmos w=1u l=1u
.ends
"""


def test_splice_moves_one_pin_and_adds_lines(filterbench):
    edited = cell_lines(filterbench.splice(TOP, "skbiquad", "xcccs", 5, "b1s", ["vs b1s b1 0"]), "skbiquad")
    assert edited[0] == ["xcccs", "vdd", "vss", "x1", "x2", "b1s", "b2", "cccs"]
    assert edited[1] == ["xrcnet", "b1", "b2", "rcnet"]
    assert edited[-1] == ["vs", "b1s", "b1", "0"]


def test_splice_by_gate_net_moves_every_device_on_it(filterbench):
    gate = filterbench.GateNet("vca")
    edited = cell_lines(filterbench.splice(TOP, "cmfb", gate, 2, "vcab", []), "cmfb")
    assert [words[2] for words in edited] == ["vcab", "vcab", "g"]


def test_splice_refuses_a_missing_instance_or_pin(filterbench):
    with pytest.raises(filterbench.SimulationError, match="no instance xvtoi"):
        filterbench.splice(TOP, "skbiquad", "xvtoi", 2, "n", [])
    with pytest.raises(filterbench.SimulationError, match="has no pin 9"):
        filterbench.splice(TOP, "skbiquad", "xrcnet", 9, "n", [])


def test_splice_accepts_a_pin_already_on_the_new_net(filterbench):
    edited = cell_lines(filterbench.splice(TOP, "skbiquad", "xrcnet", 1, "b1", ["r1 b1 0 1k"]), "skbiquad")
    assert edited[1] == ["xrcnet", "b1", "b2", "rcnet"]
    assert edited[-1] == ["r1", "b1", "0", "1k"]
