import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout" / "cells"))
import npn_wiring  # noqa: E402
from npn_wiring import geometry  # noqa: E402


def build(folder, cell):
    path = folder / f"{cell}.gds"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout"))
    command = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-rd", f"output={path}",
               "-r", str(ROOT / "layout" / "cells" / f"{cell}.py")]
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def neg_r_gds(tmp_path_factory):
    return build(tmp_path_factory.mktemp("neg_r"), "neg_r")


@pytest.fixture(scope="module")
def main_amp_gds(tmp_path_factory):
    return build(tmp_path_factory.mktemp("main_amp"), "main_amp")


def row_of(path, cell):
    """Origins of a cell's npn13G2 instances from left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    places = [inst.dcplx_trans.disp for inst in top.each_inst() if inst.cell.name.startswith("npn13G2")]
    return layout, top, sorted(places, key=lambda place: place.x)


def drawn_emitter_squares(path, device):
    """Squares of the Metal4 drop under one emitter of neg_r, between the centres of its two Via3 arrays."""
    layout, top, row = row_of(path, "neg_r")
    origin = row[["QD1", "Q1", "Q2", "QD2"].index(device)]
    metal4 = db.Region(top.begin_shapes_rec(layout.layer(50, 0))).merged()
    via3 = db.Region(top.begin_shapes_rec(layout.layer(49, 0)))
    probe = db.DBox(origin.x - 0.01, origin.y - 3.01, origin.x + 0.01, origin.y - 2.99).to_itype(layout.dbu)
    drop = metal4.interacting(db.Region(probe))
    assert drop.count() == 1
    cuts = sorted((via3 & drop).each(), key=lambda cut: cut.bbox().center().y)
    lower = [cut for cut in cuts if cut.bbox().center().y < probe.center().y]
    upper = [cut for cut in cuts if cut.bbox().center().y > probe.center().y]
    assert lower and upper

    def middle(group):
        return sum(cut.bbox().center().y for cut in group) / len(group)

    strip = db.Box(drop.bbox().left, probe.bottom, drop.bbox().right, probe.top)
    width = (drop & db.Region(strip)).bbox().width()
    return (middle(upper) - middle(lower)) / width


@pytest.mark.parametrize("device", ["Q1", "Q2"])
def test_emitter_squares_agree_with_the_drawn_drop(neg_r_gds, device):
    estimate = npn_wiring.estimate()[f"neg_r {device}"]["E"].squares()["Metal4"]
    drawn = drawn_emitter_squares(neg_r_gds, device)
    assert estimate == pytest.approx(drawn, rel=0.2)


def test_both_sides_of_the_pair_have_the_same_emitter_wiring():
    paths = npn_wiring.estimate()
    assert paths["neg_r Q1"]["E"].ohm() == pytest.approx(paths["neg_r Q2"]["E"].ohm())


def test_a_missing_sizes_file_stops(tmp_path):
    with pytest.raises(npn_wiring.sizefile.SizeError, match="no sizes file"):
        npn_wiring.estimate(tmp_path / "missing.toml")


@pytest.mark.parametrize("n", range(2, 17, 2))
def test_the_main_amp_row_is_abba_between_two_dummies(n):
    row = geometry.amp_row(n)
    assert (row[0], row[-1]) == ("QD1", "QD2")
    pair = row[1:-1]
    assert [name[:2] for name in pair] == ["Q1", "Q2", "Q2", "Q1"] * (n // 2)
    assert sorted(pair) == sorted(f"Q{side}{geometry.LETTERS[k]}" for side in "12" for k in range(n))
    middle = (len(pair) - 1) / 2
    for side in ("Q1", "Q2"):
        assert sum(k - middle for k, name in enumerate(pair) if name.startswith(side)) == 0


@pytest.mark.parametrize("n", [0, 3, 7, 28])
def test_an_odd_or_oversized_pair_stops(n):
    with pytest.raises(ValueError, match="even count"):
        geometry.amp_row(n)


@pytest.mark.parametrize("n", range(2, 17, 2))
def test_each_side_of_main_amp_has_half_its_risers_on_outer_tracks(n):
    row = geometry.amp_row(n)
    middle = (len(row) - 1) / 2
    for side, nets in (("Q1", ("INP", "C1")), ("Q2", ("INN", "C2"))):
        halves = [geometry.amp_half(k - middle) for k, name in enumerate(row) if name.startswith(side)]
        for net in nets:
            assert sum(net not in geometry.AMP_INNER[half] for half in halves) == n // 2


def test_main_amp_landings_lie_where_the_estimate_puts_them(main_amp_gds):
    n = npn_wiring.sizefile.cell_numbers(npn_wiring.SIZES, "main_amp")["pair"]["n"]
    names = geometry.amp_row(n)
    layout, top, row = row_of(main_amp_gds, "main_amp")
    assert len(row) == len(names)
    middle = (row[0].x + row[-1].x) / 2
    via1 = db.Region(top.shapes(layout.layer(19, 0)))
    cuts = [cut.bbox().to_dtype(layout.dbu).center() for cut in via1.each()]
    ((_, count),) = npn_wiring.stack_cuts("Metal1", "Metal2", geometry.AMP_LANDING, geometry.AMP_TRACK)
    c_top, b_bottom = geometry.PCELL_COLLECTOR[3], geometry.PCELL_BASE[1]
    for origin, name in zip(row[1:-1], names[1:-1]):
        half = geometry.amp_half(origin.x - middle)
        nets = ("INP", "C1") if name.startswith("Q1") else ("INN", "C2")
        for net, above in zip(nets, (False, True)):
            low, high = geometry.amp_track(net, half, c_top, b_bottom)
            mine = [cut for cut in cuts if abs(cut.x - origin.x) <= geometry.AMP_LANDING / 2
                    and (cut.y - origin.y > c_top if above else cut.y - origin.y < b_bottom)
                    and abs(cut.y - origin.y) < geometry.PCELL_BOX[3]]
            assert len(mine) == count, (name, net)
            assert all(low < cut.y - origin.y < high for cut in mine), (name, net)


def test_main_amp_emitters_all_have_the_same_wiring():
    paths = npn_wiring.estimate()
    emitters = {round(wire["E"].ohm(), 6) for device, wire in paths.items() if device.startswith("main_amp")}
    assert len(emitters) == 1
    assert {"main_amp Q1A", "main_amp Q2A"} <= set(paths)
