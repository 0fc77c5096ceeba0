"""Drawn cases of the SG13G2 rule script"""

import klayout.db as db

from geode import kit

KIT = kit.load("sg13g2")


def write(path, name, shapes):
    """A GDS of one top cell holding shapes, {layer name: [boxes in nm]}, at a database unit of 1 nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*KIT.layers[layer])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def latchup(path, far, diagonal=None):
    """An N+ diffusion whose far end lies far nm from a substrate tie along x, or, with diagonal = (dx, dy), whose
    far corner lies dx and dy from the tie's corner."""
    tie = (0, 0, 1000, 1000)
    if diagonal:
        dx, dy = diagonal
        n_plus = (1200, 1200, 1000 + dx, 1000 + dy)
    else:
        n_plus = (2000, 0, 1000 + far, 1000)
    return write(path, "latchup", {"Activ": [tie, n_plus], "pSD": [(-100, -100, 1100, 1100)]})


def wide_beside(path, metal, wide, space, run, narrow=200, wide_first=True, length=None):
    """A wide line and a narrow one at a space, facing each other over a run, wide on the left or the right."""
    length = length or run
    left_width, right_width = (wide, narrow) if wide_first else (narrow, wide)
    long_side = max(length, run) + 2000
    left = (0, 0, left_width, long_side if wide_first else run)
    right = (left_width + space, 0, left_width + space + right_width, run if wide_first else long_side)
    return write(path, "wide", {metal: [left, right]})


def between(path, gap):
    """An N+ strip between two substrate ties gap nm apart, its middle the point farthest from both."""
    left, right = (0, 0, 1000, 1000), (1000 + gap, 0, 2000 + gap, 1000)
    n_plus = (1200, 0, 800 + gap, 1000)
    implant = [(-100, -100, 1100, 1100), (900 + gap, -100, 2100 + gap, 1100)]
    return write(path, "between", {"Activ": [left, right, n_plus], "pSD": implant})


def two_diffusions(path, far_first):
    """Two N+ diffusions beside one tie, their far ends 5 and 12 um from it, drawn in either order."""
    near, far = (2000, 0, 6000, 1000), (2000, 3000, 13000, 4000)
    shapes = [far, near] if far_first else [near, far]
    return write(path, "two", {"Activ": [(0, 0, 1000, 4000), *shapes], "pSD": [(-100, -100, 1100, 4100)]})


def two_spaces(path, wider_first):
    """A wide Metal1 line with a narrow one 0.25 um away on one side and 0.23 um away on the other."""
    wide = (1000, 0, 1305, 3000)
    left, right = (540, 0, 750, 3000), (1535, 0, 1745, 3000)
    shapes = [left, wide, right] if wider_first else [right, wide, left]
    return write(path, "spaces", {"Metal1": shapes})
