# ------------------------------------------------------------------------------
# judge.py    reading and reporting shared by the rule scripts
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db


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
    """All shapes of a (layer, datatype) below top, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main(script, arguments, find, describe):
    """Judges each FILE[:CELL]; find lists violations, describe writes one.

    Exit 1 on violations, 2 when any file can't be judged.
    """
    if not arguments:
        print(f"usage: {script}.py FILE.gds[:CELL] ...", file=sys.stderr)
        return 2

    status = 0
    for argument in arguments:
        name = os.path.basename(argument)
        try:
            layout, top = load(argument)
            found = list(find(layout, top))
        except ValueError as error:
            print(f"{script}: {name} not judged: {error}")
            status = 2
            continue

        for item in found:
            print(f"{name}  {describe(item, layout)}")
        count = len(found)
        print(f"{script}: {name} {count} violation{'' if count == 1 else 's'}")
        if count and status == 0:
            status = 1
    return status
