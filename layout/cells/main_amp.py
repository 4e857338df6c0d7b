# main_amp: npn input pair in a guarded common-centroid row, hv MOS around it, Miller MIMs below

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))
from primitives import cmim, mos, route, rppd  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "main_amp"
SIZES = os.path.join(os.path.dirname(os.path.dirname(HERE)), "design", "sizes.toml")

NMOS = {"MBP": "bias_diode", "MBF": "bias_diode", "MT": "tail", "MTY": "null_tail", "MNB": "pbias_sink",
        "M7": "stage2_load", "MN1": "null_pair", "MN2": "null_pair", "MC1": "cascode", "MC2": "cascode",
        "MD1": "cascode_diode", "MD2": "cascode_shift"}
PMOS = {"MP1": "mirror", "MP2": "mirror", "MPB": "pbias_diode", "MPC": "cascode_source", "M6": "stage2"}
ROW = ["QD1", "Q1A", "Q2A", "Q2B", "Q1B", "QD2"]
ROW2 = ["MD2", "MD1", "MNB", "MTY", "MBF"]

RING_WIDTH = 0.6
RING_CLEARANCE = 0.18  # ring Activ to the PCells' outer pSD, so that the two pSD shapes abut
CONTACT = 0.16
CONTACT_PITCH = 0.6


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def load_sizes(path):
    table = sizefile.load(path)
    return {group: {key: sizefile.number(table, CELL, group, key) for key in entry}
            for group, entry in table[CELL].items()}


def put(top, device, x, y, flip_x=False, flip_y=False):
    cell, terms = device
    w, h = terms.bbox.width(), terms.bbox.height()
    if flip_x and flip_y:
        return route.place(top, cell, terms, snap(x + w), snap(y + h), rot=180)
    if flip_y:
        return route.place(top, cell, terms, snap(x), snap(y + h), mirror=True)
    if flip_x:
        return route.place(top, cell, terms, snap(x + w), snap(y), rot=180, mirror=True)
    return route.place(top, cell, terms, snap(x), snap(y))


def join_span(cell, metal, a, b):
    """Metal between two bars of the same height, across the gap along x."""
    left, right = (a, b) if a.left < b.left else (b, a)
    route.rect(cell, metal, box(left.right - 0.01, max(a.bottom, b.bottom), right.left + 0.01, min(a.top, b.top)))


def stack(cell, bottom, top, x1, y1, x2, y2):
    return route.via_stack(cell, bottom, top, box=box(x1, y1, x2, y2))


def tie_source(cell, terms):
    s, b = terms["S"][1], terms["B"][1]
    route.rect(cell, "Metal1", box(s.left, min(s.top, b.top), s.right, max(s.bottom, b.bottom)))


def diode(cell, terms):
    """Gate to drain at the device's left end, over its first source strip where no drain Metal2 rises."""
    g, d = terms["G"][1], terms["D"][1]
    x = g.left
    route.rect(cell, "Metal1", box(x, min(g.bottom, d.bottom), x + 0.3, max(g.top, d.top)))
    stack(cell, "Metal1", "Metal2", x, d.bottom, x + 0.3, d.top)


def npn_terminals(npn):
    """Collector and base bars (Metal1), emitter centre (Metal1) and emitter plate (Metal2) of the PCell."""
    layout = npn.layout()

    def boxes(name):
        region = db.Region(npn.begin_shapes_rec(route.layer(layout, name)))
        return sorted((route.dbox(polygon.bbox()) for polygon in region.each()), key=lambda b: b.bottom)

    metal1 = boxes("Metal1")
    return {"B": metal1[0], "E1": metal1[1], "C": metal1[-1], "E": boxes("Metal2")[0]}


def guard_ring(cell, outer):
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    frame = db.Region(route.ibox(outer)) - db.Region(route.ibox(inner))
    cell.shapes(route.layer(cell.layout(), "Activ")).insert(frame)
    cell.shapes(route.layer(cell.layout(), "Metal1")).insert(frame)
    implant = db.Region(route.ibox(outer.enlarged(0.18, 0.18))) - db.Region(route.ibox(inner.enlarged(-0.18, -0.18)))
    cell.shapes(route.layer(cell.layout(), "pSD")).insert(implant)

    # Contacts on the ring's centre line, corners included
    centre = outer.enlarged(-RING_WIDTH / 2, -RING_WIDTH / 2)
    points = set()
    for start, end in ((centre.p1, db.DPoint(centre.right, centre.bottom)), (db.DPoint(centre.left, centre.top), centre.p2),
                       (centre.p1, db.DPoint(centre.left, centre.top)), (db.DPoint(centre.right, centre.bottom), centre.p2)):
        span = start.distance(end)
        count = int(span // CONTACT_PITCH) + 1
        for step in range(count + 1):
            point = start + (end - start) * (step / count)
            points.add((snap(point.x), snap(point.y)))
    for x, y in sorted(points):
        route.rect(cell, "Cont", box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))


def build(layout, sizes):
    top = layout.create_cell(CELL)
    cache = {}

    def device(name):
        kind = "nmos" if name in NMOS else "pmos"
        group = sizes[(NMOS if kind == "nmos" else PMOS)[name]]
        key = (kind, group["w"], group["l"], group["ng"])
        if key not in cache:
            if kind == "nmos":
                cache[key] = mos.hv_nmos(layout, group["w"], group["l"], group["ng"], tap="ptap")
            else:
                cache[key] = mos.hv_pmos(layout, group["w"], group["l"], group["ng"])
        return cache[key]

    def width(name):
        return device(name)[1].bbox.width()

    dev = {}

    # Compensation capacitors
    cap_size = sizes["comp_cap"]
    cap = cmim.cmim(layout, cap_size["w"], cap_size["l"])
    cap_width = cap[1].bbox.width()
    # the bottom row sets the width when the capacitors are narrower than it
    total_width = max(2 * cap_width, 1.0 + width("MT") + 1.5 + width("MBP") + 5.0 + width("M7"))
    plate_top = cap[1]["B_plate"][1].top

    # Row 1: tail, its bias diode, second-stage load
    y1 = plate_top + 4.8
    dev["MT"] = put(top, device("MT"), 1.0, y1)
    dev["MBP"] = put(top, device("MBP"), dev["MT"].bbox.right + 1.5, y1)
    dev["M7"] = put(top, device("M7"), total_width - width("M7"), y1)
    if dev["M7"].bbox.left < dev["MBP"].bbox.right + 1.0:
        raise ValueError("row 1 does not fit beside the capacitors")
    centre = snap(dev["MT"].bbox.center().x)
    row1_top = max(dev[name].bbox.top for name in ("MT", "MBP", "M7"))

    # Row 2: the npn row, ABBA with a dummy at each end
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": sizes["pair"]["nx"]})
    if npn is None:
        raise RuntimeError("no npn13G2 PCell in SG13_dev: run with KLAYOUT_PATH set to the kit's klayout folder")
    shape = npn.dbbox()
    pitch = shape.width()
    pins = npn_terminals(npn)
    y2 = snap(row1_top + 1.58)
    yn = snap(y2 + RING_WIDTH + RING_CLEARANCE - shape.bottom)
    xs = [snap(centre + (k - (len(ROW) - 1) / 2) * pitch) for k in range(len(ROW))]
    for x in xs:
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, yn)))
    row = db.DBox(xs[0] + shape.left, yn + shape.bottom, xs[-1] + shape.right, yn + shape.top)
    ring = row.enlarged(RING_CLEARANCE + RING_WIDTH, RING_CLEARANCE + RING_WIDTH)
    guard_ring(top, ring)
    ring_inner = ring.enlarged(-RING_WIDTH, -RING_WIDTH)

    # Row 2, right of the ring: cascode bias and IBF users
    x = ring.right + 1.78
    for name in ROW2:
        dev[name] = put(top, device(name), x, y2)
        x = dev[name].bbox.right + 1.0

    # Row 3: nulling pair outside, cascodes inside, mirrored about the centre line
    y3 = snap(ring.top + 0.5)
    dev["MC2"] = put(top, device("MC2"), centre - 1.0 - width("MC2"), y3)
    dev["MC1"] = put(top, device("MC1"), centre + 1.0, y3, flip_x=True)
    dev["MN2"] = put(top, device("MN2"), dev["MC2"].bbox.left - 1.0 - width("MN2"), y3)
    dev["MN1"] = put(top, device("MN1"), dev["MC1"].bbox.right + 1.0, y3, flip_x=True)
    row3_top = max(dev[name].bbox.top for name in ("MC1", "MC2", "MN1", "MN2"))

    # Row 4: PMOS with drains facing down, one NWell from MP2 to M6
    y4 = snap(row3_top + 0.98)
    dev["MP2"] = put(top, device("MP2"), centre - width("MP2"), y4, flip_y=True)
    dev["MP1"] = put(top, device("MP1"), centre, y4, flip_x=True, flip_y=True)
    dev["M6"] = put(top, device("M6"), dev["MP1"].bbox.right, y4, flip_y=True)
    zero = sizes["zero_res"]
    resistor = rppd.rppd(layout, zero["w"], zero["l"], segments=2)
    rz = put(top, resistor, dev["M6"].bbox.right + 1.0, y4)
    dev["MPC"] = put(top, device("MPC"), rz.bbox.right + 1.5, y4, flip_y=True)
    dev["MPB"] = put(top, device("MPB"), dev["MPC"].bbox.right, y4, flip_y=True)

    def term(name, pin):
        return dev[name][pin][1]

    # Sources on the rails, diodes
    for name in ("MT", "MBP", "M7", "MTY", "MNB", "MBF", "MP1", "MP2", "MPB", "MPC", "M6"):
        tie_source(top, dev[name])
    for name in ("MBP", "MBF", "MD1", "MD2", "MP2", "MPB"):
        diode(top, dev[name])

    # VSS: row 1 rail, left strap, ties of rows 2 and 3
    # Every tie reaches the strap without passing through the guard ring's Metal1, so LVS does not
    # depend on the ring.
    rail = term("MT", "B")
    row3 = term("MN2", "B")
    route.rect(top, "Metal1", box(0, rail.bottom, term("M7", "B").right, rail.top))
    route.rect(top, "Metal1", box(0, rail.bottom, 0.6, row3.top))
    route.rect(top, "Metal1", box(0, ring.bottom, ring.left + 0.01, ring.bottom + RING_WIDTH))
    route.rect(top, "Metal1", box(0, row3.bottom, term("MN1", "B").right, row3.top))
    for x in (row3.left, term("MN1", "B").right - 0.6):
        route.rect(top, "Metal1", box(x, ring.top - RING_WIDTH, x + 0.6, row3.top))
    row2 = term("MD2", "B")
    route.rect(top, "Metal1", box(ring.right - 0.01, row2.bottom, term("MBF", "B").right, row2.top))
    x = snap(term("MBF", "B").right - 0.3)
    stack(top, "Metal1", "Metal3", x - 0.25, row2.bottom, x + 0.25, row2.top)
    stack(top, "Metal1", "Metal3", x - 0.25, rail.bottom, x + 0.25, rail.top)
    route.wire(top, "Metal3", [(x, snap(row2.center().y)), (x, snap(rail.center().y))], 0.5)

    # Dummies: collector, base and emitter shorted, out to the strap and the row 2 ties
    low, high = yn + pins["B"].bottom, yn + pins["C"].top
    route.rect(top, "Metal1", box(ring_inner.left, low, xs[0] + pins["E1"].left + 0.1, high))
    route.rect(top, "Metal1", box(xs[-1] + pins["E1"].right - 0.1, low, ring_inner.right, high))
    route.rect(top, "Metal1", box(0, yn - 0.3, ring_inner.left + 0.01, yn + 0.3))
    x = snap(ring.right + 1.1)
    route.rect(top, "Metal1", box(ring_inner.right - 0.01, yn - 0.3, x + 0.2, yn + 0.3))
    route.rect(top, "Metal1", box(x - 0.2, row2.bottom, x + 0.2, yn + 0.3))

    # Pair: collector and base tracks inside the ring, Q1 on the outer tracks, Q2 on the inner ones
    c_top, b_bottom = yn + pins["C"].top, yn + pins["B"].bottom
    track = {"C2": (c_top + 0.3, c_top + 0.6), "C1": (c_top + 0.9, c_top + 1.2),
             "INN": (b_bottom - 0.6, b_bottom - 0.3), "INP": (b_bottom - 1.2, b_bottom - 0.9)}
    c2_taps = (snap(term("MN2", "D").right - 0.3), snap(term("MC2", "S").left + 0.45))
    c1_taps = (snap(term("MN1", "D").left + 0.3), snap(term("MC1", "S").right - 0.45))
    span = (min(c2_taps + (xs[1],)) - 0.3, max(c1_taps + (xs[4],)) + 0.3)
    for net in ("C1", "C2"):
        lo, hi = track[net]
        route.rect(top, "Metal2", box(span[0], lo, span[1], hi))
    for net in ("INP", "INN"):
        lo, hi = track[net]
        route.rect(top, "Metal2", box(0, lo, xs[4] + 0.5, hi))
    for k in (1, 2, 3, 4):
        collector, base = ("C1", "INP") if ROW[k].startswith("Q1") else ("C2", "INN")
        x = xs[k]
        lo, hi = track[collector]
        route.rect(top, "Metal1", box(x - 0.15, yn + pins["C"].bottom, x + 0.15, hi))
        stack(top, "Metal1", "Metal2", x - 0.15, lo, x + 0.15, hi)
        lo, hi = track[base]
        route.rect(top, "Metal1", box(x - 0.15, lo, x + 0.15, yn + pins["B"].top))
        stack(top, "Metal1", "Metal2", x - 0.15, lo, x + 0.15, hi)

    # Collectors up to the cascodes and the nulling pair
    for net, taps, targets in (("C2", c2_taps, (("MN2", "D"), ("MC2", "S"))), ("C1", c1_taps, (("MN1", "D"), ("MC1", "S")))):
        lo, hi = track[net]
        for x, (name, pin) in zip(taps, targets):
            bar = term(name, pin)
            stack(top, "Metal2", "Metal3", x - 0.25, lo, x + 0.25, hi)
            if pin == "D":
                stack(top, "Metal2", "Metal3", x - 0.25, bar.bottom, x + 0.25, bar.top)
            else:
                stack(top, "Metal1", "Metal3", x - 0.25, bar.bottom, x + 0.25, bar.top)
            route.wire(top, "Metal3", [(x, snap((lo + hi) / 2)), (x, snap(bar.center().y))], 0.4)

    # E: emitter bus, down to the tail's drain, and the cascode shift diode's source
    tail = term("MT", "D")
    ye = snap(yn + pins["E"].center().y)
    route.rect(top, "Metal2", box(xs[1] + pins["E"].left, ye - 0.3, xs[4] + pins["E"].right, ye + 0.3))
    for k in (1, 2, 3, 4):
        x = xs[k]
        stack(top, "Metal2", "Metal3", x - 0.3, ye - 0.3, x + 0.3, ye + 0.3)
        stack(top, "Metal2", "Metal3", x - 0.3, tail.bottom, x + 0.3, tail.top)
        route.wire(top, "Metal3", [(x, ye), (x, snap(tail.center().y))], 0.6)
    source = term("MD2", "S")
    x = snap(source.left + 0.25)
    stack(top, "Metal1", "Metal3", x - 0.25, source.bottom, x + 0.25, source.top)
    stack(top, "Metal2", "Metal3", x - 0.25, tail.bottom, x + 0.25, tail.top)
    route.wire(top, "Metal3", [(x, snap(source.center().y)), (x, snap(tail.center().y))], 0.5)

    # VM: cascode diode's source to the shift diode's gate
    source, gate = term("MD1", "S"), term("MD2", "G")
    x = snap((gate.right + source.left) / 2)
    route.rect(top, "Metal1", box(x - 0.2, source.bottom, source.left + 0.01, source.top))
    route.rect(top, "Metal1", box(x - 0.2, source.bottom, x + 0.2, gate.top))
    route.rect(top, "Metal1", box(gate.right - 0.01, gate.bottom, x + 0.2, gate.top))

    # Bias gate lines
    join_span(top, "Metal1", term("MT", "G"), term("MBP", "G"))
    ibf = term("MNB", "G")
    route.rect(top, "Metal1", box(ibf.left, ibf.bottom, total_width, ibf.top))
    route.rect(top, "Metal1", box(term("MC2", "G").left, term("MC2", "G").bottom, term("MC1", "G").right, term("MC2", "G").top))
    join_span(top, "Metal1", term("MP2", "G"), term("MP1", "G"))
    join_span(top, "Metal1", term("MPC", "G"), term("MPB", "G"))

    # IBF down to the load's gate
    load = term("M7", "G")
    x = snap(load.left + 0.25)
    stack(top, "Metal1", "Metal3", x - 0.25, ibf.bottom, x + 0.25, ibf.top)
    stack(top, "Metal1", "Metal3", x - 0.25, load.bottom, x + 0.25, load.top)
    route.wire(top, "Metal3", [(x, snap(ibf.center().y)), (x, snap(load.center().y))], 0.5)

    # IBP out to the right edge above the bias row
    drain = term("MBP", "D")
    x = snap(drain.right - 0.3)
    y_ibp = snap(max(dev[name].bbox.top for name in ROW2 if dev[name].bbox.right > x) + 0.6)
    stack(top, "Metal2", "Metal3", x - 0.25, drain.bottom, x + 0.25, drain.top)
    stack(top, "Metal1", "Metal3", x - 0.25, y_ibp - 0.17, x + 0.25, y_ibp + 0.17)
    route.wire(top, "Metal3", [(x, snap(drain.center().y)), (x, y_ibp)], 0.5)
    route.rect(top, "Metal1", box(x - 0.25, y_ibp - 0.17, total_width, y_ibp + 0.17))

    # Nulling gates out to the edges
    gate = term("MN2", "G")
    route.rect(top, "Metal1", box(0, gate.bottom, gate.right, gate.top))
    gate = term("MN1", "G")
    route.rect(top, "Metal1", box(gate.left, gate.bottom, total_width, gate.top))

    # EY on Metal4 across row 3, down to the null tail
    y_ey = snap(term("MN2", "S").center().y)
    left, right, drain = term("MN2", "S"), term("MN1", "S"), term("MTY", "D")
    stack(top, "Metal1", "Metal4", left.left, left.bottom, left.left + 0.6, left.top)
    stack(top, "Metal1", "Metal4", right.right - 0.6, right.bottom, right.right, right.top)
    x = snap(drain.center().x)
    stack(top, "Metal2", "Metal3", x - 0.25, drain.bottom, x + 0.25, drain.top)
    stack(top, "Metal3", "Metal4", x - 0.25, y_ey - 0.2, x + 0.25, y_ey + 0.2)
    route.wire(top, "Metal3", [(x, snap(drain.center().y)), (x, y_ey)], 0.5)
    route.wire(top, "Metal4", [(left.left + 0.3, y_ey), (x, y_ey)], 0.4)

    # D2 and N1 between the cascodes and the mirror
    for lower, upper in (("MC2", "MP2"), ("MC1", "MP1")):
        a, b = term(lower, "D"), term(upper, "D")
        middle = snap((max(a.left, b.left) + min(a.right, b.right)) / 2)
        route.rect(top, "Metal2", box(middle - 1.0, a.top - 0.01, middle + 1.0, b.bottom + 0.01))

    # N1 to the output stage's gate and on to RZ
    drain, gate = term("MP1", "D"), term("M6", "G")
    x = snap(drain.right + 0.4)
    route.rect(top, "Metal2", box(drain.right - 0.01, drain.bottom, x + 0.35, drain.top))
    route.rect(top, "Metal1", box(x, drain.bottom, x + 0.35, gate.top))
    route.rect(top, "Metal1", box(x, gate.bottom, gate.left + 0.01, gate.top))
    stack(top, "Metal1", "Metal2", x, drain.bottom, x + 0.35, drain.top)
    head = rz["A"][1]
    route.rect(top, "Metal1", box(gate.right - 0.01, gate.bottom, head.right, gate.top))
    route.rect(top, "Metal1", box(head.left, head.bottom, head.right, gate.top))

    # VCG: cascode gate line, cascode diode and its current source
    line = term("MC2", "G")
    y_vcg = snap(y4 - 0.7)
    stack(top, "Metal1", "Metal3", centre - 0.25, line.bottom, centre + 0.25, line.top)
    stack(top, "Metal3", "Metal4", centre - 0.25, y_vcg - 0.2, centre + 0.25, y_vcg + 0.2)
    route.wire(top, "Metal3", [(centre, snap(line.center().y)), (centre, y_vcg)], 0.5)
    low, high = term("MD1", "D"), term("MPC", "D")
    x = snap((max(low.left, high.left) + min(low.right, high.right)) / 2)
    stack(top, "Metal2", "Metal3", x - 0.25, low.bottom, x + 0.25, low.top)
    stack(top, "Metal2", "Metal3", x - 0.25, high.bottom, x + 0.25, high.top)
    stack(top, "Metal3", "Metal4", x - 0.25, y_vcg - 0.2, x + 0.25, y_vcg + 0.2)
    route.wire(top, "Metal3", [(x, snap(low.center().y)), (x, snap(high.center().y))], 0.5)
    route.wire(top, "Metal4", [(centre, y_vcg), (x, y_vcg)], 0.4)

    # PB: sink drain up to the PMOS bias diode
    low, high = term("MNB", "D"), term("MPB", "D")
    x = snap((max(low.left, high.left) + min(low.right, high.right)) / 2)
    stack(top, "Metal2", "Metal3", x - 0.25, low.bottom, x + 0.25, low.top)
    stack(top, "Metal2", "Metal3", x - 0.25, high.bottom, x + 0.25, high.top)
    route.wire(top, "Metal3", [(x, snap(low.center().y)), (x, snap(high.center().y))], 0.5)

    # VDD: NWell ties of the PMOS row
    join_span(top, "Metal1", term("MP2", "B"), term("MP1", "B"))
    join_span(top, "Metal1", term("MPC", "B"), term("MPB", "B"))
    low, high = term("MP1", "B"), term("M6", "B")
    x = snap(low.right + 0.64)
    route.wire(top, "Metal1", [(low.right - 0.2, snap(low.center().y)), (x, snap(low.center().y)),
                               (x, snap(high.center().y)), (high.left + 0.2, snap(high.center().y))], 0.4)
    low = term("MPC", "B")
    x = snap(low.left - 0.45)
    route.wire(top, "Metal1", [(high.right - 0.25, snap(high.center().y)), (x, snap(high.center().y)),
                               (x, snap(low.center().y)), (low.left + 0.25, snap(low.center().y))], 0.5)

    # Plate exits: OUT from the Metal5 bottom plate, NZ from the TopMetal1 top plate
    head = rz["B"][1]
    x_nz_column = snap(head.right - 0.15)
    x_out_column = snap(x_nz_column - 0.7)
    x_nz = snap(x_nz_column + 3.0)
    exits = (snap(x_out_column - 0.85), snap(term("M7", "D").left + 8.0))

    # Capacitors, moved along x so that both plates lie under the exits
    span_left, span_right = min(exits) - 3.0, max(exits + (x_nz,)) + 3.0
    if span_right - span_left > 2 * cap_width:
        raise ValueError("the plate exits are farther apart than the two capacitors are wide")
    x0 = snap(min(max(0.0, (span_left + span_right) / 2 - cap_width), total_width - 2 * cap_width))
    cs1 = put(top, cap, x0, 0)
    cs2 = put(top, cap, cs1.bbox.right, 0)
    t1, t2 = cs1["T_plate"][1], cs2["T_plate"][1]
    route.rect(top, "TopMetal1", box(t1.right - 1.0, t1.bottom, t2.left + 1.0, t1.top))

    out_pads = []
    for x in exits:
        route.rect(top, "Metal5", box(x - 1.1, plate_top - 1.0, x + 1.1, plate_top + 2.6))
        out_pads.append(stack(top, "Metal3", "Metal5", x - 1.1, plate_top + 0.4, x + 1.1, plate_top + 2.6)["Metal3"])
    pad = box(x_nz - 1.1, plate_top + 0.6, x_nz + 1.1, plate_top + 2.8)
    route.rect(top, "Metal5", pad)
    route.rect(top, "TopMetal1", box(pad.left, t1.top - 0.4, pad.right, pad.top))
    nz_pad = stack(top, "Metal3", "TopMetal1", pad.left, pad.bottom, pad.right, pad.top)["Metal3"]

    # OUT: output stage drain down the side of the core to the plate, load drain straight down
    drain = term("M6", "D")
    x = snap(drain.right - 0.5)
    stack(top, "Metal2", "Metal3", x - 0.25, drain.bottom, x + 0.25, drain.top)
    y_jog = snap(y4 - 0.35)
    y_low = snap(out_pads[0].center().y)
    route.wire(top, "Metal3", [(x, snap(drain.center().y)), (x, y_jog), (x_out_column, y_jog), (x_out_column, y_low)], 0.5)
    drain = term("M7", "D")
    x = snap(out_pads[1].center().x)
    stack(top, "Metal2", "Metal3", x - 0.25, drain.bottom, x + 0.25, drain.top)
    route.wire(top, "Metal3", [(x, snap(drain.center().y)), (x, snap(out_pads[1].center().y))], 0.5)

    # NZ: RZ's far end down to the top plate
    stack(top, "Metal1", "Metal3", head.left, head.bottom, head.right, head.top)
    y_nz = snap(nz_pad.top + 0.6)
    route.wire(top, "Metal3", [(x_nz_column, snap(head.center().y)), (x_nz_column, y_nz), (x_nz, y_nz),
                               (x_nz, snap(nz_pad.center().y))], 0.3)

    # Ports
    for net in ("INP", "INN"):
        lo, hi = track[net]
        route.port(top, "Metal2", box(0, lo, 0.6, hi), net)
    route.port(top, "Metal1", box(0, rail.top + 1.0, 0.6, rail.top + 3.0), "VSS")
    gate = term("MN2", "G")
    route.port(top, "Metal1", box(0, gate.bottom, 0.6, gate.top), "VYN")
    gate = term("MN1", "G")
    route.port(top, "Metal1", box(total_width - 0.6, gate.bottom, total_width, gate.top), "VYP")
    gate = term("MNB", "G")
    route.port(top, "Metal1", box(total_width - 0.6, gate.bottom, total_width, gate.top), "IBF")
    route.port(top, "Metal1", box(total_width - 0.6, y_ibp - 0.17, total_width, y_ibp + 0.17), "IBP")
    drain = term("M7", "D")
    route.port(top, "Metal2", box(drain.right - 0.6, drain.bottom, drain.right, drain.top), "OUT")
    tie = term("M6", "B")
    middle = snap(tie.center().x)
    route.port(top, "Metal1", box(middle - 1.0, tie.bottom, middle + 1.0, tie.top), "VDD")
    return top


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, load_sizes(SIZES))
route.save(layout, top, globals().get("output"))
