# Small layouts for tests/test_kit_rules.py, each just inside or just past one limit

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, left, bottom, contacted=True):
    box(cell, layout, "Activ", left, bottom, left + 1.0, bottom + 1.0)
    box(cell, layout, "pSD", left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
    if contacted:
        box(cell, layout, "Cont", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)


def line_pair(cell, layout, metal, width, space, length, other_width=None, offset=0.0):
    box(cell, layout, metal, 0.0, 0.0, width, length)
    left = width + space
    box(cell, layout, metal, left, offset, left + (other_width or width), offset + length)


def build(case, path, cell_name="rules"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    kind, _, value = case.partition(":")
    number = float(value) if value else 0.0

    if kind == "latchup":
        # N+ active (no pSD) 1 um square whose far edge is `number` um from the tie
        box(cell, layout, "Activ", 0.0, 0.0, 1.0, 1.0)
        tie(cell, layout, number, 0.0)
    elif kind == "latchup_diagonal":
        # far corner of the N+ square `number` um from the tie corner in x and in y
        box(cell, layout, "Activ", 0.0, 0.0, 1.0, 1.0)
        tie(cell, layout, number, number)
    elif kind == "latchup_uncontacted":
        box(cell, layout, "Activ", 0.0, 0.0, 1.0, 1.0)
        tie(cell, layout, 11.0, 0.0, contacted=False)
    elif kind == "latchup_nwell":
        box(cell, layout, "Activ", 0.0, 0.0, 1.0, 1.0)
        box(cell, layout, "NWell", -1.0, -1.0, 2.0, 2.0)
        tie(cell, layout, 31.0, 0.0)
    elif kind == "latchup_strip":
        # 40 um N+ strip whose far end lies beyond reach of the tie at its left
        box(cell, layout, "Activ", 0.0, 0.0, 40.0, 1.0)
        tie(cell, layout, -2.0, 0.0)
    elif kind == "m1_pair":
        line_pair(cell, layout, "Metal1", 0.5, number, 5.0)
    elif kind == "m1_narrow_wide":
        line_pair(cell, layout, "Metal1", 0.2, number, 5.0, other_width=0.5)
    elif kind == "m1_width":
        line_pair(cell, layout, "Metal1", number, 0.2, 5.0)
    elif kind == "m1_run":
        line_pair(cell, layout, "Metal1", 0.5, 0.2, 5.0, offset=5.0 - number)
    elif kind.startswith("metal") and kind.endswith("_pair"):
        line_pair(cell, layout, f"Metal{kind[5]}", 0.5, number, 5.0)
    elif kind == "m1_wide10":
        line_pair(cell, layout, "Metal1", 11.0, number, 20.0)
    elif kind == "m1_width10":
        line_pair(cell, layout, "Metal1", 10.0, 0.59, 20.0)
    elif kind == "m2_wide10":
        line_pair(cell, layout, "Metal2", 11.0, number, 20.0)
    elif kind == "tm2_pair":
        line_pair(cell, layout, "TopMetal2", 6.0, number, 60.0)
    elif kind == "tm2_inductor":
        line_pair(cell, layout, "TopMetal2", 6.0, 4.9, 60.0)
        box(cell, layout, "IND", -1.0, -1.0, 18.0, 61.0)
    elif kind == "unknown_layer":
        line_pair(cell, layout, "Metal1", 0.5, 0.3, 5.0)
        cell.shapes(layout.layer(255, 7)).insert(db.DBox(0, 0, 1, 1))
    else:
        raise ValueError(f"unknown kit-rule case {case}")

    layout.write(str(path))
    return path
