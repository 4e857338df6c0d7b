"""The specification table: corners and the rows that the sizing reads."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# row name -> the bounds it must carry
ROWS = {
    "noise_1k": ("max",),
    "supply_current": ("max",),
    "gain": ("min", "max"),
    "phase_margin": ("min",),
    "recovery": ("max",),
}
CORNER_KEYS = ("name", "process", "vdd", "temp")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: dict
    rows: dict

    def corner(self, process):
        """The one corner of a process (tt, ss or ff)."""
        found = [corner for corner in self.corners.values() if corner["process"] == process]
        if len(found) != 1:
            raise SpecError(f"{self.path}: {len(found)} corners of process {process}, the sizing needs exactly one")
        return found[0]

    @property
    def typical(self):
        return self.corner("tt")

    @property
    def slow(self):
        return self.corner("ss")

    @property
    def fast(self):
        return self.corner("ff")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no specification file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from error

    if table.get("kit") != KIT:
        raise SpecError(f"{path}: kit {table.get('kit')!r} is not {KIT}, the only kit that risotron sizes for")

    corners = {}
    for corner in table.get("corner", []):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise SpecError(f"{path}: a corner lacks {', '.join(missing)}")
        if not isinstance(corner["vdd"], (int, float)) or not isinstance(corner["temp"], (int, float)):
            raise SpecError(f"{path}: corner {corner['name']} has a vdd or temp that is not a number")
        corners[corner["name"]] = corner
    if not corners:
        raise SpecError(f"{path}: no corners")

    rows = {}
    for row in table.get("spec", []):
        if "name" in row:
            rows[row["name"]] = row
    for name, bounds in ROWS.items():
        if name not in rows:
            raise SpecError(f"{path}: no row {name}")
        for bound in bounds:
            value = rows[name].get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: row {name} has no numeric {bound}")

    spec = Spec(path, corners, rows)
    for process in ("tt", "ss", "ff"):
        spec.corner(process)
    return spec


def configured_corners(spec, config):
    """The specification's corners and the crossings that a sign-off configuration adds, by name."""
    path = Path(config)
    if not path.is_file():
        raise SpecError(f"{path}: no sign-off configuration")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from error
    corners = dict(spec.corners)
    for corner in table.get("corner", []):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise SpecError(f"{path}: a corner lacks {', '.join(missing)}")
        if corner["name"] in corners:
            raise SpecError(f"{path}: corner {corner['name']} is given twice")
        corners[corner["name"]] = corner
    return corners
