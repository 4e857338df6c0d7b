"""rppd resistor in straight segments joined in series by Metal1."""

import klayout.db as db

from . import tech
from .route import Terminals, dbox, layer

HEAD = tech.RPPD_HEAD
IMPLANT = tech.RPPD_IMPLANT
IMPLANT_END = tech.RPPD_IMPLANT_END


def rppd(layout, w, l, segments=1, gap=1.0, name=None):
    """Draw an rppd of width w and total body length l (um) in segments in series; returns (cell, terms).

    l / segments is each body's drawn length and must lie on the 5 nm grid; w >= 0.5 um,
    l / segments >= 0.5 um; gap (um, >= 0.82) is the poly-to-poly space between segments.
    terms: A (Metal1 over the first segment's bottom head) and B (Metal1 over the last
    segment's free head: bottom for an even count, top for an odd one); each head's Metal1 is
    w - 0.04 um wide and 0.3 um tall. The schematic may give one rppd of length l or the
    segments in series; both match.
    """
    width, total, space = tech.nm(w), tech.nm(l), tech.nm(gap)
    segments = int(segments)
    if segments < 1 or total % segments or (total // segments) % tech.GRID:
        raise ValueError(f"l = {l} um does not split into {segments} segments on the {tech.GRID} nm grid")
    body = total // segments
    if width < tech.RPPD_WMIN or body < tech.RPPD_LMIN:
        raise ValueError(f"rppd needs w >= 0.5 um and l/segments >= 0.5 um (w = {w}, l/segments = {body / 1000})")
    if space < 2 * tech.SAL_OVER_POLY + tech.SAL_SPACE:
        raise ValueError("gap is at least 0.82 um (SalBlock space)")
    if width % 10:
        raise ValueError("w must be a multiple of 10 nm")

    shapes = {}

    def add(lname, box):
        shapes.setdefault(lname, db.Region()).insert(box)

    heads = []  # [(bottom head M1, top head M1)] per segment
    for k in range(segments):
        x = k * (width + space)
        add("GatPoly", db.Box(x, -HEAD, x + width, body + HEAD))
        add("PolyRes", db.Box(x, 0, x + width, body))
        add("SalBlock", db.Box(x - tech.SAL_OVER_POLY, 0, x + width + tech.SAL_OVER_POLY, body))
        pair = []
        for y in (-tech.RPPD_SAL_TO_CONT - tech.CONT, body + tech.RPPD_SAL_TO_CONT):
            add("Cont", db.Box(x + tech.CONT_POLY_ENC, y, x + width - tech.CONT_POLY_ENC, y + tech.CONT))
            metal = db.Box(x + tech.CONT_POLY_ENC - tech.CONTBAR_M1_ENC, y - 70,
                           x + width - tech.CONT_POLY_ENC + tech.CONTBAR_M1_ENC, y + tech.CONT + 70)
            add("Metal1", metal)
            pair.append(metal)
        heads.append(pair)
    for k in range(segments - 1):
        side = 1 if k % 2 == 0 else 0
        add("Metal1", heads[k][side] + heads[k + 1][side])
    right = (segments - 1) * (width + space) + width
    implant = db.Box(-IMPLANT, -HEAD - IMPLANT_END, right + IMPLANT, body + HEAD + IMPLANT_END)
    add("pSD", implant)
    add("EXTBlock", implant)

    last = heads[-1][0 if segments % 2 == 0 else 1]
    terms = {"A": ("Metal1", heads[0][0]), "B": ("Metal1", last)}
    bbox = db.Box()
    for region in shapes.values():
        bbox += region.bbox()
    shift = db.Trans(-bbox.left, -bbox.bottom)
    cell = layout.create_cell(name or f"rppd_w{width}_l{total}_s{segments}")
    for lname, region in shapes.items():
        cell.shapes(layer(layout, lname)).insert(region.merged().transformed(shift))
    return cell, Terminals({key: (metal, dbox(box.transformed(shift))) for key, (metal, box) in terms.items()},
                           dbox(bbox.transformed(shift)))
