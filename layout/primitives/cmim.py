"""cap_cmim: MIM capacitor between Metal5 (bottom plate) and TopMetal1 (top plate, through Vmim).

MIM is w x l. Metal5 encloses it by 0.6 um (MIM.c); a Vmim array (0.42 um squares at a 1.26 um
pitch, 0.36 um inside MIM, as the kit's PCell draws) joins the top plate, a TopMetal1 box
0.42 um around the array. In the schematic a MIM's top plate comes first: XC1 T B cap_cmim.

With stack="Metal2" (or any metal from Metal5 down to Metal1) each plate is brought down
beside the capacitor: the top plate by a TopMetal1 tab to the right, TopVia1 onto a Metal5 pad
0.6 um clear of the bottom plate, then vias down; the bottom plate by a Metal5 tab to the left
and vias down. Both pads are 2.2 um square and centred on the capacitor's height. The
capacitor's area alone is what LVS compares; MIM.g caps one device at 5625 um2 (75 x 75 um),
so a larger capacitance is several devices in parallel.

Origin: the returned cell's bounding box has its lower-left corner at (0, 0); terms.bbox is
that box, in um.
"""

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
