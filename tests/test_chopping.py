import math
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from risotron import aux_amp, chopping, clock, relations

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import cells_sch  # noqa: E402


# delay relations against hand figures

def test_rc_delay_at_one_point():
    # 400 kOhm and 1.6 pF to half the supply: 0.64 us times ln 2
    assert relations.rc_delay(400e3, 1.6e-12, 0.5) == pytest.approx(0.4436e-6, rel=1e-3)


@pytest.mark.parametrize("threshold", [0.0, 1.0, -0.1, math.nan])
def test_rc_delay_refuses_a_threshold_outside_the_supply(threshold):
    with pytest.raises(ValueError):
        relations.rc_delay(1e3, 1e-12, threshold)


def test_eq6_and_the_lead_papers_choice():
    tau_c = relations.filter_time_constant(300e3)
    assert tau_c == pytest.approx(530.5e-9, rel=1e-3)
    assert relations.eq6_optimum_delay(tau_c) == pytest.approx(367.7e-9, rel=1e-3)
    assert relations.delay_target(tau_c) == pytest.approx(424.4e-9, rel=1e-3)


def test_delayed_residual_crosses_zero_at_eq6():
    assert relations.delayed_residual(math.log(2), 1.0) == pytest.approx(0.0, abs=1e-12)
    assert relations.delayed_residual(1e-9, 1.0) == pytest.approx(-1.0, abs=1e-6)
    # 1 - 2 exp(-0.8)
    assert relations.delayed_residual(0.8, 1.0) == pytest.approx(0.10134, abs=1e-5)


def test_a_slower_spike_moves_the_zero_later():
    plain = relations.delayed_residual(math.log(2), 1.0)
    slow = relations.delayed_residual(math.log(2), 1.0, 0.1)
    assert slow < plain


def test_delayed_residual_refuses_a_spike_slower_than_the_filter():
    with pytest.raises(ValueError):
        relations.delayed_residual(0.5, 1.0, 1.0)


def test_eq5_at_one_point():
    # 2 x 1.33 kOhm x 0.033 fC x 120 kHz
    assert relations.eq5_residual(1.33e3, 0.033e-15, 120e3) == pytest.approx(10.53e-9, rel=1e-3)


def test_delay_band_is_the_widest_for_a_small_residual():
    assert relations.delay_band(5e-6, 1e-8) == (0.6, 1.0)


def test_delay_band_narrows_just_past_its_edge():
    # at share = residual x r(1.0) the top edge is exactly 1.0; a hair less pulls it in
    residual = 1e-5
    edge = residual * relations.delayed_residual(1.0, 1.0)
    assert relations.delay_band(edge * 1.0001, residual)[1] == 1.0
    narrowed = relations.delay_band(edge * 0.999, residual)[1]
    assert math.log(2) < narrowed < 1.0
    assert residual * abs(relations.delayed_residual(narrowed, 1.0)) <= edge * 0.999 * (1 + 1e-9)


def test_delay_band_refuses_a_band_without_ln2():
    with pytest.raises(ValueError):
        relations.delay_band(1e-6, 1e-8, (0.7, 1.0))


def test_duty_bound_and_residual_are_inverse():
    bound = relations.duty_bound(10e-6, 4e-3, 424e-9, 1 / 120e3)
    assert bound == pytest.approx(0.000995, rel=1e-3)
    assert relations.duty_residual(bound, 4e-3, 424e-9, 1 / 120e3) == pytest.approx(10e-6)
    assert relations.duty_residual(bound * 1.01, 4e-3, 424e-9, 1 / 120e3) > 10e-6
    assert relations.duty_residual(-bound, 4e-3, 424e-9, 1 / 120e3) == pytest.approx(10e-6)


def test_demodulation_gain_needs_a_delay_under_a_quarter_period():
    assert relations.demodulation_gain(424e-9, 1 / 120e3) == pytest.approx(0.7965, abs=1e-4)
    with pytest.raises(ValueError):
        relations.demodulation_gain(0.25 / 120e3, 1 / 120e3)


def test_recovery_tau_at_the_review_figures():
    # finding N5: 3.3 mV down to 0.2 mV within 5 ms, 0.5 ms of it for the return from the limit
    assert relations.recovery_tau(5e-3, 3.3e-3, 0.2e-3, 0.5e-3) == pytest.approx(4.5e-3 / math.log(16.5))
    with pytest.raises(ValueError):
        relations.recovery_tau(5e-3, 0.1e-3, 0.2e-3, 0.5e-3)
    with pytest.raises(ValueError):
        relations.recovery_tau(5e-3, 3.3e-3, 0.2e-3, 5e-3)


def test_loop_crossover_is_the_product():
    assert relations.loop_crossover(7.36, 0.796, 4337, 0.006) == pytest.approx(152.4, rel=1e-3)


# Eq. 22 from one run, and the sweep that confirms it

def test_eq22_length_by_hand():
    # pair term 4 A at 2 um and load term 1 at 2 um: the least sum lies at 2 sqrt(4) = 4 um
    assert aux_amp.eq22_length(4.0, 1.0, 2.0) == pytest.approx(4.0)


def sweep(least_at, lengths=aux_amp.LENGTHS):
    return [1.0 + (math.log(length) - math.log(lengths[least_at])) ** 2 for length in lengths]


def test_sweep_agrees_on_the_same_or_the_next_step():
    index = aux_amp.LENGTHS.index(4.0)
    assert aux_amp.check_sweep(4.3, sweep(index)) is None
    assert aux_amp.check_sweep(4.3, sweep(index + 1)) is None
    assert aux_amp.check_sweep(4.3, sweep(index - 1)) is None


def test_sweep_two_steps_away_stops():
    index = aux_amp.LENGTHS.index(4.0)
    assert "more than one step" in aux_amp.check_sweep(4.3, sweep(index + 2))
    assert "more than one step" in aux_amp.check_sweep(4.3, sweep(index - 2))


def test_sweep_least_is_found_in_either_order():
    sums = [2.0] * len(aux_amp.LENGTHS)
    sums[1], sums[8] = 1.0, 1.5
    assert aux_amp.check_sweep(aux_amp.LENGTHS[1], sums) is None
    assert aux_amp.check_sweep(aux_amp.LENGTHS[8], sums) is not None
    sums[1], sums[8] = 1.5, 1.0
    assert aux_amp.check_sweep(aux_amp.LENGTHS[8], sums) is None
    assert aux_amp.check_sweep(aux_amp.LENGTHS[1], sums) is not None


@pytest.mark.parametrize("sums", [[1.0] * 3, [1.0] * 10 + [math.nan], [1.0] * 10 + [0.0]])
def test_sweep_incomplete_or_garbled_fails(sums):
    with pytest.raises(aux_amp.AuxError):
        aux_amp.check_sweep(4.0, sums)


# Eq. 2 against .noise

def eq2_case(simulated_share):
    point = {"xm1a": {"gm": 20e-6, "ids": 1.5e-6}, "xm3a": {"gm": 4e-6}, "xm7a": {"gm": 7e-6}}
    tables = {("pmos", "tt"): SimpleNamespace(gamma=lambda vov: 0.93)}
    corner = {"name": "tt", "temp": 27}
    predicted = math.sqrt(relations.eq2_thermal(20e-6, 4e-6, 7e-6, 27, 0.93))
    spectrum = SimpleNamespace(total=predicted * simulated_share)
    return aux_amp.eq2_check(point, spectrum, tables, corner)


def test_eq2_just_inside_in_both_directions():
    assert eq2_case(1 / 1.099)[2] is None
    assert eq2_case(1 / 0.901)[2] is None


def test_eq2_just_outside_in_both_directions():
    assert "Eq. 2" in eq2_case(1 / 1.101)[2]
    assert "Eq. 2" in eq2_case(1 / 0.899)[2]


# the clock's own comparison

def test_compare_inside_and_outside_in_both_orders():
    assert clock.compare("dt", 1.099, 1.0, 0.10) is None
    assert clock.compare("dt", 1.0, 1.099, 0.10) is None
    assert "predicted" in clock.compare("dt", 1.101, 1.0, 0.10)
    assert "predicted" in clock.compare("dt", 1.0, 1.12, 0.10)


@pytest.mark.parametrize("pair", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_compare_refuses_garbled_figures(pair):
    with pytest.raises(clock.ClockError):
        clock.compare("dt", *pair, 0.10)


def test_clock_limits():
    bound = clock.limits(3.3, 500.0, 50e3, 1e-13)
    assert bound["band"] == (0.6, 1.0)
    assert bound["eq5"] < 1e-7
    assert bound["duty_m2"] == pytest.approx(0.000995, rel=1e-3)
    # the chopped ripple sets m1's bound below m2's
    assert bound["duty_m1"] == pytest.approx(10e-6 / (3 * 0.47 / 100))
    assert bound["duty_m1"] < bound["duty_m2"]


# the sign-off rows against the derived bounds

def test_looser_rows_are_named_in_both_directions():
    row = {"name": "r", "min": 1.0, "max": 2.0}
    assert chopping.looser(row, 1.0, 2.0) == []
    assert chopping.looser(row, 0.9, 2.1) == []
    assert "min" in chopping.looser(row, 1.1, 2.0)[0]
    assert "max" in chopping.looser(row, 1.0, 1.9)[0]
    assert chopping.looser({"name": "r", "min": 1.0}, 1.0, None) == []
    assert "no numeric max" in chopping.looser({"name": "r", "min": 1.0}, 1.0, 2.0)[0]
    assert "no numeric min" in chopping.looser({"name": "r", "min": "1"}, 1.0, None)[0]


def test_configured_clock_and_filter_rows_are_no_looser_than_derived():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/preamp.toml").read_text())["spec"]}
    bound = clock.limits(3.3, 500.0, 50e3, 1e-13)
    assert chopping.looser(rows["clock_delay_ratio"], *bound["band"]) == []
    for phase in ("m1", "m2"):
        edge = bound[f"duty_{phase}"] * 100
        assert chopping.looser(rows[f"clock_duty_{phase}"], -edge, edge) == []
    assert chopping.looser(rows["aux_filter"], *aux_amp.filter_band()) == []


def test_check_rows_stops_on_a_missing_row_or_a_garbled_file(tmp_path):
    config = tmp_path / "preamp.toml"
    config.write_text("[[spec]]\nname = \"clock_delay_ratio\"\nmin = 0.6\nmax = 1.0\n")
    arguments = ({"plan": {"gain": 7.0, "tau": 1.0, "tau_max": 1.5}}, SimpleNamespace(switch_fingers=12),
                 SimpleNamespace(switch_charge_um=1e-15), 3.6, SimpleNamespace(resistance=lambda length: 1000.0),
                 {"vdd": 3.3})
    with pytest.raises(chopping.RowError, match="no row clock_duty_m1"):
        chopping.check_rows(config, *arguments)
    config.write_text("[[spec]\n")
    with pytest.raises(chopping.RowError):
        chopping.check_rows(config, *arguments)


def test_check_rows_passes_the_configured_rows():
    arguments = ({"plan": {"gain": 7.0, "tau": 1.0, "tau_max": 1.5}}, SimpleNamespace(switch_fingers=12),
                 SimpleNamespace(switch_charge_um=1e-15), 3.6, SimpleNamespace(resistance=lambda length: 1000.0),
                 {"vdd": 3.3})
    chopping.check_rows(ROOT / "signoff/preamp.toml", *arguments)


def test_filter_band_holds_300_khz():
    low, high = aux_amp.filter_band()
    assert low < 300 < high
    assert low == pytest.approx(300 / (1.1 ** 2 * 1.05))


def test_gain_floor_scales_with_the_time_constants():
    assert aux_amp.gain_floor({"gain": 7.0, "tau": 1.0e-3, "tau_max": 1.4e-3}) == pytest.approx(5.0)


def test_noise_line_by_hand():
    assert aux_amp.noise_line(60e-9, 150.0) == pytest.approx(9e-9)


def test_unit_counts_agree_with_the_schematics():
    assert cells_sch.DELAY_UNITS == clock.DELAY_UNITS
    assert cells_sch.FILTER_UNITS == aux_amp.FILTER_UNITS


def test_corner_crossover_by_hand():
    plan = {"crossover": 150.0, "demodulation": relations.demodulation_gain(424e-9, 1 / 120e3)}
    typical = {"gain_120k": 7.0, "fug_hz": 4000.0}
    slow = {"gain_120k": 6.3, "fug_hz": 3000.0}
    assert chopping.corner_crossover(plan, typical, slow, None) == pytest.approx(150 * 0.9 * 0.75)
    # a longer delay lowers the demodulation gain: 1 - 4 x 524 ns / 8.333 us against 0.79648 at 424 ns
    assert chopping.corner_crossover(plan, typical, slow, {"dt_ns": 524.0}) == pytest.approx(
        150 * 0.9 * 0.75 * 0.74848 / 0.79648, rel=1e-4)
