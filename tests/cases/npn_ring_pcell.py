# Guard ring around the kit's npn13G2 PCells, built in klayout -zz by tests/conftest.py

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_layouts

# klayout -zz exits with 0 on SystemExit("message"), so errors are raised as RuntimeError.
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("guard")
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
if npn is None:
    raise RuntimeError("npn13G2 PCell from SG13_dev is not available, check KLAYOUT_PATH")

path = globals().get("output")
if not path:
    raise RuntimeError("give the layout file with -rd output=FILE")
case = globals().get("variant", "clean")
if case == "clean":
    for x in ring_layouts.DEVICES:
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, 0.0)))
    ring_layouts.draw_guard_ring(layout, top)
elif case == "own_ring":
    # Cont, Metal1 and a VSS label on the PCell's own ring, but no guard ring of our own
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans()))
    ring_layouts.draw_guard_ring(layout, top, outer=db.DBox(-3.15, -3.13, 3.15, 3.58),
                                 width=0.5, active=False)
else:
    raise RuntimeError(f"unknown variant {case}")

layout.write(path)
