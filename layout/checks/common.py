# Shared loading and geometry helpers for the project's own layout checks

import math
import os
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"


class CheckError(Exception):
    pass


def kit_layer_map(kit=KIT):
    if kit != KIT:
        raise CheckError(f"process kit {kit} is not supported, the checks know {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit layer map {path}: {error}")

    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if "Activ.drawing" not in layers:
        raise CheckError(f"kit layer map {path} has no Activ.drawing entry")
    return layers


class CellShapes:
    """Flattened shapes of one cell, looked up by kit layer name."""

    def __init__(self, path, cell_name, kit=KIT):
        self.layers = kit_layer_map(kit)
        if not os.path.isfile(path):
            raise CheckError(f"layout file {path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"cannot read layout {path}: {error}")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise CheckError(f"cell {cell_name} is not in {path}")
        self.dbu = self.layout.dbu
        self._check_layers()

    def _check_layers(self):
        known = set(self.layers.values())
        for index in self.layout.layer_indexes():
            if self.cell.begin_shapes_rec(index).at_end():
                continue
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) not in known:
                raise CheckError(
                    f"layer {info.layer}/{info.datatype} in cell {self.cell.name} "
                    f"is not in the {KIT} layer map")

    def _iterator(self, name, skip_cells=()):
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return None
        iterator = self.cell.begin_shapes_rec(index)
        if skip_cells:
            iterator.unselect_cells(list(skip_cells))
        return iterator

    def region(self, name, skip_cells=()):
        iterator = self._iterator(name, skip_cells)
        region = db.Region() if iterator is None else db.Region(iterator)
        region.merge()
        return region

    def texts(self, name):
        iterator = self._iterator(name)
        return db.Texts() if iterator is None else db.Texts(iterator)

    def extent(self, margin_um=1.0):
        box = self.cell.bbox().enlarged(self.to_dbu(margin_um))
        return db.Region(box)

    def called_cells_named(self, prefix):
        return [index for index in self.cell.called_cells()
                if self.layout.cell(index).name.startswith(prefix)]

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def to_um(self, value_dbu):
        return value_dbu * self.dbu

    def place(self, box):
        box_um = box.to_dtype(self.dbu)
        return (f"({box_um.left:.3f}, {box_um.bottom:.3f}; "
                f"{box_um.right:.3f}, {box_um.top:.3f}) um")


def disc(radius):
    # The polygon is inscribed in the circle, so a grown region never reaches past
    # the radius by more than vertex rounding. The sagitta is kept under 1 dbu.
    if radius < 4:
        steps = 8
    else:
        steps = max(16, math.ceil(math.pi / math.acos(1.0 - 1.0 / radius)))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                 round(radius * math.sin(2 * math.pi * k / steps)))
        for k in range(steps)])


def grow(region, radius):
    if region.is_empty():
        return db.Region()
    grown = region.minkowski_sum(disc(radius))
    grown.merge()
    return grown
