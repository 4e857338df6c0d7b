# clock_gen: one row of PMOS over NMOS columns around a routing channel, the two RC delay cells mirrored
# about the centre of the row, their resistors below it and the MIMs over the resistors

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import cmim, mos, route, rppd, tech  # noqa: E402
from primitives.route import box, put, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402
from xschem.cells_sch import DELAY_UNITS  # noqa: E402

CELL = "clock_gen"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")

GAP = 1.24  # Activ to Activ between columns: the PMOS wells abut
INSET = 0.15  # outer slots: over the end strips of a single finger
WIRE = 0.2  # Metal3 and Metal4 lines of the channel
GATE_WIRE = 0.22  # Metal1 gate lines, which hold Via1
PAD = 0.74  # Metal2 and Metal3 pads of a stacked via on a line
PORT = 0.6  # tracks and risers of the ports
TRACK_SPACE = 0.25
CHANNEL_MARGIN = 0.7  # drain bars to the centre of the outer tracks
SHORTEST_TRACK = 0.8
BAND = 2.6  # NMOS row to the resistors' implant
BAND_WIRE = 0.3
RES_GAP = 0.82  # poly space between the segments of a chain
RES_SPLIT = 1.0  # between the two chains, and between the two MIMs
PAD_DROP = 0.6  # resistor top to the MIM's top-plate pad
TAB = 2.0  # Metal5 tab from a bottom plate to the VSS rail
SUPPLIES = ("VDD", "VSS")


# Netlist, in the order of xschem/cells_sch.py's clock_gen
def inverter(name, a, y, group="logic"):
    return [(f"M{name}P", "p", f"{group}_p", y, a, "VDD"), (f"M{name}N", "n", f"{group}_n", y, a, "VSS")]


def gate(name, a, y, c, cb):
    return [(f"M{name}P", "p", "logic_p", y, cb, a), (f"M{name}N", "n", "logic_n", y, c, a)]


def nand(name, a, b, y):
    return ([(f"M{name}PA", "p", "latch_p", y, a, "VDD"), (f"M{name}NA", "n", "latch_n", y, a, f"{name}M")],
            [(f"M{name}PB", "p", "latch_p", y, b, "VDD"), (f"M{name}NB", "n", "latch_n", f"{name}M", b, "VSS")])


def nor(name, a, b, y):
    return ([(f"M{name}PA", "p", "latch_p", f"{name}M", a, "VDD"), (f"M{name}NA", "n", "latch_n", y, a, "VSS")],
            [(f"M{name}PB", "p", "latch_p", y, b, f"{name}M"), (f"M{name}NB", "n", "latch_n", y, b, "VSS")])


def driver(side, gate_net):
    return [(f"MD{side}P", "p", "driver_p", f"TOP{side}", gate_net, "VDD"),
            (f"MD{side}N", "n", "driver_n", f"RISE{side}", gate_net, "VSS")]


def columns():
    """(column devices, mirrored) from left to right; each column is a PMOS over an NMOS."""
    l1, l2 = nand("L1", "XB", "M1B", "M1"), nand("L2", "X", "M1", "M1B")
    l3, l4 = nor("L3", "S", "M2", "M2B"), nor("L4", "R", "M2B", "M2")
    left = [inverter("I0", "CLK", "CI"), inverter("IA", "CI", "C"), inverter("I1", "C", "CB"),
            gate("T1", "D", "MA", "CB", "C"), inverter("I2", "MA", "MB"), inverter("I3", "MB", "MF"),
            gate("T2", "MF", "MA", "C", "CB"), gate("T3", "MB", "SA", "C", "CB"), inverter("I4", "SA", "SB")]
    delay_a = [l3[1], l3[0], inverter("I11", "SN", "S"), inverter("I9", "RISEA", "SN", "detector"),
               driver("A", "XB")]
    delay_b = [driver("B", "X"), inverter("I10", "RISEB", "RN", "detector"), inverter("I12", "RN", "R"),
               l4[0], l4[1]]
    right = [inverter("I5", "SB", "SF"), gate("T4", "SF", "SA", "CB", "C"), inverter("I6", "SB", "D"),
             inverter("I7", "SB", "XB"), inverter("I8", "SA", "X"), l1[0], l1[1], l2[0], l2[1]]
    return [(c, False) for c in left + delay_a] + [(c, True) for c in delay_b] + [(c, False) for c in right]


# Delay-cell nets that take the same track on either side of the centre
PAIRS = [("TOPA", "TOPB"), ("RISEA", "RISEB"), ("SN", "RN"), ("S", "R"), ("L3M", "L4M")]
PORT_NETS = ("CLK", "M1", "M1B", "M2", "M2B")


class Access:
    """One connection of a column to its net's track: a line at x and what it joins."""

    def __init__(self, net, x, kind, ends, width=WIRE):
        self.net, self.x, self.kind, self.ends, self.width = net, snap(x), kind, ends, width


def tie_source(cell, terms):
    s, b = terms["S"][1], terms["B"][1]
    route.rect(cell, "Metal1", box(s.left, min(s.top, b.top), s.right, max(s.bottom, b.bottom)))


def via(cell, cut, x, y):
    half = tech.CUT_RULES[cut]["size"] / 2000
    route.rect(cell, cut, box(x - half, y - half, x + half, y + half))


def line_stack(cell, bottom, x, y, top="Metal4"):
    """Vias from bottom up to top at (x, y), with narrow pads along y on the metals in between."""
    metals = tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]
    for lower, upper in zip(metals, metals[1:]):
        via(cell, tech.CUTS[(lower, upper)], x, y)
        if upper != top:
            route.rect(cell, upper, box(x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2))


def bar_stack(cell, x, bar):
    """Via1 and Via2 on a Metal1 source bar at x, with a square Metal2 pad inside the bar."""
    y = snap(bar.center().y)
    via(cell, "Via1", x, y)
    route.rect(cell, "Metal2", box(x - 0.19, y - 0.19, x + 0.19, y + 0.19))
    via(cell, "Via2", x, y)


def plan(placed):
    """Accesses of every column; placed holds (p terms, n terms, nets, mirrored, x range) per column."""
    accesses, gaps = [], {}

    def take_gap(index, user):
        if index in gaps:
            raise ValueError(f"gap {index} wanted by {gaps[index]} and {user}")
        gaps[index] = user

    for index, (p, n, nets, mirrored, (left, right)) in enumerate(placed):
        (_, _, _, pd, pg, ps), (_, _, _, nd, ng, ns) = nets

        # Slots: s0 and s2 over the end strips, s1 between, and the gap beside the column
        slots = [left + INSET, (left + right) / 2, right - INSET]
        if mirrored:
            slots.reverse()
        s0, s1, s2 = slots
        own_gap = index if mirrored else index + 1
        gap_x = right + GAP / 2 if not mirrored else left - GAP / 2

        if pg == ng:
            accesses.append(Access(pg, s0, "gate", [n["G"][1], p["G"][1]]))
        else:
            accesses.append(Access(ng, s0, "gate", [n["G"][1]]))
            accesses.append(Access(pg, s2, "gate", [p["G"][1]]))

        # A transmission gate's sources take s1 across both devices, so its drains meet in the gap.
        if ps == ns and ps not in SUPPLIES:
            accesses.append(Access(ps, s1, "source", [n["S"][1], p["S"][1]]))
            take_gap(own_gap, nets[0][0])
            accesses.append(Access(pd, gap_x, "drain_gap", [n["D"][1], p["D"][1]]))
        else:
            if pd == nd:
                accesses.append(Access(pd, s1, "drain", [n["D"][1], p["D"][1]]))
            else:
                accesses.append(Access(pd, s1, "drain", [p["D"][1]]))
                accesses.append(Access(nd, s2, "drain", [n["D"][1]]))
            for terms, net in ((p, ps), (n, ns)):
                if net not in SUPPLIES:
                    accesses.append(Access(net, s2, "source", [terms["S"][1]]))
    return accesses, gaps


def assign_tracks(accesses):
    """Left-edge assignment of nets to channel tracks; returns {net: track index}, [track width]."""
    spans = {}
    for access in accesses:
        lo, hi, width = spans.get(access.net, (access.x, access.x, WIRE))
        spans[access.net] = (min(lo, access.x), max(hi, access.x), max(width, PORT if access.net in PORT_NETS else WIRE))
    for net, (lo, hi, width) in spans.items():
        if hi - lo < SHORTEST_TRACK:
            middle = (lo + hi) / 2
            spans[net] = (middle - SHORTEST_TRACK / 2, middle + SHORTEST_TRACK / 2, width)
    paired = {a: (a, b) for a, b in PAIRS} | {b: (a, b) for a, b in PAIRS}
    groups, seen = [], set()
    for net in sorted(spans, key=lambda name: spans[name][0]):
        if net in seen:
            continue
        group = paired.get(net, (net,))
        seen.update(group)
        groups.append(group)
    tracks, widths, index = [], [], {}
    for group in groups:
        for k in range(len(tracks) + 1):
            if k == len(tracks):
                tracks.append([])
                widths.append(WIRE)
            clear = all(spans[net][0] > hi + 0.6 or spans[net][1] < lo - 0.6 for net in group for lo, hi in tracks[k])
            if clear:
                for net in group:
                    tracks[k].append(spans[net][:2])
                    index[net] = k
                    widths[k] = max(widths[k], spans[net][2])
                break
    return index, widths, spans


def build(layout, sizes):
    top = layout.create_cell(CELL)
    cache = {}

    def device(kind, group):
        if group not in cache:
            size = sizes[group]
            if kind == "p":
                cache[group] = mos.hv_pmos(layout, size["w"], size["l"], size["ng"])
            else:
                cache[group] = mos.hv_nmos(layout, size["w"], size["l"], size["ng"], tap="ptap")
        return cache[group]

    # Columns along x
    # Each column's PMOS and NMOS share their Activ's left edge; columns on the B side of the delay
    # cells are mirrored so that the two cells are images of each other about the centre gap.
    layout_columns = columns()
    x, spots = 0.0, []
    for devices, mirrored in layout_columns:
        pd = device("p", devices[0][2])
        nd = device("n", devices[1][2])
        width = max(pd[1]["S"][1].width(), nd[1]["S"][1].width())
        spots.append((x, x + width))
        x = snap(x + width + GAP)
    centre_index = next(k for k, (_, mirrored) in enumerate(layout_columns) if mirrored)
    x_centre = snap((spots[centre_index - 1][1] + spots[centre_index][0]) / 2)

    # Rows: NMOS ties on one line at the bottom, PMOS ties on one line at the top
    def placed_at(dev, left, y_tie, kind, mirrored):
        terms = dev[1]
        activ = terms["S"][1]
        flip_y = kind == "p"
        if flip_y:
            y = y_tie - terms.bbox.height() + terms["B"][1].bottom
        else:
            y = y_tie - terms["B"][1].bottom
        offset = activ.left if not mirrored else terms.bbox.width() - activ.right
        return put(top, dev, left - offset, y, flip_x=mirrored, flip_y=flip_y)

    n_top = 0.0
    n_row = []
    for (devices, mirrored), (left, right) in zip(layout_columns, spots):
        dev = device("n", devices[1][2])
        n_row.append(placed_at(dev, left, 0.0, "n", mirrored))
        n_top = max(n_top, n_row[-1]["D"][1].top)

    # Channel tracks
    # The accesses are planned once on blank terminals, since only their x and nets set the tracks,
    # and the tracks set the channel's height and so where the PMOS row goes.
    blank = {"G": ("Metal1", db.DBox()), "S": ("Metal1", db.DBox()), "D": ("Metal2", db.DBox())}
    planned, gaps = plan([(blank, blank, devices, mirrored, spot)
                          for (devices, mirrored), spot in zip(layout_columns, spots)])

    def gap_x(index):
        return snap(spots[index][0] - GAP / 2) if index < len(spots) else snap(spots[-1][1] + GAP / 2)

    names = [devices[0][0] for devices, _ in layout_columns]

    def column(name):
        return names.index(name)

    extra = []
    risers = {"CLK": gap_x(column("MI0P") + 1), "M1": gap_x(column("ML1PB")), "M1B": gap_x(column("ML2PB")),
              "M2B": gap_x(column("ML3PA")), "M2": gap_x(column("ML4PB"))}
    for net, xg in risers.items():
        if xg in [gap_x(k) for k in gaps]:
            raise ValueError(f"the {net} riser meets a transmission gate's drains")
        extra.append(Access(net, xg, "riser", [], PORT))
    drops = {"TOPA": gap_x(column("MDAP")), "TOPB": gap_x(column("MDBP") + 1)}
    for net, xg in drops.items():
        if xg in [gap_x(k) for k in gaps]:
            raise ValueError(f"the {net} drop meets a transmission gate's drains")
        extra.append(Access(net, xg, "drop", []))
    index, widths, spans = assign_tracks(planned + extra)
    track_y, y = [], n_top + CHANNEL_MARGIN - WIRE / 2
    for k, width in enumerate(widths):
        y += (width / 2 if k == 0 else widths[k - 1] / 2 + TRACK_SPACE + width / 2)
        track_y.append(snap(y))
    p_bottom = snap(track_y[-1] + widths[-1] / 2 - WIRE / 2 + CHANNEL_MARGIN)

    # PMOS row above the channel: the lowest drain bar meets p_bottom
    p_tie = snap(p_bottom + max(dev[1]["D"][1].top - dev[1]["B"][1].bottom
                                for dev in (device("p", d[0][2]) for d, _ in layout_columns)))
    p_row = []
    for (devices, mirrored), (left, right) in zip(layout_columns, spots):
        dev = device("p", devices[0][2])
        p_row.append(placed_at(dev, left, p_tie, "p", mirrored))
    cell_top = max(part.bbox.top for part in p_row)
    strip = box(min(part.bbox.left for part in p_row + n_row), min(part.bbox.bottom for part in n_row),
                max(part.bbox.right for part in p_row + n_row), cell_top)

    # Wells and thick oxide across the rows
    nwell = top.dbbox_per_layer(route.layer(layout, "NWell"))
    route.rect(top, "NWell", box(strip.left, nwell.bottom, strip.right, nwell.top))
    route.rect(top, "ThickGateOx", strip)

    # Supplies: ties and grounded sources onto one Metal1 rail a row
    for parts, (devices, _) in zip(zip(p_row, n_row), layout_columns):
        for part, entry in zip(parts, devices):
            if entry[5] in SUPPLIES:
                tie_source(top, part)
    rails = {}
    for net, row in (("VDD", p_row), ("VSS", n_row)):
        tie = row[0]["B"][1]
        rails[net] = route.rect(top, "Metal1", box(strip.left, tie.bottom, strip.right, tie.top))

    # Accesses on the placed terminals
    placed = [(p, n, devices, mirrored, spot) for p, n, (devices, mirrored), spot in zip(p_row, n_row, layout_columns, spots)]
    accesses, _ = plan(placed)
    accesses += extra
    y_top_net = snap(strip.bottom - 0.7)
    y_rise = snap(strip.bottom - 1.5)
    for access in extra:
        access.bottom = y_top_net
    for access in accesses:
        t = track_y[index[access.net]]
        draw(top, access, t, cell_top)

    # Tracks
    for net, k in index.items():
        lo, hi, _ = spans[net]
        width = widths[k] if net in PORT_NETS else WIRE
        end = max(0.15, width / 2 + 0.05)
        route.rect(top, "Metal4", box(lo - end, track_y[k] - width / 2, hi + end, track_y[k] + width / 2))

    # Delay chains below the NMOS row, heads up, mirrored about the centre gap
    res = sizes["delay_res"]
    chain = rppd.rppd(layout, res["w"], snap(res["l"] * DELAY_UNITS), DELAY_UNITS, gap=RES_GAP)
    chain_width, chain_height = chain[1].bbox.width(), chain[1].bbox.height()
    chain_top = snap(strip.bottom - BAND)
    chains = {"A": put(top, chain, x_centre - RES_SPLIT / 2 - chain_width, chain_top - chain_height, flip_y=True),
              "B": put(top, chain, x_centre + RES_SPLIT / 2, chain_top - chain_height, flip_x=True, flip_y=True)}

    # MIMs over the chains, top-plate pad up
    cap = sizes["delay_cap"]
    mim = cmim.cmim(layout, cap["w"], cap["l"], stack="Metal5")
    mim_height = mim[1].bbox.width()  # turned a quarter: the pad side faces the row
    mim_top = snap(chain_top - PAD_DROP)
    y0 = snap(mim_top - mim_height)
    caps = {"A": route.place(top, mim[0], mim[1], snap(x_centre - RES_SPLIT / 2), y0, rot=90),
            "B": route.place(top, mim[0], mim[1], snap(x_centre + RES_SPLIT / 2), y0, rot=90, mirror=True)}

    # Band: TOP on Metal2 to the outer heads, RISE on Metal3 to the inner heads and the top-plate pads
    for side, sign in (("A", -1), ("B", 1)):
        head_top, head_rise = chains[side]["A"][1], chains[side]["B"][1]
        x_drop = drops[f"TOP{side}"]
        x_head = snap(head_top.center().x)
        route.wire(top, "Metal2", [(x_drop, y_top_net), (x_head, y_top_net), (x_head, snap(head_top.center().y))], BAND_WIRE)
        stack(top, "Metal2", "Metal3", x_drop - BAND_WIRE / 2, y_top_net - BAND_WIRE / 2, x_drop + BAND_WIRE / 2, y_top_net + BAND_WIRE / 2)
        stack(top, "Metal1", "Metal2", head_top.left, head_top.bottom, head_top.right, head_top.top)

        drain = [a for a in accesses if a.net == f"RISE{side}" and a.kind == "drain"][0]
        pad = caps[side]["T"][1]
        x_pad = snap(pad.center().x)
        x_rise = snap(head_rise.center().x)
        route.wire(top, "Metal3", [(drain.x, snap(drain.ends[0].center().y)), (drain.x, y_rise)], WIRE)
        route.wire(top, "Metal3", [(x_pad, y_rise), (x_rise, y_rise)], BAND_WIRE)
        route.wire(top, "Metal3", [(drain.x, y_rise), (x_rise, y_rise)], BAND_WIRE)
        route.wire(top, "Metal3", [(x_rise, y_rise), (x_rise, snap(head_rise.center().y))], BAND_WIRE)
        stack(top, "Metal1", "Metal3", head_rise.left, head_rise.bottom, head_rise.right, head_rise.top)
        route.wire(top, "Metal3", [(x_pad, y_rise), (x_pad, snap(pad.center().y))], BAND_WIRE)
        route.via_stack(top, "Metal3", "Metal5", box=pad)

        # Bottom plate to the VSS rail on a Metal5 tab at the plate's outer end
        plate = caps[side]["B_plate"][1]
        edge = plate.left if sign < 0 else plate.right
        rail = rails["VSS"]
        edge = max(edge, rail.left + 0.5) if sign < 0 else min(edge, rail.right - 0.5)
        x1, x2 = sorted((edge - sign * 1.0, edge - sign * (1.0 + TAB)))
        route.rect(top, "Metal5", box(x1, plate.top - 0.5, x2, rail.top))
        stack(top, "Metal1", "Metal5", x1, rail.bottom, x2, rail.top)

    # Ports
    for net, xg in risers.items():
        route.port(top, "Metal3", box(xg - PORT / 2, cell_top - 1.0, xg + PORT / 2, cell_top), net)
    for net, rail in rails.items():
        route.port(top, "Metal1", box(rail.left, rail.bottom, rail.left + 2.0, rail.top), net)

    bbox = top.dbbox()
    top.transform(db.DTrans(db.DVector(-bbox.left, -bbox.bottom)))
    return top


def draw(cell, access, t, cell_top):
    x, w = access.x, access.width
    ends = access.ends
    if access.kind == "gate":
        ys = [snap(bar.center().y) for bar in ends]
        points = [min(ys + [t - 0.05]), max(ys + [t + 0.05])]
        route.wire(cell, "Metal1", [(x, points[0]), (x, points[1])], GATE_WIRE)
        line_stack(cell, "Metal1", x, t)
    elif access.kind in ("drain", "source"):
        ys = [snap(bar.center().y) for bar in ends]
        lo, hi = min(ys + [t]), max(ys + [t])
        route.wire(cell, "Metal3", [(x, snap(lo - 0.05)), (x, snap(hi + 0.05))], WIRE)
        for bar, y in zip(ends, ys):
            if access.kind == "drain":
                via(cell, "Via2", x, y)
            else:
                bar_stack(cell, x, bar)
        via(cell, "Via3", x, t)
    elif access.kind == "drain_gap":
        for bar in ends:
            x1, x2 = sorted((bar.right if x > bar.right else bar.left, x))
            route.rect(cell, "Metal2", box(x1 - (0.1 if x < bar.left else 0.0), bar.bottom, x2 + (0.1 if x > bar.right else 0.0), bar.top))
        ys = [snap(bar.center().y) for bar in ends]
        route.wire(cell, "Metal2", [(x, min(ys)), (x, max(ys))], WIRE)
        line_stack(cell, "Metal2", x, t)
    elif access.kind == "riser":
        route.wire(cell, "Metal3", [(x, snap(t)), (x, snap(cell_top - w / 2))], w)
        route.cut_array(cell, "Via3", route.ibox(box(x - w / 2 + 0.05, t - w / 2 + 0.05, x + w / 2 - 0.05, t + w / 2 - 0.05)))
    elif access.kind == "drop":
        route.wire(cell, "Metal3", [(x, snap(t + 0.05)), (x, access.bottom)], w)
        via(cell, "Via3", x, t)


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, globals().get("output"))
