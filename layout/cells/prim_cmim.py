"""Test cell prim_cmim: one cap_cmim w=l=20u, both plates brought down to Metal2; ports T (top plate) B.

Build: make build/gds/prim_cmim.gds (klayout -zz -rd output=... -r layout/cells/prim_cmim.py).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from primitives import cmim, route  # noqa: E402

CELL = "prim_cmim"
layout = route.new_layout()
top = layout.create_cell(CELL)
device, terms = cmim.cmim(layout, w=20, l=20, stack="Metal2")
terms = route.place(top, device, terms, 0, 0)
for port in ("T", "B"):
    metal, box = terms[port]
    route.port(top, metal, box, port)
target = globals().get("output") or f"build/gds/{CELL}.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
print(f"{CELL}: {top.dbbox()} um -> {target}")
