"""The specification reader, and risotron size on a bad specification."""

from pathlib import Path

import pytest

from risotron import spec
from risotron.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/preamp.limits.toml"


def written(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_the_locked_specification_reads():
    table = spec.load(LIMITS)
    assert table.typical["name"] == "tt"
    assert table.slow["temp"] == 85
    assert table.rows["noise_1k"]["max"] == 8


def test_another_kit_is_refused(tmp_path):
    path = written(tmp_path, LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load(path)


def test_a_garbled_file_is_refused(tmp_path):
    path = written(tmp_path, LIMITS.read_text().replace("[[corner]]", "[[corner]", 1))
    with pytest.raises(spec.SpecError, match="not a TOML"):
        spec.load(path)


def test_a_missing_row_is_refused(tmp_path):
    text = LIMITS.read_text().replace('name = "noise_1k"', 'name = "noise_10k"')
    with pytest.raises(spec.SpecError, match="no row noise_1k"):
        spec.load(written(tmp_path, text))


def test_a_row_without_its_bound_is_refused(tmp_path):
    text = LIMITS.read_text().replace("min = 39.5\n", "")
    with pytest.raises(spec.SpecError, match="gain has no numeric min"):
        spec.load(written(tmp_path, text))


def test_a_missing_corner_is_refused(tmp_path):
    text = LIMITS.read_text().replace('process = "ff"', 'process = "ss"')
    with pytest.raises(spec.SpecError, match="2 corners of process ss"):
        spec.load(written(tmp_path, text))


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no specification"):
        spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("change", [('kit = "ihp-sg13g2"', 'kit = "nokit"'), ('name = "gain"', 'name = "gains"'),
                                    ("[[corner]]", "[[corner]")])
def test_size_stops_and_writes_nothing(tmp_path, capsys, change):
    limits = written(tmp_path, LIMITS.read_text().replace(*change, 1))
    output, report = tmp_path / "sizes.toml", tmp_path / "budget.md"
    code = main(["size", "--limits", str(limits), "--output", str(output), "--report", str(report),
                 "--work", str(tmp_path / "work")])
    assert code == 2
    assert not output.exists() and not report.exists()
    assert "risotron size:" in capsys.readouterr().err
