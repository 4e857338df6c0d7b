# feedback: rppd units of R and RF in one mirrored, interleaved row, with a substrate tie around it

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import route, rppd, tech  # noqa: E402
from primitives.route import box, snap  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402
from risotron.feedback import arrangement  # noqa: E402

CELL = "feedback"
SIZES = os.path.join(ROOT, "design", "sizes.toml")

GAP = 0.82  # poly to poly: SalBlock 0.2 over each poly edge and 0.42 between the blocks (Sal.b)
TRACK = 0.3
TIE = 0.6
TIE_CLEARANCE = 1.0  # tie Activ to the resistors' pSD and EXTBlock
IMPLANT = tech.PSD_OVER_ACTIV / 1000
CONTACT = 0.16
CONTACT_PITCH = 0.5
RETURN = 0.4
PORT = 0.6


def chains(order):
    """Unit indices of each RF chain, from its X end to its far end.

    A chain starts next to the R units, runs out to one end of the row, comes back along a return
    track to the other end and runs in to the centre again. FN goes left first and FP right first,
    so the two chains are mirror images of each other.
    """
    middle = (len(order) - 1) / 2
    result = {}
    for label, first in (("FN", "left"), ("FP", "right")):
        left = sorted((i for i, unit in enumerate(order) if unit == label and i < middle), reverse=True)
        right = sorted(i for i, unit in enumerate(order) if unit == label and i > middle)
        result[label] = left + right[::-1] if first == "left" else right + left[::-1]
    return result


def vias(cell, pad):
    """Via1 array over a Metal1 pad that Metal2 also covers."""
    rule = tech.CUT_RULES["Via1"]
    room = route.ibox(pad).enlarged(-rule["below_end"], -rule["below_end"])
    return route.cut_array(cell, "Via1", room)


def tie(cell, strip):
    """Contacted p+ Activ under Metal1, for the substrate under the resistors."""
    route.rect(cell, "Activ", strip)
    route.rect(cell, "Metal1", strip)
    route.rect(cell, "pSD", strip.enlarged(IMPLANT, IMPLANT))
    along_x = strip.width() >= strip.height()
    length = strip.width() if along_x else strip.height()
    count = int((length - 0.4) // CONTACT_PITCH) + 1
    first = (length - (count - 1) * CONTACT_PITCH) / 2
    for k in range(count):
        offset = first + k * CONTACT_PITCH
        x, y = (strip.left + offset, strip.center().y) if along_x else (strip.center().x, strip.bottom + offset)
        route.rect(cell, "Cont", box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))


def build(layout, unit):
    top = layout.create_cell(CELL)
    order = arrangement()
    count = len(order)
    device = rppd.rppd(layout, unit["w"], unit["l"])
    pitch = snap(unit["w"] + GAP)
    units = [route.place(top, device[0], device[1], snap(k * pitch), 0) for k in range(count)]
    bottom = [terms["A"][1] for terms in units]
    head = [terms["B"][1] for terms in units]
    height = device[1].bbox.height()
    right_end = units[-1].bbox.right

    def cx(k):
        return snap(bottom[k].center().x)

    centre = snap((cx(0) + cx(count - 1)) / 2)
    rp = [k for k, name in enumerate(order) if name == "RP"]
    rn = [k for k, name in enumerate(order) if name == "RN"]
    dummies = [k for k, name in enumerate(order) if name == "D"]
    chain = chains(order)
    if len(rn) != 2 or rn[1] != rn[0] + 1 or rp != [rn[0] - 1, rn[1] + 1]:
        raise ValueError("the row's centre must read RP RN RN RP")
    ends = (chain["FN"][0], chain["FN"][-1], chain["FP"][0], chain["FP"][-1])
    if ends != (rp[0] - 1, rp[1] + 1, rp[1] + 2, rp[0] - 2):
        raise ValueError("the RF chains must start and end next to the R units")

    # Levels above the top heads and below the bottom heads
    a0, a1 = bottom[0].bottom, bottom[0].top
    b0, b1 = head[0].bottom, head[0].top
    top_track = (snap(b1 + 0.3), snap(b1 + 0.3 + TRACK))
    bottom_track = (snap(a0 - 0.3 - TRACK), snap(a0 - 0.3))
    plate_top = snap(b1 + 2.6)
    bar = (snap(plate_top + 0.3), snap(plate_top + 1.5))
    tie_y = (snap(bar[1] + 0.4), snap(bar[1] + 0.4 + TIE))
    cell_top = snap(tie_y[1] + IMPLANT)
    returns = {"FP": snap(a0 - 1.2), "FN": snap(a0 - 2.0)}
    cell_bottom = snap(a0 - 2.7)

    # RF jumpers
    # Series units are joined at alternate ends. A unit's head holds either its own chain's Metal1
    # track or a via to the other chain's Metal2 bar, which crosses it; P takes Metal2 above and
    # Metal1 below, N the other way round, so both chains see the same mix of vias and metals.
    for label, units_in_chain in chain.items():
        for k in range(len(units_in_chain) - 1):
            a, b = units_in_chain[k], units_in_chain[k + 1]
            side = "bottom" if k % 2 == 0 else "top"
            heads = bottom if side == "bottom" else head
            if abs(a - b) > 2:
                # Return along the bottom on Metal3, from one end of the row to the other
                y = returns[label]
                for index in (a, b):
                    x = cx(index)
                    route.rect(top, "Metal1", box(x - 0.2, y, x + 0.2, heads[index].top))
                    route.via_stack(top, "Metal1", "Metal3", box=box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
                route.wire(top, "Metal3", [(cx(a), y), (cx(b), y)], RETURN)
                continue
            metal2 = (label == "FP") == (side == "top")
            if metal2:
                for index in (a, b):
                    vias(top, heads[index])
                left, right = heads[min(a, b)], heads[max(a, b)]
                route.rect(top, "Metal2", box(left.left, left.bottom, right.right, right.top))
            else:
                lo, hi = top_track if side == "top" else bottom_track
                for index in (a, b):
                    x = cx(index)
                    route.rect(top, "Metal1", box(x - 0.2, min(lo, heads[index].bottom), x + 0.2, max(hi, heads[index].top)))
                route.rect(top, "Metal1", box(cx(min(a, b)) - 0.2, lo, cx(max(a, b)) + 0.2, hi))

    # INP and INN below the R units
    # Both carry the R current, so they are wide and short. INN joins its two adjacent heads on
    # Metal1, and INP crosses it on Metal2 from two via plates that widen outwards.
    inn = route.rect(top, "Metal1", box(bottom[rn[0]].left, cell_bottom, bottom[rn[1]].right, a1))
    plates = []
    for index, outward in ((rp[0], -1), (rp[1], 1)):
        head_box = bottom[index]
        neighbour = cx(index + outward)
        reach = neighbour + 0.2 * outward
        column = box(head_box.left, cell_bottom, head_box.right, a1)
        wide = box(min(reach, head_box.left), cell_bottom, max(reach, head_box.right), a0 - 0.3)
        for metal in ("Metal1", "Metal2"):
            route.rect(top, metal, column)
            route.rect(top, metal, wide)
        vias(top, wide)
        plates.append(wide)
    route.rect(top, "Metal2", box(plates[0].left, cell_bottom, plates[1].right, cell_bottom + 1.0))

    # XN above the RN heads: one plate with a via array up to Metal2, FN's first unit joined on Metal2
    xn_plate = box(head[rn[0]].left, b0, head[rn[1]].right, plate_top)
    route.rect(top, "Metal1", xn_plate)
    route.rect(top, "Metal2", xn_plate)
    vias(top, box(xn_plate.left, b1 + 0.1, xn_plate.right, plate_top))
    first_fn = chain["FN"][0]
    vias(top, head[first_fn])
    route.rect(top, "Metal2", box(head[first_fn].left, b0, xn_plate.left + 0.01, b1))

    # XP above the RP heads: a Metal1 bar over the XN plate and the OUT head, down to both RP heads
    # and FP's first unit. The R current of each side thus passes one via array, P below and N above,
    # and the risers that main_amp senses carry no current.
    first_fp = chain["FP"][0]
    xp_left = cx(rp[0] - 1) + 0.2
    route.rect(top, "Metal1", box(xp_left, bar[0], head[first_fp].right, bar[1]))
    route.rect(top, "Metal1", box(xp_left, top_track[0], head[rp[0]].right, bar[1]))
    route.rect(top, "Metal1", box(head[rp[1]].left, top_track[0], head[first_fp].right, bar[1]))
    for index in (rp[0], rp[1], first_fp):
        route.rect(top, "Metal1", box(head[index].left, b0, head[index].right, bar[1]))

    # Risers to the top edge: XP and XN beside each other at the centre, OUT and REF from the chain ends
    pins = {}
    xp = box(centre + 0.15, bar[0], centre + 0.45, cell_top)
    route.rect(top, "Metal2", xp)
    vias(top, box(xp.left, bar[0] + 0.3, xp.right, bar[1] - 0.3))
    pins["XP"] = xp
    pins["XN"] = route.rect(top, "Metal2", box(centre - 0.45, plate_top - 0.5, centre - 0.15, cell_top))
    for name, index in (("OUT", chain["FN"][-1]), ("REF", chain["FP"][-1])):
        vias(top, head[index])
        route.rect(top, "Metal2", head[index])
        x = cx(index)
        pins[name] = route.rect(top, "Metal2", box(x - 0.2, b0, x + 0.2, cell_top))

    # Substrate tie: a strip above the row and one down each end, dummies tied to the end strips
    left_strip = box(-TIE_CLEARANCE - TIE, cell_bottom + IMPLANT, -TIE_CLEARANCE, tie_y[0])
    right_strip = box(right_end + TIE_CLEARANCE, cell_bottom + IMPLANT, right_end + TIE_CLEARANCE + TIE, tie_y[0])
    for strip in (box(left_strip.left, tie_y[0], right_strip.right, tie_y[1]), left_strip, right_strip):
        tie(top, strip)
    low = [k for k in dummies if k < (count - 1) / 2]
    high = [k for k in dummies if k > (count - 1) / 2]
    for heads in (bottom, head):
        route.rect(top, "Metal1", box(left_strip.right - 0.01, heads[0].bottom, heads[max(low)].right, heads[0].top))
        route.rect(top, "Metal1", box(heads[min(high)].left, heads[0].bottom, right_strip.left + 0.01, heads[0].top))

    # Ports
    for name, shape in pins.items():
        route.port(top, "Metal2", box(shape.left, cell_top - PORT, shape.right, cell_top), name)
    route.port(top, "Metal2", box(centre - 1.0, cell_bottom, centre + 1.0, cell_bottom + PORT), "INP")
    route.port(top, "Metal1", box(max(inn.left, centre - 1.0), cell_bottom, min(inn.right, centre + 1.0), cell_bottom + PORT), "INN")
    route.port(top, "Metal1", box(left_strip.left - IMPLANT, height / 2 - 1.0, left_strip.right, height / 2 + 1.0), "VSS")
    return top


layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, sizefile.cell_numbers(SIZES, CELL)["unit"])
route.save(layout, top, globals().get("output"))
