"""Test cell prim_rppd: one rppd w=0.5u l=10u drawn as 2 series segments of 5 um; ports A B.

Build: make build/gds/prim_rppd.gds (klayout -zz -rd output=... -r layout/cells/prim_rppd.py).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import route, rppd  # noqa: E402

CELL = "prim_rppd"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = rppd.rppd(layout, w=0.5, l=10, segments=2)
terms = route.place(top, device, terms, 0, 0)
for port in ("A", "B"):
    metal, box = terms[port]
    route.port(top, metal, box, port)
target = globals().get("output") or f"build/gds/{CELL}.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
print(f"{CELL}: {top.dbbox()} um -> {target}")
