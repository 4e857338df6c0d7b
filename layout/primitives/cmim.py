"""cap_cmim between Metal5 and TopMetal1, with optional pads stacked down beside it."""

import klayout.db as db

from . import tech
from .route import Terminals, dbox, layer, via_stack

PAD = 2200  # nm, the side of each plate's landing pad when stacked


def _array(lo, hi):
    room = hi - lo - 2 * tech.MIM_VMIM_ENC
    n = (room + tech.VMIM_SPACE) // (tech.VMIM + tech.VMIM_SPACE)
    span = n * tech.VMIM + (n - 1) * tech.VMIM_SPACE
    first = tech.snap(lo + (hi - lo - span) // 2)
    return [first + k * (tech.VMIM + tech.VMIM_SPACE) for k in range(n)]


def cmim(layout, w, l, stack=None, name=None):
    """Draw a cap_cmim of w x l um (each >= 1.14 um); returns (cell, terms).

    terms: T_plate (TopMetal1 top plate), B_plate (Metal5 bottom plate); T and B are the
    terminals to route to: the plates themselves, or with stack="MetalN" the 2.2 um square
    pads on MetalN (T to the right of the capacitor, B to its left).
    """
    width, length = tech.nm(w), tech.nm(l)
    if min(width, length) < tech.MIM_MIN:
        raise ValueError("a cap_cmim is at least 1.14 um on each side (MIM.a)")
    if width * length > 5625e6:
        raise ValueError("a cap_cmim holds at most 5625 um2 (MIM.g): draw several in parallel")
    if stack is not None and (stack not in tech.METALS or tech.METALS.index(stack) > tech.METALS.index("Metal5")):
        raise ValueError("stack is None or a metal from Metal1 to Metal5")

    cell = layout.create_cell(name or f"cmim_w{width}_l{length}" + (f"_{stack}" if stack else ""))
    shapes = lambda lname: cell.shapes(layer(layout, lname))  # noqa: E731
    mim = db.Box(0, 0, width, length)
    shapes("MIM").insert(mim)
    bottom = mim.enlarged(tech.MIM_M5_ENC, tech.MIM_M5_ENC)
    shapes("Metal5").insert(bottom)
    xs, ys = _array(0, width), _array(0, length)
    for x in xs:
        for y in ys:
            shapes("Vmim").insert(db.Box(x, y, x + tech.VMIM, y + tech.VMIM))
    encl = tech.CUT_RULES["TopVia1"]["above_end"]
    top = db.Box(xs[0] - encl, ys[0] - encl, xs[-1] + tech.VMIM + encl, ys[-1] + tech.VMIM + encl)
    shapes("TopMetal1").insert(top)
    terms = {"T_plate": ("TopMetal1", dbox(top)), "B_plate": ("Metal5", dbox(bottom))}
    terms["T"], terms["B"] = terms["T_plate"], terms["B_plate"]

    if stack:
        centre = tech.snap(length // 2 - PAD // 2)
        # Top plate: TopMetal1 tab to a Metal5 pad right of the bottom plate, then down.
        pad = db.Box(bottom.right + tech.MIM_M5_ENC, centre, bottom.right + tech.MIM_M5_ENC + PAD, centre + PAD)
        shapes("TopMetal1").insert(db.Box(top.right - 10, pad.bottom, pad.right, pad.top))
        pads = via_stack(cell, stack, "TopMetal1", box=dbox(pad))
        terms["T"] = (stack, pads[stack])
        # Bottom plate: Metal5 tab to its left, then down.
        if stack != "Metal5":
            pad = db.Box(bottom.left - PAD, centre, bottom.left + 10, centre + PAD)
            pads = via_stack(cell, stack, "Metal5", box=dbox(db.Box(pad.left, pad.bottom, pad.left + PAD, pad.top)))
            shapes("Metal5").insert(pad)
            terms["B"] = (stack, pads[stack])

    bbox = cell.bbox()
    shift = db.Trans(-bbox.left, -bbox.bottom)
    cell.transform(shift)
    return cell, Terminals({key: (metal, box.transformed(db.DTrans(shift.disp.x * tech.DBU, shift.disp.y * tech.DBU)))
                            for key, (metal, box) in terms.items()}, dbox(bbox.transformed(shift)))
