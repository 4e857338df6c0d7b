"""Netlist an xschem schematic and put in the sizes from design/sizes.toml."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import sizes as sizefile

NAMED = re.compile(r"(\b\w+=)([A-Za-z_]\w*)\.([A-Za-z_]\w*)\b")
FIGURE = re.compile(r"(\b\w+=)([A-Za-z_]\w*)\.([A-Za-z_]\w*)\.([A-Za-z_]\w*)\b")


def xschem_netlist(schematic, subckt=True):
    """The subcircuit netlist that xschem writes for a schematic."""
    xschem = shutil.which("xschem")
    if not xschem:
        raise sizefile.SizeError("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    with tempfile.TemporaryDirectory() as folder:
        name = Path(schematic).stem + ".spice"
        run = subprocess.run(
            [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
             "--tcl", f"set top_is_subckt {int(subckt)}; append XSCHEM_LIBRARY_PATH :{Path(schematic).resolve().parent}",
             "-o", folder, "-N", name, str(schematic)],
            capture_output=True, text=True, timeout=120)
        output = Path(folder) / name
        if run.returncode != 0 or not output.is_file():
            raise sizefile.SizeError(f"xschem could not netlist {schematic}: {run.stderr.strip()[-400:]}")
        return output.read_text()


def fill(text, cell, sizes, bench=False):
    """Replace every key=group.size by its literal size; a size that is missing or garbled is an error.

    Inside .subckt NAME the sizes come from the table NAME of sizes.toml, elsewhere from the table cell.
    A figure of the tool's, key=table.group.name, comes from that table wherever it stands.
    A bench deck must end in .end, a cell must hold its .subckt.
    """
    if not bench and not any(line.lower().startswith(".subckt " + cell.lower()) for line in text.splitlines()):
        raise sizefile.SizeError(f"the netlist of {cell} holds no .subckt {cell}")
    table = cell

    def literal(match):
        return match.group(1) + sizefile.value(sizes, table, match.group(2), match.group(3))

    def figure(match):
        return match.group(1) + sizefile.figure(sizes, *match.group(2, 3, 4))

    lines = []
    for line in text.splitlines():
        if line.startswith("**"):
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            table = words[1]
        elif words[:1] and words[0].lower() == ".ends":
            table = cell
        lines.append(NAMED.sub(literal, FIGURE.sub(figure, line)))
    if bench and (not lines or lines[-1].strip().lower() != ".end"):
        raise sizefile.SizeError("the bench deck does not end in .end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="risotron-netlist", description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("sizes")
    parser.add_argument("output")
    parser.add_argument("--bench", action="store_true", help="netlist a testbench deck rather than a cell")
    args = parser.parse_args(argv)

    cell = Path(args.schematic).stem
    try:
        sizes = sizefile.load(args.sizes)
        text = fill(xschem_netlist(args.schematic, subckt=not args.bench), cell, sizes, bench=args.bench)
    except sizefile.SizeError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(f"* {Path(args.schematic).stem}: netlisted by risotron.netlist from {args.schematic} and {args.sizes}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
