import pytest

from risotron import feedback, neg_r

UNIT = feedback.Unit(slope=250.0, heads=100.0)          # 1000 Ohm at 3.6 um, R = 500 Ohm
DEGENERATION = feedback.Unit(slope=100.0, heads=50.0)   # RE = 100 Ohm at 0.5 um


def corner(name, celsius=27.0, pair_offset=100.0, switch_ohm_um=5000.0, unit=UNIT):
    # pair share a / I + b with a = 2 VT at 27 C, so 2/gm + b; its noise resistance 1/gm + 150 Ohm
    return neg_r.Corner(name, celsius, 2 * 0.025865, pair_offset, 0.025865, 150.0, switch_ohm_um, 1.2e-15,
                        1e-26, DEGENERATION, unit)


def test_figures_by_hand():
    design = neg_r.Design(fingers=20, degeneration_length=0.5, switch_fingers=10)
    hand = neg_r.figures(design, 3.6, corner("tt"))
    # 25 uA a side: 2 VT / I = 2069.2 Ohm, plus 100; RS = 2 x 100; Ron = 5000 / 50 um = 100 Ohm
    assert hand["rs"] == pytest.approx(200)
    assert hand["rn"] == pytest.approx(200 + 2069.2 + 100, rel=1e-4)
    assert hand["ron"] == pytest.approx(100)
    assert hand["pair_noise"] == pytest.approx(1034.6 + 150, rel=1e-4)
    # (2369.2 - 200) / (2 x (500 || 50k))
    assert hand["alpha"] == pytest.approx(2169.2 / (2 * 500 * 50e3 / 50.5e3), rel=1e-4)


def test_a_high_bias_and_a_source_lower_alpha():
    design = neg_r.Design(fingers=20, degeneration_length=0.5, switch_fingers=10)
    plain = neg_r.figures(design, 3.6, corner("tt"))["alpha"]
    assert neg_r.figures(design, 3.6, corner("tt"), rsrc=175)["alpha"] < plain
    assert neg_r.figures(design, 3.6, corner("tt"), bias=1.1)["alpha"] < plain


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_alpha_is_the_least_in_either_order(order):
    design = neg_r.Design(fingers=20, degeneration_length=0.5, switch_fingers=10)
    slow_unit = feedback.Unit(slope=300.0, heads=100.0)
    built = {"low": corner("low", unit=slow_unit), "high": corner("high")}
    corners = {name: built[name] for name in order}
    alpha, name = neg_r.worst_alpha(design, 3.6, corners)
    assert name == "low"
    assert alpha == pytest.approx(neg_r.figures(design, 3.6, built["low"], 175, 1.1)["alpha"])


def test_switch_takes_the_fewest_fingers_within_its_share():
    corners = {"tt": corner("tt"), "slow": corner("slow", switch_ohm_um=9000.0)}
    count = neg_r.switch_fingers(20, 0.5, corners)
    rn = neg_r.figures(neg_r.Design(20, 0.5, count), 3.6, corners["slow"])["rn"]
    assert 2 * corners["slow"].switch(count) <= neg_r.SWITCH_SHARE * rn
    assert 2 * corners["slow"].switch(count - 1) > neg_r.SWITCH_SHARE * rn


def test_size_keeps_alpha_and_the_current_share():
    corners = {"tt": corner("tt"), "slow": corner("slow", 85.0, switch_ohm_um=9000.0,
                                                   unit=feedback.Unit(slope=280.0, heads=100.0))}
    design = neg_r.size(3.6, corners, "slow", (7e-9) ** 2)
    alpha, _ = neg_r.worst_alpha(design, 3.6, corners)
    assert alpha >= neg_r.ALPHA_LIMIT + neg_r.ALPHA_MARGIN
    assert design.supply <= neg_r.CURRENT_SHARE


def test_size_fails_when_no_current_keeps_alpha():
    # a source resistance this large leaves no design above the limit
    huge = feedback.Unit(slope=2000.0, heads=100.0)
    with pytest.raises(neg_r.NegativeRError):
        neg_r.size(3.6, {"tt": corner("tt", unit=huge)}, "tt", (7e-9) ** 2)


def test_groups_match_the_finger_plan():
    groups = neg_r.Design(fingers=20, degeneration_length=0.7, switch_fingers=12).groups()
    cell = groups["neg_r"]
    assert cell["tail"]["ng"] == cell["source"]["ng"] == 20
    assert cell["tail"]["w"] == pytest.approx(40.0)
    assert cell["degeneration"]["l"] == pytest.approx(0.7)
    assert groups["chopper"]["switch"]["w"] == pytest.approx(60.0)


@pytest.mark.parametrize("predicted, simulated", [(1000.0, 1099.0), (1099.0, 1000.0)])
def test_compare_just_inside(predicted, simulated):
    # 1000 against 1099 is -9.0%, and 1099 against 1000 is +9.9%
    assert neg_r.compare("rn", predicted, simulated) is None


@pytest.mark.parametrize("predicted, simulated", [(1000.0, 1112.0), (1101.0, 1000.0)])
def test_compare_just_outside_gives_both_numbers(predicted, simulated):
    line = neg_r.compare("rn", predicted, simulated)
    assert f"{predicted:.4g}" in line and f"{simulated:.4g}" in line


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1000.0), (1000.0, 0.0), (1000.0, float("inf"))])
def test_compare_refuses_garbled_numbers(predicted, simulated):
    with pytest.raises(neg_r.NegativeRError):
        neg_r.compare("rn", predicted, simulated)


def test_characterisation_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(neg_r.spice.SimulationError):
        neg_r.characterise({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}, tmp_path)


def test_switch_charge_by_hand():
    # 1.2 fC per um of width, 12 fingers of 5 um
    design = neg_r.Design(fingers=20, degeneration_length=1.0, switch_fingers=12)
    assert neg_r.switch_charge(design, corner("tt")) == pytest.approx(72e-15)


def test_switch_charge_against_the_oxide_by_hand(tmp_path):
    # hv NMOS: toxo 7.43 nm gives 4.65 fF/um2; 0.45 um drawn less two 0.064 um overlaps is 0.32 um of
    # channel; with the source at 1.65 V the threshold is about 0.9 V, so 0.75 V of overdrive at tt
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    found = neg_r.characterise(corner, tmp_path)
    hand = 4.65e-15 * 0.32 * 0.75
    assert found.switch_charge_um == pytest.approx(hand, rel=0.25)
