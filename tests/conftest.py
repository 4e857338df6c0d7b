import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "layout" / "checks"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))


def run_check(script, *args):
    command = [sys.executable, str(CHECKS / script), *map(str, args)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    result.last_line = lines[-1] if lines else ""
    return result


@pytest.fixture(scope="session")
def pcell_layout(tmp_path_factory):
    """Builds a layout around the kit's own npn13G2 PCell in klayout -zz, once per variant."""
    folder = tmp_path_factory.mktemp("pcell")
    built = {}

    def build(variant):
        if variant not in built:
            path = folder / f"{variant}.gds"
            pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
            env = dict(os.environ,
                       KLAYOUT_PATH=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout"))
            command = [os.environ.get("KLAYOUT", "klayout"), "-zz",
                       "-rd", f"output={path}", "-rd", f"variant={variant}",
                       "-r", str(CASES / "npn_ring_pcell.py")]
            result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)
            assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
            built[variant] = path
        return built[variant]

    return build
