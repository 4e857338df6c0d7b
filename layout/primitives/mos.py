"""Thick-oxide sg13_hv_nmos and sg13_hv_pmos with strapped fingers and a body tie."""

import klayout.db as db

from . import tech
from .route import Terminals, dbox, layer


def _contacts(lo, hi):
    """Positions (lower edges, nm) of a column of contacts between lo and hi, with Activ/poly enclosure."""
    room = hi - lo - 2 * tech.CONT_ACTIV_ENC
    n = (room + tech.CONT_SPACE) // (tech.CONT + tech.CONT_SPACE)
    if n < 1:
        raise ValueError(f"no contact fits in {hi - lo} nm")
    span = n * tech.CONT + (n - 1) * tech.CONT_SPACE
    first = tech.snap(lo + (hi - lo - span) // 2)
    return [first + k * (tech.CONT + tech.CONT_SPACE) for k in range(n)]


def _vias(lo, hi, size, space):
    n = (hi - lo + space) // (size + space)
    if n < 1:
        raise ValueError(f"no via fits in {hi - lo} nm")
    span = n * size + (n - 1) * space
    first = tech.snap(lo + (hi - lo - span) // 2)
    return [first + k * (size + space) for k in range(n)]


def mos(layout, kind, w, l, ng=1, name=None, tap=None, tap_width=0.5, strap=0.4):
    """Draw a thick-oxide MOS with ng fingers; returns (cell, terms).

    kind: "nmos" (sg13_hv_nmos, l >= 0.45 um) or "pmos" (sg13_hv_pmos, l >= 0.4 um).
    w: total width in um; w/ng is the finger width, which must be a multiple of 10 nm and at
    least 0.3 um (the kit's finger trap). l: gate length in um. ng: fingers.
    tap: "ntap"/"ptap"/None; a PMOS always gets its NWell tie ("ntap"), an NMOS a substrate
    tie only if tap="ptap". tap_width: height of the tie's Activ strip in um.
    strap: width in um of the Metal1 source bar and the Metal2 drain bar.
    terms: G (Metal1 gate bar, 0.34 um tall), S (Metal1 bar), D (Metal2 bar), B (Metal1 over
    the tie, if any); each spans the device's Activ in x. Cell name: given or derived.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError("kind is nmos or pmos")
    pmos = kind == "pmos"
    tap = "ntap" if pmos else tap
    if tap not in (None, "ptap", "ntap") or (not pmos and tap == "ntap"):
        raise ValueError("an NMOS takes tap=None or 'ptap'")
    ng = int(ng)
    total, length = tech.nm(w), tech.nm(l)
    if ng < 1 or total % ng:
        raise ValueError(f"w = {w} um does not split into {ng} equal fingers on the 1 nm grid")
    wf = total // ng
    if wf % 10:
        raise ValueError(f"finger width w/ng = {wf} nm is no multiple of 10 nm (the kit's finger trap)")
    if wf < tech.MOS_WMIN:
        raise ValueError(f"finger width w/ng = {wf} nm is under {tech.MOS_WMIN} nm, which holds no contact")
    lmin = tech.HV_PMOS_LMIN if pmos else tech.HV_NMOS_LMIN
    if length < lmin:
        raise ValueError(f"l = {l} um is under the {lmin / 1000} um minimum of sg13_hv_{kind}")
    strap_nm, tap_nm = tech.nm(strap), tech.nm(tap_width)
    if strap_nm < 400:
        raise ValueError("strap is at least 0.4 um")

    shapes = {}

    def add(name, box):
        shapes.setdefault(name, db.Region()).insert(box)

    # Source/drain strips and gates along x.
    outer = tech.CONT_ACTIV_ENC + tech.CONT + tech.CONT_TO_GATE  # 340: an end strip
    inner = 2 * tech.CONT_TO_GATE + tech.CONT  # 380: a strip between two gates
    gates, centres, x = [], [tech.CONT_ACTIV_ENC + tech.CONT // 2], outer
    for k in range(ng):
        gates.append((x, x + length))
        x += length
        centres.append(x + tech.CONT_TO_GATE + tech.CONT // 2)
        x += inner if k < ng - 1 else outer
    right = x
    add("Activ", db.Box(0, 0, right, wf))

    m1_half = 110  # Metal1 strips 0.22 um wide: room for Via1 on the drains
    rows = _contacts(0, wf)
    m1_lo, m1_hi = rows[0] - tech.M1_CONT_END, rows[-1] + tech.CONT + tech.M1_CONT_END
    # A drain's Metal1 strip holds Via1 and the minimum Metal1 area (M1.d): a narrow finger's
    # strip runs past its Activ, and the bars move away from it.
    d_lo, d_hi = m1_lo, m1_hi
    shortest = max(tech.METAL_RULES["Metal1"]["area"] // (2 * m1_half) + 1, 290)
    if d_hi - d_lo < shortest:
        d_lo = tech.snap(wf // 2 - shortest // 2)
        d_hi = tech.snap(d_lo + shortest, down=False)
    src_top = min(-250, d_lo - 200)  # Metal1 source bar's top edge
    src_bar = db.Box(0, src_top - strap_nm, right, src_top)
    gate_lo = max(wf + tech.POLY_ENDCAP, d_hi + 200)
    gate_bar = db.Box(gates[0][0], gate_lo, gates[-1][1], gate_lo + 340)  # GatPoly bar
    gate_m1 = db.Box(0, gate_lo, right, gate_lo + 340)
    drain_lo = gate_m1.top + 260
    drain_bar = db.Box(0, drain_lo, right, drain_lo + strap_nm)
    via = tech.CUT_RULES["Via1"]
    for index, centre in enumerate(centres):
        for y in rows:
            add("Cont", db.Box(centre - tech.CONT // 2, y, centre + tech.CONT // 2, y + tech.CONT))
        if index % 2 == 0:  # source: Metal1 down to the source bar
            add("Metal1", db.Box(centre - m1_half, src_bar.top - 10, centre + m1_half, m1_hi))
        else:  # drain: Metal1 with Via1, Metal2 up to the drain bar
            add("Metal1", db.Box(centre - m1_half, d_lo, centre + m1_half, d_hi))
            for y in _vias(d_lo + via["below_end"], d_hi - via["below_end"], via["size"], via["space"]):
                add("Via1", db.Box(centre - via["size"] // 2, y, centre + via["size"] // 2, y + via["size"]))
            add("Metal2", db.Box(centre - m1_half, d_lo, centre + m1_half, drain_bar.bottom + 10))
    add("Metal1", src_bar)
    add("Metal2", drain_bar)

    # Gates: fingers with end caps below, joined above by the contacted poly bar.
    for x1, x2 in gates:
        add("GatPoly", db.Box(x1, -tech.POLY_ENDCAP, x2, gate_bar.bottom + 10))
    add("GatPoly", gate_bar)
    for x in _vias(gate_bar.left + tech.CONT_POLY_ENC, gate_bar.right - tech.CONT_POLY_ENC, tech.CONT, tech.CONT_SPACE):
        y = gate_bar.bottom + (gate_bar.height() - tech.CONT) // 2
        add("Cont", db.Box(x, y, x + tech.CONT, y + tech.CONT))
    add("Metal1", gate_m1)

    # Body tie below the source bar: Activ strip, a row (or rows) of contacts, Metal1 over it.
    terms = {"G": ("Metal1", gate_m1), "S": ("Metal1", src_bar), "D": ("Metal2", drain_bar)}
    activ_all = db.Box(0, 0, right, wf)
    tie = None
    if tap:
        tie_top = src_bar.bottom - tech.METAL_RULES["Metal1"]["wide_space"] - 30
        if not pmos:  # a ptap's pSD keeps 0.4 um from the NFET gate (pSD.j1)
            tie_top = min(tie_top, -tech.PSD_TO_NGATE_TGO - tech.PSD_OVER_ACTIV)
        tie = db.Box(0, tie_top - tap_nm, right, tie_top)
        add("Activ", tie)
        for y in _contacts(tie.bottom, tie.top):
            for x in _contacts(tie.left, tie.right):
                add("Cont", db.Box(x, y, x + tech.CONT, y + tech.CONT))
        add("Metal1", tie)
        terms["B"] = ("Metal1", tie)
        activ_all = activ_all + tie

    # Implants, wells and the thick-oxide marker.
    if pmos:
        add("pSD", db.Box(-tech.PSD_OVER_ACTIV, -tech.PSD_OVER_PGATE_TGO, right + tech.PSD_OVER_ACTIV, gate_bar.top + 100))
        well = activ_all.enlarged(tech.NWELL_OVER_PACTIV_TGO, tech.NWELL_OVER_PACTIV_TGO)
        add("NWell", well)
        add("ThickGateOx", well)
    else:
        if tie:
            add("pSD", tie.enlarged(tech.PSD_OVER_ACTIV, tech.PSD_OVER_ACTIV))
        add("ThickGateOx", activ_all.enlarged(tech.TGO_OVER_GATE, tech.TGO_OVER_GATE))

    # Shift so that the bounding box starts at the origin, and write the cell.
    bbox = db.Box()
    for region in shapes.values():
        bbox += region.bbox()
    shift = db.Trans(-bbox.left, -bbox.bottom)
    cell = layout.create_cell(name or f"hv{kind}_w{total}_l{length}_ng{ng}" + (f"_{tap}" if tap else ""))
    for lname, region in shapes.items():
        cell.shapes(layer(layout, lname)).insert(region.merged().transformed(shift))
    result = Terminals({key: (metal, dbox(box.transformed(shift))) for key, (metal, box) in terms.items()},
                       dbox(bbox.transformed(shift)))
    return cell, result


def hv_nmos(layout, w, l, ng=1, **options):
    """sg13_hv_nmos; see mos(). Terminals G, S, D (and B with tap="ptap")."""
    return mos(layout, "nmos", w, l, ng, **options)


def hv_pmos(layout, w, l, ng=1, **options):
    """sg13_hv_pmos with its NWell and ntap; see mos(). Terminals G, S, D, B (the NWell tie)."""
    return mos(layout, "pmos", w, l, ng, **options)


sg13_hv_nmos = hv_nmos
sg13_hv_pmos = hv_pmos
