"""Rectangles, wires, via stacks, port labels and placement for the cell scripts (um)."""

import os

import klayout.db as db

from . import tech


class Terminals(dict):
    """{terminal name: (metal name, DBox in um)}, with .bbox the DBox that the device occupies."""

    def __init__(self, items=(), bbox=None):
        super().__init__(items)
        self.bbox = bbox if bbox is not None else db.DBox()

    def __repr__(self):
        items = ", ".join(f"{name}: ({metal}, {box})" for name, (metal, box) in self.items())
        return f"Terminals({items}; bbox {self.bbox})"

    def transformed(self, trans):
        """The same terminals under a db.DCplxTrans / db.DTrans (placement of the device)."""
        return Terminals({name: (metal, box.transformed(trans)) for name, (metal, box) in self.items()},
                         self.bbox.transformed(trans))


def snap(value):
    """A coordinate in um on the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def box(x1, y1, x2, y2):
    """A DBox with its corners on the 5 nm grid."""
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def new_layout():
    """A layout with the kit's 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    """Layer index of a tech.LAYERS name, or of a (layer, datatype) pair."""
    number, datatype = tech.LAYERS[name] if isinstance(name, str) else name
    return layout.layer(number, datatype)


def _nm(value):
    return tech.nm(value)


def ibox(box):
    """A DBox (um) or (x1, y1, x2, y2) in um, as a db.Box in nm on the grid."""
    if isinstance(box, db.Box):
        result = box
    else:
        if not isinstance(box, db.DBox):
            box = db.DBox(*box)
        result = db.Box(_nm(box.left), _nm(box.bottom), _nm(box.right), _nm(box.top))
    for value in (result.left, result.bottom, result.right, result.top):
        if value % tech.GRID:
            raise ValueError(f"{result} is off the {tech.GRID} nm grid")
    return result


def dbox(box):
    """A db.Box in nm as a DBox in um."""
    return box.to_dtype(tech.DBU)


def rect(cell, name, box):
    """Draw box (DBox um, or db.Box nm) on a layer name; returns the DBox."""
    b = ibox(box)
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty rectangle on {name}: {box}")
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return dbox(b)


def wire(cell, metal, points, width):
    """A Manhattan wire on metal through points [(x, y), ...] in um, width in um.

    Each segment is a rectangle that runs width/2 past both its end points, so corners and ends
    are fully covered. width must be a multiple of 10 nm and at least the metal's minimum.
    Returns the DBox around the wire.
    """
    w = _nm(width)
    if w % (2 * tech.GRID) or w < tech.METAL_RULES[metal]["width"]:
        raise ValueError(f"wire width {width} um on {metal}: use a multiple of 0.01 um of at least "
                         f"{tech.METAL_RULES[metal]['width'] / 1000} um")
    pts = [(_nm(x), _nm(y)) for x, y in points]
    if len(pts) < 2:
        raise ValueError("a wire needs two points")
    half, region = w // 2, db.Region()
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment ({x1},{y1})-({x2},{y2}) nm is not Manhattan")
        region.insert(db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    region.merge()
    cell.shapes(layer(cell.layout(), metal)).insert(region)
    return dbox(region.bbox())


def _grown(b, width, height, area):
    """b grown about its centre to at least width x height and area (nm, nm2), on the grid."""
    def grow_to(lo, hi, size):
        if hi - lo >= size:
            return lo, hi
        extra = size - (hi - lo)
        lo -= extra // 2
        lo = tech.snap(lo)
        hi = lo + max(size, hi - lo)
        return lo, tech.snap(hi, down=False)

    x1, x2 = grow_to(b.left, b.right, width)
    y1, y2 = grow_to(b.bottom, b.top, height)
    while (x2 - x1) * (y2 - y1) < area:
        if x2 - x1 <= y2 - y1:
            x1, x2 = x1 - tech.GRID, x2 + tech.GRID
        else:
            y1, y2 = y1 - tech.GRID, y2 + tech.GRID
    return db.Box(x1, y1, x2, y2)


def cut_array(cell, cut, box):
    """Fill box (nm) with as many squares of cut as fit at the kit's spacing, centred; returns the count."""
    size = tech.CUT_RULES[cut]["size"]
    nx, ny = tech.cut_count(cut, box.width(), box.height())
    if not nx or not ny:
        raise ValueError(f"no {cut} fits in {box} nm")
    space_x = space_y = tech.cut_pitch(cut, nx, ny) - size
    span_x, span_y = nx * size + (nx - 1) * space_x, ny * size + (ny - 1) * space_y
    x0 = tech.snap(box.left + (box.width() - span_x) // 2)
    y0 = tech.snap(box.bottom + (box.height() - span_y) // 2)
    shapes = cell.shapes(layer(cell.layout(), cut))
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space_x), y0 + j * (size + space_y)
            shapes.insert(db.Box(x, y, x + size, y + size))
    return nx * ny


def via_stack(cell, bottom, top, at=None, box=None):
    """Vias from metal bottom up to metal top (either order), at a point or over a box.

    at: (x, y) um, the centre of a minimal stack; box: DBox (um) to cover with pads and fill
    with via arrays. Each metal from bottom to top gets a pad: the box (or point), grown about
    its centre to the metal's minimum width and area and to hold one cut with the kit's
    enclosures (a TopVia1 stack's TopMetal1 pad is at least 1.64 um square).
    Returns {metal: DBox of its pad}.
    """
    lo, hi = sorted((tech.METALS.index(bottom), tech.METALS.index(top)))
    metals = tech.METALS[lo:hi + 1]
    if (at is None) == (box is None):
        raise ValueError("give at or box")
    b = ibox(box) if box is not None else db.Box(db.Point(_nm(at[0]), _nm(at[1])), db.Point(_nm(at[0]), _nm(at[1])))
    pads = {}
    for index, metal in enumerate(metals):
        need = tech.METAL_RULES[metal]["width"]
        for other in (metals[index - 1] if index else None, metals[index + 1] if index + 1 < len(metals) else None):
            if other is None:
                continue
            pair = (metal, other) if (metal, other) in tech.CUTS else (other, metal)
            rule = tech.CUT_RULES[tech.CUTS[pair]]
            enclosure = rule["below_end"] if pair[0] == metal else rule["above_end"]
            need = max(need, rule["size"] + 2 * enclosure)
        pads[metal] = _grown(b, need, need, tech.METAL_RULES[metal]["area"])
    for metal in metals:
        cell.shapes(layer(cell.layout(), metal)).insert(pads[metal])
    for below, above in zip(metals, metals[1:]):
        cut = tech.CUTS[(below, above)]
        rule = tech.CUT_RULES[cut]
        room = pads[below].enlarged(-rule["below_end"], -rule["below_end"]) & pads[above].enlarged(-rule["above_end"], -rule["above_end"])
        cut_array(cell, cut, room)
    return {metal: dbox(pad) for metal, pad in pads.items()}


def port(cell, metal, box, name):
    """Label a port: the metal drawn under box, a pin shape (datatype 2) and the text name
    (datatype 25) at the box's centre, which is what signoff, the kit's LVS deck and Magic read.
    Put it in the top cell. Returns the DBox."""
    b = ibox(box)
    layout = cell.layout()
    cell.shapes(layer(layout, metal)).insert(b)
    cell.shapes(layout.layer(*tech.pin_layer(metal))).insert(b)
    centre = b.center()
    cell.shapes(layout.layer(*tech.text_layer(metal))).insert(db.Text(name, tech.snap(centre.x), tech.snap(centre.y)))
    return dbox(b)


def place(parent, child, terms, x=0.0, y=0.0, rot=0, mirror=False):
    """Place child in parent at (x, y) um, turned rot degrees (0, 90, 180, 270) counter-clockwise
    after mirroring about the x axis if mirror. The child's origin lands on (x, y).
    Returns terms (a Terminals) in parent's coordinates."""
    if rot % 90:
        raise ValueError("rot must be a multiple of 90")
    trans = db.Trans(rot // 90 % 4, mirror, _nm(x), _nm(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return terms.transformed(db.DTrans(rot // 90 % 4, mirror, x, y))


def ports(cell, terms, names):
    """Label each named terminal as a port of the same name."""
    for name in names:
        metal, box = terms[name]
        port(cell, metal, box, name)


def save(layout, cell, output=None):
    """Write the layout to output (the -rd output= of klayout), or to build/gds/CELL.gds."""
    target = output or f"build/gds/{cell.name}.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    # Cells built only to measure a device (a probe of its width, say) are left out of the file
    for other in [c for c in layout.top_cells() if c.cell_index() != cell.cell_index()]:
        other.prune_cell()
    layout.write(target)
    print(f"{cell.name}: {cell.dbbox()} um -> {target}")


def put(top, device, x, y, flip_x=False, flip_y=False):
    """Places a (cell, terminals) device with its lower left at (x, y) whatever the flip."""
    cell, terms = device
    w, h = terms.bbox.width(), terms.bbox.height()
    if flip_x and flip_y:
        return place(top, cell, terms, snap(x + w), snap(y + h), rot=180)
    if flip_y:
        return place(top, cell, terms, snap(x), snap(y + h), mirror=True)
    if flip_x:
        return place(top, cell, terms, snap(x + w), snap(y), rot=180, mirror=True)
    return place(top, cell, terms, snap(x), snap(y))


def stack(cell, bottom, top, x1, y1, x2, y2):
    return via_stack(cell, bottom, top, box=box(x1, y1, x2, y2))


def read_cell(layout, folder, name):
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
    return cell, Terminals(ports, cell.dbbox())
