"""risotron size: the committed sizes are its output, a miss stops it, and its choices hold in any order."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from risotron import main_amp, spec, spice
from risotron.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/preamp.limits.toml"


def run(tmp_path, name):
    output, report = tmp_path / f"{name}.toml", tmp_path / f"{name}.md"
    code = main(["size", "--limits", str(LIMITS), "--output", str(output), "--report", str(report),
                 "--preamp-report", str(tmp_path / f"{name}_preamp.md"), "--work", str(tmp_path / name)])
    return code, output, report


def test_committed_sizes_are_the_tools_output(tmp_path):
    code, output, report = run(tmp_path, "sized")
    assert code == 0
    assert output.read_text() == (ROOT / "design/sizes.toml").read_text()
    assert report.read_text() == (ROOT / "design/main_amp_budget.md").read_text()
    assert (tmp_path / "sized_preamp.md").read_text() == (ROOT / "design/preamp_budget.md").read_text()


def test_a_prediction_out_of_tolerance_stops_the_tool(tmp_path, monkeypatch, capsys):
    # every predicted branch current 15% high
    monkeypatch.setattr(main_amp, "UNIT", main_amp.UNIT * 1.15)
    code, output, report = run(tmp_path, "off")
    assert code == 1
    assert not output.exists() and not report.exists()
    error = capsys.readouterr().err
    assert "predicted" in error and "simulated" in error and "supply current" in error
    assert "nothing written" in error


def test_a_run_that_prints_no_figures_is_an_error(tmp_path):
    corner = spec.load(LIMITS).typical
    with pytest.raises(spice.SimulationError, match="printed no"):
        main_amp.simulate("* empty\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path / "empty", corner)


def test_a_bench_without_its_bias_parameter_is_refused(monkeypatch):
    monkeypatch.setattr(main_amp.netlist, "xschem_netlist", lambda *args, **kwargs: "xdut a b main_amp\n.control\n.endc\n.end\n")
    with pytest.raises(main_amp.ConfirmError, match="ibias"):
        main_amp.bench({}, ROOT, 2)


# Fake device tables: the choices depend only on the numbers these return

class Npn:
    def __init__(self, celsius):
        self.celsius = celsius

    def noise_resistance(self, current):
        return 200.0

    def gm(self, current):
        return 0.96 * current / main_amp.relations.thermal_voltage(self.celsius)


class Mos:
    def __init__(self, power, vgs=lambda w: 1.0):
        self.power, self.vgs = power, vgs

    def operating_point(self, w, l, current):
        return {"vgs": self.vgs(w), "gm": current / 0.1, "vov": 0.2}

    def input_noise(self, w, l, current, gm_input):
        return {"flicker": self.power(w, l), "thermal": 0.0, **self.operating_point(w, l, current)}


def fake_tables(table, mirror, null_pair):
    slow, typical = table.slow["name"], table.typical["name"]
    return {("npn", slow): Npn(table.slow["temp"]), ("npn", typical): Npn(table.typical["temp"]), ("pmos", slow): mirror,
            ("nmos", slow): null_pair, ("pmos", typical): Mos(lambda w, l: 0)}


# Noise power falling with W L^2 favours the longest length, with W^2 L the shortest. Each pair of
# functions keeps the chosen widths inside the mirror's and the nulling pair's ranges.
LONG = (lambda w, l: 8e-18 * 40000 / (w * l * l), lambda w, l: 2e-18 * 3600 / (w * l * l))
SHORT = (lambda w, l: 8e-18 * 4000 / (w * w * l), lambda w, l: 2e-18 * 200 / (w * w * l))


@pytest.mark.parametrize("powers, length", [(LONG, 30.0), (SHORT, 8.0)])
def test_least_area_in_either_order_of_lengths(monkeypatch, powers, length):
    table = spec.load(LIMITS)
    found = []
    for order in (main_amp.MIRROR_LENGTHS, list(reversed(main_amp.MIRROR_LENGTHS))):
        monkeypatch.setattr(main_amp, "MIRROR_LENGTHS", order)
        monkeypatch.setattr(main_amp, "NULL_LENGTHS", order)
        found.append(main_amp.size(table, fake_tables(table, Mos(powers[0]), Mos(powers[1]))))
    assert found[0] == found[1]
    assert found[0].mirror[1] == length and found[0].null_pair[1] == length


def test_mirror_keeps_to_its_vsg_headroom():
    table = spec.load(LIMITS)
    # Vsg = 1 + 10 / W: 40 um is the narrowest at or under 1.25 V, 36 um gives 1.278 V
    design = main_amp.size(table, fake_tables(table, Mos(lambda w, l: 1e-30, lambda w: 1 + 10 / w),
                                              Mos(lambda w, l: 1e-30)))
    assert design.mirror[0] == 40.0


def test_compensation_takes_the_worst_corner_in_either_order():
    table = spec.load(LIMITS)
    tables = fake_tables(table, Mos(LONG[0]), Mos(LONG[1]))
    forward = main_amp.size(table, tables)
    backward = main_amp.size(replace(table, corners=dict(reversed(list(table.corners.items())))), tables)
    assert (forward.cap_side, forward.zero_length) == (backward.cap_side, backward.zero_length)

    # CS: the least gm1, one side's instances together, over MIM capacitance, here the slow corner with 10%
    # more capacitance per um2
    kit, typical = main_amp.kit, table.typical
    worst = min(forward.instances * tables["npn", corner["name"]].gm(main_amp.currents(forward, corner)["collector"])
                / (kit.mim_area_capacitance(corner) / kit.mim_area_capacitance(typical))
                for corner in (table.typical, table.slow))
    assert forward.notes["cs"] == pytest.approx(worst / (2 * math.pi * forward.notes["gbw"]), rel=1e-9)

    # RZ: the fake gm6 is 10 times the current, with the least MIM and the lowest rppd sheet (ff_cold_high)
    gm6 = 10 * forward.load * main_amp.UNIT
    least = forward.notes["cs"] * 0.9
    assert forward.notes["rz"] == pytest.approx((1 + 10e-12 / least) / gm6)
    heads = 2 * main_amp.RPPD_END / 1e-6
    assert forward.zero_length == math.ceil((forward.notes["rz"] - heads) / 234.0 * 2) / 2
