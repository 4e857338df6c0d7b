#!/usr/bin/env python3
# Our own measurement of the ihp-sg13g2 rules LU.b and the wide-line spacing rules

import argparse
import sys
import traceback

import klayout.db as db

from common import KIT, CellShapes, CheckError, grow

LATCHUP_REACH_UM = 20.0


class WideRule:
    def __init__(self, name, metal, width, run, space, exclude=None):
        self.name = name
        self.metal = metal
        self.width = width
        self.run = run
        self.space = space
        self.exclude = exclude


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
              WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES += [WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND.drawing"))


def latchup(shapes):
    universe = shapes.extent()
    activ = shapes.region("Activ.drawing")
    psd = shapes.region("pSD.drawing")
    pwell = (universe - (shapes.region("NWell.drawing") | shapes.region("PWell.block"))) \
        | shapes.region("PWell.drawing")
    nsd = (universe - (psd | shapes.region("nSD.block"))) | shapes.region("nSD.drawing")

    nplus = activ & nsd & pwell
    ties = (activ & psd & pwell).overlapping(shapes.region("Cont.drawing"))
    far = nplus - grow(ties, shapes.to_dbu(LATCHUP_REACH_UM))

    return [("LU.b", f"LU.b N+ active {shapes.place(piece.bbox())} is more than "
                     f"{LATCHUP_REACH_UM:g} um from a contacted substrate tie")
            for piece in far.each_merged()]


def wide_spacing(shapes, rule):
    metal = shapes.region(f"{rule.metal}.drawing")
    if metal.is_empty():
        return []
    candidates = metal
    if rule.exclude:
        candidates = metal - shapes.region(rule.exclude)

    half = shapes.to_dbu(rule.width) // 2
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Shrink the wide part by 1 dbu before the separation check, because with coincident
    # edges its shielding hides every gap between two wide lines. The space gets the
    # 1 dbu back and the run limit gives it up.
    space = shapes.to_dbu(rule.space)
    pairs = metal.separation_check(wide.sized(-1), space + 1,
                                   min_projection=shapes.to_dbu(rule.run))

    # Each gap shows up twice, once from either side, so the pairs are merged into gaps.
    restored = [db.EdgePair(pair.first, pair.second.shifted(1).extended(1))
                for pair in pairs.each()]
    gaps = db.Region()
    for pair in restored:
        gaps.insert(pair.polygon(0))
    findings = []
    for gap in gaps.sized(1).each_merged():
        members = [pair for pair in restored if pair.bbox().touches(gap.bbox())]
        box = db.Box()
        for pair in members:
            box += pair.bbox()
        measured = min(pair.distance() for pair in members)
        findings.append((rule.name,
                         f"{rule.name} {rule.metal} space {shapes.to_um(measured):.3f} um beside "
                         f"a line wider than {rule.width:g} um (run over {rule.run:g} um) is "
                         f"under {rule.space:g} um at {shapes.place(box)}"))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of ihp-sg13g2 in a cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("cell", help="cell to check, flattened")
    parser.add_argument("--kit", default=KIT, help="process kit of the layout")
    args = parser.parse_args(argv)

    try:
        shapes = CellShapes(args.gds, args.cell, args.kit)
        findings = latchup(shapes)
        for rule in WIDE_RULES:
            findings += wide_spacing(shapes, rule)
    except CheckError as error:
        print(f"kit rules: FAIL ({error})")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"kit rules: FAIL (check crashed: {error})")
        return 2

    for _, text in findings:
        print(text)
    if findings:
        counts = {}
        for rule, _ in findings:
            counts[rule] = counts.get(rule, 0) + 1
        summary = ", ".join(f"{rule} {count}" for rule, count in counts.items())
        print(f"kit rules: FAIL ({summary})")
        return 1
    print("kit rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
