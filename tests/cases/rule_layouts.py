#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_layouts.py    test layouts for the own layout rule scripts
# ------------------------------------------------------------------------------

import os
import random
import sys

import klayout.db as db

# GDS layer/datatype, as in the kit's layer map
ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


def new_layout(*cell_names):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, [layout.create_cell(name) for name in cell_names]


def box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write_cases(folder, cases):
    for name, draw in cases.items():
        layout, (cell,) = new_layout(name)
        draw(cell)
        layout.write(os.path.join(folder, name + ".gds"))


# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
def tie(cell, contact=True):
    """Contacted ptap of 1 um by 1 um at the origin."""
    box(cell, ACTIV, 0.0, 0.0, 1.0, 1.0)
    box(cell, PSD, -0.2, -0.2, 1.2, 1.2)
    if contact:
        box(cell, CONT, 0.42, 0.42, 0.58, 0.58)


def nplus_right(cell, reach):
    """N+ strip whose far edge lies reach um right of the tie."""
    box(cell, ACTIV, 2.0, 0.0, 1.0 + reach, 1.0)


def nplus_diagonal(cell, reach):
    """N+ square whose far corner lies reach um off the tie's corner at 45 degrees."""
    corner = 1.0 + reach / 2 ** 0.5
    box(cell, ACTIV, corner - 0.3, corner - 0.3, corner, corner)


def ring(cell, size):
    """Contacted ptap ring 1 um wide with a 1 um N+ square at its centre."""
    box(cell, ACTIV, 0.0, 0.0, size, 1.0)
    box(cell, ACTIV, 0.0, size - 1.0, size, size)
    box(cell, ACTIV, 0.0, 0.0, 1.0, size)
    box(cell, ACTIV, size - 1.0, 0.0, size, size)
    box(cell, PSD, -0.2, -0.2, size + 0.2, 1.2)
    box(cell, PSD, -0.2, size - 1.2, size + 0.2, size + 0.2)
    box(cell, PSD, -0.2, -0.2, 1.2, size + 0.2)
    box(cell, PSD, size - 1.2, -0.2, size + 0.2, size + 0.2)
    box(cell, CONT, 0.42, 0.42, 0.58, 0.58)
    box(cell, ACTIV, size / 2 - 0.5, size / 2 - 0.5, size / 2 + 0.5, size / 2 + 0.5)


def latchup_cases(folder):
    write_cases(folder, {
        "lu_near":          lambda cell: (tie(cell), nplus_right(cell, 19.99)),
        "lu_far":           lambda cell: (tie(cell), nplus_right(cell, 20.5)),
        "lu_diagonal_near": lambda cell: (tie(cell), nplus_diagonal(cell, 19.95)),
        "lu_diagonal_far":  lambda cell: (tie(cell), nplus_diagonal(cell, 20.05)),
        "lu_bare_tie":      lambda cell: (tie(cell, contact=False),
                                          nplus_right(cell, 10.0)),
        "lu_tie_in_nwell":  lambda cell: (tie(cell), nplus_right(cell, 10.0),
                                          box(cell, NWELL, -1.0, -1.0, 1.6, 2.0)),
        "lu_ntap_far":      lambda cell: (tie(cell), nplus_right(cell, 10.0),
                                          box(cell, ACTIV, 40.0, 0.0, 41.0, 1.0),
                                          box(cell, NWELL, 39.0, -1.0, 42.0, 2.0)),
        "lu_ring_near":     lambda cell: ring(cell, 40.0),
        "lu_ring_far":      lambda cell: ring(cell, 44.0),
        "lu_no_activ":      lambda cell: box(cell, METAL1, 0.0, 0.0, 1.0, 1.0),
    })


# ------------------------------------------------------------------------------
# Wide metal
# ------------------------------------------------------------------------------
def line_pair(cell, layer, width, space, run, neighbour, x=0.0):
    """Wide line with a narrow neighbour above, which sets the run."""
    box(cell, layer, x - 1.0, 0.0, x + run + 1.0, width)
    box(cell, layer, x, width + space, x + run, width + space + neighbour)


def on_layers(layers, width, space, run, neighbour):
    def draw(cell):
        for step, layer in enumerate(layers):
            line_pair(cell, layer, width, space, run, neighbour, x=step * 20.0)
    return draw


def notch(cell):
    """U of two 0.31 um arms, 0.21 um apart over 1.49 um."""
    box(cell, METAL1, 0.0, 0.0, 0.83, 0.31)
    box(cell, METAL1, 0.0, 0.0, 0.31, 1.8)
    box(cell, METAL1, 0.52, 0.0, 0.83, 1.8)


def narrow_stub(cell):
    """Narrow stub off a wide bus, 0.21 um beside a narrow line over 1.5 um."""
    box(cell, METAL1, 0.0, 0.0, 5.0, 1.0)
    box(cell, METAL1, 2.0, 1.0, 2.2, 3.0)
    box(cell, METAL1, 2.41, 1.5, 2.61, 3.0)


def metal_cases(folder):
    upper = [METAL2, METAL3, METAL4, METAL5]
    every = [METAL1] + upper
    write_cases(folder, {
        "m1e_fail":      on_layers([METAL1], 0.31, 0.21, 1.1, 0.16),
        "m1e_at_space":  on_layers([METAL1], 0.31, 0.22, 1.1, 0.16),
        "m1e_at_width":  on_layers([METAL1], 0.30, 0.21, 1.1, 0.16),
        "m1e_at_run":    on_layers([METAL1], 0.31, 0.21, 1.0, 0.16),
        "m1e_notch":     notch,
        "m1e_stub":      narrow_stub,
        "mne_fail":      on_layers(upper, 0.40, 0.23, 1.1, 0.20),
        "mne_at_space":  on_layers(upper, 0.40, 0.24, 1.1, 0.20),
        "mne_at_width":  on_layers(upper, 0.39, 0.23, 1.1, 0.20),
        "mne_at_run":    on_layers(upper, 0.40, 0.23, 1.0, 0.20),
        "mnf_fail":      on_layers(every, 10.1, 0.59, 10.1, 0.20),
        "mnf_at_space":  on_layers(every, 10.1, 0.60, 10.1, 0.20),
        "mnf_at_width":  on_layers(every, 10.0, 0.59, 10.1, 0.20),
        "mnf_at_run":    on_layers(every, 10.1, 0.59, 10.0, 0.20),
        "tm2_fail":      on_layers([TOPMETAL2], 5.1, 4.9, 51.0, 2.0),
        "tm2_at_space":  on_layers([TOPMETAL2], 5.1, 5.0, 51.0, 2.0),
        "tm2_at_width":  on_layers([TOPMETAL2], 5.0, 4.9, 51.0, 2.0),
        "tm2_at_run":    on_layers([TOPMETAL2], 5.1, 4.9, 50.0, 2.0),
        "metal_none":    lambda cell: tie(cell),
    })


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------
def broken_cases(folder):
    layout, _ = new_layout("empty")
    layout.write(os.path.join(folder, "empty.gds"))

    # Both rules pass on either top cell once it is named
    layout, (first, second) = new_layout("first", "second")
    for cell in (first, second):
        tie(cell)
        nplus_right(cell, 10.0)
        line_pair(cell, METAL1, 0.31, 0.22, 1.1, 0.16)
    layout.write(os.path.join(folder, "two_tops.gds"))

    with open(os.path.join(folder, "lu_near.gds"), "rb") as source:
        whole = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(whole[: len(whole) // 2])

    generator = random.Random(1)
    with open(os.path.join(folder, "garbled.gds"), "wb") as target:
        target.write(bytes(generator.randrange(256) for _ in range(4096)))


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    latchup_cases(folder)
    metal_cases(folder)
    broken_cases(folder)
