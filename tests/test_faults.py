import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff/preamp.toml").read_text())["fault"] if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_every_fault_patch_applies_and_says_it_is_a_test_bug(fault):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH (make setup installs it)")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
