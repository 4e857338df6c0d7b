"""The kit's npn13G2 PCell and our guard ring of contacted p+ Activ under Metal1 around a row of them."""

import klayout.db as db

from . import npn_geometry as geometry
from . import route
from .route import box, snap


def pcell(layout, nx):
    """The SG13_dev npn13G2 PCell with nx emitters; needs KLAYOUT_PATH on the kit's klayout folder."""
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if npn is None:
        raise RuntimeError("no npn13G2 PCell in SG13_dev: run with KLAYOUT_PATH set to the kit's klayout folder")
    return npn


def terminals(npn):
    """Collector and base bars (Metal1), emitter centre (Metal1) and emitter plate (Metal2) of the PCell."""
    layout = npn.layout()

    def boxes(name):
        region = db.Region(npn.begin_shapes_rec(route.layer(layout, name)))
        return sorted((route.dbox(polygon.bbox()) for polygon in region.each()), key=lambda b: b.bottom)

    metal1 = boxes("Metal1")
    return {"B": metal1[0], "E1": metal1[1], "C": metal1[-1], "E": boxes("Metal2")[0]}


def check_geometry(npn, nx):
    """Stop if the PCell is not the one that npn_geometry describes (the wiring estimate relies on it)."""
    if nx != geometry.PCELL_NX:
        return
    pins = terminals(npn)
    expected = {"B": geometry.PCELL_BASE, "E1": geometry.PCELL_EMITTER, "E": geometry.PCELL_EMITTER_PLATE,
                "C": geometry.PCELL_COLLECTOR}
    drawn = {name: (pin.left, pin.bottom, pin.right, pin.top) for name, pin in pins.items()}
    outline = npn.dbbox()
    drawn["box"] = (outline.left, outline.bottom, outline.right, outline.top)
    expected["box"] = geometry.PCELL_BOX
    for name, corners in expected.items():
        if any(abs(a - b) > 0.001 for a, b in zip(corners, drawn[name])):
            raise RuntimeError(f"npn13G2 PCell {name} is {drawn[name]}, npn_geometry says {corners}")


def guard_ring(cell, outer):
    width = geometry.RING_WIDTH
    inner = outer.enlarged(-width, -width)
    frame = db.Region(route.ibox(outer)) - db.Region(route.ibox(inner))
    cell.shapes(route.layer(cell.layout(), "Activ")).insert(frame)
    cell.shapes(route.layer(cell.layout(), "Metal1")).insert(frame)
    implant = db.Region(route.ibox(outer.enlarged(0.18, 0.18))) - db.Region(route.ibox(inner.enlarged(-0.18, -0.18)))
    cell.shapes(route.layer(cell.layout(), "pSD")).insert(implant)

    # Contacts on the ring's centre line, corners included
    centre = outer.enlarged(-width / 2, -width / 2)
    points = set()
    for start, end in ((centre.p1, db.DPoint(centre.right, centre.bottom)), (db.DPoint(centre.left, centre.top), centre.p2),
                       (centre.p1, db.DPoint(centre.left, centre.top)), (db.DPoint(centre.right, centre.bottom), centre.p2)):
        span = start.distance(end)
        count = int(span // geometry.RING_CONTACT_PITCH) + 1
        for step in range(count + 1):
            point = start + (end - start) * (step / count)
            points.add((snap(point.x), snap(point.y)))
    half = geometry.RING_CONTACT / 2
    for x, y in sorted(points):
        route.rect(cell, "Cont", box(x - half, y - half, x + half, y + half))
