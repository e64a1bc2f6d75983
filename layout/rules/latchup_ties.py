#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latchup_ties.py    LU.b substrate tie reach on drawn cells
# ------------------------------------------------------------------------------

import math
import sys

import klayout.db as db

import judge
from judge import region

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


def describe(part, layout):
    box = part.bbox().to_dtype(layout.dbu)
    area = part.area() * layout.dbu ** 2
    return (f"LU.b  N+ farther than {LU_B_REACH:g} um from a tie"
            f"  ({box.left:.3f}, {box.bottom:.3f})"
            f"-({box.right:.3f}, {box.top:.3f})  {area:.3f} um2")


if __name__ == "__main__":
    sys.exit(judge.main("latchup_ties", sys.argv[1:],
                        lambda layout, top: far_nplus(layout, top).each(), describe))
