"""Values that the kit's ngspice corner libraries set, read from the files themselves."""

import re

from . import spice

NUMBER = re.compile(r"^[0-9.eE+\-* ]+$")


class KitError(Exception):
    pass


def corner_parameter(library, section, name):
    """The value of `.param name = expr` inside `.LIB section` of a corner library (expr: numbers and *)."""
    path = spice.kit_root() / "libs.tech/ngspice/models" / library
    if not path.is_file():
        raise KitError(f"no {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1].lower() == section.lower()
            continue
        if inside and words[:1] and words[0].lower() == ".endl":
            inside = False
            continue
        match = re.match(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(.+?)\s*$", line, re.I)
        if inside and match:
            expression = match.group(1)
            if not NUMBER.match(expression):
                raise KitError(f"{path}: {name} = {expression!r} is not a plain number")
            value = 1.0
            for factor in expression.split("*"):
                value *= float(factor)
            return value
    raise KitError(f"{path}: no {name} in section {section}")


def mim_area_capacitance(corner):
    """cap_cmim capacitance per um2 (F) at a corner."""
    return corner_parameter("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}", "cap_carea")


def rppd_sheet(corner):
    """rppd sheet resistance (Ohm) at a corner."""
    return corner_parameter("cornerRES.lib", f"res_{corner.get('res', 'typ')}", "rsh_rppd")


def sheet_ratio(corner):
    """The kit's typical rppd sheet over the corner's: how the bias cell's currents, and the benches', follow it."""
    return rppd_sheet({}) / rppd_sheet(corner)
