#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latchup_ties.py    LU.b substrate tie reach on drawn cells
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Rule and layers
# ------------------------------------------------------------------------------
LU_B_REACH = 20.0  # um, N+ in p-well to the nearest ptap

# GDS layer/datatype, as in the kit's layer map
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# The reach is a polygon inside the circle, so a far point is never taken for a
# near one. It falls short of the circle by less than 3 nm.
CIRCLE_POINTS = 256

NAME = "latchup_ties"
USAGE = "usage: latchup_ties.py FILE.gds[:CELL] ..."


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


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def reach_shape(radius):
    """Polygon inside a circle of the given radius in dbu."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)),
                               int(radius * math.sin(angle))))
    return db.Polygon(points)


def far_nplus(layout, top):
    """Parts of N+ in p-well beyond LU_B_REACH of every contacted ptap."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise ValueError("no Activ (1/0) to judge")

    # Wells and implants as the kit's deck derives them
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) \
        - region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    nplus = activ - (psd + region(layout, top, NSD_BLOCK))

    # Unlike the kit's ptap, a tie counts only where a contact lands on it
    ties = (activ & psd & pwell).interacting(region(layout, top, CONT))

    # The sum is taken piece by piece over convex parts of the ties. On a guard
    # ring with many windows the sum of the whole polygon is 40 times slower.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    reach = pieces.minkowski_sum(reach_shape(LU_B_REACH / layout.dbu))
    return (nplus & pwell) - reach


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
            far = far_nplus(layout, top)
        except ValueError as error:
            print(f"{NAME}: {name} not judged: {error}")
            status = 2
            continue

        for part in far.each():
            box = part.bbox().to_dtype(layout.dbu)
            area = part.area() * layout.dbu ** 2
            print(f"{name}  LU.b  N+ farther than {LU_B_REACH:g} um from a tie"
                  f"  ({box.left:.3f}, {box.bottom:.3f})"
                  f"-({box.right:.3f}, {box.top:.3f})  {area:.3f} um2")
        count = far.count()
        print(f"{NAME}: {name} {count} violation{'' if count == 1 else 's'}")
        if count and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
