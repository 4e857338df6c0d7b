import math
from dataclasses import replace

import pytest

from risotron import aux_amp, chopping, kit, main_amp, preamp, relations, sizes


# pair offset and instances a side

def test_pair_offset_sigma_by_hand():
    # 10% an instance, 2 a side, at 27 C: 25.86 mV times 0.1
    assert relations.pair_offset_sigma(2, 27.0, 0.10) == pytest.approx(2.586e-3, rel=1e-3)
    assert relations.pair_offset_sigma(8, 27.0, 0.10) == pytest.approx(2.586e-3 / 2, rel=1e-3)


def test_pair_instances_just_either_side_of_the_range():
    three_sigma = 3 * relations.pair_offset_sigma(6, 85.0, 0.10)
    assert relations.pair_instances(three_sigma * 1.001, 85.0, 0.10) == 6
    assert relations.pair_instances(three_sigma * 0.999, 85.0, 0.10) == 8


@pytest.mark.parametrize("null_range", [0.0, -1e-3, math.nan])
def test_pair_instances_refuses_a_range_that_is_no_range(null_range):
    with pytest.raises(ValueError):
        relations.pair_instances(null_range, 85.0, 0.10)


def test_pair_instances_stops_past_its_largest_row():
    with pytest.raises(ValueError, match="no pair"):
        relations.pair_instances(1e-4, 85.0, 0.10)


def test_steered_fraction_by_hand_and_at_full_steering():
    # x = 0.5: 0.5 sqrt(1 - 1/16)
    assert relations.steered_fraction(0.1, 0.2) == pytest.approx(0.5 * math.sqrt(15 / 16))
    assert relations.steered_fraction(-0.1, 0.2) == relations.steered_fraction(0.1, 0.2)
    assert relations.steered_fraction(math.sqrt(2) * 0.2 * 1.001, 0.2) == 1.0
    assert relations.steered_fraction(math.sqrt(2) * 0.2 * 0.999, 0.2) == pytest.approx(1.0, abs=1e-3)
    assert relations.steered_fraction(math.sqrt(2) * 0.2 * 0.999, 0.2) < 1.0
    with pytest.raises(ValueError):
        relations.steered_fraction(0.1, 0.0)


# bias that follows the rppd sheet

def test_sheet_ratio_reads_the_kit():
    assert kit.sheet_ratio({}) == 1.0
    assert kit.sheet_ratio({"res": "bcs"}) == pytest.approx(260.0 / 234.0)
    assert kit.sheet_ratio({"res": "wcs"}) == pytest.approx(260.0 / 286.0)
    with pytest.raises(kit.KitError):
        kit.sheet_ratio({"res": "nokit"})


def test_every_bench_takes_the_kits_typical_sheet():
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    typical = kit.rppd_sheet({})
    benches = sorted(path.stem[3:] for path in (root / "xschem").glob("tb_*.sch"))
    assert {"ac", "noise", "supply", "loop", "split", "amp_noise", "alpha", "aux", "clock", "step", "offset"} <= set(benches)
    for bench in benches:
        text = (root / f"xschem/tb_{bench}.sch").read_text()
        assert f".param rsh_typ={typical:g}" in text, bench
        assert "rsh_typ/rsh_rppd" in text, bench


def test_supply_scale_at_the_hot_best_case_corner():
    corner = {"name": "hot", "temp": 85.0, "res": "bcs"}
    assert preamp.supply_scale(corner) == pytest.approx(358.15 / 300.15 * 260.0 / 234.0)


def test_cell_share_takes_the_corner_where_ptat_lines_peak_in_either_order():
    design = main_amp.Design(16, (124.0, 18.0), (12.0, 22.0), 14, 100.0, 62.5, 19.0, 6)
    cold = {"name": "cold", "temp": -40.0, "res": "bcs"}
    hot = {"name": "hot", "temp": 85.0, "res": "bcs"}
    for corners in ({"cold": cold, "hot": hot}, {"hot": hot, "cold": cold}):
        share = preamp.cell_share(design, corners)
        assert share["corner"] == "hot"
        main = main_amp.currents(design, hot, kit.sheet_ratio(hot))["supply"]
        left = preamp.SUPPLY_TARGET - main - preamp.AUX_LINE - preamp.CLOCK_LINE
        assert share["cell_worst"] == pytest.approx(left)
        assert share["cell"] == pytest.approx(left / preamp.supply_scale(hot))


def test_cell_share_refuses_a_main_amp_that_takes_everything():
    design = main_amp.Design(24, (124.0, 18.0), (12.0, 22.0), 60, 100.0, 62.5, 19.0, 6)
    with pytest.raises(preamp.PreampError, match="leaves the cell nothing"):
        preamp.cell_share(design, {"hot": {"name": "hot", "temp": 85.0, "res": "bcs"}})


def test_aux_supply_by_hand():
    # bias 1 uA, tail 3, two sources 1.5 each, integrator tail 0.3/50 over 4/8 of it
    expected = (1 + 3 + 3 + (0.3 / 50) / (4 / 8)) * 1e-6
    assert aux_amp.supply({"temp": 27.0}) == pytest.approx(expected * 300.15 / 300.15)
    assert aux_amp.supply({"temp": 85.0, "res": "bcs"}) == pytest.approx(expected * 358.15 / 300.15 * 260 / 234)


# offset loop at each corner

def loop_inputs(gain_120k=7.4, flat=7.9, unity=1150.0, dt_ns=420.0):
    aux = {"plan": {"crossover": 150.0, "demodulation": relations.demodulation_gain(420e-9, 1 / 120e3)}}
    rows = {"tt": {"gain_120k": 7.4, "gain_flat": 7.9, "fug_hz": 1150.0, "vn_120k": 60.0},
            "slow": {"gain_120k": gain_120k, "gain_flat": flat, "fug_hz": unity, "vn_120k": 70.0}}
    clock_table = {("tt", 0.5): {"dt_ns": 420.0}, ("slow", 0.5): {"dt_ns": dt_ns}}
    return aux, rows, clock_table


def test_loop_predictions_by_hand():
    aux, rows, clock_table = loop_inputs(gain_120k=7.4 / 2, unity=1150.0 * 1.5)
    found = chopping.loop_predictions(aux, rows, clock_table)
    assert found["tt"]["crossover"] == pytest.approx(150.0)
    assert found["tt"]["tau"] == pytest.approx(1 / (2 * math.pi * 150.0))
    assert found["slow"]["crossover"] == pytest.approx(150.0 * 0.5 * 1.5)
    demodulation = 1 - 4 * 420e-9 * 120e3
    static = 150.0 * 7.9 / (7.4 * demodulation)
    assert found["tt"]["static"] == pytest.approx(static)
    assert found["tt"]["line"] == pytest.approx(60e-9 * static / 1e3)


def test_loop_predictions_follow_each_corners_delay():
    aux, rows, clock_table = loop_inputs(dt_ns=520.0)
    found = chopping.loop_predictions(aux, rows, clock_table)
    ratio = (1 - 4 * 520e-9 * 120e3) / (1 - 4 * 420e-9 * 120e3)
    assert found["slow"]["crossover"] == pytest.approx(150.0 * ratio)
    assert found["slow"]["crossover"] < found["tt"]["crossover"]


def test_loop_predictions_need_each_corners_clock_run():
    aux, rows, clock_table = loop_inputs()
    del clock_table["slow", 0.5]
    with pytest.raises(chopping.RowError, match="no clock run at slow"):
        chopping.loop_predictions(aux, rows, clock_table)


def test_predicted_figures_are_written_in_microseconds():
    text = sizes.dump({"loop": {"aux_tau": {"null_gain": 0.0243, "tt": 1.0442e-3}}}, "# test")
    assert 'null_gain = "0.0243"' in text and 'tt = "1044.20u"' in text
    with pytest.raises(sizes.SizeError):
        sizes.dump({"loop": {"aux_tau": {"tt": -1.0}}}, "# test")


def test_main_amp_probe_names_follow_the_instances():
    assert main_amp.pair_devices(2) == ("xdut.xq1a", "xdut.xq1b", "xdut.xq2a", "xdut.xq2b")
    assert len(main_amp.pair_devices(6)) == 12
    design = main_amp.Design(16, (124.0, 18.0), (12.0, 22.0), 14, 100.0, 62.5, 19.0, 6)
    assert design.groups()["pair"] == {"nx": 1, "n": 6}
    flow = main_amp.currents(design, {"temp": 27.0})
    assert flow["collector"] == pytest.approx(flow["side"] / 6)
    assert main_amp.currents(replace(design, instances=2), {"temp": 27.0})["collector"] == pytest.approx(
        flow["side"] / 2)
