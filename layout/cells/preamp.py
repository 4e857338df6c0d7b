# preamp: main_amp with the feedback row standing on its left, the row's X side facing the inputs

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from primitives import route, tech  # noqa: E402
from primitives.route import box, snap  # noqa: E402

CELL = "preamp"
GAP = 4.0  # feedback row to main_amp, room for the OUT, REF and IBP tracks
TRACK = 0.5
PORT = 0.6


def load(layout, folder, name):
    """Read a built cell, note its ports and take their labels off.

    main_amp's INP and INN labels sit on the top cell's XP and XN, and a flattened extraction
    would take them for the top cell's own INP and INN, so only the top cell keeps labels.
    """
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(os.path.join(folder, f"{name}.gds"), options)
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError(f"{folder}/{name}.gds holds no cell {name}")

    ports = {}
    for metal in tech.METALS:
        pin = layout.find_layer(*tech.pin_layer(metal))
        text = layout.find_layer(*tech.text_layer(metal))
        if pin is None or text is None:
            continue
        for label in cell.shapes(text).each():
            point = db.Point(label.text.x, label.text.y)
            for shape in cell.shapes(pin).each():
                if shape.box.contains(point):
                    ports[label.text.string] = (metal, shape.dbox)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE):
            cell.shapes(index).clear()
    return cell, route.Terminals(ports, cell.dbbox())


def build(layout, folder):
    amp_cell, amp_ports = load(layout, folder, "main_amp")
    row_cell, row_ports = load(layout, folder, "feedback")
    top = layout.create_cell(CELL)

    # Floorplan
    # The row is turned so that its X side faces main_amp's left edge, and it is moved along y
    # until its XP riser lines up with main_amp's INP track. Its bottom end sets y = 0.
    row_box = row_ports.bbox
    dx = -row_box.bottom
    column = row_box.height()
    xp = row_ports["XP"][1]
    amp_y = snap(row_box.right - xp.center().x - amp_ports["INP"][1].center().y)
    amp_x = snap(column + GAP)
    if amp_y < 0:
        raise ValueError("main_amp would reach below the feedback row")
    row = route.place(top, row_cell, row_ports, dx, row_box.right, rot=270)
    amp = route.place(top, amp_cell, amp_ports, amp_x, amp_y)
    for row_pin, amp_pin in (("XP", "INP"), ("XN", "INN")):
        a, b = row[row_pin][1], amp[amp_pin][1]
        if abs(a.bottom - b.bottom) > 0.001 or abs(a.top - b.top) > 0.001:
            raise ValueError(f"the row's {row_pin} and main_amp's {amp_pin} are not on one line")
    height = snap(row_box.width())
    width = snap(amp_x + amp_ports.bbox.width())
    x_out = snap(column + 1.2)
    x_ref = x_out  # above the inputs, where OUT's track has ended
    x_ibp = snap(column + 2.6)

    def term(side, name):
        return side[name][1]

    # XP and XN straight across the gap
    for a, b in (("XP", "INP"), ("XN", "INN")):
        pin = term(row, a)
        route.rect(top, "Metal2", box(pin.left, pin.bottom, term(amp, b).right, pin.top))

    # VSS: the row's tie strip to main_amp's VSS pin
    pin = term(amp, "VSS")
    route.rect(top, "Metal1", box(column - 0.78, pin.bottom, pin.right, pin.top))

    # OUT: down the gap to the bottom edge, with a branch into main_amp
    pin = term(row, "OUT")
    y = snap(pin.center().y)
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_out + 0.25, pin.top))
    route.via_stack(top, "Metal2", "Metal3", box=box(x_out - 0.25, pin.bottom, x_out + 0.25, pin.top))
    route.wire(top, "Metal3", [(x_out, y), (x_out, 0.25)], TRACK)
    pin = term(amp, "OUT")
    route.via_stack(top, "Metal2", "Metal3", box=box(x_out - 0.25, pin.bottom, x_out + 0.25, pin.top))
    route.rect(top, "Metal2", box(x_out - 0.25, pin.bottom, pin.right, pin.top))

    # IBP: down the gap to the bottom edge
    pin = term(amp, "IBP")
    route.rect(top, "Metal2", box(x_ibp - 0.25, pin.bottom, pin.right, pin.top))
    route.via_stack(top, "Metal2", "Metal3", box=box(x_ibp - 0.25, pin.bottom, x_ibp + 0.25, pin.top))
    route.wire(top, "Metal3", [(x_ibp, snap(pin.center().y)), (x_ibp, 0.25)], TRACK)

    # REF: up the gap to VYN, and over main_amp on Metal5 to VYP on its right edge
    pin, vyn, vyp = term(row, "REF"), term(amp, "VYN"), term(amp, "VYP")
    y_ref = snap(vyn.center().y)
    route.rect(top, "Metal2", box(pin.left, pin.bottom, x_ref + 0.25, pin.top))
    route.via_stack(top, "Metal2", "Metal3", box=box(x_ref - 0.25, pin.bottom, x_ref + 0.25, pin.top))
    route.wire(top, "Metal3", [(x_ref, snap(pin.center().y)), (x_ref, y_ref)], TRACK)
    route.via_stack(top, "Metal1", "Metal5", box=box(x_ref - 0.25, y_ref - 0.25, x_ref + 0.25, y_ref + 0.25))
    route.rect(top, "Metal1", box(x_ref, vyn.bottom, vyn.right, vyn.top))
    route.via_stack(top, "Metal4", "Metal5", box=vyp)
    route.rect(top, "Metal5", box(x_ref, vyp.bottom, vyp.right, vyp.top))

    # VDD up to the top edge
    pin = term(amp, "VDD")
    route.rect(top, "Metal1", box(pin.left, pin.bottom, pin.right, height))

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
    route.port(top, "Metal3", box(amp_x + 4.0, 0, amp_x + 4.5, 2.0), "CLK")
    route.port(top, "Metal5", box(vyp.left, vyp.bottom, width, vyp.top), "REF")
    pin = term(amp, "IBF")
    route.port(top, "Metal1", box(pin.left, pin.bottom, width, pin.top), "IBF")
    return top


output = globals().get("output") or os.path.join("build", "gds", f"{CELL}.gds")
layout = route.new_layout()
layout.technology_name = "sg13g2"
top = build(layout, os.path.dirname(output))
route.save(layout, top, output)
