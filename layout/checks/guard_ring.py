#!/usr/bin/env python3
# Guard ring check for the npn13G2 devices of a cell

import argparse
import sys
import traceback

import klayout.db as db

from common import KIT, CellShapes, CheckError, grow

CONTACT_REACH_UM = 2.0
DEVICE_PREFIX = "npn13G2"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class Finding:
    def __init__(self, reason, text):
        self.reason = reason
        self.text = text


def holes_of(polygon):
    for hole in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(hole)))


def held_count(hole, emitters):
    return emitters.inside(db.Region(hole)).count()


def closes_around(region, emitters):
    total = emitters.count()
    return any(held_count(hole, emitters) == total
               for polygon in region.each_merged() for hole in holes_of(polygon))


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return x, y


class RingCheck:
    def __init__(self, path, cell_name, net, kit=KIT):
        self.shapes = CellShapes(path, cell_name, kit)
        self.net = net
        shapes = self.shapes

        self.emitters = shapes.region("EmWind.drawing")
        if self.emitters.is_empty():
            raise CheckError(f"cell {cell_name} contains no npn13G2 (no EmWind shape)")

        # The device PCells draw their own p+ ring, which never counts as the guard ring.
        devices = shapes.called_cells_named(DEVICE_PREFIX)
        active = shapes.region("Activ.drawing", skip_cells=devices)
        self.pplus = (active & shapes.region("pSD.drawing")) \
            - shapes.region("nSD.drawing") - shapes.region("NWell.drawing")

        self.metal1 = shapes.region("Metal1.drawing")
        self.contacts = shapes.region("Cont.drawing")
        self.l2n = None

    def run(self):
        candidates, partial = self.find_rings()
        if not candidates:
            return self.missing_ring(partial)

        results = [self.check_ring(ring) for ring in candidates]
        if any(not findings for findings in results):
            return []
        return [finding for findings in results for finding in findings]

    def find_rings(self):
        total = self.emitters.count()
        candidates = []
        partial = None
        for ring in self.pplus.each_merged():
            for hole in holes_of(ring):
                held = held_count(hole, self.emitters)
                if held == total:
                    candidates.append(ring)
                elif held and (partial is None or held > partial[0]):
                    partial = (held, ring, hole)
        return candidates, partial

    def missing_ring(self, partial):
        shapes = self.shapes
        if partial is not None:
            _, ring, hole = partial
            inside = self.emitters.inside(db.Region(hole))
            outside = self.emitters - inside
            return [Finding("device outside ring",
                            f"npn emitter at {shapes.place(emitter.bbox())} lies outside "
                            f"the p+ ring {shapes.place(ring.bbox())}")
                    for emitter in outside.each_merged()]

        around = self.emitters.bbox()
        findings = [Finding("ring open",
                            f"p+ active {shapes.place(polygon.bbox())} surrounds the devices "
                            f"but is not a closed ring")
                    for polygon in self.pplus.each_merged()
                    if around.inside(polygon.bbox())]
        if not findings:
            findings.append(Finding("no ring",
                                    f"no closed p+ ring (Activ with pSD, outside NWell) encloses "
                                    f"the npn emitters {shapes.place(around)}"))
        return findings

    def check_ring(self, ring):
        shapes = self.shapes
        ring_region = db.Region(ring)
        where = shapes.place(ring.bbox())
        findings = []

        # Metal1 over the ring
        strap = ring_region & self.metal1
        if strap.is_empty():
            findings.append(Finding("Metal1 missing", f"no Metal1 over the p+ ring {where}"))
        elif not closes_around(strap, self.emitters):
            findings.append(Finding("Metal1 open",
                                    f"Metal1 over the p+ ring {where} does not close around "
                                    f"the devices"))

        # Contacts along the ring
        contacts = self.contacts & ring_region
        if contacts.is_empty():
            findings.append(Finding("no contacts", f"no Cont over the p+ ring {where}"))
        else:
            far = ring_region - grow(contacts, shapes.to_dbu(CONTACT_REACH_UM))
            for piece in far.each_merged():
                findings.append(Finding("contacts sparse",
                                        f"p+ ring part {shapes.place(piece.bbox())} is more than "
                                        f"{CONTACT_REACH_UM:g} um from a Cont"))

        # Net of the ring Metal1
        if not strap.is_empty():
            findings.extend(self.check_net(strap, where))
        return findings

    def extract(self):
        if self.l2n is not None:
            return
        shapes = self.shapes
        self.flat = db.Layout()
        flat = self.flat
        flat.dbu = shapes.dbu
        top = flat.create_cell("FLAT")

        conductor_index = {}
        label_index = {}
        for metal in METALS:
            conductor = shapes.region(f"{metal}.drawing") - shapes.region(f"{metal}.res")
            conductor_index[metal] = flat.layer()
            top.shapes(conductor_index[metal]).insert(conductor)
            label_index[metal] = flat.layer()
            for purpose in ("pin", "text"):
                top.shapes(label_index[metal]).insert(shapes.texts(f"{metal}.{purpose}"))
        via_index = {}
        for via in VIAS:
            via_index[via] = flat.layer()
            top.shapes(via_index[via]).insert(shapes.region(f"{via}.drawing"))

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        conductors = {}
        for metal in METALS:
            conductors[metal] = l2n.make_layer(conductor_index[metal], metal)
            labels = l2n.make_text_layer(label_index[metal], f"{metal}.label")
            l2n.connect(conductors[metal])
            l2n.connect(conductors[metal], labels)
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            cut = l2n.make_layer(via_index[via], via)
            l2n.connect(cut)
            l2n.connect(conductors[lower], cut)
            l2n.connect(cut, conductors[upper])
        l2n.extract_netlist()

        self.l2n = l2n
        self.conductors = conductors
        self.labels = []
        for metal in METALS:
            for text in top.shapes(label_index[metal]).each():
                if text.is_text():
                    position = text.text_trans.disp.to_dtype(shapes.dbu)
                    self.labels.append((metal, text.text_string, db.DPoint(position.x, position.y)))

    def check_net(self, strap, where):
        shapes = self.shapes
        self.extract()
        l2n = self.l2n
        conductors = self.conductors

        wanted = set()
        labels = 0
        for metal, name, position in self.labels:
            if name != self.net:
                continue
            labels += 1
            net = l2n.probe_net(conductors[metal], position)
            if net is not None:
                wanted.add(net.cluster_id)

        names = set()
        for polygon in strap.each_merged():
            x, y = inner_point(polygon)
            net = l2n.probe_net(conductors["Metal1"], db.DPoint(x * shapes.dbu, y * shapes.dbu))
            if net is None:
                continue
            if net.cluster_id in wanted:
                return []
            names.add(f"net {net.name}" if net.name else "an unlabelled net")

        found = ", ".join(sorted(names)) or "no extracted net"
        if not labels:
            note = f"the cell has no {self.net} label on a metal pin or text layer"
        elif not wanted:
            note = f"no {self.net} label lies on its metal"
        else:
            note = f"not on {self.net}"
        return [Finding(f"not on {self.net}",
                        f"Metal1 of the p+ ring {where} is on {found}, {note}")]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that a closed, contacted p+ ring tied to VSS encloses "
                    "every npn13G2 of a cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("cell", help="cell to check, flattened")
    parser.add_argument("--net", default="VSS", help="net the ring Metal1 must be on")
    parser.add_argument("--kit", default=KIT, help="process kit of the layout")
    args = parser.parse_args(argv)

    try:
        findings = RingCheck(args.gds, args.cell, args.net, args.kit).run()
    except CheckError as error:
        print(f"ring check: FAIL ({error})")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"ring check: FAIL (check crashed: {error})")
        return 2

    for finding in findings:
        print(finding.text)
    if findings:
        reasons = list(dict.fromkeys(finding.reason for finding in findings))
        print(f"ring check: FAIL ({', '.join(reasons)})")
        return 1
    print("ring check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
