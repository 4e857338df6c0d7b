# Test cell: one rppd w=0.5u l=10u in two segments.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import route, rppd  # noqa: E402

CELL = "prim_rppd"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = rppd.rppd(layout, w=0.5, l=10, segments=2)
terms = route.place(top, device, terms, 0, 0)
route.ports(top, terms, ("A", "B"))
route.save(layout, top, globals().get("output"))
