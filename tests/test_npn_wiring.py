import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout" / "cells"))
import npn_wiring  # noqa: E402


@pytest.fixture(scope="module")
def neg_r_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("neg_r") / "neg_r.gds"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout"))
    command = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-rd", f"output={path}",
               "-r", str(ROOT / "layout" / "cells" / "neg_r.py")]
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


def drawn_emitter_squares(path, device):
    """Squares of the Metal4 drop under one emitter of neg_r, between the centres of its two Via3 arrays."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("neg_r")
    row = sorted((inst for inst in top.each_inst() if inst.cell.name.startswith("npn13G2")),
                 key=lambda inst: inst.dcplx_trans.disp.x)
    origin = row[["QD1", "Q1", "Q2", "QD2"].index(device)].dcplx_trans.disp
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
