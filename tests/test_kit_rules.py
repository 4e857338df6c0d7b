import pytest

import kit_rule_layouts
from conftest import run_check


def kit_rules(*args):
    return run_check("kit_rules.py", *args)


@pytest.fixture
def layout(tmp_path):
    def build(case):
        return kit_rule_layouts.build(case, tmp_path / "rules.gds")

    return build


@pytest.mark.parametrize("case, rule", [
    ("latchup:20.1", "LU.b"),
    ("latchup_diagonal:14.2", "LU.b"),
    ("latchup_uncontacted", "LU.b"),
    ("latchup_strip", "LU.b"),
    ("m1_pair:0.21", "M1.e"),
    ("m1_narrow_wide:0.21", "M1.e"),
    ("m1_width:0.31", "M1.e"),
    ("m1_run:1.005", "M1.e"),
    ("metal2_pair:0.23", "M2.e"),
    ("metal3_pair:0.23", "M3.e"),
    ("metal4_pair:0.23", "M4.e"),
    ("metal5_pair:0.23", "M5.e"),
    ("m1_wide10:0.59", "M1.f"),
    ("m2_wide10:0.59", "M2.f"),
    ("tm2_pair:4.9", "TM2.bR"),
])
def test_past_limit_fails(layout, case, rule):
    result = kit_rules(layout(case), "rules")
    assert result.returncode == 1, result.stdout
    assert result.last_line == f"kit rules: FAIL ({rule} 1)"
    assert result.stdout.startswith(f"{rule} ")


@pytest.mark.parametrize("case", [
    "latchup:19.9",
    "latchup_diagonal:14.0",
    "latchup_nwell",
    "m1_pair:0.22",
    "m1_width:0.3",
    "m1_run:1.0",
    "metal2_pair:0.24",
    "metal3_pair:0.24",
    "metal4_pair:0.24",
    "metal5_pair:0.24",
    "m1_wide10:0.6",
    "m1_width10",
    "m2_wide10:0.6",
    "tm2_pair:5.0",
    "tm2_inductor",
])
def test_inside_limit_passes(layout, case):
    result = kit_rules(layout(case), "rules")
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "kit rules: PASS"


def test_place_is_reported(layout):
    result = kit_rules(layout("m1_pair:0.21"), "rules")
    assert "space 0.210 um" in result.stdout
    assert "(0.500, 0.000; 0.710, 5.000) um" in result.stdout


def test_missing_file(tmp_path):
    result = kit_rules(tmp_path / "absent.gds", "rules")
    assert result.returncode == 2
    assert "does not exist" in result.last_line


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is not a layout\n")
    result = kit_rules(path, "rules")
    assert result.returncode == 2
    assert "cannot read layout" in result.last_line


def test_truncated_file(layout, tmp_path):
    whole = layout("m1_pair:0.21").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:-4])
    result = kit_rules(path, "rules")
    assert result.returncode == 2
    assert "cannot read layout" in result.last_line


def test_missing_cell(layout):
    result = kit_rules(layout("m1_pair:0.22"), "absent_cell")
    assert result.returncode == 2
    assert "absent_cell" in result.last_line


def test_unknown_layer(layout):
    result = kit_rules(layout("unknown_layer"), "rules")
    assert result.returncode == 2
    assert "255/7" in result.last_line


def test_wrong_kit(layout):
    result = kit_rules(layout("m1_pair:0.22"), "rules", "--kit", "nokit")
    assert result.returncode == 2
    assert "nokit" in result.last_line


def test_pcell_layout_is_clean(pcell_layout):
    result = kit_rules(pcell_layout("clean"), "guard")
    assert result.returncode == 0, result.stdout
    assert result.last_line == "kit rules: PASS"
