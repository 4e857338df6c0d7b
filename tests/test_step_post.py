"""The step testbench's post script on hand-written run logs and sizes tables."""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

LOADER = importlib.util.spec_from_file_location("step_post", ROOT / "benches" / "step_post.py")
step_post = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(step_post)

# The own row aux_tau of issue 15 (within 20% of the tool's prediction at three corners). It is not in
# signoff/preamp.toml while the offset loop is drawn open (signoff/pending); once it is, ROW is read from there.
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/preamp.toml").read_text())["spec"]}
ROW = ROWS.get("aux_tau", {"min": 0.8, "max": 1.2, "corners": ["tt", "ss_hot_low", "ff_cold_high"]})

SIZES = """\
[loop.aux_tau]
null_gain = "0.006"
tt = "1044u"
ss_hot_low = "1675u"
ff_cold_high = "581u"
"""

LOG = """\
step                = 1.666666667e-01
start_plus_mv = 1.2e-06
d1_mv = 3.216500000e+02
d2_mv = 2.615500000e+02
aux_tau = {tau}
"""


def folder(tmp_path, tau="6.043361514e-01", log=None, sizes=SIZES):
    (tmp_path / "run.log").write_text(LOG.format(tau=tau) if log is None else log)
    (tmp_path / "sizes.toml").write_text(sizes)
    return tmp_path


def post(capsys, path, corner="tt"):
    code = step_post.main(["--dir", str(path), "--corner", corner, "--sizes", str(path / "sizes.toml")])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def ratio(text):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("aux_tau_ratio = ")]
    assert len(values) == 1, text
    return values[0]


def test_hand_case(tmp_path, capsys):
    """D falls from 321.65 to 261.55 mV over 15 periods of 8.333 us, tau = 125 us / ln(1.229784) = 0.604336 ms.

    Against the typical prediction of 1044 us that is 0.578866.
    """
    code, out, _ = post(capsys, folder(tmp_path))
    assert code == 0
    assert ratio(out) == pytest.approx(0.578866, abs=1e-6)
    assert "aux_tau_predicted = 1.044" in out


@pytest.mark.parametrize("corner, tau, inside", [
    ("tt", "0.8351", False), ("tt", "0.8353", True),
    ("tt", "1.2529", False), ("tt", "1.2527", True),
    ("ff_cold_high", "0.4647", False), ("ss_hot_low", "2.0101", False),
])
def test_ratios_just_past_the_row_are_refused(tmp_path, capsys, corner, tau, inside):
    code, out, _ = post(capsys, folder(tmp_path, tau), corner)
    assert code == 0
    assert (ROW["min"] <= ratio(out) <= ROW["max"]) is inside


def test_negative_tau_gives_a_negative_ratio(tmp_path, capsys):
    code, out, _ = post(capsys, folder(tmp_path, "-2.5"))
    assert code == 0
    assert ratio(out) == pytest.approx(-2.5 / 1.044, rel=1e-5)
    assert ratio(out) < ROW["min"]


@pytest.mark.parametrize("case, message", [
    ({"log": "d1_mv = 333.1\nd2_mv = -2.0\nstep: no aux_tau, D is not positive\n"}, "prints no aux_tau"),
    ({"tau": "0.87 ms"}, "cannot read aux_tau"),
    ({"tau": "nan"}, "no time constant"),
    ({"tau": ""}, "cannot read aux_tau"),
    ({"log": "aux_tau = 0.87\naux_tau = 0.88\n"}, "2 times"),
    ({"sizes": SIZES.replace('tt = "1044u"\n', "")}, "no tau at the corner tt"),
    ({"sizes": SIZES.replace('"1044u"', '"1044"')}, "not a time"),
    ({"sizes": SIZES.replace('"1044u"', '"-1044u"')}, "not a time"),
    ({"sizes": SIZES.replace('"1044u"', "1044")}, "not a time"),
    ({"sizes": SIZES.replace("[loop.aux_tau]", "[loop.tau]")}, "no \\[loop.aux_tau\\] table"),
    ({"sizes": "[loop.aux_tau\n"}, "not TOML"),
])
def test_broken_inputs_fail(tmp_path, capsys, case, message):
    code, out, err = post(capsys, folder(tmp_path, **case))
    assert code == 1
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert re.search(message, err), err


def test_missing_corner_fails(tmp_path, capsys):
    code, _, err = post(capsys, folder(tmp_path), "ss_cold_low")
    assert code == 1
    assert "no tau at the corner ss_cold_low" in err


def test_missing_files_fail(tmp_path, capsys):
    path = folder(tmp_path)
    (path / "run.log").unlink()
    code, _, err = post(capsys, path)
    assert code == 1 and "cannot read" in err and "run.log" in err
    path = folder(tmp_path)
    (path / "sizes.toml").unlink()
    code, _, err = post(capsys, path)
    assert code == 1 and "cannot read" in err and "sizes.toml" in err


def test_signoff_environment(tmp_path):
    path = folder(tmp_path)
    script = ROOT / "benches" / "step_post.py"
    environment = dict(os.environ, SIGNOFF_DIR=str(path), SIGNOFF_CORNER="tt")
    run = subprocess.run([sys.executable, str(script), "--sizes", str(path / "sizes.toml")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert ratio(run.stdout) == pytest.approx(0.578866, abs=1e-6)
    environment.pop("SIGNOFF_CORNER")
    run = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert run.returncode == 1 and "SIGNOFF_CORNER is not set" in run.stderr


def test_committed_sizes_predict_every_corner_of_the_row():
    for corner in ROW["corners"]:
        assert step_post.predicted(step_post.SIZES, corner) > 0
