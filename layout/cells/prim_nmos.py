# Test cell: one sg13_hv_nmos w=4u l=1u ng=2 with a ptap.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import mos, route  # noqa: E402

CELL = "prim_nmos"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = mos.hv_nmos(layout, w=4, l=1, ng=2, tap="ptap")
terms = route.place(top, device, terms, 0, 0)
route.ports(top, terms, ("D", "G", "S", "B"))
route.save(layout, top, globals().get("output"))
