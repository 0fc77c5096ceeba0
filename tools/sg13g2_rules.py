"""SG13G2 rules of the project's own: LU.b and the space beside wide metal"""

import argparse
import math
import pathlib
import sys

import klayout.db as db
import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from geode import kit as kits  # noqa: E402
from layouts import LayoutError, top_cell  # noqa: E402

KIT = kits.load("sg13g2")

# Wide-metal rules: (name, metal, space, width, run), each under its rule names of the kit file
WIDE = [("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"), ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr"),
        *[(f"M{n}.{kind}", f"Metal{n}", f"Mn_{kind}", f"Mn_{kind}_w", f"Mn_{kind}_cr")
          for n in range(2, 6) for kind in "ef"],
        ("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr")]

# Sides of the polygon that stands for a disc in the LU.b distance; it lies within 1.5 nm of a 20 um circle
SIDES = 256

# Distance in nm below the bisection's result from which the far region is measured exactly, and the number of
# points spread over it
MARGIN = 10
SAMPLES = 4000


class InputError(ValueError):
    """The check cannot run on this input."""


def um(nm):
    return f"{nm / 1000:.3f}"


def place(box):
    centre = box.center()
    return f"({um(centre.x)}, {um(centre.y)}) um"


class Cell:
    """The flattened layers of one layout's top cell, in nm."""

    def __init__(self, path):
        try:
            self.layout, self.cell = top_cell(path)
        except LayoutError as error:
            raise InputError(str(error)) from None
        self.name = self.cell.name
        self.scale = db.CplxTrans(self.layout.dbu * 1000)
        if self.cell.bbox().empty():
            raise InputError(f"{path}: the top cell {self.name} holds no shape")

    def region(self, name):
        index = self.layout.find_layer(*KIT.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.scale).merged()


def disc(radius):
    """A polygon inscribed in a circle of that radius in nm, a vertex on each axis."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * i / SIDES)),
                                round(radius * math.sin(2 * math.pi * i / SIDES))) for i in range(SIDES)])


def reach(ties, radius):
    """Everything within radius of a tie.

    For rectilinear ties that is the ties grown across their edges, each way on its own, with a disc at every
    corner, which is the Minkowski sum with the disc at a fraction of its cost.
    """
    if radius <= 0:
        return ties.dup()
    if not all(polygon.is_rectilinear() for polygon in ties.each()):
        return ties.minkowski_sum(disc(radius)).merged()
    corners = set()
    for polygon in ties.each():
        corners.update((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners.update((point.x, point.y) for point in polygon.each_point_hole(hole))
    shape = disc(radius)
    discs = db.Region([shape.moved(x, y) for x, y in sorted(corners)])
    return (ties.sized(radius, 0) + ties.sized(0, radius) + discs).merged()


def segments(ties):
    """Every edge of the ties as rows of x1, y1, x2, y2 in nm."""
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each() for edge in polygon.each_edge()]
    return numpy.array(edges, dtype=float)


def distance(points, edges, ties):
    """The Euclidean distance in nm from each point to the nearest tie edge, 0 inside a tie."""
    points = numpy.asarray(points, dtype=float)
    start, end = edges[:, :2], edges[:, 2:]
    along = end - start
    length = numpy.maximum((along ** 2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    t = numpy.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0, 1)
    nearest = start[None, :, :] + t[:, :, None] * along[None, :, :]
    found = numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    inside = [not ties.interacting(db.Region(db.Box(round(x), round(y), round(x), round(y)).enlarged(1, 1))).is_empty()
              for x, y in points]
    return numpy.where(inside, 0.0, found)


def farthest(area, ties):
    """The largest distance in nm from a point of area to the nearest tie, and a place where it lies.

    A bisection on the area that the ties reach finds it to the disc polygon's error (1.5 nm at 20 um). The
    corners of what lies beyond a little less than that, and points spread over it, are then measured exactly to
    the nearest tie edge. Where none of them lies farther, the bisection's bound less the polygon's error stands.
    """
    def covers(d):
        return (area - reach(ties, d)).is_empty()

    if covers(0):
        return 0, None
    span = (area + ties).bbox()
    low, high = 0, round(math.hypot(span.width(), span.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle

    # measure the corners of the far region, and points spread over it, exactly
    beyond = area - reach(ties, max(0, low - MARGIN))
    points = []
    spread = sum(polygon.bbox().area() for polygon in beyond.each())
    step = max(1, math.ceil(math.sqrt(spread / SAMPLES)))
    for polygon in beyond.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        box = polygon.bbox()
        points += [(x, y) for x in range(box.left, box.right + 1, step) for y in range(box.bottom, box.top + 1, step)
                   if polygon.inside(db.Point(x, y))]
    measured = distance(points, segments(ties), ties)
    worst = int(numpy.argmax(measured))
    x, y = points[worst]
    bound = low * math.cos(math.pi / SIDES)
    return max(float(measured[worst]), bound), db.Box(x, y, x, y)


def latchup(cell):
    """LU.b: the line of a cell and whether it holds."""
    limit = KIT.nm("LU_b")
    active, nwell, implant, gate = (cell.region(name) for name in ("Activ", "NWell", "pSD", "GatPoly"))
    n_plus = active - nwell - implant - gate
    ties = (active & implant) - nwell
    if n_plus.is_empty():
        return f"{cell.name} LU.b: no N+ area outside the n-well, so no shape is subject to it", True
    if ties.is_empty():
        box = next(n_plus.each()).bbox()
        return f"{cell.name} LU.b: VIOLATION, N+ area at {place(box)} and no substrate tie in the cell", False
    far, box = farthest(n_plus, ties)
    held = far <= limit
    where = f" at {place(box)}" if box is not None else ""
    verdict = "at most" if held else "VIOLATION, over"
    return (f"{cell.name} LU.b: farthest N+ point {um(far)} um from a substrate tie{where}; "
            f"{verdict} {um(limit)} um"), held


def wide_space(cell, name, metal, space_rule, width_rule, run_rule):
    """A wide-metal rule: the line of a cell and whether it holds."""
    space, width, run = KIT.nm(space_rule), KIT.nm(width_rule), KIT.nm(run_rule)
    shapes = cell.region(metal)
    wide = shapes.sized(-(width // 2)).sized(width // 2)
    what = f"beside {metal} wider than {um(width)} um over a run above {um(run)} um"
    if wide.is_empty():
        return f"{cell.name} {name}: no {metal} line wider than {um(width)} um, so no shape is subject to it", True

    # violations at the rule's own space, then the least space within a wider search
    # Shielding is off, because a wide line beside another wide line is in both inputs and would shield itself.
    pairs = shapes.separation_check(wide, space, min_projection=run + 1, shielded=False)
    if not pairs.is_empty():
        worst = min(pairs.each(), key=lambda pair: pair.distance())
        return (f"{cell.name} {name}: VIOLATION, space {um(worst.distance())} um {what} at "
                f"{place(worst.bbox())}; at least {um(space)} um"), False
    search = 4 * space
    near = shapes.separation_check(wide, search, min_projection=run + 1, shielded=False)
    if near.is_empty():
        return f"{cell.name} {name}: no line within {um(search)} um {what}; at least {um(space)} um", True
    least = min(near.each(), key=lambda pair: pair.distance())
    return (f"{cell.name} {name}: least space {um(least.distance())} um {what} at {place(least.bbox())}; "
            f"at least {um(space)} um"), True


def check(path):
    """Every line of one layout and whether all hold."""
    cell = Cell(path)
    results = [latchup(cell), *(wide_space(cell, *rule) for rule in WIDE)]
    return [line for line, _ in results], all(held for _, held in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the space beside wide metal on SG13G2 layouts")
    parser.add_argument("paths", nargs="+", type=pathlib.Path, help="GDS files")
    args = parser.parse_args(argv)
    held = True
    for path in args.paths:
        try:
            lines, ok = check(path)
        except InputError as error:
            print(f"sg13g2_rules: {error}", file=sys.stderr)
            return 2
        for line in lines:
            print(f"sg13g2_rules: {line}", flush=True)
        held = held and ok
    if not held:
        print("sg13g2_rules: a rule is violated", file=sys.stderr)
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
