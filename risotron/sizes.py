"""Reading and checking design/sizes.toml."""

import re
import tomllib
from pathlib import Path

LENGTH = re.compile(r"^(\d+(\.\d+)?)u$")
PLAIN = re.compile(r"^\d+(\.\d+)?$")
COUNTS = ("ng", "nx", "n")


class SizeError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from error


def value(sizes, cell, group, key):
    """One size as the literal a SPICE deck takes, after checking its form."""
    try:
        raw = sizes[cell][group][key]
    except (KeyError, TypeError):
        raise SizeError(f"{cell}: no size {group}.{key}") from None

    if key in COUNTS:
        if isinstance(raw, bool) or not isinstance(raw, int) or raw < 1:
            raise SizeError(f"{cell}: {group}.{key} = {raw!r} is not a positive whole count")
        return str(raw)

    match = LENGTH.match(raw) if isinstance(raw, str) else None
    if not match or float(match.group(1)) <= 0:
        raise SizeError(f"{cell}: {group}.{key} = {raw!r} is not a length such as \"4u\"")
    return raw


def figure(sizes, table, group, key):
    """A plain positive number of the tool's, such as the nulling gain "0.006", as the literal a deck takes."""
    try:
        raw = sizes[table][group][key]
    except (KeyError, TypeError):
        raise SizeError(f"{table}: no figure {group}.{key}") from None
    if not isinstance(raw, str) or not PLAIN.match(raw) or float(raw) <= 0:
        raise SizeError(f"{table}: {group}.{key} = {raw!r} is not a positive plain number such as \"0.006\"")
    return raw


def number(sizes, cell, group, key):
    """One size as a number: a count as int, a length in um as float, after the same check."""
    literal = value(sizes, cell, group, key)
    return int(literal) if key in COUNTS else float(literal.removesuffix("u"))


def cell_numbers(path, cell):
    """Every size of one cell in a sizes file, as numbers by group and key."""
    table = load(path)
    if cell not in table:
        raise SizeError(f"{path}: no sizes of {cell}")
    return {group: {key: number(table, cell, group, key) for key in entry} for group, entry in table[cell].items()}


def length(value):
    """A length in um as the sizes file writes it, such as "0.5u" or "120u"."""
    if not value > 0:
        raise SizeError(f"{value!r} is not a positive length")
    text = f"{round(value, 3):.3f}".rstrip("0").rstrip(".")
    return text + "u"


# Figures that the tool predicts for the benches, not sizes: time constants in s (written in us, "1044.2u")
# and plain ratios
PREDICTED = "loop"


def predicted(value, key):
    if not value > 0:
        raise SizeError(f"{key} = {value!r} is not a positive prediction")
    return f"{value * 1e6:.2f}u" if key != "null_gain" else f"{value:.5g}"


def dump(cells, first_line):
    """The text of a sizes file: first_line, then one table a group of each cell, counts as integers.

    cells maps a cell's name to its groups, each a mapping of key to size.
    """
    lines = [first_line, ""]
    for cell, groups in cells.items():
        for group, entry in groups.items():
            lines.append(f"[{cell}.{group}]")
            for key, raw in entry.items():
                if cell == PREDICTED:
                    lines.append(f'{key} = "{predicted(raw, key)}"')
                else:
                    lines.append(f"{key} = {int(raw)}" if key in COUNTS else f'{key} = "{length(raw)}"')
            lines.append("")
    return "\n".join(lines)


def rendered(cells):
    """cells as a sizes file would read back: lengths as "4u" strings, counts as integers."""
    return tomllib.loads(dump(cells, "# trial sizes"))
