import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from risotron import feedback, kit, main_amp, preamp, spice

CORNER = {"name": "tt", "process": "tt", "temp": 27, "cap": "typ"}


@pytest.fixture
def hand(monkeypatch):
    # raw main path 6 nV, 90 uA, one side of the pair 0.8 mS, CS 12 pF in all
    amplifier = {"total": 6e-9, "gm_side": 0.8e-3, "currents": {"supply": 90e-6}}
    monkeypatch.setattr(main_amp, "predict", lambda *args: amplifier)
    monkeypatch.setattr(kit, "mim_area_capacitance", lambda corner: 1.5e-3)
    design = SimpleNamespace(cap_side=63.0, notes={"gbw": 7.5e6})
    monkeypatch.setattr(preamp, "comp_capacitance", lambda design, corner: 12e-12)
    units = {"tt": feedback.Unit(slope=250.0, heads=100.0)}
    return preamp.predict(design, 3.6, units, CORNER, None)


def test_noise_adds_the_resistors_and_the_main_path_in_power(hand):
    # unit 1000 Ohm, R = 500 Ohm: 4.091 nV at 27 C, and 6 nV
    assert hand["resistors"] == pytest.approx(4.091e-9, rel=1e-3)
    assert hand["noise"] == pytest.approx(math.hypot(4.091e-9, 6e-9), rel=1e-3)


def test_gain_and_margin_by_hand(hand):
    # GBW = 0.8 mS / (2 pi 12 pF) = 10.61 MHz, crossover 105.1 kHz
    assert hand["crossover"] == pytest.approx(105.05e3, rel=1e-3)
    assert hand["gain_high"] == pytest.approx(100 / math.sqrt(1 + (20e3 / 105.05e3) ** 2), rel=1e-4)
    assert hand["gain_low"] == pytest.approx(100, rel=1e-4)
    assert hand["margin"] == pytest.approx(90 - math.degrees(math.atan(105.05e3 / 7.5e6)), rel=1e-4)
    assert hand["supply"] == 90e-6


def test_two_mims_with_their_edges():
    design = SimpleNamespace(cap_side=50.0)
    area = kit.mim_area_capacitance(CORNER)
    assert preamp.comp_capacitance(design, CORNER) == pytest.approx(2 * (area * 2500 + 200 * main_amp.MIM_EDGE))


@pytest.mark.parametrize("first, second", [(88.0, 82.9), (82.9, 88.0)])
def test_margins_just_past_the_tolerance_in_either_order(first, second):
    assert preamp.compare_degrees("margin", first, second, 5.0) is not None


@pytest.mark.parametrize("first, second", [(88.0, 83.1), (83.1, 88.0)])
def test_margins_just_inside_the_tolerance_in_either_order(first, second):
    assert preamp.compare_degrees("margin", first, second, 5.0) is None


def test_a_margin_that_is_no_number_stops():
    with pytest.raises(preamp.PreampError):
        preamp.compare_degrees("margin", float("nan"), 88.0, 5.0)


def printing(lines):
    def run(deck, folder, corner):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")
        return spice.figures("\n".join(lines))
    return run


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_gain_of_both_states_gives_the_band_ends(monkeypatch, tmp_path, order):
    values = ["gain_db = 3.972e+01", "gain_db = 3.999e+01", "gain_db = 3.971e+01", "gain_db = 4.001e+01"]
    monkeypatch.setattr(spice, "run", printing([values[k] for k in order]))
    figures = preamp.simulate("", "ac", tmp_path, CORNER)
    assert (figures["gain_low_db"], figures["gain_high_db"]) == (40.01, 39.71)


def test_gain_of_one_state_only_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", printing(["gain_db = 3.972e+01", "gain_db = 3.999e+01"]))
    with pytest.raises(spice.SimulationError, match="2 times"):
        preamp.simulate("", "ac", tmp_path, CORNER)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_margin_of_both_states_gives_the_least(monkeypatch, tmp_path, order):
    values = ["pm_closed = 86.3", "pm_closed = 85.1"]
    lines = ["pm = 87.9", "ugf_closed = 1.4e5"] + [values[k] for k in order]
    monkeypatch.setattr(spice, "run", printing(lines))
    assert preamp.simulate("", "loop", tmp_path, CORNER)["pm_closed"] == 85.1


def test_loop_margin_of_one_state_only_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", printing(["pm = 87.9", "ugf_closed = 1.4e5", "pm_closed = 86.3"]))
    with pytest.raises(spice.SimulationError, match="1 times"):
        preamp.simulate("", "loop", tmp_path, CORNER)


def test_the_cell_comes_out_of_the_preamp_only():
    deck = "* t\nxnr a b c top\n.nodeset v(xdut.xp)=1\n.nodeset v(xdut.ra)=1 v(xdut.xnr.t)=0.8\n" \
           ".subckt preamp a b\nxamp a b main_amp\nxnr ra rb ibp vdd vss neg_r\n" \
           "xchn ra rb clk clkb xp xn vss chopper\n.ends\n.end\n"
    text = preamp.without_cell(deck)
    assert "neg_r" not in text.split(".subckt preamp")[1] and "chopper" not in text
    assert ".nodeset v(xdut.xp)=1" in text and "xdut.ra" not in text
    assert text.startswith("* t\nxnr a b c top")


def test_a_preamp_without_the_cell_stops_the_check():
    with pytest.raises(preamp.PreampError):
        preamp.without_cell("* t\n.subckt preamp a b\nxamp a b main_amp\n.ends\n.end\n")


def test_a_bench_that_misses_a_figure_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", printing(["pm = 87.9", "pm_closed = 88.0"]))
    with pytest.raises(spice.SimulationError, match="ugf_closed"):
        preamp.simulate("", "loop", tmp_path, CORNER)


def test_the_cell_halves_the_noise_gain_at_alpha_two(monkeypatch, hand):
    # alpha = 2: the main path (6 nV) keeps a quarter of its power, the cell adds 2 nV and its sources 1 nV
    monkeypatch.setattr(preamp.neg_r, "noise", lambda *args: {
        "total": (4.091e-9) ** 2 + 0.25 * (6e-9) ** 2 + (2e-9) ** 2 + (1e-9) ** 2, "cell": (2e-9) ** 2,
        "sources": (1e-9) ** 2, "amplifier": 0.25 * (6e-9) ** 2, "alpha": 2.0})
    design = SimpleNamespace(cap_side=63.0, notes={"gbw": 7.5e6})
    cell = (SimpleNamespace(supply=60e-6), None)
    units = {"tt": feedback.Unit(slope=250.0, heads=100.0)}
    with_cell = preamp.predict(design, 3.6, units, CORNER, None, cell)
    assert with_cell["crossover"] == pytest.approx(2 * hand["crossover"], rel=1e-6)
    # 16.74 + 9 + 4 + 1 = 30.74 nV^2
    assert with_cell["noise"] == pytest.approx(5.544e-9, rel=1e-3)
    assert with_cell["supply"] == pytest.approx(150e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_transfer_sums_each_instance(swap):
    with_cell = {("xamp", "white"): 2e-18, ("xamp", "flicker"): 1e-18, ("xnr", "white"): 4e-18,
                 ("xnr", "flicker"): 9e-18, ("xchn", "white"): 1e-18, ("xfb", "white"): 16e-18}
    without = {("xamp", "white"): 8e-18, ("xamp", "flicker"): 4e-18, ("xfb", "white"): 16e-18}
    if swap:
        with_cell = dict(reversed(list(with_cell.items())))
        without = dict(reversed(list(without.items())))
    found = preamp.transfer(with_cell, without, None)
    assert found["attenuation"] == pytest.approx(0.25)
    assert found["cell"] == pytest.approx(5e-18 ** 0.5)
    assert found["without"] == pytest.approx(28e-18 ** 0.5)


def test_transfer_without_main_amp_noise_stops():
    with pytest.raises(preamp.PreampError):
        preamp.transfer({("xamp", "white"): 1e-18}, {("xfb", "white"): 1e-18}, None)


def test_wiring_noise_by_hand():
    def wire(ohm):
        return SimpleNamespace(ohm=lambda: ohm)
    estimate = {"main_amp Q1A": {"B": wire(24.0), "E": wire(1.0)}, "main_amp Q2A": {"B": wire(20.0)},
                "neg_r Q1": {"B": wire(8.0), "C": wire(7.0), "E": wire(4.0)}, "neg_r Q2": {"E": wire(4.0)}}
    hand = {"attenuated": 3e-9, "amplifier": 6e-9, "alpha": 2.0}
    main, loop, main_ohm, loop_ohm = preamp.wiring_noise(estimate, hand, 27)
    # (24 + 20 + 1) / 2 = 22.5 Ohm and 8 + 7 + 4 + 4 = 23 Ohm; 4kT at 27 C is 1.65762e-20
    assert (main_ohm, loop_ohm) == (22.5, 23.0)
    assert main == pytest.approx(1.65762e-20 * 22.5 * 1.0201 * 0.25, rel=1e-4)
    assert loop == pytest.approx(1.65762e-20 * 23.0 * 1.0201 / 4, rel=1e-4)
