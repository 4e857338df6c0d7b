"""ngspice runs at the specification's corners: one thread a run, one folder a run, a fixed seed."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import spec

KIT = spec.KIT
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (root / "libs.tech/ngspice/models").is_dir():
        raise SimulationError(f"no {KIT} models under {root}")
    return root


def corners(limits):
    """The [[corner]] tables of a limits file, by name; a file of another kit is refused."""
    try:
        return spec.load(limits).corners
    except spec.SpecError as error:
        raise SimulationError(str(error)) from error


def header(corner):
    models = kit_root() / "libs.tech/ngspice/models"
    lines = [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner, timeout=600):
    """Runs a deck (its first line the title) at a corner in folder; returns the figures it prints."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in OSDI))
    title, _, body = deck.partition("\n")
    (folder / "run.sp").write_text(title + "\n" + header(corner) + body)

    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|failed!", log):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")

    # ngspice drops an unreadable element line or a second .subckt of one name with only a warning
    dropped = re.search(r"(?im)^warning\b.*(ignored|not available).*$", log)
    if dropped:
        raise SimulationError(f"ngspice failed in {folder}: {dropped.group(0).strip()}")
    return figures(log)


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
