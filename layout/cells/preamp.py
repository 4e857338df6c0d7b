# preamp: the feedback row on the left and main_amp on the right, joined by the XP and XN lines. aux_amp
# stands on the lines and the chopper hangs under them, with neg_r below it and clock_gen beside neg_r.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import mos, route  # noqa: E402
from primitives.route import box, put, read_cell, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "preamp"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")
TRACK = 0.5
PORT = 0.6
X_LINE = 1.0  # XP and XN from the row to main_amp; XP is widened from the clock crossings to P's drop
X_LINE_MAX = 3.0
NECK = 1.0  # XP and XN at main_amp's own pin height for the last micron
TAP = 1.0  # Metal3 from the chopper's P and N up to XP and XN
LINE_GAP = 0.6  # chopper to XP
AUX_GAP = 1.6  # XN to aux_amp
A_B_GAP = 1.5  # neg_r to the chopper, bridged on Metal3 and Metal4 by A and B
CLOCK = 0.5
CLOCK_SPACE = 6.0  # IBP's track to the M1B line that rises to aux_amp
CELL_GAP = 3.0  # neg_r to clock_gen, room for CLK and VDD
SUPPLY = 0.6

# Channel under neg_r and clock_gen: centre and width of each line
OUT_LINE = (0.55, 0.5)
VSS_LINE = (1.7, 1.0)
IBP_LINE = (2.85, 0.5)
FLOOR = 3.7  # bottom of neg_r and clock_gen


def term(side, name):
    return side[name][1]


def across(cell, metal, bar, x):
    """Extend a horizontal bar on its own metal to x."""
    route.rect(cell, metal, box(min(bar.left, x), bar.bottom, max(bar.right, x), bar.top))


def build(layout, folder, sizes):
    amp_cell, amp_ports = read_cell(layout, folder, "main_amp")
    row_cell, row_ports = read_cell(layout, folder, "feedback")
    neg_cell, neg_ports = read_cell(layout, folder, "neg_r")
    chop_cell, chop_ports = read_cell(layout, folder, "chopper")
    clock_cell, clock_ports = read_cell(layout, folder, "clock_gen")
    aux_cell, aux_ports = read_cell(layout, folder, "aux_amp")
    bias = sizes["aux_bias"]
    mba_device = mos.hv_nmos(layout, bias["w"], bias["l"], bias["ng"], tap="ptap")
    top = layout.create_cell(CELL)

    # Floorplan across
    # The row is turned so that its X side faces right. neg_r is placed so that the chopper's N and P drops
    # lie equally far from the nearest clock line on either side.
    row_box = row_ports.bbox
    column = row_box.height()
    x_out = snap(column + 1.2)
    x_ref = x_out
    x_ibp = snap(column + 2.6)
    tie_x = column - 0.78
    x_m1b = snap(x_ibp + CLOCK_SPACE)
    x_m1 = snap(x_m1b + 1.2)
    x_aux = snap(x_m1 + 1.2)
    x_mba = snap(x_ibp + 0.5)

    neg_w, chop_w = neg_ports.bbox.width(), chop_ports.bbox.width()
    clock_w = clock_ports.bbox.width()
    m1b_port, m1_port = (clock_w - term(clock_ports, name).center().x for name in ("M1B", "M1"))
    x_neg = snap(x_m1 + CELL_GAP + m1b_port)
    x_chop = snap(x_neg + (neg_w - chop_w) / 2)
    x_clock = snap(x_neg + neg_w + CELL_GAP)
    x_n_drop = snap(x_chop - 1.0 - TAP / 2)
    x_p_drop = snap(x_chop + chop_w + 1.0 + TAP / 2)
    x_vdd_link = snap(x_neg + neg_w + 0.8)
    x_clk = snap(x_clock - 0.9)

    # Gap before main_amp: VDD, then IBP below the lines, VSS and REF, OUT
    right = max(x_clock + clock_w, x_aux + aux_ports.bbox.width())
    x_vdd = snap(right + 1.0)
    x_ibp_up = snap(x_vdd + 1.3)
    x_vss_up = x_ref_down = snap(x_ibp_up + 1.2)
    x_out_up = snap(x_vss_up + 1.2)
    amp_x = snap(x_out_up + 1.2)

    # XP widening
    # XP is as wide as XN where IBP and the clock lines cross it, so that they couple equally to both, and
    # widened from there to P's drop, so that both lines have the same squares from the row to their drops.
    x_neck = snap(x_m1 + CLOCK / 2 + 0.5)
    neck = x_neck - column
    xn_length = x_n_drop - column
    xp_length = x_p_drop - column
    if xn_length <= neck + 2.0:
        raise ValueError("N's drop is too close to the clock crossings")
    xp_width = snap(X_LINE * (xp_length - neck) / (xn_length - neck))
    if xp_width > X_LINE_MAX:
        raise ValueError(f"XP would be {xp_width} um wide beyond the clock crossings")

    # Floorplan up
    # neg_r and clock_gen stand on the channel and the chopper on neg_r. The row is moved up until its XP
    # riser lies on the chopper, and main_amp until its INP track lines up with the riser.
    xp_riser = row_ports["XP"][1]
    riser_top = row_box.right - xp_riser.left
    chop_h, neg_h = chop_ports.bbox.height(), neg_ports.bbox.height()
    # Where neg_r and the chopper are shorter than the row's riser, they stand higher above the channel
    y_neg = snap(max(FLOOR, riser_top - chop_h - neg_h - A_B_GAP - LINE_GAP - xp_width))
    y_chop = snap(y_neg + neg_h + A_B_GAP)
    xp_top = snap(y_chop + chop_h + LINE_GAP + xp_width)
    y_row = snap(xp_top - riser_top)
    if y_row < -0.001:
        raise ValueError("the row would reach below the channel")
    row = route.place(top, row_cell, row_ports, -row_box.bottom, snap(y_row + row_box.right), rot=270)
    amp_y = snap(y_row + row_box.right - xp_riser.center().x - amp_ports["INP"][1].center().y)
    amp = route.place(top, amp_cell, amp_ports, amp_x, amp_y)
    for row_pin, amp_pin in (("XP", "INP"), ("XN", "INN")):
        a, b = row[row_pin][1], amp[amp_pin][1]
        if abs(a.bottom - b.bottom) > 0.001 or abs(a.top - b.top) > 0.001:
            raise ValueError(f"the row's {row_pin} and main_amp's {amp_pin} are not on one line")
    check_left_edge(amp, xp_pin_bottom=snap(row["XP"][1].top - X_LINE), xn_top=snap(row["XN"][1].bottom + X_LINE))

    neg = put(top, (neg_cell, neg_ports), x_neg, y_neg, flip_y=True)
    chop = put(top, (chop_cell, chop_ports), x_chop, y_chop, flip_y=True)
    clock = put(top, (clock_cell, clock_ports), x_clock, y_neg, flip_x=True)
    xp_pin, xn_pin = term(row, "XP"), term(row, "XN")
    xn_top = snap(xn_pin.bottom + X_LINE)
    y_aux = snap(xn_top + AUX_GAP)
    aux = put(top, (aux_cell, aux_ports), x_aux, y_aux)
    y_ref = snap(aux.bbox.top + 2.6)
    height = snap(max(row.bbox.top, y_ref + 3.0))
    width = snap(amp_x + amp_ports.bbox.width())

    # XP and XN from the row to main_amp
    for name, pin_name in (("XP", "INP"), ("XN", "INN")):
        a, b = term(row, name), term(amp, pin_name)
        route.rect(top, "Metal2", box(a.left, a.bottom, b.right, a.top))
    xn_line = route.rect(top, "Metal2", box(column, xn_pin.bottom, amp_x - NECK, xn_top))
    xp_bottom = snap(xp_pin.top - X_LINE)
    route.rect(top, "Metal2", box(column, xp_bottom, amp_x - NECK, xp_pin.top))
    xp_wide = route.rect(top, "Metal2", box(x_neck, xp_pin.top - xp_width, x_p_drop + TAP / 2, xp_pin.top))

    # P and N up to XP and XN
    # The chopper hangs upside down, so CKB lies between each port and its line. Each drop reaches as far
    # below its port as CKB lies above it, so that CK crosses it as CKB does.
    n_port, p_port = term(chop, "N"), term(chop, "P")
    ck, ckb = term(chop, "CK"), term(chop, "CKB")
    for port, x, line in ((n_port, x_n_drop, xn_line), (p_port, x_p_drop, xp_wide)):
        y = snap(port.center().y)
        route.rect(top, "Metal2", box(min(port.left, x - TAP / 2), port.bottom, max(port.right, x + TAP / 2), port.top))
        stack(top, "Metal2", "Metal3", x - TAP / 2, port.bottom, x + TAP / 2, port.top)
        stack(top, "Metal2", "Metal3", x - TAP / 2, line.bottom, x + TAP / 2, line.top)
        reach = snap(y - (ckb.top - y) - 0.2)
        route.rect(top, "Metal3", box(x - TAP / 2, reach, x + TAP / 2, line.top))

    # aux_amp's INP and INN down onto the lines
    # Both taps end at the bottom of XP's narrow line, so each crosses the other line, and both have the
    # same length and the same vias.
    for pin_name, line in (("INP", (xp_bottom, xp_pin.top)), ("INN", (xn_pin.bottom, xn_top))):
        pin = term(aux, pin_name)
        route.rect(top, "Metal3", box(pin.left, xp_bottom, pin.right, pin.top))
        stack(top, "Metal2", "Metal3", pin.left, line[0], pin.right, line[1])

    # RA and RB: a band on Metal3 and Metal4 across the gap from each of neg_r's A and B to the chopper's
    for net in ("A", "B"):
        low, high = term(neg, net), term(chop, net)
        band = box(min(low.left, high.left), low.top, max(low.right, high.right), high.bottom)
        for metal in ("Metal3", "Metal4"):
            route.rect(top, metal, band)
        route.via_stack(top, "Metal3", "Metal4", box=band)

    # M1 and M1B from clock_gen to the chopper's CK and CKB
    # The M1B line takes a step towards M1 on its way up, which makes both lines equally long.
    port_top = clock.bbox.top
    y_ck, y_ckb = snap(ck.center().y), snap(ckb.center().y)
    x_m1_clock, x_m1b_clock = snap(x_clock + m1_port), snap(x_clock + m1b_port)
    step = snap(((x_m1_clock - x_m1b_clock) + (y_ck - y_ckb)) / 2)
    y_step = snap(port_top + 0.5)
    route.wire(top, "Metal3", [(x_m1b_clock, port_top - 0.3), (x_m1b_clock, y_step), (x_m1b_clock + step, y_step),
                               (x_m1b_clock + step, y_ckb)], CLOCK)
    route.wire(top, "Metal3", [(x_m1_clock, port_top - 0.3), (x_m1_clock, y_ck)], CLOCK)
    for line, x in ((ck, x_m1_clock), (ckb, x_m1b_clock + step)):
        stack(top, "Metal2", "Metal3", x - CLOCK / 2, line.bottom, x + CLOCK / 2, line.top)
        route.rect(top, "Metal2", box(line.left, line.bottom, x + CLOCK / 2, line.top))

    # M1 and M1B on to aux_amp
    # They pass through the chopper on its own gate lines and leave at its left edge, because neg_r, the
    # chopper and aux_amp leave no other way round. Each then crosses the lines on Metal3.
    for line, x, pin_name in ((ck, x_m1, "M1"), (ckb, x_m1b, "M1B")):
        pin = term(aux, pin_name)
        left = chop.bbox.left
        route.rect(top, "Metal2", box(x - CLOCK / 2, line.bottom, left + 0.3, line.top))
        stack(top, "Metal2", "Metal3", x - CLOCK / 2, line.bottom, x + CLOCK / 2, line.top)
        route.wire(top, "Metal3", [(x, snap(line.center().y)), (x, snap(pin.center().y))], CLOCK)
        stack(top, "Metal2", "Metal3", x - CLOCK / 2, pin.bottom, x + CLOCK / 2, pin.top)
        route.rect(top, "Metal2", box(x - CLOCK / 2, pin.bottom, pin.right, pin.top))

    # M2 and M2B over to aux_amp's Mod2
    for name, dy in (("M2B", 2.6), ("M2", 3.8)):
        x1 = snap(term(clock, name).center().x)
        x2 = snap(term(aux, name).center().x)
        y = snap(port_top + dy)
        route.wire(top, "Metal3", [(x1, port_top - 0.3), (x1, y)], CLOCK)
        stack(top, "Metal2", "Metal3", x1 - CLOCK / 2, y - CLOCK / 2, x1 + CLOCK / 2, y + CLOCK / 2)
        route.wire(top, "Metal2", [(x1, y), (x2, y)], CLOCK)
        stack(top, "Metal2", "Metal3", x2 - CLOCK / 2, y - CLOCK / 2, x2 + CLOCK / 2, y + CLOCK / 2)
        route.wire(top, "Metal3", [(x2, y), (x2, aux.bbox.bottom + 0.3)], CLOCK)

    # CLK across clock_gen on Metal4 and down beside neg_r. Metal4, because the chopper's M1 and M1B lines
    # run on Metal2 from the chopper to clock_gen's ports at whatever height the chopper stands.
    x1 = snap(term(clock, "CLK").center().x)
    y = snap(port_top + 1.4)
    route.wire(top, "Metal3", [(x1, port_top - 0.3), (x1, y)], CLOCK)
    stack(top, "Metal3", "Metal4", x1 - CLOCK / 2, y - CLOCK / 2, x1 + CLOCK / 2, y + CLOCK / 2)
    route.wire(top, "Metal4", [(x1, y), (x_clk, y)], CLOCK)
    stack(top, "Metal3", "Metal4", x_clk - CLOCK / 2, y - CLOCK / 2, x_clk + CLOCK / 2, y + CLOCK / 2)
    route.wire(top, "Metal3", [(x_clk, y), (x_clk, CLOCK / 2)], CLOCK)

    # Channel from the track column to the gap
    # VSS runs between OUT and IBP on their own metal, Metal2 in the channel and Metal3 up the gap, so that
    # OUT couples no more to IBP than in the track column.
    for (y, w), x1, x2 in ((OUT_LINE, x_out, x_out_up), (VSS_LINE, tie_x, x_vss_up), (IBP_LINE, x_ibp, x_ibp_up)):
        route.rect(top, "Metal2", box(x1 - 0.3, y - w / 2, x2 + 0.3, y + w / 2))
    y, w = VSS_LINE
    stack(top, "Metal1", "Metal2", tie_x - 0.3, y - w / 2, tie_x + 0.3, y + w / 2)
    route.rect(top, "Metal1", box(tie_x - 0.3, y - w / 2, tie_x + 0.3, y_row + 1.0))

    # OUT
    pin = term(row, "OUT")
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_out + 0.25, pin.top))
    stack(top, "Metal2", "Metal3", x_out - 0.25, pin.bottom, x_out + 0.25, pin.top)
    route.wire(top, "Metal3", [(x_out, snap(pin.center().y)), (x_out, TRACK / 2)], TRACK)
    stack(top, "Metal2", "Metal3", x_out - 0.25, OUT_LINE[0] - 0.25, x_out + 0.25, OUT_LINE[0] + 0.25)
    pin = term(amp, "OUT")
    stack(top, "Metal2", "Metal3", x_out_up - 0.25, OUT_LINE[0] - 0.25, x_out_up + 0.25, OUT_LINE[0] + 0.25)
    route.wire(top, "Metal3", [(x_out_up, OUT_LINE[0]), (x_out_up, snap(pin.center().y))], TRACK)
    stack(top, "Metal2", "Metal3", x_out_up - 0.25, pin.bottom, x_out_up + 0.25, pin.top)
    route.rect(top, "Metal2", box(x_out_up - 0.25, pin.bottom, pin.right, pin.top))

    # IBP to neg_r, MBA and main_amp
    iba = term(aux, "IBA")
    y_mba = snap(iba.center().y - mba_device[1]["D"][1].center().y)
    mba = put(top, mba_device, x_mba, y_mba)
    gate = term(mba, "G")
    route.wire(top, "Metal3", [(x_ibp, TRACK / 2), (x_ibp, snap(gate.center().y))], TRACK)
    stack(top, "Metal2", "Metal3", x_ibp - 0.25, IBP_LINE[0] - 0.25, x_ibp + 0.25, IBP_LINE[0] + 0.25)
    nb = term(neg, "NB")
    route.rect(top, "Metal3", box(x_ibp - 0.25, nb.bottom, nb.right, nb.top))
    across(top, "Metal1", gate, x_ibp - 0.3)
    stack(top, "Metal1", "Metal3", x_ibp - 0.3, gate.bottom, x_ibp + 0.3, gate.top)
    pin = term(amp, "IBP")
    stack(top, "Metal2", "Metal3", x_ibp_up - 0.25, IBP_LINE[0] - 0.25, x_ibp_up + 0.25, IBP_LINE[0] + 0.25)
    route.wire(top, "Metal3", [(x_ibp_up, IBP_LINE[0]), (x_ibp_up, snap(pin.center().y))], TRACK)
    stack(top, "Metal2", "Metal3", x_ibp_up - 0.25, pin.bottom, x_ibp_up + 0.25, pin.top)
    route.rect(top, "Metal2", box(x_ibp_up - 0.25, pin.bottom, pin.right, pin.top))

    # IBA
    drain = term(mba, "D")
    x_iba = snap(x_aux - 0.7)
    across(top, "Metal2", drain, x_iba + 0.3)
    stack(top, "Metal1", "Metal2", x_iba - 0.3, drain.bottom, x_iba + 0.3, drain.top)
    route.rect(top, "Metal1", box(x_iba - 0.3, iba.bottom, iba.right, iba.top))

    # VSS from the row's tie strip
    for part, pin_name in ((chop, "VSS"), (neg, "VSS"), (aux, "VSS")):
        pin = term(part, pin_name)
        route.rect(top, "Metal1", box(tie_x, pin.bottom, pin.right, pin.top))
    source, tie = term(mba, "S"), term(mba, "B")
    route.rect(top, "Metal1", box(source.left, min(source.top, tie.top), source.right, max(source.bottom, tie.bottom)))
    route.rect(top, "Metal1", box(tie_x, tie.bottom, tie.left + 0.01, tie.top))
    pin = term(amp, "VSS")
    y, w = VSS_LINE
    rail = clock_rail(clock, "VSS")
    for metal in ("Metal1", "Metal3"):
        route.rect(top, metal, box(x_vss_up - SUPPLY / 2, y - w / 2, x_vss_up + SUPPLY / 2, pin.top))
    for y1, y2 in ((y - w / 2, y + w / 2), (rail.bottom, rail.top), (pin.bottom, pin.top)):
        stack(top, "Metal1", "Metal3", x_vss_up - SUPPLY / 2, y1, x_vss_up + SUPPLY / 2, y2)
    route.rect(top, "Metal1", box(x_vss_up - SUPPLY / 2, pin.bottom, pin.right, pin.top))
    route.rect(top, "Metal1", box(rail.right - 0.5, rail.bottom, x_vss_up, rail.top))

    # VDD
    # neg_r's side strip joins clock_gen's rail, a trunk goes up the gap from the rail, and a line along the
    # top edge joins aux_amp and main_amp.
    rail = clock_rail(clock, "VDD")
    strip = snap(neg.bbox.bottom + 2.0)
    route.rect(top, "Metal1", box(neg.bbox.right - 0.5, strip, x_vdd_link + 0.3, strip + SUPPLY))
    stack(top, "Metal1", "Metal2", x_vdd_link - 0.3, strip, x_vdd_link + 0.3, strip + SUPPLY)
    route.rect(top, "Metal2", box(x_vdd_link - 0.3, strip, x_vdd_link + 0.3, rail.top))
    stack(top, "Metal1", "Metal2", x_vdd_link - 0.3, rail.bottom, x_vdd_link + 0.3, rail.top)
    route.rect(top, "Metal1", box(x_vdd_link - 0.3, rail.bottom, rail.left + 0.5, rail.top))
    route.rect(top, "Metal1", box(rail.right - 0.5, rail.bottom, x_vdd + 0.3, rail.top))
    stack(top, "Metal1", "Metal4", x_vdd - 0.3, rail.bottom, x_vdd + 0.3, rail.top)
    y_top_line = snap(height - 0.9)
    route.wire(top, "Metal4", [(x_vdd, snap(rail.center().y)), (x_vdd, y_top_line)], SUPPLY)
    stack(top, "Metal1", "Metal4", x_vdd - 0.3, y_top_line - SUPPLY / 2, x_vdd + 0.3, y_top_line + SUPPLY / 2)
    pin = term(amp, "VDD")
    route.rect(top, "Metal1", box(pin.left, pin.bottom, pin.right, height))
    x_aux_vdd = snap(x_aux - 1.2)
    route.wire(top, "Metal1", [(x_aux_vdd, y_top_line), (snap(pin.center().x), y_top_line)], SUPPLY)
    pin = term(aux, "VDD")
    route.rect(top, "Metal1", box(x_aux_vdd - 0.3, pin.bottom, pin.right, pin.top))
    stack(top, "Metal1", "Metal2", x_aux_vdd - 0.3, pin.bottom, x_aux_vdd + 0.3, pin.top)
    route.rect(top, "Metal2", box(x_aux_vdd - 0.3, pin.bottom, x_aux_vdd + 0.3, y_top_line + SUPPLY / 2))
    stack(top, "Metal1", "Metal2", x_aux_vdd - 0.3, y_top_line - SUPPLY / 2, x_aux_vdd + 0.3, y_top_line + SUPPLY / 2)

    # REF over aux_amp, down the gap and across main_amp on Metal5
    pin, vyp = term(row, "REF"), term(amp, "VYP")
    y_vyp = snap(vyp.center().y)
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_ref + 0.25, pin.top))
    stack(top, "Metal2", "Metal3", x_ref - 0.25, pin.bottom, x_ref + 0.25, pin.top)
    route.wire(top, "Metal3", [(x_ref, snap(pin.center().y)), (x_ref, y_ref), (x_ref_down, y_ref), (x_ref_down, y_vyp)],
               TRACK)
    pin = term(aux, "REF")
    route.wire(top, "Metal3", [(snap(pin.center().x), pin.top - 0.3), (snap(pin.center().x), y_ref)], TRACK)
    stack(top, "Metal3", "Metal5", x_ref_down - 0.25, y_vyp - 0.25, x_ref_down + 0.25, y_vyp + 0.25)
    route.rect(top, "Metal5", box(x_ref_down - 0.25, vyp.bottom, vyp.right, vyp.top))
    stack(top, "Metal4", "Metal5", vyp.left, vyp.bottom, vyp.right, vyp.top)

    # The offset loop is drawn open (doc/preamp.md): VYN joins REF at the column that brings REF down to VYP,
    # and aux_amp's VY is left unloaded
    vyn = term(amp, "VYN")
    y_vyn = snap(vyn.center().y)
    if not y_vyp <= y_vyn <= y_ref:
        raise ValueError("main_amp's VYN must lie on REF's column between VYP and the REF line")
    stack(top, "Metal1", "Metal3", x_ref_down - 0.25, vyn.bottom, x_ref_down + 0.25, vyn.top)
    route.rect(top, "Metal1", box(x_ref_down - 0.25, vyn.bottom, vyn.right, vyn.top))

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
    route.port(top, "Metal3", box(x_clk - CLOCK / 2, 0, x_clk + CLOCK / 2, 2.0), "CLK")
    route.port(top, "Metal5", box(vyp.left, vyp.bottom, width, vyp.top), "REF")
    pin = term(amp, "IBF")
    route.port(top, "Metal1", box(pin.left, pin.bottom, width, pin.top), "IBF")
    return top


def clock_rail(clock, name):
    """clock_gen's rail of a supply, which runs across the whole cell from its port."""
    pin = term(clock, name)
    return box(clock.bbox.left, pin.bottom, clock.bbox.right, pin.top)


def check_left_edge(amp, xp_pin_bottom, xn_top):
    """The gap before main_amp takes VSS, OUT and IBP from below the lines and VYN and VYP from above."""
    low = [term(amp, name) for name in ("VSS", "OUT")]
    ibp = term(amp, "IBP")
    if ibp.bottom < max(pin.top for pin in low) + 0.5:
        raise ValueError("main_amp's IBP must lie above its VSS and OUT")
    if ibp.top > xp_pin_bottom - 0.5:
        raise ValueError("main_amp's IBP must lie below its INP")
    if min(term(amp, name).bottom for name in ("VYN", "VYP")) < xn_top + 0.5:
        raise ValueError("main_amp's VYN and VYP must lie above its INN")


output = globals().get("output") or os.path.join("build", "gds", f"{CELL}.gds")
layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, os.path.dirname(output), sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, output)
outline = top.dbbox()
print(f"{CELL}: {outline.width():.2f} um x {outline.height():.2f} um, {outline.width() * outline.height():,.0f} um2")
