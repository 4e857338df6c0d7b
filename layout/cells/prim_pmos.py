# Test cell: one sg13_hv_pmos w=8u l=2u ng=4 with its ntap.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import mos, route  # noqa: E402

CELL = "prim_pmos"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = mos.hv_pmos(layout, w=8, l=2, ng=4)
terms = route.place(top, device, terms, 0, 0)
route.ports(top, terms, ("D", "G", "S", "B"))
route.save(layout, top, globals().get("output"))
