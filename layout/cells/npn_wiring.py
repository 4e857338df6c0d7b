"""Wiring resistance from each npn13G2 terminal of main_amp and neg_r to the next device on its net."""

import os
import sys
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from primitives import npn_geometry as geometry  # noqa: E402
from primitives import tech  # noqa: E402
from risotron import sizes as sizefile  # noqa: E402

SIZES = os.path.join(ROOT, "design", "sizes.toml")

# Targets of $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf (Rev. 1.2): table 2.13
# (Resistances, Line Width Deltas, Temperature Coefficients), RSMET1 to RSTM2 in mOhm per square, and
# table 2.14 (Contact & Via Resistances), RCM1PSD, RVIA1 to RVIA4, RTV1 and RTV2 in Ohm per cut.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

class WiringError(Exception):
    pass


@dataclass
class Path:
    """One wire: pieces of metal in series, metals in a piece in parallel, and via arrays in series."""

    to: str
    pieces: list = field(default_factory=list)  # (metals, length, width) in um
    arrays: list = field(default_factory=list)  # (cut, count)

    def wire(self, metals, length, width):
        metals = (metals,) if isinstance(metals, str) else tuple(metals)
        self.pieces.append((metals, abs(length), width))

    def stack(self, bottom, top, width, height):
        """The vias of a stack that route.via_stack draws over width x height um, lowest cut first."""
        for cut, count in stack_cuts(bottom, top, width, height):
            self.arrays.append((cut, count))

    def squares(self):
        total = {}
        for metals, length, width in self.pieces:
            for metal in metals:
                total[metal] = total.get(metal, 0.0) + length / width
        return total

    def metal_ohm(self):
        return sum((length / width) / sum(1 / SHEET[metal] for metal in metals) for metals, length, width in self.pieces)

    def via_ohm(self):
        return sum(CUT[cut] / count for cut, count in self.arrays)

    def ohm(self):
        return self.metal_ohm() + self.via_ohm()


def pad(metal, width, height, neighbours):
    """Size (nm) of one metal's pad in a via stack, grown as route.via_stack grows it."""
    need = tech.METAL_RULES[metal]["width"]
    for cut, enclosure in neighbours:
        need = max(need, tech.CUT_RULES[cut]["size"] + 2 * enclosure)
    width, height = max(width, need), max(height, need)
    while width * height < tech.METAL_RULES[metal]["area"]:
        if width <= height:
            width += 2 * tech.GRID
        else:
            height += 2 * tech.GRID
    return width, height


def stack_cuts(bottom, top, width, height):
    """[(cut, count)] of a via stack between two metals over a box of width x height um."""
    metals = tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]
    w, h = tech.nm(round(width, 3)), tech.nm(round(height, 3))
    pads = {}
    for index, metal in enumerate(metals):
        neighbours = []
        if index:
            rule = tech.CUT_RULES[tech.CUTS[(metals[index - 1], metal)]]
            neighbours.append((tech.CUTS[(metals[index - 1], metal)], rule["above_end"]))
        if index + 1 < len(metals):
            rule = tech.CUT_RULES[tech.CUTS[(metal, metals[index + 1])]]
            neighbours.append((tech.CUTS[(metal, metals[index + 1])], rule["below_end"]))
        pads[metal] = pad(metal, w, h, neighbours)
    result = []
    for below, above in zip(metals, metals[1:]):
        cut = tech.CUTS[(below, above)]
        rule = tech.CUT_RULES[cut]
        room_w = min(pads[below][0] - 2 * rule["below_end"], pads[above][0] - 2 * rule["above_end"])
        room_h = min(pads[below][1] - 2 * rule["below_end"], pads[above][1] - 2 * rule["above_end"])
        nx, ny = tech.cut_count(cut, room_w, room_h)
        if not nx * ny:
            raise WiringError(f"no {cut} fits in {width} x {height} um")
        result.append((cut, nx * ny))
    return result


def centre(corners):
    return (corners[1] + corners[3]) / 2


def main_amp_paths(n):
    """main_amp: each terminal to the same terminal of the next npn of its side along the row.

    The last device of a side takes the one before it. A wire between the two halves of the row
    goes through the track swap at the centre.
    """
    pitch = geometry.PITCH
    c_top, b_bottom = geometry.PCELL_COLLECTOR[3], geometry.PCELL_BASE[1]
    row = geometry.amp_row(n)
    places = {name: (k - (len(row) - 1) / 2) * pitch for k, name in enumerate(row)}
    pair = row[1:-1]
    step = geometry.AMP_TRACK + geometry.AMP_TRACK_SPACE
    result = {}
    for device in pair:
        side = device[:2]
        mates = [name for name in pair if name.startswith(side)]
        index = mates.index(device)
        partner = mates[index + 1] if index + 1 < len(mates) else mates[index - 1]
        paths = {}
        for terminal, net, bar in (("B", "INP" if side == "Q1" else "INN", geometry.PCELL_BASE),
                                   ("C", "C1" if side == "Q1" else "C2", geometry.PCELL_COLLECTOR)):
            path = Path(f"{partner} {terminal} ({net})")
            for name in (device, partner):
                low, high = geometry.amp_track(net, geometry.amp_half(places[name]), c_top, b_bottom)
                path.wire("Metal1", centre(bar) - (low + high) / 2, geometry.AMP_RISER)
                path.stack("Metal1", "Metal2", geometry.AMP_LANDING, high - low)
            first, last = sorted((places[device], places[partner]))
            if first < 0 < last:
                swap = geometry.AMP_SWAP
                path.wire("Metal2", (-swap - first) + (last - swap), geometry.AMP_TRACK)
                metal = geometry.AMP_SWAP_METAL[net]
                ends = ("Metal1", "Metal2") if metal == "Metal1" else ("Metal2", "Metal3")
                for _ in range(2):
                    path.stack(*ends, geometry.AMP_LANDING, geometry.AMP_TRACK)
                path.wire(metal, 2 * swap + step, geometry.AMP_TRACK)
            else:
                path.wire("Metal2", last - first, geometry.AMP_TRACK)
            paths[terminal] = path
        k = row.index(device)
        neighbour = row[k + 1] if row[k + 1] in pair else row[k - 1]
        path = Path(f"{neighbour} E (bus)")
        plate = geometry.PCELL_EMITTER_PLATE
        path.wire("Metal2", pitch - (plate[2] - plate[0]), geometry.AMP_EMITTER_BUS)
        paths["E"] = path
        result[device] = paths
    return result


def neg_r_paths(sizes):
    """neg_r: base and collector to the crossing npn's collector and base, emitter to its resistor's head."""
    pitch = geometry.PITCH
    c_top = geometry.PCELL_COLLECTOR[3]
    base_top = geometry.PCELL_BASE[3]
    strap = geometry.PAIR_BASE_STRAP
    trunk = geometry.PAIR_TRUNK
    tracks = geometry.pair_tracks(c_top)
    strap_y = base_top - strap / 2
    base_half = (geometry.PCELL_BASE[2] - geometry.PCELL_BASE[0]) / 2
    strap_length = pitch / 2 - (base_half - geometry.PAIR_BASE_OVERLAP / 2)

    def cross(net, to):
        """The wire of one net: base strap, trunk, collector track and riser."""
        low, high = tracks[net]
        path = Path(to)
        path.wire("Metal1", strap_length, strap)
        path.stack("Metal1", "Metal3", trunk, strap)
        path.wire(("Metal3", "Metal4"), (low + high) / 2 - strap_y, trunk)
        path.arrays.append(stack_cuts("Metal2", "Metal3", trunk, high - low)[0])
        path.wire("Metal2", 1.5 * pitch, geometry.PAIR_TRACK)
        path.stack("Metal1", "Metal2", geometry.PAIR_RISER, high - low)
        path.wire("Metal1", (low + high) / 2 - centre(geometry.PCELL_COLLECTOR), geometry.PAIR_RISER)
        return path

    # Emitter: the upper head of the resistor lies PAIR_RESISTOR_CLEARANCE and the ring's pSD below the
    # ring, and 0.33 um (head and implant beyond the contact's centre) below the resistor's top.
    ring_bottom = geometry.PCELL_BOX[1] - geometry.RING_REACH
    head_offset = (tech.RPPD_HEAD + tech.RPPD_IMPLANT_END - tech.RPPD_SAL_TO_CONT - tech.CONT / 2) / 1000
    head = ring_bottom - 0.18 - geometry.PAIR_RESISTOR_CLEARANCE - head_offset
    head_bar = 0.3  # the rppd primitive's head Metal1
    landing = head - head_bar / 2 + geometry.PAIR_HEAD_PLATE / 2
    head_width = sizes["degeneration"]["w"] - 0.04

    result = {}
    for device, base_net, collector_net, other in (("Q1", "B", "A", "Q2"), ("Q2", "A", "B", "Q1")):
        emitter = Path("RE1 upper head" if device == "Q1" else "RE2 upper head")
        emitter.stack("Metal2", "Metal4", *geometry.PAIR_EMITTER_VIA)
        emitter.wire("Metal4", centre(geometry.PCELL_EMITTER_PLATE) - landing, geometry.PAIR_EMITTER)
        emitter.stack("Metal1", "Metal4", head_width, geometry.PAIR_HEAD_PLATE)
        result[device] = {"B": cross(base_net, f"{other} C ({base_net})"),
                          "C": cross(collector_net, f"{other} B ({collector_net})"), "E": emitter}
    return result


def estimate(path=SIZES):
    """{device: {terminal: Path}} for every npn of main_amp's pair and neg_r's Q1, Q2."""
    amp = sizefile.cell_numbers(path, "main_amp")
    pair = sizefile.cell_numbers(path, "neg_r")
    for cell, sizes in (("main_amp", amp), ("neg_r", pair)):
        if sizes["pair"]["nx"] != geometry.PCELL_NX:
            raise WiringError(f"{cell}: the estimate knows the npn13G2 PCell with Nx = {geometry.PCELL_NX} only")
    try:
        row = main_amp_paths(amp["pair"].get("n"))
    except ValueError as error:
        raise WiringError(f"main_amp: {error}") from None
    result = {f"main_amp {device}": paths for device, paths in row.items()}
    result.update({f"neg_r {device}": paths for device, paths in neg_r_paths(pair).items()})
    return result


def table(path=SIZES):
    """Markdown rows: device, terminal, far end, squares by metal, vias, Ohm."""
    lines = ["| Device | Terminal | To | Squares | Vias | Ohm |", "|---|---|---|---|---|---|"]
    for device, paths in estimate(path).items():
        for terminal in ("B", "E", "C"):
            wire = paths[terminal]
            squares = ", ".join(f"{metal} {count:.1f}" for metal, count in wire.squares().items())
            vias = ", ".join(f"{count} {cut}" for cut, count in wire.arrays) or "none"
            lines.append(f"| {device} | {terminal} | {wire.to} | {squares} | {vias} | {wire.ohm():.2f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else SIZES))
