import re
import subprocess
import sys
from pathlib import Path

import pytest

from risotron import netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "main_amp.sch"

CELL = """.subckt amp A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=tail.w l=tail.l ng=tail.ng m=1
XQ1 A B VSS VSS npn13G2 Nx=pair.nx
.ends
"""


def table(**tail):
    return {"amp": {"tail": {"w": "34u", "l": "4u", "ng": 17, **tail}, "pair": {"nx": 1}}}


def test_sizes_are_put_in_literally():
    text = netlist.fill(CELL, "amp", table())
    assert "w=34u l=4u ng=17 m=1" in text
    assert "Nx=1" in text


@pytest.mark.parametrize("tail, message", [
    ({"w": "34"}, "not a length"),
    ({"w": "34 um"}, "not a length"),
    ({"w": "-3u"}, "not a length"),
    ({"w": "0u"}, "not a length"),
    ({"w": 34}, "not a length"),
    ({"ng": 0}, "positive whole count"),
    ({"ng": "17"}, "positive whole count"),
    ({"ng": 2.5}, "positive whole count"),
    ({"ng": True}, "positive whole count"),
])
def test_garbled_size_stops(tail, message):
    with pytest.raises(sizes.SizeError, match=message):
        netlist.fill(CELL, "amp", table(**tail))


def test_missing_size_stops():
    sized = table()
    del sized["amp"]["tail"]["l"]
    with pytest.raises(sizes.SizeError, match="no size tail.l"):
        netlist.fill(CELL, "amp", sized)


def test_missing_cell_table_stops():
    with pytest.raises(sizes.SizeError, match="no size"):
        netlist.fill(CELL, "amp", {"other": {}})


def test_netlist_without_its_subckt_stops():
    with pytest.raises(sizes.SizeError, match="no .subckt amp"):
        netlist.fill(CELL.replace(".subckt amp", ".subckt other"), "amp", table())


def test_bench_must_end():
    with pytest.raises(sizes.SizeError, match="does not end"):
        netlist.fill("* bench\nV1 a 0 1\n", "amp", table(), bench=True)


def test_missing_and_garbled_files_stop(tmp_path):
    with pytest.raises(sizes.SizeError, match="no sizes file"):
        sizes.load(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[main_amp.tail\nw = 4u\n")
    with pytest.raises(sizes.SizeError, match="not TOML"):
        sizes.load(broken)


def test_command_stops_with_a_message_and_writes_nothing(tmp_path):
    garbled = tmp_path / "sizes.toml"
    text = (ROOT / "design" / "sizes.toml").read_text()
    # the first width of the file loses its unit
    garbled.write_text(re.sub(r'^(w = "[0-9.]+)u"', r'\1x"', text, count=1, flags=re.M))
    assert garbled.read_text() != text
    output = tmp_path / "main_amp.spice"
    run = subprocess.run([sys.executable, "-m", "risotron.netlist", str(SCHEMATIC), str(garbled), str(output)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "bias_diode.w = '4x' is not a length" in run.stderr
    assert not output.exists()


def test_main_amp_netlist_has_every_size(tmp_path):
    output = tmp_path / "main_amp.spice"
    assert netlist.main([str(SCHEMATIC), str(ROOT / "design" / "sizes.toml"), str(output)]) == 0
    text = output.read_text()
    assert ".subckt main_amp INP INN OUT VYP VYN IBP IBF VDD VSS" in text
    assert not netlist.NAMED.search(text)
    instances = sizes.load(ROOT / "design" / "sizes.toml")["main_amp"]["pair"]["n"]
    assert text.count("npn13G2") == 2 * instances + 2


def test_each_subckt_takes_its_own_table():
    text = CELL + ".subckt net A B VSS\nXR1 A B VSS rppd w=unit.w l=unit.l m=1 b=0\n.ends\n" \
        + "xtop a b 0 amp\n.end\n"
    sized = {**table(), "net": {"unit": {"w": "1u", "l": "3.6u"}}}
    text = netlist.fill(text, "tb", sized, bench=True)
    assert "w=34u l=4u ng=17" in text and "w=1u l=3.6u" in text


def test_a_size_outside_every_subckt_takes_the_decks_table():
    with pytest.raises(sizes.SizeError, match="tb: no size unit.w"):
        netlist.fill("* bench\nXR1 a b 0 rppd w=unit.w\n.end\n", "tb", {"net": {"unit": {"w": "1u"}}}, bench=True)


def test_cell_numbers_reads_every_group_and_stops_on_a_missing_cell(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('[feedback.unit]\nw = "1u"\nl = "3.6u"\n')
    assert sizes.cell_numbers(path, "feedback") == {"unit": {"w": 1.0, "l": 3.6}}
    with pytest.raises(sizes.SizeError, match="no sizes of main_amp"):
        sizes.cell_numbers(path, "main_amp")


def test_a_figure_comes_from_its_own_table_anywhere():
    text = CELL + "* bench\n.param null_gain=loop.aux_tau.null_gain\nxtop a b 0 amp\n.end\n"
    sized = {**table(), "loop": {"aux_tau": {"null_gain": "0.006"}}}
    text = netlist.fill(text, "tb", sized, bench=True)
    assert ".param null_gain=0.006\n" in text
    assert "w=34u l=4u ng=17" in text


@pytest.mark.parametrize("raw, message", [
    ("0.006u", "not a positive plain number"),
    ("-0.006", "not a positive plain number"),
    ("0", "not a positive plain number"),
    (0.006, "not a positive plain number"),
    ("six", "not a positive plain number"),
    (None, "no figure aux_tau.null_gain"),
])
def test_garbled_or_missing_figure_stops(raw, message):
    sized = {"loop": {"aux_tau": {} if raw is None else {"null_gain": raw}}}
    with pytest.raises(sizes.SizeError, match=message):
        netlist.fill("* bench\n.param null_gain=loop.aux_tau.null_gain\n.end\n", "tb", sized, bench=True)


def test_step_bench_takes_the_nulling_gain_from_sizes(tmp_path):
    output = tmp_path / "step.sp"
    sized = sizes.load(ROOT / "design" / "sizes.toml")
    assert netlist.main([str(ROOT / "xschem" / "tb_step.sch"), str(ROOT / "design" / "sizes.toml"), str(output),
                         "--bench"]) == 0
    text = output.read_text()
    assert f".param null_gain={sized['loop']['aux_tau']['null_gain']}\n" in text
    assert not netlist.FIGURE.search(text) and not netlist.NAMED.search(text)
