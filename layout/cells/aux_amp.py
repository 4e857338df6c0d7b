# aux_amp: Mod1 and the PMOS pair on the left, the loads under the two filter chains in the middle, Mod2 and
# the integrator on the right, with CF1 and CF2 over the middle between the two halves of CFa

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "xschem"))
from cells_sch import FILTER_UNITS  # noqa: E402
from primitives import cmim, mos, route, rppd, tech  # noqa: E402
from primitives.route import box, put, read_cell, snap, stack  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

CELL = "aux_amp"
SIZES = globals().get("sizes") or os.path.join(ROOT, "design", "sizes.toml")

CAP_GAP = 1.0  # Metal5 between CF1/CF2 and the halves of CFa
PAIR_GAP = 1.0  # between the two halves of each MOS pair
LOAD_GAP = 2.0
INT_GAP = 2.0
MIRROR_GAP = 0.6  # M7's NWell to the mirror's ties, NW.f1 with the mirror's own oxide margin
RES_GAP = 1.5  # between the two filter chains
RES_SPACE = 0.82  # poly to poly within a chain, the SalBlock minimum
WELL_GAP = 2.0  # NWell of one net to the NWell of another
TRACK = 0.5
STEP = 1.5  # pitch of the tracks in the channels
EDGE = 3.5  # left edge to Mod1: M1, M1B and GP leave on this side
PORT = 0.6


def term(part, pin):
    return part[pin][1]


def reach(cell, metal, bar, x):
    """Extend a horizontal bar on its own metal to x."""
    route.rect(cell, metal, box(min(bar.left, x), bar.bottom, max(bar.right, x), bar.top))


def tie_source(cell, part):
    s, b = term(part, "S"), term(part, "B")
    if s.width() > s.height():
        route.rect(cell, "Metal1", box(s.left, min(s.top, b.top), s.right, max(s.bottom, b.bottom)))
    else:
        route.rect(cell, "Metal1", box(min(s.right, b.right), s.bottom, max(s.left, b.left), s.top))


def bridge(cell, metal, left, right):
    """Join two horizontal bars at the same height across the gap between them."""
    route.rect(cell, metal, box(left.right - 0.01, max(left.bottom, right.bottom), right.left + 0.01,
                                min(left.top, right.top)))


def pair(top, device, centre, y, gap, flip_y):
    """Two devices mirrored about x = centre, the left one flipped; returns (left, right)."""
    width = device[1].bbox.width()
    left = put(top, device, centre - gap / 2 - width, y, flip_x=True, flip_y=flip_y)
    right = put(top, device, centre + gap / 2, y, flip_y=flip_y)
    return left, right


def upright_pair(top, device, centre, y, gap):
    """Two devices stood on end and mirrored about x = centre, drains outward and ties inward;
    returns (left, right)."""
    cell, terms = device
    left = route.place(top, cell, terms, snap(centre - gap / 2), y, rot=90)
    right = route.place(top, cell, terms, snap(centre + gap / 2), y, rot=90, mirror=True)
    return left, right


def well(top, parts):
    outline = db.DBox()
    for part in parts:
        outline += part.bbox
    route.rect(top, "NWell", box(outline.left, outline.bottom, outline.right, outline.top))
    return outline


def build(layout, folder, sizes):
    top = layout.create_cell(CELL)
    chop_cell, chop_ports = read_cell(layout, folder, "chopper")
    chop_w, chop_h = chop_ports.bbox.width(), chop_ports.bbox.height()

    # Parts
    def device(group, kind, **options):
        entry = sizes[group]
        return mos.mos(layout, kind, entry["w"], entry["l"], entry["ng"], **options)

    m1 = device("pair", "pmos")
    m3 = device("load", "nmos", tap="ptap")
    m7 = device("source", "pmos")
    mt = device("tail", "pmos")
    mpb = device("bias_diode", "pmos")
    mti = device("int_tail", "pmos")
    mi = device("int_pair", "pmos")
    mm = device("int_mirror", "nmos", tap="ptap")
    unit = sizes["filter_res"]
    chain = rppd.rppd(layout, unit["w"], snap(unit["l"] * FILTER_UNITS), FILTER_UNITS, gap=RES_SPACE)
    big = cmim.cmim(layout, sizes["int_cap"]["w"], sizes["int_cap"]["l"])
    small = cmim.cmim(layout, sizes["filter_cap"]["w"], sizes["filter_cap"]["l"], stack="Metal2")
    big_w, big_h = big[1].bbox.width(), big[1].bbox.height()
    small_w, small_h = small[1].bbox.width(), small[1].bbox.height()
    chain_w, chain_h = chain[1].bbox.width(), chain[1].bbox.height()
    load_w, load_h = m3[1].bbox.width(), m3[1].bbox.height()

    # Floorplan
    # The middle column (loads, chains, CF1 and CF2) is centred on xc. The left side must hold Mod1 and
    # three channel tracks, the Metal5 level the left half of CFa beside CF1 and CF2.
    x_mod1 = EDGE
    x_gn = snap(x_mod1 + chop_w + 1.0)
    x_da = snap(x_gn + STEP)
    x_db = snap(x_da + STEP)
    res_half = RES_GAP / 2 + chain_w
    xc = snap(max(x_db + 1.0 + res_half, big_w + CAP_GAP + small_w / 2,
                  0.8 + mpb[1].bbox.width() + 0.6 + mt[1].bbox.width() + 3.3 + res_half))
    res_left, res_right = snap(xc - res_half), snap(xc + res_half)
    x_fnv = snap(res_right + 0.8)
    x_fpv = snap(x_fnv + 1.2)
    x_in = snap(x_fpv + 1.2)
    x_mod2 = snap(x_in + 1.0)
    xr = snap(x_mod2 + chop_w / 2)
    x_ip = snap(x_mod2 + chop_w + 1.0)
    x_ck = snap(x_ip + STEP)
    x_ckb = snap(x_ck + STEP)
    x_mti = snap(x_ckb + 1.2)
    mti_w, mti_l = mti[1].bbox.height(), mti[1].bbox.width()

    # Mod1 turned half a turn, so that INP and INN leave at the bottom edge and M1, M1B and GP on the left
    mod1 = route.place(top, chop_cell, chop_ports, x_mod1 + chop_w, chop_h, rot=180)
    mod2 = route.place(top, chop_cell, chop_ports, x_mod2, 0)

    # Input pair over Mod1, drains down, in an NWell of its own at T
    y_pair = snap(chop_h + 1.6)
    x_pair = snap(x_mod1 + chop_w / 2)
    m1a, m1b = pair(top, m1, x_pair, y_pair, PAIR_GAP, True)
    pair_box = well(top, (m1a, m1b))

    # MPB and MT above the pair, ties up to VDD
    y_bias = snap(pair_box.top + WELL_GAP)
    x_mpb = 0.8
    mpb_ = put(top, mpb, x_mpb, y_bias, flip_y=True)
    mt_ = put(top, mt, snap(mpb_.bbox.right + 0.6), y_bias, flip_y=True)
    bias_box = well(top, (mpb_, mt_))

    # Loads, M3 under M5, A side mirrored to the left
    m3a, m3b = pair(top, m3, xc, 0, LOAD_GAP, False)
    y_m5 = snap(load_h + 0.6)
    m5a, m5b = pair(top, m3, xc, y_m5, LOAD_GAP, False)
    loads_top = m5a.bbox.top

    # Filter chains: FP and FN at the outer ends, REF where they meet
    y_res = snap(loads_top + 0.8)
    rla = put(top, chain, res_left, y_res)
    rlb = put(top, chain, snap(xc + RES_GAP / 2), y_res, flip_x=True)

    # Right side: M7B and M7A over Mod2, the integrator's mirror on them with its drains up, and the
    # integrator pair stood on end above the mirror (NWell at TI), its drains outward over the mirror's
    y_fn = snap(chop_h + 1.45)
    y_fp = snap(chop_h + 2.45)
    y_m7 = snap(y_fp + 0.9)
    m7b, m7a = pair(top, m7, xr, y_m7, PAIR_GAP, True)
    m7_box = well(top, (m7b, m7a))
    y_mm = snap(m7_box.top + MIRROR_GAP)
    mma, mmb = pair(top, mm, xr, y_mm, INT_GAP, False)
    y_mi = snap(mma.bbox.top + 0.1)
    mia, mib = upright_pair(top, mi, xr, y_mi, INT_GAP)
    mi_box = well(top, (mia, mib))
    y_mti = 1.5
    mti_ = route.place(top, mti[0], mti[1], x_mti + mti_w, y_mti, rot=90)

    # VY comes down through the Metal4 of IBA and VDD, so its stack must stay below the IBA line
    y_vy = snap(mi_box.center().y)
    y_ti = snap(y_vy - 3.0)
    height = snap(max(big_h, rla.bbox.top + 2.5, mti_.bbox.top + 5.0, y_vy + 5.8, bias_box.top + 5.0,
                      mi_box.top + 0.5))
    width = snap(max(xc + small_w / 2 + CAP_GAP + big_w, mti_.bbox.right + 0.8))
    y_iba = snap(height - 4.0)
    y_vdd = snap(height - 1.5)

    # Capacitors: CF1 turned half a turn so that both FP pads are on the left
    cf_y = snap(term(m5a, "D").center().y - small_h / 2)
    cf1 = put(top, small, snap(xc - small_w / 2), cf_y, flip_x=True, flip_y=True)
    cf2 = put(top, small, snap(xc - small_w / 2), snap(cf_y + small_h + CAP_GAP))
    cfa1 = put(top, big, snap(xc - small_w / 2 - CAP_GAP - big_w), 0)
    cfa2 = put(top, big, snap(xc + small_w / 2 + CAP_GAP), 0)

    # Thick oxide everywhere but over the chains
    oxide = db.Region(route.ibox(box(0, 0, width, height)))
    chains = rla.bbox + rlb.bbox
    oxide -= db.Region(route.ibox(box(chains.left - 0.6, chains.bottom - 0.6, chains.right + 0.6, chains.top + 0.6)))
    top.shapes(route.layer(layout, "ThickGateOx")).insert(oxide)

    # VSS: rail along the bottom over both rings and the M3 ties; M5 ties down the middle; CFa plates
    route.rect(top, "Metal1", box(0, 0.3, mod2.bbox.right, 0.9))
    for part in (m3a, m3b, m5a, m5b, mma, mmb):
        tie_source(top, part)
    bridge(top, "Metal1", term(m5a, "B"), term(m5b, "B"))
    route.rect(top, "Metal1", box(xc - 0.3, 0.3, xc + 0.3, term(m5a, "B").top))
    stack(top, "Metal1", "Metal5", x_mod1 + chop_w + 0.3, 0.3, x_mod1 + chop_w + 2.3, 1.6)
    stack(top, "Metal1", "Metal5", x_fnv - 0.3, 0.3, x_in + 0.3, 1.6)
    bridge(top, "Metal1", term(mma, "B"), term(mmb, "B"))
    tie = term(mma, "B")
    reach(top, "Metal1", tie, mma.bbox.left - 1.2)
    stack(top, "Metal1", "Metal5", mma.bbox.left - 1.2, tie.bottom, mma.bbox.left - 0.6, tie.top)

    # M1 and M1B out to the left edge, GP up the left side to M1A's gate
    for pin in ("CK", "CKB"):
        line = term(mod1, pin)
        route.rect(top, "Metal2", box(0, line.bottom, line.right, line.top))
    x_gp = snap(x_mod1 - 1.0)
    p = term(mod1, "P")
    route.rect(top, "Metal2", box(x_gp - 0.5, p.bottom, p.right, p.top))
    stack(top, "Metal2", "Metal3", x_gp - 0.5, p.bottom, x_gp + 0.5, p.top)
    gate = term(m1a, "G")
    reach(top, "Metal1", gate, x_gp - 0.3)
    stack(top, "Metal1", "Metal3", x_gp - 0.3, gate.bottom, x_gp + 0.3, gate.top)
    route.wire(top, "Metal3", [(x_gp, snap(p.center().y)), (x_gp, snap(gate.center().y))], TRACK)

    # GN up the right side of Mod1 to M1B's gate
    n = term(mod1, "N")
    route.rect(top, "Metal2", box(n.left, n.bottom, x_gn + 0.5, n.top))
    stack(top, "Metal2", "Metal3", x_gn - 0.5, n.bottom, x_gn + 0.5, n.top)
    gate = term(m1b, "G")
    reach(top, "Metal1", gate, x_gn + 0.3)
    stack(top, "Metal1", "Metal3", x_gn - 0.3, gate.bottom, x_gn + 0.3, gate.top)
    route.wire(top, "Metal3", [(x_gn, snap(n.center().y)), (x_gn, snap(gate.center().y))], TRACK)

    # T: the pair's ties and sources, up to MT's drain bar at the centre line
    for part in (m1a, m1b):
        tie_source(top, part)
    ties = term(m1a, "B"), term(m1b, "B")
    bridge(top, "Metal1", *ties)
    drain = term(mt_, "D")
    if not (drain.left < x_pair - 0.4 and x_pair + 0.4 < drain.right):
        raise ValueError("MT does not reach over the pair's centre line")
    stack(top, "Metal1", "Metal2", x_pair - 0.4, ties[0].bottom, x_pair + 0.4, ties[0].top)
    route.rect(top, "Metal2", box(x_pair - 0.4, ties[0].bottom, x_pair + 0.4, drain.top))

    # DA and DB: under the pair on Metal4, down the channel, DA on Metal3 to the left of the loads and
    # DB on Metal4 across them to their right
    y_da = snap((chop_h + y_pair) / 2)
    x_left, x_right = snap(m3a.bbox.left - 0.5), snap(m3b.bbox.right + 0.5)
    d = term(m1a, "D")
    stack(top, "Metal2", "Metal4", d.left, y_da - 0.25, d.left + 0.8, d.top)
    low = term(m3a, "D")
    route.wire(top, "Metal4", [(snap(d.left + 0.4), y_da), (x_da, y_da)], TRACK)
    stack(top, "Metal3", "Metal4", x_da - 0.25, y_da - 0.25, x_da + 0.25, y_da + 0.25)
    y_low = snap(low.center().y)
    route.wire(top, "Metal3", [(x_da, y_da), (x_da, y_low), (x_left, y_low)], TRACK)
    d = term(m1b, "D")
    y_db = snap(d.center().y)
    stack(top, "Metal2", "Metal4", d.right - 0.8, d.bottom, d.right, d.top)
    y_cross = snap(low.top + 0.35)
    route.wire(top, "Metal4", [(snap(d.right - 0.4), y_db), (x_db, y_db), (x_db, y_cross), (x_right, y_cross)], TRACK)
    for net, x, diode, follower in (("DA", x_left, m3a, m5a), ("DB", x_right, m3b, m5b)):
        g_low, g_high, d_low = term(diode, "G"), term(follower, "G"), term(diode, "D")
        route.rect(top, "Metal1", box(x - 0.3, g_low.bottom, x + 0.3, g_high.top))
        reach(top, "Metal1", g_low, x)
        reach(top, "Metal1", g_high, x)
        reach(top, "Metal2", d_low, x)
        upper = "Metal3" if net == "DA" else "Metal4"
        stack(top, "Metal1", upper, x - 0.3, d_low.bottom, x + 0.3, max(d_low.top, y_cross + 0.25))

    # FP and FN: follower drains out to the chains' outer heads; CF1 and CF2 pads sit on the drain bars
    for follower, resistor, x_out in ((m5a, rla, term(rla, "A").left), (m5b, rlb, x_fnv + 0.3)):
        d, head = term(follower, "D"), term(resistor, "A")
        reach(top, "Metal2", d, x_out)
        route.rect(top, "Metal2", box(head.left, d.bottom, head.right, head.top))
        stack(top, "Metal1", "Metal2", head.left, head.bottom, head.right, head.top)
    for _, (a, b) in (("FP", (cf1["T"][1], cf2["B"][1])), ("FN", (cf1["B"][1], cf2["T"][1]))):
        route.rect(top, "Metal3", box(a.left, a.bottom, a.right, b.top))
    d = term(m5b, "D")
    stack(top, "Metal2", "Metal3", x_fnv - 0.3, d.bottom, x_fnv + 0.3, d.top)

    # FN to Mod2's B and M7B, FP from its CF pads across to Mod2's A and M7A
    b_pin, a_pin = term(mod2, "B"), term(mod2, "A")
    x_b, x_a = snap(b_pin.center().x), snap(a_pin.center().x)
    route.wire(top, "Metal3", [(x_fnv, snap(d.center().y)), (x_fnv, y_fn), (x_b, y_fn), (x_b, snap(b_pin.center().y))],
               TRACK)
    drain = term(m7b, "D")
    stack(top, "Metal2", "Metal3", x_b - 0.4, y_fn - 0.25, x_b + 0.4, drain.top)
    pad = cf1["T"][1]
    y_link = snap((pad.top + cf2["B"][1].bottom) / 2)
    x_link = snap(pad.center().x)
    stack(top, "Metal3", "Metal4", x_link - 0.5, y_link - 0.25, x_link + 0.5, y_link + 0.25)
    route.wire(top, "Metal4", [(x_link, y_link), (x_fpv, y_link), (x_fpv, y_fp), (x_a, y_fp)], TRACK)
    drain = term(m7a, "D")
    stack(top, "Metal2", "Metal4", x_a - 0.4, y_fp - 0.25, x_a + 0.4, drain.top)
    route.wire(top, "Metal3", [(x_a, y_fp), (x_a, snap(a_pin.center().y))], TRACK)

    # REF: inner heads joined, up the centre line to the top edge
    a, b = term(rla, "B"), term(rlb, "B")
    route.rect(top, "Metal1", box(a.left, a.bottom, b.right, a.top))
    stack(top, "Metal1", "Metal3", xc - 0.35, a.bottom, xc + 0.35, a.top)
    route.wire(top, "Metal3", [(xc, snap(a.center().y)), (xc, height - TRACK / 2)], TRACK)

    # IN up the left side of the integrator on Metal2, IP up its right side on Metal3. The upright gate
    # bars run down past the pair's feet onto a line over the mirror's drain bars.
    y_gates = snap(mma.bbox.top)
    gates = {}
    for name, part, x in (("A", mia, x_in), ("B", mib, x_ip)):
        g = term(part, "G")
        route.rect(top, "Metal1", box(g.left, y_gates, g.right, g.bottom + 0.01))
        gates[name] = route.rect(top, "Metal1", box(min(g.left, x - 0.3), y_gates, max(g.right, x + 0.3),
                                                   y_gates + 0.4))
    n = term(mod2, "N")
    gate = gates["A"]
    route.rect(top, "Metal2", box(x_in - 0.25, n.bottom, n.right, n.top))
    route.wire(top, "Metal2", [(x_in, snap(n.center().y)), (x_in, snap(gate.center().y))], TRACK)
    stack(top, "Metal1", "Metal2", x_in - 0.3, gate.bottom, x_in + 0.3, gate.top)
    p = term(mod2, "P")
    gate = gates["B"]
    route.rect(top, "Metal2", box(p.left, p.bottom, x_ip + 0.5, p.top))
    stack(top, "Metal2", "Metal3", x_ip - 0.5, p.bottom, x_ip + 0.5, p.top)
    stack(top, "Metal1", "Metal3", x_ip - 0.3, gate.bottom, x_ip + 0.3, gate.top)
    route.wire(top, "Metal3", [(x_ip, snap(p.center().y)), (x_ip, snap(gate.center().y))], TRACK)

    # M2 and M2B down to the bottom edge, beyond IP
    clocks = {}
    for pin, x in (("CK", x_ck), ("CKB", x_ckb)):
        line = term(mod2, pin)
        route.rect(top, "Metal2", box(line.left, line.bottom, x + 0.3, line.top))
        stack(top, "Metal2", "Metal3", x - 0.3, line.bottom, x + 0.3, line.top)
        route.wire(top, "Metal3", [(x, snap(line.center().y)), (x, TRACK / 2)], TRACK)
        clocks[pin] = x

    # Integrator: DI and VY drops from the pair's drains onto the mirror's, MMA as a diode, TI over to MTI
    for upper, lower in ((mia, mma), (mib, mmb)):
        a, b = term(upper, "D"), term(lower, "D")
        if not (b.left <= a.left and a.right <= b.right):
            raise ValueError("the integrator pair's drains do not land on the mirror's")
        route.rect(top, "Metal2", box(a.left, b.bottom, a.right, a.bottom + 0.01))
    ga, gb = term(mma, "G"), term(mmb, "G")
    bridge(top, "Metal1", ga, gb)
    d = term(mma, "D")
    x_diode = snap(mma.bbox.right + 0.1)
    reach(top, "Metal2", d, x_diode + 0.6)
    route.rect(top, "Metal1", box(x_diode, ga.bottom, x_diode + 0.6, d.top))
    stack(top, "Metal1", "Metal2", x_diode, d.bottom, x_diode + 0.6, d.top)
    for part in (mia, mib):
        tie_source(top, part)
    bridge(top, "Metal1", term(mia, "B"), term(mib, "B"))
    stack(top, "Metal1", "Metal3", xr - 0.4, y_ti - 0.25, xr + 0.4, y_ti + 0.25)
    d = term(mti_, "D")
    x_ti = snap(d.center().x)
    route.wire(top, "Metal3", [(xr, y_ti), (x_ti, y_ti)], TRACK)
    stack(top, "Metal2", "Metal3", d.left, y_ti - 0.25, d.right, y_ti + 0.25)

    # VY: the CFa top plates bridged on TopMetal1 over the middle, down to Metal3 and over to MMB
    plate1, plate2 = cfa1["T_plate"][1], cfa2["T_plate"][1]
    route.rect(top, "TopMetal1", box(plate1.right - 1.0, y_vy - 2.0, plate2.left + 1.0, y_vy + 2.0))
    x_vy = snap(xc + 3.0)
    stack(top, "Metal3", "TopMetal1", x_vy - 1.1, y_vy - 1.1, x_vy + 1.1, y_vy + 1.1)
    drain = term(mib, "D")
    x_drop = snap(drain.center().x)
    route.wire(top, "Metal3", [(x_vy, y_vy), (x_drop, y_vy)], TRACK)
    stack(top, "Metal2", "Metal3", drain.left, y_vy - 0.25, drain.right, y_vy + 0.25)
    route.wire(top, "Metal3", [(x_vy, y_vy), (x_vy, height - TRACK / 2)], TRACK)

    # IBA: MPB as a diode, gate lines of MPB and MT, M7A and M7B, MTI, on Metal4 along the top
    for part in (mpb_, mt_, m7a, m7b, mti_):
        tie_source(top, part)
    g, d = term(mpb_, "G"), term(mpb_, "D")
    reach(top, "Metal1", g, 0)
    reach(top, "Metal2", d, 0.2)
    route.rect(top, "Metal1", box(0.2, d.bottom, 0.7, g.top))
    stack(top, "Metal1", "Metal2", 0.2, d.bottom, 0.7, d.top)
    g_mt = term(mt_, "G")
    route.rect(top, "Metal1", box(g.right - 0.01, g.bottom, g_mt.left + 0.01, g.top))
    x_iba = snap(mt_.bbox.right + 1.8)
    x_vdd = snap(mt_.bbox.right + 0.6)
    reach(top, "Metal1", g_mt, x_iba + 0.3)
    stack(top, "Metal1", "Metal4", x_iba - 0.3, g_mt.bottom, x_iba + 0.3, g_mt.top)
    g = term(mti_, "G")
    x_end = snap(g.center().x)
    route.rect(top, "Metal1", box(g.left, g.top - 0.01, g.right, y_iba + 0.3))
    stack(top, "Metal1", "Metal4", g.left - 0.13, y_iba - 0.3, g.right + 0.13, y_iba + 0.3)
    route.wire(top, "Metal4", [(x_iba, snap(g_mt.center().y)), (x_iba, y_iba), (x_end, y_iba)], 0.6)
    ga, gb = term(m7b, "G"), term(m7a, "G")
    bridge(top, "Metal1", ga, gb)
    stack(top, "Metal1", "Metal4", xr - 0.3, ga.bottom, xr + 0.3, ga.top)
    route.wire(top, "Metal4", [(xr, snap(ga.center().y)), (xr, y_iba)], TRACK)

    # VDD: ties of the PMOS rows to Metal4 along the top edge
    tie, tie_mt = term(mpb_, "B"), term(mt_, "B")
    reach(top, "Metal1", tie, 0)
    bridge(top, "Metal1", tie, tie_mt)
    reach(top, "Metal1", tie_mt, x_vdd + 0.3)
    stack(top, "Metal1", "Metal4", x_vdd - 0.3, tie_mt.bottom, x_vdd + 0.3, tie_mt.top)
    tie_m7 = term(m7a, "B")
    bridge(top, "Metal1", term(m7b, "B"), tie_m7)
    x_vdd_r = snap(m7a.bbox.right + 0.8)
    reach(top, "Metal1", tie_m7, x_vdd_r + 0.3)
    stack(top, "Metal1", "Metal4", x_vdd_r - 0.3, tie_m7.bottom, x_vdd_r + 0.3, tie_m7.top)
    tie = term(mti_, "B")
    y_m7_tie = snap(tie_m7.center().y)
    route.wire(top, "Metal4", [(x_vdd_r, y_m7_tie), (snap(tie.center().x), y_m7_tie)], TRACK)
    stack(top, "Metal1", "Metal4", tie.left, tie_m7.bottom, tie.right, tie_m7.top)
    x_vdd_end = snap(tie.center().x)
    route.rect(top, "Metal1", box(tie.left, tie.top - 0.01, tie.right, y_vdd + 0.3))
    stack(top, "Metal1", "Metal4", tie.left - 0.1, y_vdd - 0.3, tie.right + 0.1, y_vdd + 0.3)
    route.wire(top, "Metal4", [(x_vdd, snap(tie_mt.center().y)), (x_vdd, y_vdd), (x_vdd_end, y_vdd)], 0.6)

    # Ports
    for pin, name in (("A", "INP"), ("B", "INN")):
        route.port(top, "Metal3", term(mod1, pin), name)
    for pin, name in (("CK", "M1"), ("CKB", "M1B")):
        line = term(mod1, pin)
        route.port(top, "Metal2", box(0, line.bottom, PORT, line.top), name)
    for pin, name in (("CK", "M2"), ("CKB", "M2B")):
        x = clocks[pin]
        route.port(top, "Metal3", box(x - TRACK / 2, 0, x + TRACK / 2, PORT), name)
    g, tie = term(mpb_, "G"), term(mpb_, "B")
    route.port(top, "Metal1", box(0, g.bottom, PORT, g.top), "IBA")
    route.port(top, "Metal1", box(0, tie.bottom, PORT, tie.top), "VDD")
    route.port(top, "Metal1", box(0, 0.3, 2.0, 0.9), "VSS")
    route.port(top, "Metal3", box(xc - TRACK / 2, height - PORT, xc + TRACK / 2, height), "REF")
    route.port(top, "Metal3", box(x_vy - TRACK / 2, height - PORT, x_vy + TRACK / 2, height), "VY")
    return top


output = globals().get("output") or os.path.join("build", "gds", f"{CELL}.gds")
layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, os.path.dirname(output), sizefile.cell_numbers(SIZES, CELL))
route.save(layout, top, output)
