import math
from types import SimpleNamespace

import pytest

from risotron import feedback, relations, spec, spice
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/preamp.limits.toml"


def fake_spec(low=39.5, high=40.5, temp=85):
    slow = {"name": "slow", "process": "ss", "temp": temp}
    return SimpleNamespace(rows={"gain": {"min": low, "max": high}}, slow=slow)


def test_resistor_noise_by_hand():
    # 500 Ohm at 27 C with RF = 50 kOhm: 8 k 300.15 500 1.01 = 1.6737e-17 V^2/Hz, 4.091 nV
    density = feedback.noise_density(1000.0, 100, 27)
    assert math.sqrt(density) == pytest.approx(4.091e-9, rel=1e-3)


def test_longest_unit_on_the_line_and_the_next_step_over_it():
    unit = feedback.Unit(slope=250.0, heads=70.0)
    length = feedback.size(fake_spec(), {"slow": unit})
    line = feedback.LINE ** 2
    assert feedback.noise_density(unit.resistance(length), 100, 85) <= line
    assert feedback.noise_density(unit.resistance(length + feedback.LENGTH_STEP), 100, 85) > line


def test_a_line_too_tight_for_a_unit_stops():
    unit = feedback.Unit(slope=250.0, heads=1200.0)
    with pytest.raises(feedback.FeedbackError, match="shorter than 0.5 um"):
        feedback.size(fake_spec(), {"slow": unit})


@pytest.mark.parametrize("low, high", [(40.0, 41.0), (38.0, 39.0)])
def test_a_gain_row_the_counts_cannot_give_stops(low, high):
    with pytest.raises(feedback.FeedbackError, match="RF/R"):
        feedback.gain_ratio(fake_spec(low, high))


def test_the_specifications_gain_row_gives_the_counts():
    assert feedback.gain_ratio(spec.load(LIMITS)) == feedback.PARALLEL * feedback.SERIES


def test_every_resistor_has_its_centroid_at_the_centre():
    row = feedback.arrangement()
    centre = (len(row) - 1) / 2
    counts = {"RP": feedback.PARALLEL, "RN": feedback.PARALLEL, "FP": feedback.SERIES, "FN": feedback.SERIES}
    for label, count in counts.items():
        places = [k for k, name in enumerate(row) if name == label]
        assert len(places) == count
        assert sum(places) / count == centre
    assert row[:feedback.DUMMIES] == ["D"] * feedback.DUMMIES == row[-feedback.DUMMIES:]
    assert "D" not in row[feedback.DUMMIES:-feedback.DUMMIES]


def test_unit_against_the_kits_sheet_and_heads(tmp_path):
    # rppd at tt: 260 Ohm/sq over w + 6 nm, and two heads of 35e-6/w Ohm
    corner = spec.load(LIMITS).typical
    unit = feedback.characterise(corner, tmp_path)
    assert unit.slope == pytest.approx(260 / 1.006, rel=0.02)
    assert unit.heads == pytest.approx(70.0, rel=0.02)


@pytest.mark.parametrize("printed, error", [
    ({"r_short": 600.0}, spice.SimulationError),
    ({"r_short": 1600.0, "r_long": 1000.0}, feedback.FeedbackError),
])
def test_a_garbled_unit_run_stops(monkeypatch, tmp_path, printed, error):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: dict(printed))
    with pytest.raises(error):
        feedback.characterise({"name": "tt"}, tmp_path)
