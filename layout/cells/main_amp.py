# main_amp: npn input pair in a guarded common-centroid row, hv MOS around it, Miller MIMs below

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import cmim, mos, npn_geometry, route, rppd  # noqa: E402
from primitives.npn import check_geometry, guard_ring, pcell  # noqa: E402
from primitives.npn import terminals as npn_terminals  # noqa: E402
from primitives.npn_geometry import RING_CLEARANCE, RING_WIDTH  # noqa: E402
from primitives.route import box, put, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "main_amp"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")

NMOS = {"MBP": "bias_diode", "MBF": "bias_diode", "MT": "tail", "MTY": "null_tail", "MNB": "pbias_sink",
        "M7": "stage2_load", "MN1": "null_pair", "MN2": "null_pair", "MC1": "cascode", "MC2": "cascode",
        "MD1": "cascode_diode", "MD2": "cascode_shift"}
PMOS = {"MP1": "mirror", "MP2": "mirror", "MPB": "pbias_diode", "MPC": "cascode_source", "M6": "stage2"}

# Longest finger (nm) in a row tied on one side and in a row tied on both sides. LU.a and LU.b keep
# every point of P+ Activ in NWell within 20 um of an ntap and every point of N+ Activ within 20 um
# of a substrate tie, and a row's own tie lies 0.9 um below its fingers.
FINGER_ONE_TIE = 19_000
FINGER_TWO_TIES = 37_000


def fingers(w, ng):
    """Fingers to draw a device with: ng, or the least multiple of ng that keeps each finger within
    FINGER_ONE_TIE. LVS compares the total width, so the extra fingers still match the schematic."""
    total = round(w * 1000)
    if total / ng <= FINGER_ONE_TIE:
        return ng
    for count in range(2 * ng, 100 * ng, ng):
        if total / count <= FINGER_ONE_TIE and total % (count * 10) == 0:
            return count
    raise ValueError(f"no finger count splits {w} um into fingers of at most {FINGER_ONE_TIE / 1000} um")


def join_span(cell, metal, a, b):
    """Metal between two bars of the same height, across the gap along x."""
    left, right = (a, b) if a.left < b.left else (b, a)
    route.rect(cell, metal, box(left.right - 0.01, max(a.bottom, b.bottom), right.left + 0.01, min(a.top, b.top)))


def join_gates(cell, a, b):
    """Metal1 between the gate bars of two neighbours, with a step in the gap where their fingers differ."""
    if abs(a.bottom - b.bottom) < 0.001:
        join_span(cell, "Metal1", a, b)
        return
    left, right = (a, b) if a.left < b.left else (b, a)
    middle = snap((left.right + right.left) / 2)
    y_left, y_right = snap(left.center().y), snap(right.center().y)
    route.wire(cell, "Metal1", [(left.right, y_left), (middle, y_left), (middle, y_right), (right.left, y_right)],
               round(left.height(), 2))


def tie_source(cell, terms):
    s, b = terms["S"][1], terms["B"][1]
    route.rect(cell, "Metal1", box(s.left, min(s.top, b.top), s.right, max(s.bottom, b.bottom)))


def diode(cell, terms):
    """Gate to drain at the device's left end, over its first source strip where no drain Metal2 rises."""
    g, d = terms["G"][1], terms["D"][1]
    x = g.left
    route.rect(cell, "Metal1", box(x, min(g.bottom, d.bottom), x + 0.3, max(g.top, d.top)))
    stack(cell, "Metal1", "Metal2", x, d.bottom, x + 0.3, d.top)


def swap_tracks(cell, x, inner, outer):
    """Two nets change tracks at x. The one on the inner track left of x climbs to the outer track on
    Metal1, the one on the outer track goes down to the inner one on Metal3."""
    step, half = npn_geometry.AMP_SWAP, npn_geometry.AMP_LANDING / 2
    y_in, y_out = snap(sum(inner) / 2), snap(sum(outer) / 2)
    for (lower, upper), ends in ((("Metal1", "Metal2"), ((-step, inner), (step, outer))),
                                 (("Metal2", "Metal3"), ((-step, outer), (step, inner)))):
        for dx, (lo, hi) in ends:
            stack(cell, lower, upper, x + dx - half, lo, x + dx + half, hi)
    width = npn_geometry.AMP_TRACK
    route.wire(cell, "Metal1", [(x - step, y_in), (x, y_in), (x, y_out), (x + step, y_out)], width)
    route.wire(cell, "Metal3", [(x - step, y_out), (x, y_out), (x, y_in), (x + step, y_in)], width)


def mirror_rows(finger):
    """Finger widths (nm) of the mirror's rows, bottom row first.

    Only the bottom row has a single tie: each row above it also has the tie of the row below
    next to its drains.
    """
    for count in range(1, 10):
        base = finger // count // 10 * 10
        rows = [base] * count
        for k in range((finger - base * count) // 10):
            rows[count - 1 - k % count] += 10
        if rows[0] > FINGER_ONE_TIE and count > 1:
            rest = finger - FINGER_ONE_TIE
            base = rest // (count - 1) // 10 * 10
            rows = [FINGER_ONE_TIE] + [base] * (count - 1)
            for k in range((rest - base * (count - 1)) // 10):
                rows[count - 1 - k % (count - 1)] += 10
        if rows[0] <= FINGER_ONE_TIE and max(rows) <= FINGER_TWO_TIES:
            return rows
    raise ValueError(f"mirror fingers of {finger / 1000} um need more than 9 rows")


def build(layout, sizes):
    top = layout.create_cell(CELL)
    cache = {}

    def device(name):
        kind = "nmos" if name in NMOS else "pmos"
        group = sizes[(NMOS if kind == "nmos" else PMOS)[name]]
        key = (kind, group["w"], group["l"], fingers(group["w"], group["ng"]))
        if key not in cache:
            if kind == "nmos":
                cache[key] = mos.hv_nmos(layout, *key[1:], tap="ptap")
            else:
                cache[key] = mos.hv_pmos(layout, *key[1:])
        return cache[key]

    def width(name):
        return device(name)[1].bbox.width()

    def height(name):
        return device(name)[1].bbox.height()

    dev = {}

    # Parts
    cap_size = sizes["comp_cap"]
    cap = cmim.cmim(layout, cap_size["w"], cap_size["l"])
    cap_width = cap[1].bbox.width()
    plate_top = cap[1]["B_plate"][1].top
    zero = sizes["zero_res"]
    resistor = rppd.rppd(layout, zero["w"], zero["l"], segments=2)
    npn = pcell(layout, sizes["pair"]["nx"])
    check_geometry(npn, sizes["pair"]["nx"])
    shape = npn.dbbox()
    pitch = shape.width()
    pins = npn_terminals(npn)

    # Floorplan up the cell, from the device heights
    reach = RING_CLEARANCE + RING_WIDTH
    row_a = ("M7", "MTY", "MNB", "MBF")
    y_a = snap(plate_top + 3.2)
    y_b = snap(y_a + max(height(name) for name in row_a) + 1.58)
    y_ring = snap(y_b + max(height("MT"), height("MBP")) + 1.58)
    yn = snap(y_ring + reach - shape.bottom)
    y_d = snap(yn + shape.top + reach + 0.5)
    row_d_top = y_d + max(height("MC1"), height("MN1"))
    group_bottom = snap(y_b + max(height(name) for name in ("MT", "MBP", "MD2", "MD1")) + 1.0)
    group_height = max(height("M6"), height("MPC"), height("MPB"), resistor[1].bbox.height())
    y_e = snap(max(row_d_top + 0.98, group_bottom + group_height + 1.2))

    # Floorplan across, as offsets from the centre line
    # The tail, the npn row, the cascode row and the mirror are centred on the line. The cascode
    # bias and the output stage sit right of the npn and cascode rows, above the tail.
    names = npn_geometry.amp_row(sizes["pair"]["n"])
    offsets = [(k - (len(names) - 1) / 2) * pitch for k in range(len(names))]
    ring_left, ring_right = offsets[0] + shape.left - reach, offsets[-1] + shape.right + reach
    tail = width("MT")
    cascode, null = width("MC1"), width("MN1")
    row_d_right = 2.0 + cascode + null

    x_dummy = ring_right + 1.1
    x_ey = ring_right + 1.6
    null_source = row_d_right - 0.64
    if ring_right + 1.0 <= null_source <= ring_right + 3.2:
        x_ey = null_source

    # MD2 stands right of the tail and of the emitter drops, at the right end of the emitter rail
    md2_left = max(tail / 2, offsets[-2] + npn_geometry.AMP_EMITTER_DROP / 2) + 1.0
    group_left = max(ring_right + 3.0, row_d_right + 1.5, x_ey + 1.5)
    x_mpc = max(group_left, md2_left + 1.0 + width("MD2") + width("MD1") / 2 - width("MPC") / 2)
    x_vcg = x_mpc + width("MPC") / 2
    x_md1 = x_vcg - width("MD1") / 2
    x_md2 = x_md1 - 1.0 - width("MD2")
    x_mpb = x_mpc + width("MPC")
    x_pb = x_mpb + width("MPB") / 2
    x_rz = x_mpb + width("MPB") + 1.5
    x_m6 = x_rz + resistor[1].bbox.width() + 1.0

    x_mty = x_ey - width("MTY") / 2
    x_m7 = x_mty - 1.0 - width("M7")
    x_mnb = x_pb - width("MNB") / 2
    x_mbf = x_mnb + width("MNB") + 1.0
    if x_mty + width("MTY") + 1.0 > x_mnb:
        raise ValueError("the null tail and the PMOS bias sink overlap in the bottom row")

    core_left = 1.0 + max(row_d_right, tail / 2 + 1.5 + width("MBP"), -x_m7, -ring_left)
    core_right = 1.0 + max(row_d_right, ring_right, x_m6 + width("M6"), x_mbf + width("MBF"))

    # Mirror fold
    # Each mirror device is a column of rows of sub-devices. Long gates are folded into fewer
    # fingers per row when they would make the pair wider than the rest, and the fold with the
    # smallest and squarest outline is taken.
    group = sizes["mirror"]
    fingers_total = int(group["ng"])
    finger = round(group["w"] * 1000) // fingers_total
    if finger * fingers_total != round(group["w"] * 1000) or finger % 10:
        raise ValueError("the mirror's finger width w/ng must be a multiple of 10 nm")

    def mirror_part(target, length, fold):
        return mos.hv_pmos(target, length * (fingers_total // fold) / 1000, group["l"], fingers_total // fold)

    scratch = route.new_layout()
    options = []
    for fold in (1, 2, 4):
        if fingers_total % fold:
            continue
        rows = mirror_rows(finger * fold)
        sample = {length: mirror_part(scratch, length, fold)[1].bbox for length in set(rows)}
        outer = sample[rows[0]].width() + (0.6 if len(rows) > 1 else 0.0) + 1.0
        size_x = max(max(core_left, outer) + max(core_right, outer), 2 * cap_width)
        size_y = y_e + sum(sample[length].height() for length in rows)
        aspect = max(size_x, size_y) / min(size_x, size_y)
        options.append((size_x * size_y * (1 + (aspect - 1) / 2), fold, rows))
    _, fold, rows = min(options)
    parts = {length: mirror_part(layout, length, fold) for length in set(rows)}
    mirror = parts[rows[0]][1].bbox.width()
    outer = mirror + (0.6 if len(rows) > 1 else 0.0) + 1.0

    left, right = max(core_left, outer), max(core_right, outer)
    if left + right < 2 * cap_width:
        extra = 2 * cap_width - left - right
        left, right = left + extra / 2, right + extra / 2
    centre = snap(left)
    total_width = snap(centre + right)

    # Row A: second-stage load and the IBF mirror, gates on one line
    dev["M7"] = put(top, device("M7"), centre + x_m7, y_a)
    dev["MTY"] = put(top, device("MTY"), centre + x_mty, y_a)
    dev["MNB"] = put(top, device("MNB"), centre + x_mnb, y_a)
    dev["MBF"] = put(top, device("MBF"), centre + x_mbf, y_a)
    if len({dev[name]["G"][1].bottom for name in row_a}) > 1:
        raise ValueError("the IBF devices need equal finger widths to share one gate line")

    # Row B: tail and its bias diode, cascode gate stack
    dev["MT"] = put(top, device("MT"), centre - tail / 2, y_b)
    dev["MBP"] = put(top, device("MBP"), dev["MT"].bbox.left - 1.5 - width("MBP"), y_b)
    dev["MD2"] = put(top, device("MD2"), centre + x_md2, y_b)
    dev["MD1"] = put(top, device("MD1"), centre + x_md1, y_b)

    # Row C: the npn row, ABBA repeated, with a dummy at each end
    xs = [snap(centre + offset) for offset in offsets]
    for x in xs:
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, yn)))
    row = db.DBox(xs[0] + shape.left, yn + shape.bottom, xs[-1] + shape.right, yn + shape.top)
    ring = row.enlarged(RING_CLEARANCE + RING_WIDTH, RING_CLEARANCE + RING_WIDTH)
    guard_ring(top, ring)
    ring_inner = ring.enlarged(-RING_WIDTH, -RING_WIDTH)

    # Row D: nulling pair outside, cascodes inside, mirrored about the centre line
    dev["MC2"] = put(top, device("MC2"), centre - 1.0 - cascode, y_d)
    dev["MC1"] = put(top, device("MC1"), centre + 1.0, y_d, flip_x=True)
    dev["MN2"] = put(top, device("MN2"), dev["MC2"].bbox.left - 1.0 - null, y_d)
    dev["MN1"] = put(top, device("MN1"), dev["MC1"].bbox.right + 1.0, y_d, flip_x=True)

    # PMOS bias, RZ and the output stage, right of rows C and D
    dev["MPC"] = put(top, device("MPC"), centre + x_mpc, group_bottom)
    dev["MPB"] = put(top, device("MPB"), centre + x_mpb, group_bottom)
    rz = put(top, resistor, centre + x_rz, y_e - 1.2 - resistor[1].bbox.height(), flip_y=True)
    dev["M6"] = put(top, device("M6"), centre + x_m6, y_e - 1.2 - height("M6"))

    # Row E: the mirror, drains facing down, in rows stacked upwards
    mirror_pairs = []
    y = y_e
    for length in rows:
        part = parts[length]
        mirror_pairs.append((put(top, part, centre - mirror, y, flip_y=True),
                             put(top, part, centre, y, flip_x=True, flip_y=True)))
        y = mirror_pairs[-1][0].bbox.top
    dev["MP2"], dev["MP1"] = mirror_pairs[0]
    total_height = y

    def term(name, pin):
        return dev[name][pin][1]

    # Sources on the rails, diodes
    for name in ("MT", "MBP", "M7", "MTY", "MNB", "MBF", "MPB", "MPC", "M6"):
        tie_source(top, dev[name])
    for name in ("MBP", "MBF", "MD1", "MD2", "MPB"):
        diode(top, dev[name])

    # Mirror rows: gates and ties joined across the centre line, drains and ties at the outer ends
    for left_row, right_row in mirror_pairs:
        tie_source(top, left_row)
        tie_source(top, right_row)
        diode(top, left_row)
        join_span(top, "Metal1", left_row["G"][1], right_row["G"][1])
        join_span(top, "Metal1", left_row["B"][1], right_row["B"][1])
    # Each row's own well stops short of its drain side, so the gap between rows is filled
    for (_, lower), (upper, _) in zip(mirror_pairs, mirror_pairs[1:]):
        well = box(upper.bbox.left, lower.bbox.top - 0.1, lower.bbox.right, lower.bbox.top + 0.7)
        route.rect(top, "NWell", well)
        route.rect(top, "ThickGateOx", well)
    if len(mirror_pairs) > 1:
        for side in (0, 1):
            column = [pair[side] for pair in mirror_pairs]
            edge = column[0].bbox.left - 0.6 if side == 0 else column[0].bbox.right + 0.1
            for part in column:
                drain, tie = part["D"][1], part["B"][1]
                route.rect(top, "Metal2", box(min(edge, drain.right), drain.bottom, max(edge + 0.5, drain.left), drain.top))
                route.rect(top, "Metal1", box(min(edge, tie.right), tie.bottom, max(edge + 0.5, tie.left), tie.top))
            route.rect(top, "Metal2", box(edge, column[0]["D"][1].bottom, edge + 0.5, column[-1]["D"][1].top))
            route.rect(top, "Metal1", box(edge, column[0]["B"][1].bottom, edge + 0.5, column[-1]["B"][1].top))

    # VSS: rails of rows A, B and D, left strap
    # Every tie reaches the strap without passing through the guard ring's Metal1, so LVS does not
    # depend on the ring.
    rail_a, rail_b, rail_d = term("M7", "B"), term("MT", "B"), term("MN2", "B")
    route.rect(top, "Metal1", box(0, rail_a.bottom, term("MBF", "B").right, rail_a.top))
    route.rect(top, "Metal1", box(0, rail_b.bottom, term("MD1", "B").right, rail_b.top))
    route.rect(top, "Metal1", box(0, rail_d.bottom, max(term("MN1", "B").right, x_dummy + centre + 0.2), rail_d.top))
    route.rect(top, "Metal1", box(0, rail_a.bottom, 0.6, rail_d.top))
    route.rect(top, "Metal1", box(0, ring.bottom, ring.left + 0.01, ring.bottom + RING_WIDTH))
    for x in (ring.left, ring.right - RING_WIDTH):
        route.rect(top, "Metal1", box(x, ring.top - RING_WIDTH, x + RING_WIDTH, rail_d.top))

    # Dummies: collector, base and emitter shorted, out to the strap and the row D rail
    low, high = yn + pins["B"].bottom, yn + pins["C"].top
    route.rect(top, "Metal1", box(ring_inner.left, low, xs[0] + pins["E1"].left + 0.1, high))
    route.rect(top, "Metal1", box(xs[-1] + pins["E1"].right - 0.1, low, ring_inner.right, high))
    route.rect(top, "Metal1", box(0, yn - 0.3, ring_inner.left + 0.01, yn + 0.3))
    x = snap(centre + x_dummy)
    route.rect(top, "Metal1", box(ring_inner.right - 0.01, yn - 0.3, x + 0.2, yn + 0.3))
    route.rect(top, "Metal1", box(x - 0.2, yn - 0.3, x + 0.2, rail_d.top))

    # Pair: collector and base tracks inside the ring, the pairs of tracks swapped at the centre
    c_top, b_bottom = yn + pins["C"].top, yn + pins["B"].bottom
    pair = range(1, len(names) - 1)

    def half(k):
        return npn_geometry.amp_half(xs[k] - centre)

    def track(net, side):
        return npn_geometry.amp_track(net, side, c_top, b_bottom)

    riser, landing = npn_geometry.AMP_RISER / 2, npn_geometry.AMP_LANDING / 2
    tap = npn_geometry.AMP_TAP / 2
    swap = npn_geometry.AMP_SWAP
    c2_taps = (snap(term("MN2", "D").right - 0.3), snap(term("MC2", "S").left + 0.45))
    c1_taps = (snap(term("MN1", "D").left + 0.3), snap(term("MC1", "S").right - 0.45))
    reach_c = max(centre - min(c2_taps) + tap, max(c1_taps) - centre + tap, xs[-2] - centre + landing)
    reach_b = xs[-2] - centre + landing
    for nets, left_end, right_end in ((("C1", "C2"), centre - reach_c, centre + reach_c),
                                      (("INN", "INP"), 0, centre + reach_b)):
        for net in nets:
            lo, hi = track(net, "left")
            route.rect(top, "Metal2", box(left_end, lo, centre - swap + landing, hi))
            lo, hi = track(net, "right")
            route.rect(top, "Metal2", box(centre + swap - landing, lo, right_end, hi))
        swap_tracks(top, centre, track(nets[0], "left"), track(nets[1], "left"))
    for k in pair:
        collector, base = ("C1", "INP") if names[k].startswith("Q1") else ("C2", "INN")
        x = xs[k]
        lo, hi = track(collector, half(k))
        route.rect(top, "Metal1", box(x - riser, yn + pins["C"].bottom, x + riser, hi))
        stack(top, "Metal1", "Metal2", x - landing, lo, x + landing, hi)
        lo, hi = track(base, half(k))
        route.rect(top, "Metal1", box(x - riser, lo, x + riser, yn + pins["B"].top))
        stack(top, "Metal1", "Metal2", x - landing, lo, x + landing, hi)

    # Collectors up to the cascodes and the nulling pair, from the outer tracks
    for net, taps, targets in (("C2", c2_taps, (("MN2", "D"), ("MC2", "S"))), ("C1", c1_taps, (("MN1", "D"), ("MC1", "S")))):
        for x, (name, pin) in zip(taps, targets):
            lo, hi = track(net, npn_geometry.amp_half(x - centre))
            bar = term(name, pin)
            stack(top, "Metal2", "Metal3", x - tap, lo, x + tap, hi)
            if pin == "D":
                stack(top, "Metal2", "Metal3", x - tap, bar.bottom, x + tap, bar.top)
            else:
                stack(top, "Metal1", "Metal3", x - tap, bar.bottom, x + tap, bar.top)
            route.wire(top, "Metal3", [(x, snap((lo + hi) / 2)), (x, snap(bar.center().y))], npn_geometry.AMP_COLLECTOR_DROP)

    # E: emitter bus, a drop from every emitter to the rail over the tail's drain, the rail on to the
    # cascode shift diode's source
    tail_drain = term("MT", "D")
    ye = snap(yn + pins["E"].center().y)
    y_tail = snap(tail_drain.center().y)
    bus, drop = npn_geometry.AMP_EMITTER_BUS / 2, npn_geometry.AMP_EMITTER_DROP / 2
    plate = npn_geometry.AMP_EMITTER_VIA / 2
    route.rect(top, "Metal2", box(xs[1] + pins["E"].left, ye - bus, xs[-2] + pins["E"].right, ye + bus))
    for k in pair:
        x = xs[k]
        stack(top, "Metal2", "Metal3", x - plate, ye - plate, x + plate, ye + plate)
        route.wire(top, "Metal3", [(x, ye), (x, y_tail)], npn_geometry.AMP_EMITTER_DROP)
        if tail_drain.left + drop <= x <= tail_drain.right - drop:
            stack(top, "Metal2", "Metal3", x - drop, tail_drain.bottom, x + drop, tail_drain.top)
    source = term("MD2", "S")
    x = snap(source.left + 0.25)
    stack(top, "Metal1", "Metal3", x - 0.25, source.bottom, x + 0.25, source.top)
    rail = [(x, snap(source.center().y)), (x, y_tail), (xs[1], y_tail)]
    route.wire(top, "Metal3", rail, npn_geometry.AMP_EMITTER_RAIL)

    # VM: cascode diode's source to the shift diode's gate
    source, gate = term("MD1", "S"), term("MD2", "G")
    x = snap((gate.right + source.left) / 2)
    route.rect(top, "Metal1", box(x - 0.2, source.bottom, source.left + 0.01, source.top))
    route.rect(top, "Metal1", box(x - 0.2, source.bottom, x + 0.2, gate.top))
    route.rect(top, "Metal1", box(gate.right - 0.01, gate.bottom, x + 0.2, gate.top))

    # Bias gate lines
    join_gates(top, term("MT", "G"), term("MBP", "G"))
    ibf = term("M7", "G")
    route.rect(top, "Metal1", box(ibf.left, ibf.bottom, total_width, ibf.top))
    route.rect(top, "Metal1", box(term("MC2", "G").left, term("MC2", "G").bottom, term("MC1", "G").right, term("MC2", "G").top))
    join_span(top, "Metal1", term("MP2", "G"), term("MP1", "G"))
    join_gates(top, term("MPC", "G"), term("MPB", "G"))

    # Nulling gates out to the edges, VYP on Metal4 over the output stage
    gate = term("MN2", "G")
    route.rect(top, "Metal1", box(0, gate.bottom, gate.right, gate.top))
    gate = term("MN1", "G")
    stack(top, "Metal1", "Metal4", gate.right - 0.5, gate.bottom, gate.right, gate.top)
    y_vyp = snap(gate.center().y)
    route.rect(top, "Metal4", box(gate.right - 0.5, y_vyp - 0.2, total_width, y_vyp + 0.2))

    # EY on Metal4 across row D and down to the null tail, across the emitter rail
    y_ey = snap(term("MN2", "S").center().y)
    left, right, drain = term("MN2", "S"), term("MN1", "S"), term("MTY", "D")
    stack(top, "Metal1", "Metal4", left.left, left.bottom, left.left + 0.6, left.top)
    stack(top, "Metal1", "Metal4", right.right - 0.6, right.bottom, right.right, right.top)
    x = snap(centre + x_ey)
    stack(top, "Metal2", "Metal4", x - 0.25, drain.bottom, x + 0.25, drain.top)
    route.wire(top, "Metal4", [(x, snap(drain.center().y)), (x, y_ey)], 0.5)
    route.wire(top, "Metal4", [(left.left + 0.3, y_ey), (max(x, snap(right.right - 0.3)), y_ey)], 0.4)

    # D2 and N1 between the cascodes and the mirror
    for lower, upper in (("MC2", "MP2"), ("MC1", "MP1")):
        a, b = term(lower, "D"), term(upper, "D")
        middle = snap((max(a.left, b.left) + min(a.right, b.right)) / 2)
        route.rect(top, "Metal2", box(middle - 1.0, a.top - 0.01, middle + 1.0, b.bottom + 0.01))

    # N1: mirror drain on to the output stage's gate and RZ
    bus = term("MP1", "D")
    gate, head = term("M6", "G"), rz["A"][1]
    x = snap(gate.left)
    route.rect(top, "Metal2", box(bus.right - 0.01, bus.bottom, max(bus.right, x + 0.3), bus.top))
    route.rect(top, "Metal1", box(x, gate.bottom, x + 0.3, bus.top))
    stack(top, "Metal1", "Metal2", x, bus.bottom, x + 0.3, bus.top)
    route.rect(top, "Metal1", box(head.left, head.bottom, head.right, bus.top))
    stack(top, "Metal1", "Metal2", head.left, bus.bottom, head.right, bus.top)

    # VCG: cascode gate line, cascode diode and its current source
    line = term("MC2", "G")
    y_vcg = snap(y_e - 0.7)
    stack(top, "Metal1", "Metal3", centre - 0.25, line.bottom, centre + 0.25, line.top)
    stack(top, "Metal3", "Metal4", centre - 0.25, y_vcg - 0.2, centre + 0.25, y_vcg + 0.2)
    route.wire(top, "Metal3", [(centre, snap(line.center().y)), (centre, y_vcg)], 0.5)
    low, high = term("MD1", "D"), term("MPC", "D")
    x = snap(centre + x_vcg)
    stack(top, "Metal2", "Metal3", x - 0.25, low.bottom, x + 0.25, low.top)
    stack(top, "Metal2", "Metal3", x - 0.25, high.bottom, x + 0.25, high.top)
    stack(top, "Metal3", "Metal4", x - 0.25, y_vcg - 0.2, x + 0.25, y_vcg + 0.2)
    route.wire(top, "Metal3", [(x, snap(low.center().y)), (x, y_vcg)], 0.5)
    route.wire(top, "Metal4", [(centre, y_vcg), (x, y_vcg)], 0.4)

    # PB: sink drain up to the PMOS bias diode
    low, high = term("MNB", "D"), term("MPB", "D")
    x = snap(centre + x_pb)
    stack(top, "Metal2", "Metal3", x - 0.25, low.bottom, x + 0.25, low.top)
    stack(top, "Metal2", "Metal3", x - 0.25, high.bottom, x + 0.25, high.top)
    route.wire(top, "Metal3", [(x, snap(low.center().y)), (x, snap(high.center().y))], 0.5)

    # VDD: PMOS bias and output stage ties up to the mirror's bottom ties
    join_span(top, "Metal1", term("MPC", "B"), term("MPB", "B"))
    rail = term("MP1", "B")
    y_rail = snap(rail.center().y)
    risers = [snap(term(name, "B").left + 0.3) for name in ("MPC", "M6")]
    route.rect(top, "Metal1", box(rail.right - 0.01, rail.bottom, max(rail.right, max(risers) + 0.3), rail.top))
    for x, name in zip(risers, ("MPC", "M6")):
        tie = term(name, "B")
        stack(top, "Metal1", "Metal3", x - 0.25, tie.bottom, x + 0.25, tie.top)
        stack(top, "Metal1", "Metal3", x - 0.25, rail.bottom, x + 0.25, rail.top)
        route.wire(top, "Metal3", [(x, snap(tie.center().y)), (x, y_rail)], 0.5)

    # Plate exits: OUT from the Metal5 bottom plate, NZ from the TopMetal1 top plate
    x_out_load = snap(term("M7", "D").right - 0.5)
    x_out = snap(term("M6", "D").right - 0.5)
    x_nz = snap(rz["B"][1].center().x)
    exits = (x_out_load, x_out)

    # Capacitors, moved along x so that both plates lie under the exits
    span_left, span_right = min(exits + (x_nz,)) - 3.0, max(exits + (x_nz,)) + 3.0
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

    # OUT: both drains straight down to the plate
    for name, x, landing in (("M7", x_out_load, out_pads[0]), ("M6", x_out, out_pads[1])):
        drain = term(name, "D")
        stack(top, "Metal2", "Metal3", x - 0.25, drain.bottom, x + 0.25, drain.top)
        route.wire(top, "Metal3", [(x, snap(drain.center().y)), (x, snap(landing.center().y))], 0.5)

    # NZ: RZ's far end down to the top plate
    head = rz["B"][1]
    stack(top, "Metal1", "Metal3", head.left, head.bottom, head.right, head.top)
    route.wire(top, "Metal3", [(x_nz, snap(head.center().y)), (x_nz, snap(nz_pad.center().y))], 0.5)

    # Ports
    for net in ("INP", "INN"):
        lo, hi = track(net, "left")
        route.port(top, "Metal2", box(0, lo, 0.6, hi), net)
    route.port(top, "Metal1", box(0, rail_a.top + 1.0, 0.6, rail_a.top + 3.0), "VSS")
    gate = term("MN2", "G")
    route.port(top, "Metal1", box(0, gate.bottom, 0.6, gate.top), "VYN")
    route.port(top, "Metal4", box(total_width - 0.6, y_vyp - 0.2, total_width, y_vyp + 0.2), "VYP")
    route.port(top, "Metal1", box(total_width - 0.6, ibf.bottom, total_width, ibf.top), "IBF")
    for name, net in (("MBP", "IBP"), ("M7", "OUT")):
        drain = term(name, "D")
        route.rect(top, "Metal2", box(0, drain.bottom, drain.left + 0.01, drain.top))
        route.port(top, "Metal2", box(0, drain.bottom, 0.6, drain.top), net)
    tie = mirror_pairs[-1][1]["B"][1]
    route.port(top, "Metal1", box(centre - 1.0, tie.bottom, centre + 1.0, total_height), "VDD")
    return top


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, globals().get("output"))
