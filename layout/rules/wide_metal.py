#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wide_metal.py    space beside wide metal lines on drawn cells
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

import judge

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

def violations(layout, top):
    """Yields (rule, layer, edge pair) for every space short of its rule."""
    metals = {layer: judge.region(layout, top, number) for layer, number in LAYERS.items()}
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


def describe(found, layout):
    rule, layer, space, pair = found
    box = pair.bbox().to_dtype(layout.dbu)
    return (f"{rule}  {layer}  space {pair.distance() * layout.dbu:.3f}"
            f" < {space:.2f} um  ({box.left:.3f}, {box.bottom:.3f})"
            f"-({box.right:.3f}, {box.top:.3f})")


if __name__ == "__main__":
    sys.exit(judge.main("wide_metal", sys.argv[1:], violations, describe))
