"""Latch-up tie distance and wide-line spacing on one GDS, as the kit's layout rules define them.

Run as: klayout -b -r layout/check_rules.py -rd gds=FILE [-rd cell=NAME]
"""
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell_block": (46, 21),
    "DigiSub": (60, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# rule, layer, width that makes a line wide, parallel run, space (um), as in the kit's rule table
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{letter}", f"Metal{n}", width, run, space)
    for n in (2, 3, 4, 5)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
TIE_DISTANCE = 20.0
TIE_STEP = 0.5
PLACES = 3


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not path:
        raise RuleError("no GDS given (-rd gds=FILE)")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs exactly one top cell (found: {names}); name one with -rd cell=NAME")
    return layout, tops[0]


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    shapes = pya.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, value):
    return int(round(value / layout.dbu))


def latch_up(layout, cell):
    """LU.b: every portion of N+ Activ in PWell within 20 um of a pSD tie in PWell."""
    activ, implant = region(layout, cell, "Activ"), region(layout, cell, "pSD")
    digisub = region(layout, cell, "DigiSub")
    digisub_edge = digisub - digisub.sized(-microns(layout, 0.001))
    pwell = pya.Region(cell.bbox()) - region(layout, cell, "PWell_block") - region(layout, cell, "NWell") - digisub_edge
    n_active = (activ - (implant + region(layout, cell, "nSD_block"))) & pwell
    ties = activ & implant & pwell

    # The kit grows the ties in 0.5 um octagon steps; we keep its steps.
    reach = ties.dup()
    grown = 0.0
    while grown < TIE_DISTANCE - 1e-9:
        reach = reach.sized(microns(layout, TIE_STEP), 1)
        grown += TIE_STEP

    # The kit's deck flags only N+ areas with no part in reach, while its rule text says any portion,
    # so we flag every part that lies outside the reach.
    outside = n_active - reach
    return [polygon.bbox() for polygon in outside.each_merged()]


def wide_space(layout, cell, metal, width, run, space):
    lines = region(layout, cell, metal)
    candidates = lines - region(layout, cell, "IND") if metal == "TopMetal2" else lines

    # Shrinking and growing by half the width keeps only what is wider than it, as the kit's deck does.
    half = microns(layout, width / 2)
    wide = candidates.sized(-half).sized(half)
    pairs = lines.separation_check(
        wide, microns(layout, space), False, pya.Region.Euclidian, None,
        microns(layout, run + 0.001), None)
    return [pair.bbox() for pair in pairs.each()]


def report(layout, rule, boxes):
    line = f"{rule} = {len(boxes)}"
    if boxes:
        places = ", ".join(
            f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})" for box in boxes[:PLACES])
        more = f" and {len(boxes) - PLACES} more" if len(boxes) > PLACES else ""
        line += f" at {places}{more}"
    print(line)


def main(path, cell_name):
    try:
        layout, cell = load(path, cell_name)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"cell = {cell.name}")
    violations = 0
    boxes = latch_up(layout, cell)
    report(layout, "LU.b", boxes)
    violations += len(boxes)
    for rule, metal, width, run, space in WIDE_SPACE:
        boxes = wide_space(layout, cell, metal, width, run, space)
        report(layout, rule, boxes)
        violations += len(boxes)
    print(f"violations = {violations}")
    return 1 if violations else 0


sys.exit(main(globals().get("gds", ""), globals().get("cell", "")))
