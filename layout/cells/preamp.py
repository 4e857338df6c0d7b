# preamp: main_amp with the feedback row standing on its left, and between them the chopper on XP and XN
# with neg_r above it and the clock inverter beside it

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import mos, route, tech  # noqa: E402
from primitives.route import box, read_cell, snap  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "preamp"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")
TRACKS = 4.0  # feedback row to neg_r, room for the OUT, REF and IBP tracks
TRACK = 0.5
PORT = 0.6
X_LINE = 1.0  # XN from the feedback row to the chopper; XP is widened to the same resistance
X_LINE_MAX = 3.0
TAP = 1.0  # Metal3 from the chopper's P and N down to XP and XN
A_B_GAP = 1.5  # chopper to neg_r, bridged on Metal3 and Metal4 by A and B
CLOCK = 0.5
CLOCK_SPACE = 3.0  # CLK's track beside P's drop: closer, CLK would couple more to XP than to XN


def stack(cell, bottom, top, x1, y1, x2, y2):
    return route.via_stack(cell, bottom, top, box=box(x1, y1, x2, y2))


def build(layout, folder, sizes):
    amp_cell, amp_ports = read_cell(layout, folder, "main_amp")
    row_cell, row_ports = read_cell(layout, folder, "feedback")
    neg_cell, neg_ports = read_cell(layout, folder, "neg_r")
    chop_cell, chop_ports = read_cell(layout, folder, "chopper")
    top = layout.create_cell(CELL)

    def term(side, name):
        return side[name][1]

    # Floorplan
    # The row is turned so that its X side faces right, and main_amp is moved along y until its INP
    # track lines up with the row's XP riser. The row's bottom end sets y = 0. neg_r stands in the
    # gap between them, above the chopper, which sits on XN. Right of the chopper come the P drop,
    # the CLK track and the inverter.
    row_box = row_ports.bbox
    column = row_box.height()
    xp = row_ports["XP"][1]
    amp_y = snap(row_box.right - xp.center().x - amp_ports["INP"][1].center().y)
    if amp_y < 0:
        raise ValueError("main_amp would reach below the feedback row")
    row = route.place(top, row_cell, row_ports, -row_box.bottom, row_box.right, rot=270)

    neg_box, chop_box = neg_ports.bbox, chop_ports.bbox
    x_neg = snap(column + TRACKS)
    centre = snap(x_neg + neg_box.width() / 2)
    x_chop = snap(centre - chop_box.width() / 2)
    inp = amp_ports["INP"][1]
    y_xp = (snap(amp_y + inp.bottom), snap(amp_y + inp.top))
    y_xn = (snap(amp_y + amp_ports["INN"][1].bottom), snap(amp_y + amp_ports["INN"][1].top))
    y_chop = snap(y_xn[0] + X_LINE + 0.6)
    chop = route.place(top, chop_cell, chop_ports, x_chop, y_chop)
    y_neg = snap(chop.bbox.top + A_B_GAP)
    neg = route.place(top, neg_cell, neg_ports, x_neg, y_neg)
    height = snap(max(row_box.width(), neg.bbox.top + 0.5))

    inverter_p = sizes["inverter_p"]
    inverter_n = sizes["inverter_n"]
    mip = mos.hv_pmos(layout, inverter_p["w"], inverter_p["l"], inverter_p["ng"])
    mn = mos.hv_nmos(layout, inverter_n["w"], inverter_n["l"], inverter_n["ng"], tap="ptap")
    x_p_drop = snap(chop.bbox.right + 1.0 + TAP / 2)
    x_clock = snap(x_p_drop + TAP / 2 + CLOCK_SPACE + CLOCK / 2)
    x_inverter = snap(x_clock + CLOCK / 2 + 1.2)
    inverter_right = x_inverter + mn[1].bbox.width() + 1.0 + mip[1].bbox.width()
    amp_x = snap(max(neg.bbox.right + 1.5, inverter_right + 2.5))
    amp = route.place(top, amp_cell, amp_ports, amp_x, amp_y)
    for row_pin, amp_pin in (("XP", "INP"), ("XN", "INN")):
        a, b = row[row_pin][1], amp[amp_pin][1]
        if abs(a.bottom - b.bottom) > 0.001 or abs(a.top - b.top) > 0.001:
            raise ValueError(f"the row's {row_pin} and main_amp's {amp_pin} are not on one line")
    width = snap(amp_x + amp_ports.bbox.width())
    x_out = snap(column + 1.2)
    x_ref = x_out  # above the inputs, where OUT's track has ended
    x_ibp = snap(column + 2.6)

    # XP and XN across the gap, wide from the row to the chopper's drops
    # The chopper's current leaves the row through these two lines. XN's drop is nearer the row,
    # so XP is widened until both have the same squares.
    n_port, p_port = term(chop, "N"), term(chop, "P")
    x_n_drop = snap(n_port.left - 1.0 - TAP / 2)
    xn_length = x_n_drop - column
    xp_length = x_p_drop - column
    xp_width = min(X_LINE_MAX, snap(X_LINE * xp_length / xn_length))
    for name, pin_name in (("XP", "INP"), ("XN", "INN")):
        pin = term(row, name)
        route.rect(top, "Metal2", box(pin.left, pin.bottom, term(amp, pin_name).right, pin.top))
    xn_line = route.rect(top, "Metal2", box(column, y_xn[0], x_n_drop + TAP / 2, y_xn[0] + X_LINE))
    xp_line = route.rect(top, "Metal2", box(column, y_xp[1] - xp_width, x_p_drop + TAP / 2, y_xp[1]))
    for port, x, line in ((n_port, x_n_drop, xn_line), (p_port, x_p_drop, xp_line)):
        y = snap(port.center().y)
        route.rect(top, "Metal2", box(min(port.left, x - TAP / 2), port.bottom, max(port.right, x + TAP / 2), port.top))
        stack(top, "Metal2", "Metal3", x - TAP / 2, port.bottom, x + TAP / 2, port.top)
        stack(top, "Metal2", "Metal3", x - TAP / 2, line.bottom, x + TAP / 2, line.top)
        # P's drop reaches as far above P as CKB lies below it, so that CK crosses it as CKB does
        reach = y + (y - term(chop, "CKB").bottom) + 0.2 if port is p_port else port.top
        route.rect(top, "Metal3", box(x - TAP / 2, line.bottom, x + TAP / 2, reach))

    # RA and RB: a band on Metal3 and Metal4 across the gap from each of the chopper's A and B to neg_r's
    for net in ("A", "B"):
        low, high = term(chop, net), term(neg, net)
        band = box(min(low.left, high.left), low.top, max(low.right, high.right), high.bottom)
        for metal in ("Metal3", "Metal4"):
            route.rect(top, metal, band)
        route.via_stack(top, "Metal3", "Metal4", box=band)

    # Inverter beside the chopper: MIN's drain bar on CKB's line, MIP to its right
    ckb, ck = term(chop, "CKB"), term(chop, "CK")
    drain_n = mn[1]["D"][1]
    y_inverter = snap(ckb.center().y - drain_n.center().y)
    min_ = route.place(top, mn[0], mn[1], x_inverter, y_inverter)
    x_mip = snap(min_.bbox.right + 1.0)
    mip_ = route.place(top, mip[0], mip[1], x_mip, y_inverter)
    for device in (min_, mip_):
        s_bar, tie = term(device, "S"), term(device, "B")
        route.rect(top, "Metal1", box(s_bar.left, min(s_bar.top, tie.top), s_bar.right, max(s_bar.bottom, tie.bottom)))
    gate_n, gate_p = term(min_, "G"), term(mip_, "G")
    x_join = snap((min_.bbox.right + mip_.bbox.left) / 2)
    route.rect(top, "Metal1", box(gate_n.left, gate_n.bottom, x_join + 0.15, gate_n.top))
    route.rect(top, "Metal1", box(x_join - 0.15, gate_n.bottom, x_join + 0.15, gate_p.top))
    route.rect(top, "Metal1", box(x_join - 0.15, gate_p.bottom, gate_p.right, gate_p.top))
    d_n, d_p = term(min_, "D"), term(mip_, "D")
    route.rect(top, "Metal2", box(d_n.left, d_n.bottom, x_join + 0.2, d_n.top))
    route.rect(top, "Metal2", box(x_join - 0.2, d_n.bottom, x_join + 0.2, d_p.top))
    route.rect(top, "Metal2", box(x_join - 0.2, d_p.bottom, d_p.right, d_p.top))

    # CLKB from the drains to the chopper, CLK from the bottom edge to the gates and the chopper
    route.rect(top, "Metal2", box(ckb.left, ckb.bottom, d_n.left + 0.01, ckb.top))
    route.wire(top, "Metal3", [(x_clock, 0.25), (x_clock, snap(ck.center().y))], CLOCK)
    stack(top, "Metal2", "Metal3", x_clock - CLOCK / 2, ck.bottom, x_clock + CLOCK / 2, ck.top)
    route.rect(top, "Metal2", box(ck.left, ck.bottom, x_clock + CLOCK / 2, ck.top))
    stack(top, "Metal1", "Metal3", x_clock - CLOCK / 2, gate_n.bottom, x_clock + CLOCK / 2, gate_n.top)
    route.rect(top, "Metal1", box(x_clock, gate_n.bottom, gate_n.left + 0.01, gate_n.top))

    # VSS: the row's tie strip to main_amp, neg_r, the chopper's ring and MIN's tie
    tie_x = column - 0.78
    pin = term(amp, "VSS")
    route.rect(top, "Metal1", box(tie_x, pin.bottom, pin.right, pin.top))
    pin = term(neg, "VSS")
    route.rect(top, "Metal1", box(tie_x, pin.bottom, pin.right, pin.top))
    pin = term(chop, "VSS")
    route.rect(top, "Metal1", box(tie_x, pin.bottom, pin.right, pin.top))
    tie = term(min_, "B")
    route.rect(top, "Metal1", box(chop.bbox.right - 0.9, tie.bottom, tie.right, tie.top))

    # VDD: neg_r's rail over to main_amp's, and down on Metal4 to MIP's tie
    # The drop starts in neg_r's outer VDD trunk, where no drain bar comes near the rail.
    pin, rail = term(amp, "VDD"), term(neg, "VDD")
    if rail.bottom < amp.bbox.top:
        raise ValueError("neg_r's VDD rail lies below the top of main_amp")
    route.rect(top, "Metal1", box(pin.left, pin.bottom, pin.right, height))
    route.rect(top, "Metal1", box(rail.left, rail.bottom, pin.right, rail.top))
    tie = term(mip_, "B")
    x_vdd = snap(neg.bbox.right - 0.3)
    stack(top, "Metal1", "Metal4", x_vdd - 0.3, rail.bottom, x_vdd + 0.3, rail.top)
    stack(top, "Metal1", "Metal4", tie.left, tie.bottom, tie.right, tie.top)
    route.wire(top, "Metal4", [(x_vdd, snap(rail.center().y)), (x_vdd, snap(tie.center().y)),
                               (snap(tie.center().x), snap(tie.center().y))], 0.5)

    # OUT: down the track column to the bottom edge, with a branch into main_amp
    pin = term(row, "OUT")
    y = snap(pin.center().y)
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_out + 0.25, pin.top))
    stack(top, "Metal2", "Metal3", x_out - 0.25, pin.bottom, x_out + 0.25, pin.top)
    route.wire(top, "Metal3", [(x_out, y), (x_out, 0.25)], TRACK)
    pin = term(amp, "OUT")
    stack(top, "Metal2", "Metal3", x_out - 0.25, pin.bottom, x_out + 0.25, pin.top)
    route.rect(top, "Metal2", box(x_out - 0.25, pin.bottom, pin.right, pin.top))

    # IBP: down the track column to the bottom edge, and up to neg_r's NB
    pin, nb = term(amp, "IBP"), term(neg, "NB")
    route.rect(top, "Metal2", box(x_ibp - 0.25, pin.bottom, pin.right, pin.top))
    stack(top, "Metal2", "Metal3", x_ibp - 0.25, pin.bottom, x_ibp + 0.25, pin.top)
    route.wire(top, "Metal3", [(x_ibp, 0.25), (x_ibp, snap(nb.center().y))], TRACK)
    route.rect(top, "Metal3", box(x_ibp - 0.25, nb.bottom, nb.right, nb.top))

    # REF: up the track column, over the chopper on Metal5 to VYN and on across main_amp to VYP
    pin, vyn, vyp = term(row, "REF"), term(amp, "VYN"), term(amp, "VYP")
    y_ref = snap(vyn.center().y)
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_ref + 0.25, pin.top))
    stack(top, "Metal2", "Metal3", x_ref - 0.25, pin.bottom, x_ref + 0.25, pin.top)
    route.wire(top, "Metal3", [(x_ref, snap(pin.center().y)), (x_ref, y_ref)], TRACK)
    stack(top, "Metal3", "Metal5", x_ref - 0.25, y_ref - 0.25, x_ref + 0.25, y_ref + 0.25)
    x_drop = snap(amp_x - 0.5)
    stack(top, "Metal1", "Metal5", x_drop - 0.25, y_ref - 0.25, x_drop + 0.25, y_ref + 0.25)
    route.rect(top, "Metal1", box(x_drop, vyn.bottom, vyn.right, vyn.top))
    stack(top, "Metal4", "Metal5", vyp.left, vyp.bottom, vyp.right, vyp.top)
    route.rect(top, "Metal5", box(x_ref - 0.25, y_ref - 0.2, x_drop, y_ref + 0.2))
    route.rect(top, "Metal5", box(x_drop, vyp.bottom, vyp.right, vyp.top))

    # Ports
    for name in ("INP", "INN"):
        metal, pin = row[name]
        route.port(top, metal, box(0, pin.bottom, pin.right, pin.top), name)
    pin = term(row, "VSS")
    route.port(top, "Metal1", box(pin.left, pin.bottom, pin.right, height), "VSS")
    pin = term(amp, "VDD")
    route.port(top, "Metal1", box(pin.left, height - PORT, pin.right, height), "VDD")
    for name, x in (("OUT", x_out), ("IBP", x_ibp)):
        route.port(top, "Metal3", box(x - 0.25, 0, x + 0.25, PORT), name)
    route.port(top, "Metal3", box(x_clock - CLOCK / 2, 0, x_clock + CLOCK / 2, 2.0), "CLK")
    route.port(top, "Metal5", box(vyp.left, vyp.bottom, width, vyp.top), "REF")
    pin = term(amp, "IBF")
    route.port(top, "Metal1", box(pin.left, pin.bottom, width, pin.top), "IBF")
    return top


output = globals().get("output") or os.path.join("build", "gds", f"{CELL}.gds")
layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, os.path.dirname(output), sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, output)
