# Small guard-ring layouts for tests/test_guard_ring.py

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "EmWind": (33, 0),
}

# pair and dummies in a row, 7.5 um pitch
DEVICES = [-11.25, -3.75, 3.75, 11.25]
RING = db.DBox(-17.5, -6.5, 17.5, 7.0)
ACTIVE_WIDTH = 0.8
CONTACT = 0.16
CONTACT_PITCH = 0.5


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def frame(outer, width):
    polygon = db.DPolygon(outer)
    polygon.insert_hole(outer.enlarged(-width, -width))
    return polygon


def region(layout, shapes):
    result = db.Region()
    for shape in shapes:
        result.insert(shape.to_itype(layout.dbu))
    result.merge()
    return result


def device_cell(layout):
    """Stand-in for the npn13G2 PCell, with an emitter window and its own uncontacted p+ ring."""
    cell = layout.cell("npn13G2") or layout.create_cell("npn13G2")
    if cell.is_empty():
        cell.shapes(layer(layout, "EmWind")).insert(db.DBox(-0.035, -0.45, 0.035, 0.45))
        cell.shapes(layer(layout, "Activ")).insert(frame(db.DBox(-3.15, -3.13, 3.15, 3.58), 0.5))
        cell.shapes(layer(layout, "pSD")).insert(frame(db.DBox(-3.35, -3.33, 3.35, 3.78), 0.9))
    return cell


def place_devices(layout, top, positions, y=0.0):
    cell = device_cell(layout)
    for x in positions:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def contact_centers(outer, width, pitch):
    inset = width / 2
    center = outer.enlarged(-inset, -inset)
    points = []
    for side_start, side_end in (
            (db.DPoint(center.left, center.bottom), db.DPoint(center.right, center.bottom)),
            (db.DPoint(center.right, center.bottom), db.DPoint(center.right, center.top)),
            (db.DPoint(center.right, center.top), db.DPoint(center.left, center.top)),
            (db.DPoint(center.left, center.top), db.DPoint(center.left, center.bottom))):
        length = side_start.distance(side_end)
        steps = int(length // pitch)
        for step in range(steps):
            fraction = step * pitch / length
            points.append(side_start + (side_end - side_start) * fraction)
    return points


def draw_guard_ring(layout, top, outer=RING, width=ACTIVE_WIDTH, label="VSS", active=True,
                    active_gap=None, metal1=True, metal1_gap=None, contacts=True, contact_gap=None):
    if active:
        ring = region(layout, [frame(outer, width)])
        if active_gap is not None:
            ring -= region(layout, [active_gap])
        top.shapes(layer(layout, "Activ")).insert(ring)
        top.shapes(layer(layout, "pSD")).insert(frame(outer.enlarged(0.2, 0.2), width + 0.4))

    if contacts:
        half = CONTACT / 2
        keep_out = [box for box in (active_gap, contact_gap) if box is not None]
        for center in contact_centers(outer, width, CONTACT_PITCH):
            box = db.DBox(center.x - half, center.y - half, center.x + half, center.y + half)
            if any(box.overlaps(block) or box.touches(block) for block in keep_out):
                continue
            top.shapes(layer(layout, "Cont")).insert(box)

    if metal1:
        strap = region(layout, [frame(outer.enlarged(-0.1, -0.1), width - 0.2)])
        if metal1_gap is not None:
            strap -= region(layout, [metal1_gap])
        top.shapes(layer(layout, "Metal1")).insert(strap)

    if label:
        spot = db.DPoint(outer.left + width / 2, outer.center().y)
        top.shapes(layer(layout, "Metal1.text")).insert(db.DText(label, db.DTrans(spot)))


def new_layout(name="guard"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def build(case, path, cell_name="guard"):
    layout, top = new_layout(cell_name)
    right_side = db.DBox(RING.right - 1.0, 0.0, RING.right + 0.1, 1.0)

    if case == "clean":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top)
    elif case == "gap":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, active_gap=right_side)
    elif case == "no_contacts":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, contacts=False)
    elif case == "sparse_contacts":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, contact_gap=db.DBox(-3.0, RING.top - 1.0, 3.0, RING.top))
    elif case == "vdd":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, label="VDD")
        strip = db.DBox(-17.5, -10.0, 17.5, -9.4)
        top.shapes(layer(layout, "Metal1")).insert(strip)
        top.shapes(layer(layout, "Metal1.text")).insert(db.DText("VSS", db.DTrans(strip.center())))
    elif case == "outside":
        place_devices(layout, top, DEVICES + [25.0])
        draw_guard_ring(layout, top)
    elif case == "split":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, outer=db.DBox(-17.5, -6.5, -0.3, 7.0))
        draw_guard_ring(layout, top, outer=db.DBox(0.3, -6.5, 17.5, 7.0))
    elif case == "no_metal1":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, metal1=False, label=None)
        strip = db.DBox(-17.5, -10.0, 17.5, -9.4)
        top.shapes(layer(layout, "Metal1")).insert(strip)
        top.shapes(layer(layout, "Metal1.text")).insert(db.DText("VSS", db.DTrans(strip.center())))
    elif case == "metal1_open":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, metal1_gap=right_side)
    elif case == "metal2_tie":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, label=None)
        top.shapes(layer(layout, "Via1")).insert(db.DBox(-17.2, -0.1, -17.0, 0.1))
        strap = db.DBox(-30.0, -0.3, -16.9, 0.3)
        top.shapes(layer(layout, "Metal2")).insert(strap)
        top.shapes(layer(layout, "Metal2.text")).insert(
            db.DText("VSS", db.DTrans(db.DPoint(-29.0, 0.0))))
    elif case == "nested":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top, active_gap=right_side)
        draw_guard_ring(layout, top, outer=RING.enlarged(3.0, 3.0))
    elif case == "no_npn":
        draw_guard_ring(layout, top)
    elif case == "unknown_layer":
        place_devices(layout, top, DEVICES)
        draw_guard_ring(layout, top)
        top.shapes(layout.layer(255, 7)).insert(db.DBox(0, 0, 1, 1))
    else:
        raise ValueError(f"unknown guard-ring case {case}")

    layout.write(str(path))
    return path


CASES = ["clean", "gap", "no_contacts", "sparse_contacts", "vdd", "outside", "split",
         "no_metal1", "metal1_open", "metal2_tie", "nested", "no_npn", "unknown_layer"]
