# neg_r: cross-coupled npn pair in its own guard ring, degenerated to the tail below it, PMOS sources above,
# the hold MIMs over the sources

import math
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import cmim, mos, npn, route, rppd, tech  # noqa: E402
from primitives import npn_geometry as geometry  # noqa: E402
from primitives.route import box, put, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "neg_r"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")

CENTRE_GAP = 2.0  # between the left and right halves of the MOS rows, room for the PG trunk
MNL_GAP = 1.0  # MNL to the tail's halves beside it
SECTION_GAP = 1.5  # between the tail, the resistors, the ring and the PMOS rows
STRAP = 0.6  # source and drain bars of the MOS rows
TIE = 0.5  # the MOS primitive's tie strip
TRUNK = 0.6  # Metal3 of the bias lines PG and NB and of T's drops
PAIR = geometry.PAIR_TRUNK
EDGE = 0.6  # Metal1 supply trunks at the outer edges
EDGE_GAP = 0.5
HEIGHT_GOAL = 80.0  # the tallest outline the fold may give, so that the cell fits beside main_amp
HOLD_STEP = 0.3  # each hold link's Metal5 pad to the bottom plate beside it


def tie_source(cell, terms):
    s, b = terms["S"][1], terms["B"][1]
    route.rect(cell, "Metal1", box(s.left, min(s.top, b.top), s.right, max(s.bottom, b.bottom)))


def fold(fingers, per_row):
    """Finger counts of the rows that a device of this many fingers is folded into, largest first."""
    rows = math.ceil(fingers / per_row)
    base = fingers // rows
    return [base + 1 if k < fingers - base * rows else base for k in range(rows)]


def row_bottoms(heights, flips, tie_offset):
    """Bottom of each row above the first, and the top of the last, for rows stacked upwards.

    Two rows that face their drains together share one drain bar, and two that face their ties
    together have their tie strips touch. The strips are not laid over each other, because rows of
    different length put their tie contacts at different places.
    """
    y, bottoms = 0.0, []
    for index, height in enumerate(heights):
        if index:
            below, above = flips[index - 1], flips[index]
            if not below and above:
                y -= STRAP
            elif below and not above:
                y -= 2 * tie_offset - TIE
        bottoms.append(snap(y))
        y += height
    return bottoms, snap(y)


def tie_offset(device):
    return device[1]["B"][1].center().y - device[1].bbox.bottom


class Rows:
    """One device folded into rows of sub-devices with the same finger width.

    Rows alternate in orientation, so that each pair of rows faces its drain bars together and the
    next pair shares the tie side. Rows are counted from the bottom, or from the top with from_top,
    and the even ones are upright.
    """

    def __init__(self, layout, kind, group, per_row, tap, from_top):
        self.layout, self.kind, self.group, self.tap = layout, kind, group, tap
        self.counts = fold(int(group["ng"]), per_row)
        self.from_top = from_top
        self.cache = {}

    def finger(self):
        total, fingers = round(self.group["w"] * 1000), int(self.group["ng"])
        if total % fingers:
            raise ValueError(f"w = {self.group['w']} um does not split into {fingers} equal fingers")
        return total // fingers

    def device(self, fingers):
        if fingers not in self.cache:
            w = self.finger() * fingers / 1000
            if self.kind == "pmos":
                self.cache[fingers] = mos.hv_pmos(self.layout, w, self.group["l"], fingers, strap=STRAP)
            else:
                self.cache[fingers] = mos.hv_nmos(self.layout, w, self.group["l"], fingers, tap=self.tap, strap=STRAP)
        return self.cache[fingers]

    def flips(self):
        """Orientation of the rows from the bottom up: odd rows are flipped."""
        count = len(self.counts)
        return [(count - 1 - k) % 2 == 1 for k in range(count)] if self.from_top else [k % 2 == 1 for k in range(count)]

    def height(self):
        return self.device(self.counts[0])[1].bbox.height()

    def width(self):
        return self.device(self.counts[0])[1].bbox.width()


def build(layout, sizes):
    top = layout.create_cell(CELL)

    # Parts
    nx = sizes["pair"]["nx"]
    transistor = npn.pcell(layout, nx)
    npn.check_geometry(transistor, nx)
    shape = transistor.dbbox()
    pitch = shape.width()
    pins = npn.terminals(transistor)
    degeneration = sizes["degeneration"]
    resistor = rppd.rppd(layout, degeneration["w"], degeneration["l"])
    sink = mos.hv_nmos(layout, sizes["pbias_sink"]["w"], sizes["pbias_sink"]["l"], sizes["pbias_sink"]["ng"],
                       tap="ptap", strap=STRAP)
    diode_pmos = mos.hv_pmos(layout, sizes["pbias_diode"]["w"], sizes["pbias_diode"]["l"],
                             sizes["pbias_diode"]["ng"], strap=STRAP)
    reach = geometry.RING_REACH
    ring_width = 4 * pitch + 2 * reach
    hold = sizes["hold"]
    cap = cmim.cmim(layout, hold["w"], hold["l"])
    cap_box, top_plate = cap[1]["B_plate"][1], cap[1]["T_plate"][1]
    link = cmim.PAD / 1000
    link_space = tech.METAL_RULES["TopMetal1"]["space"] / 1000
    gap_half = math.ceil((HOLD_STEP + link + link_space - (cap_box.right - top_plate.right)) * 100) / 200
    hold_half = gap_half + cap_box.width()
    if gap_half > pitch - PAIR / 2 or hold_half < pitch + PAIR / 2:
        raise ValueError("the hold capacitors do not cover the A and B trunks")

    # Fold
    # The sources are folded into rows of equal fingers on each side and the tail into half rows
    # beside MNL. Of the folds that keep the cell within HEIGHT_GOAL the narrowest is taken.
    options = []
    source_fingers = int(sizes["source"]["ng"])
    for per_row in range(1, source_fingers + 1):
        sources = Rows(route.new_layout(), "pmos", sizes["source"], per_row, None, False)
        half = CENTRE_GAP / 2 + sources.width()
        half = max(half, ring_width / 2, diode_pmos[1].bbox.width() / 2, sink[1].bbox.width() / 2 + MNL_GAP + 3.0,
                   hold_half)
        tail_per_row = tail_fold(sizes["tail"], half, sink[1].bbox.width())
        if tail_per_row is None:
            continue
        tail = Rows(route.new_layout(), "nmos", sizes["tail"], tail_per_row, "ptap", True)
        tail_height = row_bottoms([tail.height()] * len(tail.counts), tail.flips(), tie_offset(sink))[1]
        source_height = row_bottoms([diode_pmos[1].bbox.height()] + [sources.height()] * len(sources.counts),
                                    [True] + sources.flips(), tie_offset(diode_pmos))[1]
        height = (tail_height + source_height + resistor[1].bbox.height() + shape.height() + 2 * reach
                  + 3 * SECTION_GAP + 2.5)
        options.append((height > HEIGHT_GOAL, half, height, per_row, tail_per_row))
    if not options:
        raise ValueError("no fold of the sources and the tail fits")
    _, half, _, per_row, tail_per_row = min(options)
    sources = Rows(layout, "pmos", sizes["source"], per_row, None, False)
    tail = Rows(layout, "nmos", sizes["tail"], tail_per_row, "ptap", True)
    outer = snap(half + EDGE_GAP + EDGE)

    dev = {}

    # Tail rows, the top one with MNL at its centre
    # Row k from the top is flipped when k is odd: row 0 shows its drain to the resistors above,
    # rows 1 and 2 face their drains together, and so on.
    tail_rows = []
    count = len(tail.counts)
    bottoms, tail_top = row_bottoms([tail.height()] * count, tail.flips(), tie_offset(sink))
    for y, index in zip(bottoms, reversed(range(count))):
        fingers = tail.counts[index]
        part = tail.device((fingers + 1) // 2), tail.device(fingers // 2) if fingers > 1 else None
        flipped = index % 2 == 1
        inner = MNL_GAP + sink[1].bbox.width() / 2 if index == 0 else CENTRE_GAP / 2
        left = put(top, part[0], -inner - part[0][1].bbox.width(), y, flip_x=True, flip_y=flipped)
        right = put(top, part[1], inner, y, flip_y=flipped) if part[1] else None
        tail_rows.append((index, left, right))
        if index == 0:
            dev["MNL"] = put(top, sink, -sink[1].bbox.width() / 2, y)
    tail_rows.reverse()

    def devices_of(row):
        return [part for part in row[1:] if part is not None]

    # Fill ThickGateOx across the rows
    route.rect(top, "ThickGateOx", box(-half, 0.3, half, tail_top - 0.3))

    # Resistors, ring and pair
    re_bottom = snap(tail_top + SECTION_GAP)
    re_height = resistor[1].bbox.height()
    re_width = resistor[1].bbox.width()
    res = {}
    for name, x in (("RE1", -pitch / 2), ("RE2", pitch / 2)):
        res[name] = put(top, resistor, x - re_width / 2, re_bottom, flip_x=(name == "RE2"))
    ring_bottom = snap(re_bottom + re_height + geometry.PAIR_RESISTOR_CLEARANCE + 0.18)
    yn = snap(ring_bottom + reach - shape.bottom)
    xs = [snap((k - 1.5) * pitch) for k in range(4)]
    for x in xs:
        top.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(x, yn)))
    row = db.DBox(xs[0] + shape.left, yn + shape.bottom, xs[-1] + shape.right, yn + shape.top)
    ring = row.enlarged(reach, reach)
    npn.guard_ring(top, ring)
    ring_inner = ring.enlarged(-geometry.RING_WIDTH, -geometry.RING_WIDTH)

    # PMOS: MPD centred above the ring, then the source rows
    y0 = snap(ring.top + SECTION_GAP + 0.5)
    heights = [diode_pmos[1].bbox.height()] + [sources.height()] * len(sources.counts)
    bottoms, pmos_top = row_bottoms(heights, [True] + sources.flips(), tie_offset(diode_pmos))
    dev["MPD"] = put(top, diode_pmos, -diode_pmos[1].bbox.width() / 2, y0, flip_y=True)
    source_rows = []
    for index, (fingers, y) in enumerate(zip(sources.counts, bottoms[1:])):
        part = sources.device(fingers)
        flipped = index % 2 == 1
        left = put(top, part, -CENTRE_GAP / 2 - part[1].bbox.width(), y0 + y, flip_x=True, flip_y=flipped)
        right = put(top, part, CENTRE_GAP / 2, y0 + y, flip_y=flipped)
        source_rows.append((index, left, right))
    pmos_top = snap(y0 + pmos_top)
    well = box(-half, dev["MPD"].bbox.bottom + 0.1, half, pmos_top - 0.1)
    route.rect(top, "NWell", well)
    route.rect(top, "ThickGateOx", well)

    def term(part, pin):
        return part[pin][1]

    # VDD: ties and sources of every PMOS row to the edge trunks and the top rail
    pmos_parts = [dev["MPD"]] + [part for row_ in source_rows for part in row_[1:]]
    for part in pmos_parts:
        tie_source(top, part)
    for side in (-1, 1):
        x1, x2 = sorted((side * outer, side * (outer - EDGE)))
        route.rect(top, "Metal1", box(x1, term(dev["MPD"], "B").bottom, x2, pmos_top + 0.8))
        for part in pmos_parts:
            tie = term(part, "B")
            reach_x = x1 if side < 0 else x2
            if part is dev["MPD"] or (tie.center().x < 0) == (side < 0):
                route.rect(top, "Metal1", box(min(reach_x, tie.left), tie.bottom, max(reach_x, tie.right), tie.top))
    rail = box(-outer, pmos_top, outer, pmos_top + 0.8)
    route.rect(top, "Metal1", rail)

    # VSS: ties and sources of the tail rows and MNL to the edge trunks, which also take the ring
    nmos_parts = [dev["MNL"]] + [part for row_ in tail_rows for part in devices_of(row_)]
    for part in nmos_parts:
        tie_source(top, part)
    for side in (-1, 1):
        x1, x2 = sorted((side * outer, side * (outer - EDGE)))
        route.rect(top, "Metal1", box(x1, 0, x2, ring.top))
        for part in nmos_parts:
            tie = term(part, "B")
            if part is dev["MNL"]:
                continue
            reach_x = x1 if side < 0 else x2
            if (tie.center().x < 0) == (side < 0):
                route.rect(top, "Metal1", box(min(reach_x, tie.left), tie.bottom, max(reach_x, tie.right), tie.top))
        edge = ring.left if side < 0 else ring.right
        route.rect(top, "Metal1", box(min(x1, edge), ring.bottom, max(x2, edge), ring.bottom + geometry.RING_WIDTH))
    mnl_tie = term(dev["MNL"], "B")
    for part in devices_of(tail_rows[0]):
        tie = term(part, "B")
        route.rect(top, "Metal1", box(min(tie.right, mnl_tie.right) - 0.01, tie.bottom,
                                      max(tie.left, mnl_tie.left) + 0.01, tie.top))

    # Dummies: collector, base and emitter shorted to the ring
    low, high = yn + pins["B"].bottom, yn + pins["C"].top
    route.rect(top, "Metal1", box(ring_inner.left - 0.01, low, xs[0] + pins["E1"].left + 0.1, high))
    route.rect(top, "Metal1", box(xs[-1] + pins["E1"].right - 0.1, low, ring_inner.right + 0.01, high))

    # Gate lines: NB across every tail row, PG across every source row
    for index, left, right in tail_rows:
        g = term(left, "G")
        end = term(right, "G").right if right else g.right
        route.rect(top, "Metal1", box(g.left, g.bottom, end, g.top))
    for index, left, right in source_rows:
        g = term(left, "G")
        route.rect(top, "Metal1", box(g.left, g.bottom, term(right, "G").right, g.top))

    # A and B trunks from the top source row down to the bottom edge, each on its own side
    # Both trunks carry the cell's current to the chopper, so they run on Metal3 and Metal4 together.
    trunk = {"A": snap(pitch), "B": snap(-pitch)}
    for net, x in trunk.items():
        end = snap(term(source_rows[-1][2 if net == "A" else 1], "D").center().y)
        for metal in ("Metal3", "Metal4"):
            route.wire(top, metal, [(x, PAIR / 2), (x, end)], PAIR)
        stack(top, "Metal3", "Metal4", x - PAIR / 2, 0, x + PAIR / 2, PAIR)
        for _, left, right in source_rows:
            drain = term(right if net == "A" else left, "D")
            stack(top, "Metal2", "Metal4", x - PAIR / 2, drain.bottom, x + PAIR / 2, drain.top)

    # Hold capacitor over the source rows
    # CH1 (top plate A) stands over B's trunk and CH2 (top plate B) over A's, so each bottom plate
    # drops straight onto its own trunk. Each top plate crosses the gap on TopMetal1 to a pad on the
    # other bottom plate, A's above the middle and B's below it, so that the two links are the same
    # shape turned half a turn.
    rows_bottom = source_rows[0][1].bbox.bottom
    y_hold = snap(max(rows_bottom + PAIR, (rows_bottom + pmos_top - cap_box.height() + PAIR) / 2))
    ch1 = put(top, cap, -gap_half - cap_box.width(), y_hold)
    ch2 = put(top, cap, gap_half, y_hold)
    for part, net in ((ch1, "B"), (ch2, "A")):
        bottom = part["B_plate"][1]
        x = trunk[net]
        stack(top, "Metal4", "Metal5", x - PAIR / 2, bottom.bottom - PAIR, x + PAIR / 2, bottom.bottom)
    rise = snap((link + link_space) / 2 + 0.05)
    middle = snap(ch1["B_plate"][1].center().y)
    for near, far, side in ((ch1, ch2, 1), (ch2, ch1, -1)):
        y = middle + side * rise
        edge = near["B_plate"][1].right if side > 0 else near["B_plate"][1].left
        inner, outer_end = edge + side * HOLD_STEP, edge + side * (HOLD_STEP + link)
        landing = far["B_plate"][1].left if side > 0 else far["B_plate"][1].right
        tab = near["T_plate"][1].right - 1.0 if side > 0 else near["T_plate"][1].left + 1.0
        pad = box(min(inner, outer_end), y - link / 2, max(inner, outer_end), y + link / 2)
        route.rect(top, "Metal5", box(min(inner, landing), pad.bottom, max(inner, landing), pad.top))
        route.rect(top, "TopMetal1", box(min(tab, outer_end), pad.bottom, max(tab, outer_end), pad.top))
        stack(top, "Metal5", "TopMetal1", pad.left, pad.bottom, pad.right, pad.top)

    # Collectors: Q1 (A) and Q2 (B) cross over to the trunks on two tracks above the row
    tracks = geometry.pair_tracks(yn + pins["C"].top)
    riser = geometry.PAIR_RISER / 2
    for name, net, x in (("Q1", "A", xs[1]), ("Q2", "B", xs[2])):
        lo, hi = tracks[net]
        far = trunk[net]
        route.rect(top, "Metal2", box(min(x, far) - PAIR / 2, lo, max(x, far) + PAIR / 2, hi))
        route.rect(top, "Metal1", box(x - riser, yn + pins["C"].bottom, x + riser, hi))
        stack(top, "Metal1", "Metal2", x - riser, lo, x + riser, hi)
        stack(top, "Metal2", "Metal4", far - PAIR / 2, lo, far + PAIR / 2, hi)

    # Bases: Q1's base (B) out to B's trunk on its own side, Q2's (A) to A's
    strap = geometry.PAIR_BASE_STRAP
    b_top = yn + pins["B"].top
    for x, net in ((xs[1], "B"), (xs[2], "A")):
        far = trunk[net]
        overlap = geometry.PAIR_BASE_OVERLAP
        near = x + pins["B"].left + overlap if far < x else x + pins["B"].right - overlap
        x1, x2 = sorted((near, far + (PAIR / 2 if far > x else -PAIR / 2)))
        route.rect(top, "Metal1", box(x1, b_top - strap, x2, b_top))
        stack(top, "Metal1", "Metal4", far - PAIR / 2, b_top - strap, far + PAIR / 2, b_top)

    # Emitters straight down to their resistors' upper heads on Metal4
    half_e = geometry.PAIR_EMITTER / 2
    via_x, via_y = (size / 2 for size in geometry.PAIR_EMITTER_VIA)
    ye = snap(yn + pins["E"].center().y)
    for x, name in ((xs[1], "RE1"), (xs[2], "RE2")):
        head = res[name]["B"][1]
        plate = box(head.left, head.bottom, head.right, head.bottom + geometry.PAIR_HEAD_PLATE)
        route.rect(top, "Metal1", plate)
        stack(top, "Metal2", "Metal4", x - via_x, ye - via_y, x + via_x, ye + via_y)
        stack(top, "Metal1", "Metal4", plate.left, plate.bottom, plate.right, plate.top)
        route.rect(top, "Metal4", box(x - half_e, head.bottom, x + half_e, ye + via_y))

    # T: lower heads joined, down to the drains of the tail rows on two Metal3 drops
    h1, h2 = res["RE1"]["A"][1], res["RE2"]["A"][1]
    x_t = snap(MNL_GAP + sink[1].bbox.width() / 2 + 1.0)
    t_bar = box(min(h1.left, -x_t - TRUNK / 2), h1.bottom - 0.7, max(h2.right, x_t + TRUNK / 2), h1.top)
    route.rect(top, "Metal1", t_bar)
    drains = sorted({(round(term(part, "D").bottom, 3), round(term(part, "D").top, 3))
                     for row_ in tail_rows for part in devices_of(row_)})
    for x in (-x_t, x_t):
        stack(top, "Metal1", "Metal3", x - TRUNK / 2, t_bar.bottom, x + TRUNK / 2, t_bar.top)
        route.wire(top, "Metal3", [(x, snap(t_bar.center().y)), (x, snap(min(lo for lo, _ in drains) + TRUNK / 2))], TRUNK)
        for lo, hi in drains:
            stack(top, "Metal2", "Metal3", x - TRUNK / 2, lo, x + TRUNK / 2, hi)

    # PG: MNL's drain, MPD as a diode and every source gate line on one trunk at the centre
    pg_low = term(dev["MNL"], "D")
    pg_high = term(source_rows[-1][1], "G")
    route.wire(top, "Metal3", [(0, snap(pg_low.center().y)), (0, snap(pg_high.center().y))], TRUNK)
    stack(top, "Metal2", "Metal3", -TRUNK / 2, pg_low.bottom, TRUNK / 2, pg_low.top)
    for part in (dev["MPD"],):
        stack(top, "Metal2", "Metal3", -TRUNK / 2, term(part, "D").bottom, TRUNK / 2, term(part, "D").top)
        stack(top, "Metal1", "Metal3", -TRUNK / 2, term(part, "G").bottom, TRUNK / 2, term(part, "G").top)
    for _, left, _ in source_rows:
        g = term(left, "G")
        stack(top, "Metal1", "Metal3", -TRUNK / 2, g.bottom, TRUNK / 2, g.top)

    # NB: tail gate lines on a Metal3 trunk inside the left supply trunk
    x_nb = snap(-outer + EDGE + 0.6)
    lines = [term(row_[1], "G") for row_ in tail_rows]
    route.wire(top, "Metal3", [(x_nb, snap(min(g.center().y for g in lines))), (x_nb, snap(max(g.center().y for g in lines)))], TRUNK)
    for g in lines:
        route.rect(top, "Metal1", box(x_nb - TRUNK / 2, g.bottom, g.left + 0.01, g.top))
        stack(top, "Metal1", "Metal3", x_nb - TRUNK / 2, g.bottom, x_nb + TRUNK / 2, g.top)
    if abs(term(dev["MNL"], "G").bottom - lines[0].bottom) > 0.001:
        raise ValueError("MNL and the tail need equal finger widths to share one gate line")

    # Ports
    for net, x in trunk.items():
        route.port(top, "Metal3", box(x - PAIR / 2, 0, x + PAIR / 2, PAIR), net)
    g = lines[0]
    route.rect(top, "Metal3", box(-outer, snap(g.center().y) - TRUNK / 2, x_nb, snap(g.center().y) + TRUNK / 2))
    route.port(top, "Metal3", box(-outer, snap(g.center().y) - TRUNK / 2, -outer + 0.6, snap(g.center().y) + TRUNK / 2), "NB")
    route.port(top, "Metal1", box(-outer, 0, -outer + EDGE, 2.0), "VSS")
    route.port(top, "Metal1", box(-1.0, rail.bottom, 1.0, rail.top), "VDD")

    top.transform(db.DTrans(snap(outer), 0))
    return top


def tail_fold(group, half, sink_width):
    """Fingers in each tail row (both halves) that keep the row within the half width, or None."""
    fingers = int(group["ng"])
    probe = route.new_layout()
    finger = round(group["w"] * 1000) // fingers
    for per_row in range(fingers, 0, -1):
        side = (per_row + 1) // 2
        width = mos.hv_nmos(probe, finger * side / 1000, group["l"], side, tap="ptap")[1].bbox.width()
        if MNL_GAP + sink_width / 2 + width <= half:
            return per_row
    return None


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, globals().get("output"))
