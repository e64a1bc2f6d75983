#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wide_metal.py    space beside wide metal lines on drawn cells
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# A line wider than WIDTH needs SPACE to its neighbour where the two run
# parallel for more than RUN. All values in um.
#           width   run    space
M1_E    = (0.30,   1.0,   0.22)
MN_E    = (0.39,   1.0,   0.24)
MN_F    = (10.0,  10.0,   0.60)
TM2_BR  = (5.0,   50.0,   5.00)

# GDS layer/datatype, as in the kit's layer map
LAYERS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

CHECKS = [
    ("M1.e",   "Metal1",    M1_E),
    ("M1.f",   "Metal1",    MN_F),
    ("M2.e",   "Metal2",    MN_E),
    ("M2.f",   "Metal2",    MN_F),
    ("M3.e",   "Metal3",    MN_E),
    ("M3.f",   "Metal3",    MN_F),
    ("M4.e",   "Metal4",    MN_E),
    ("M4.f",   "Metal4",    MN_F),
    ("M5.e",   "Metal5",    MN_E),
    ("M5.f",   "Metal5",    MN_F),
    ("TM2.bR", "TopMetal2", TM2_BR),
]

NAME = "wide_metal"
USAGE = "usage: wide_metal.py FILE.gds[:CELL] ..."


def load(argument):
    """Returns (layout, top cell) for FILE[:CELL], or raises ValueError."""
    path, _, cell_name = argument.partition(":")
    if not os.path.isfile(path):
        raise ValueError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"unreadable ({str(error).splitlines()[0]})")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise ValueError(f"no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise ValueError("no cells")
        if len(tops) > 1:
            raise ValueError(f"{len(tops)} top cells, name one as FILE:CELL")
        top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"cell {top.name} is empty")
    return layout, top


def violations(layout, top):
    """Yields (rule, layer, edge pair) for every space short of its rule."""
    metals = {}
    for layer, number in LAYERS.items():
        index = layout.find_layer(*number)
        if index is not None:
            metals[layer] = db.Region(top.begin_shapes_rec(index))
    if all(metal.is_empty() for metal in metals.values()):
        raise ValueError("no Metal1 to Metal5 or TopMetal2 to judge")

    for rule, layer, (width, run, space) in CHECKS:
        metal = metals.get(layer, db.Region())
        if metal.is_empty():
            continue

        # Opening by half the width keeps the parts wider than the width
        half = round(width / 2 / layout.dbu)
        wide_edges = metal.sized(-half).sized(half).edges()

        # Spaces and notches on the layer, kept where one side is a wide part.
        # One dbu is added to the run, which must exceed it.
        close = metal.space_check(round(space / layout.dbu),
                                  min_projection=round(run / layout.dbu) + 1)
        for pair in close.each():
            sides = db.Edges([pair.first, pair.second])
            if not (sides & wide_edges).is_empty():
                yield rule, layer, space, pair


def main(arguments):
    if not arguments:
        print(USAGE, file=sys.stderr)
        return 2

    # Exit 1 on violations, 2 when any file can't be judged
    status = 0
    for argument in arguments:
        name = os.path.basename(argument)
        try:
            layout, top = load(argument)
            found = list(violations(layout, top))
        except ValueError as error:
            print(f"{NAME}: {name} not judged: {error}")
            status = 2
            continue

        for rule, layer, space, pair in found:
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"{name}  {rule}  {layer}  space {pair.distance() * layout.dbu:.3f}"
                  f" < {space:.2f} um  ({box.left:.3f}, {box.bottom:.3f})"
                  f"-({box.right:.3f}, {box.top:.3f})")
        count = len(found)
        print(f"{NAME}: {name} {count} violation{'' if count == 1 else 's'}")
        if count and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
