# Test cell: one cap_cmim of 20 x 20 um, both plates brought down to Metal2.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import cmim, route  # noqa: E402

CELL = "prim_cmim"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = cmim.cmim(layout, w=20, l=20, stack="Metal2")
terms = route.place(top, device, terms, 0, 0)
route.ports(top, terms, ("T", "B"))
route.save(layout, top, globals().get("output"))
