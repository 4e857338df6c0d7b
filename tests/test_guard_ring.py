import pytest

import ring_layouts
from conftest import run_check


def ring_check(*args):
    return run_check("guard_ring.py", *args)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")

    def build(case):
        path = folder / f"{case}.gds"
        if not path.exists():
            ring_layouts.build(case, path)
        return path

    return build


@pytest.mark.parametrize("case", ["clean", "metal2_tie", "nested"])
def test_good_ring_passes(layout, case):
    result = ring_check(layout(case), "guard")
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "ring check: PASS"


@pytest.mark.parametrize("case, reason", [
    ("gap", "ring open"),
    ("no_contacts", "no contacts"),
    ("sparse_contacts", "contacts sparse"),
    ("vdd", "not on VSS"),
    ("outside", "device outside ring"),
    ("split", "device outside ring"),
    ("no_metal1", "Metal1 missing"),
    ("metal1_open", "Metal1 open"),
])
def test_bad_ring_fails(layout, case, reason):
    result = ring_check(layout(case), "guard")
    assert result.returncode == 1, result.stdout
    assert result.last_line.startswith("ring check: FAIL")
    assert reason in result.last_line
    assert len(result.stdout.strip().splitlines()) >= 2


def test_net_option(layout):
    assert ring_check(layout("vdd"), "guard", "--net", "VDD").returncode == 0
    assert ring_check(layout("clean"), "guard", "--net", "VDD").returncode == 1


def test_missing_file(tmp_path):
    result = ring_check(tmp_path / "absent.gds", "guard")
    assert result.returncode == 2
    assert "does not exist" in result.last_line


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    result = ring_check(path, "guard")
    assert result.returncode == 2
    assert "cannot read layout" in result.last_line


def test_missing_cell(layout):
    result = ring_check(layout("clean"), "absent_cell")
    assert result.returncode == 2
    assert "absent_cell" in result.last_line


def test_cell_without_npn(layout):
    result = ring_check(layout("no_npn"), "guard")
    assert result.returncode == 2
    assert "no npn13G2" in result.last_line


def test_unknown_layer(layout):
    result = ring_check(layout("unknown_layer"), "guard")
    assert result.returncode == 2
    assert "255/7" in result.last_line


def test_wrong_kit(layout):
    result = ring_check(layout("clean"), "guard", "--kit", "nokit")
    assert result.returncode == 2
    assert "nokit" in result.last_line


def test_pcell_devices_in_ring_pass(pcell_layout):
    result = ring_check(pcell_layout("clean"), "guard")
    assert result.returncode == 0, result.stdout
    assert result.last_line == "ring check: PASS"


def test_pcell_own_ring_does_not_count(pcell_layout):
    result = ring_check(pcell_layout("own_ring"), "guard")
    assert result.returncode == 1, result.stdout
    assert result.last_line == "ring check: FAIL (no ring)"
