# chopper: four hv NMOS switches in two rows, CK above CKB, drains shared in the middle, in a VSS ring

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import mos, npn_geometry, route  # noqa: E402
from primitives.npn import guard_ring  # noqa: E402
from primitives.route import box, put, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "chopper"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")

STRAP = 1.0  # source and drain bars: every switch carries the negative-R cell's current
CENTRE_GAP = 2.0
CROSSING = 1.5  # Metal3 and Metal4 of the A and B crossing
CROSSING_STEP = 0.9  # the two Metal4 legs sit this far above and below the centre line
CLEARANCE = 1.6  # device outline to the ring
EXIT = 0.6  # gate line past the device's outer end, where it climbs to Metal2
TGO_OVER_RING = 0.3
LANDING = 2.4  # via stacks where the crossing meets a source bar
SHIELD_GAP = 0.3  # between the P and N shields over the gate lines, at the centre


def build(layout, switch):
    top = layout.create_cell(CELL)
    device = mos.hv_nmos(layout, switch["w"], switch["l"], switch["ng"], strap=STRAP)
    width, height = device[1].bbox.width(), device[1].bbox.height()

    # Placement
    # The two rows meet at their drain bars, which coincide on y = 0: the top row (CK) is flipped,
    # the bottom row (CKB) upright. M1 and M3 share A, M2 and M4 share B, so A and B cross over
    # between the top right and the bottom left.
    drain = device[1]["D"][1]
    low = snap(-(drain.center().y - device[1].bbox.bottom))
    high = snap(-(device[1].bbox.top - drain.center().y))
    left = snap(-CENTRE_GAP / 2 - width)
    right = snap(CENTRE_GAP / 2)
    dev = {
        "M2": put(top, device, left, high, flip_x=True, flip_y=True),  # N-B, CK
        "M1": put(top, device, right, high, flip_y=True),  # P-A, CK
        "M3": put(top, device, left, low, flip_x=True),  # N-A, CKB
        "M4": put(top, device, right, low),  # P-B, CKB
    }
    outline = db.DBox()
    for terms in dev.values():
        outline += terms.bbox

    def term(name, pin):
        return dev[name][pin][1]

    # Ring
    reach = npn_geometry.RING_WIDTH + CLEARANCE
    ring = box(outline.left - reach, outline.bottom - reach, outline.right + reach, outline.top + reach)
    guard_ring(top, ring)
    edge = ring.enlarged(TGO_OVER_RING, TGO_OVER_RING)
    route.rect(top, "ThickGateOx", ring.enlarged(TGO_OVER_RING, TGO_OVER_RING))

    # N and P: the drain bars of each column, out to the side edges on Metal2
    # Each column's Metal2 also covers both gate lines and the ends of the fingers under the A and B
    # crossing, up to SHIELD_GAP from the centre line, so that the crossing couples to P and N and not
    # to CK on one side and CKB on the other. The only Metal2 there is the column's own drain strips.
    ck_line, ckb_line = term("M1", "G"), term("M4", "G")
    shield = max(ck_line.top, -ckb_line.bottom, CROSSING_STEP + CROSSING / 2) + 0.1
    for net, pair, x in (("N", ("M2", "M3"), edge.left), ("P", ("M1", "M4"), edge.right)):
        a, b = term(pair[0], "D"), term(pair[1], "D")
        route.rect(top, "Metal2", box(min(x, a.left, b.left), -STRAP / 2, max(x, a.right, b.right), STRAP / 2))
        inner = -SHIELD_GAP / 2 if net == "N" else SHIELD_GAP / 2
        outer = a.left if net == "N" else a.right
        route.rect(top, "Metal2", box(min(inner, outer), -shield, max(inner, outer), shield))

    # CK and CKB: gate lines across both switches of a row, up to Metal2 beyond each outer end
    exits = {}
    for net, pair in (("CK", ("M2", "M1")), ("CKB", ("M3", "M4"))):
        a, b = term(pair[0], "G"), term(pair[1], "G")
        x1, x2 = outline.left - EXIT, outline.right + EXIT
        route.rect(top, "Metal1", box(x1 - 0.4, a.bottom, x2 + 0.4, a.top))
        for x in (x1, x2):
            stack(top, "Metal1", "Metal2", x - 0.4, a.bottom, x + 0.4, a.top)
        route.rect(top, "Metal2", box(edge.left, a.bottom, x1 + 0.4, a.top))
        route.rect(top, "Metal2", box(x2 - 0.4, a.bottom, edge.right, a.top))
        exits[net] = a

    # A and B cross between the rows
    # Each runs down Metal3 on its own side, crosses on Metal4 a step off the centre line and
    # comes down Metal3 on the other side, so both have the same lengths and the same vias and
    # meet once, where B's Metal4 passes over A's lower Metal3.
    inner = snap(CENTRE_GAP / 2 + width * 0.25)
    outer = snap(CENTRE_GAP / 2 + width * 0.75)
    if outer - inner < CROSSING + 0.3:
        raise ValueError("the switches are too narrow for the A and B crossing")
    step = CROSSING_STEP
    half = CROSSING / 2
    legs = {"A": (outer, step, -inner, "M1", "M3"), "B": (-outer, -step, inner, "M2", "M4")}
    for net, (x_top, y_cross, x_bottom, upper, lower) in legs.items():
        source_top, source_bottom = term(upper, "S"), term(lower, "S")
        route.wire(top, "Metal3", [(x_top, edge.top - half), (x_top, y_cross)], CROSSING)
        route.wire(top, "Metal4", [(x_top, y_cross), (x_bottom, y_cross)], CROSSING)
        route.wire(top, "Metal3", [(x_bottom, y_cross), (x_bottom, snap(source_bottom.center().y))], CROSSING)
        for x in (x_top, x_bottom):
            stack(top, "Metal3", "Metal4", x - half, y_cross - half, x + half, y_cross + half)
        for x, bar in ((x_top, source_top), (x_bottom, source_bottom)):
            x1 = max(bar.left, min(x - half, x - LANDING / 2))
            x2 = min(bar.right, max(x + half, x + LANDING / 2))
            stack(top, "Metal1", "Metal3", min(x1, x - half), bar.bottom, max(x2, x + half), bar.top)

    # Ports
    for net, (x_top, *_rest) in legs.items():
        route.port(top, "Metal3", box(x_top - half, edge.top - 0.6, x_top + half, edge.top), net)
    route.port(top, "Metal2", box(edge.left, -STRAP / 2, edge.left + 0.6, STRAP / 2), "N")
    route.port(top, "Metal2", box(edge.right - 0.6, -STRAP / 2, edge.right, STRAP / 2), "P")
    for net, line in exits.items():
        route.port(top, "Metal2", box(edge.right - 0.6, line.bottom, edge.right, line.top), net)
    route.port(top, "Metal1", box(ring.left, ring.top - npn_geometry.RING_WIDTH, ring.left + 2.0, ring.top), "VSS")

    top.transform(db.DTrans(-edge.left, -edge.bottom))
    return top


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, sizefile.cell_numbers(SIZES, CELL)["switch"])
route.save(layout, top, globals().get("output"))
