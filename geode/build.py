"""Cell builder"""

import argparse
import pathlib
import shutil
import sys
import tempfile
import time

from . import netlist, tiler
from .block import Block
from .device import DescriptionError
from .kit import KITS, KitError

# Folders of the views under a build's output folder
VIEWS = ("spice", "gds")


def expand(cells):
    """The cells and every cell below each block, leaves first, each name once.

    Two cells of one name must have equal descriptions.
    """
    found = {}
    for top in cells:
        for cell in [*top.cells(), top] if isinstance(top, Block) else [top]:
            other = found.setdefault(cell.name, cell)
            if other != cell:
                raise DescriptionError(f"two cells named {cell.name} have different descriptions")
    return list(found.values())


def build(cells, out):
    """Write the netlist and layout of each cell and of every cell below it into fresh view folders under out.

    Every view is made in memory before any is written, and the folders replace the old ones whole, so no view of
    a cell that is no longer drawn stays behind. A cell that the tiler cannot draw on its kit (a MIM array on
    SG13G2, and every block that holds one) has its netlist only, and the line printed for it says so.
    """
    views = []
    for cell in expand(cells):
        start = time.perf_counter()
        text = netlist.subcircuit(cell)

        # keep only the netlist of what the tiler cannot draw yet
        try:
            layout, _, placement = tiler.tile(cell)
        except tiler.NotDrawn as reason:
            views.append((cell, text, None))
            print(f"made {cell.name}: netlist only ({reason}), {time.perf_counter() - start:.2f} s", flush=True)
            continue
        views.append((cell, text, layout))
        left, bottom, right, top = placement.box
        parts = f"{len(cell.instances)} instances" if isinstance(cell, Block) else f"{len(cell.slots())} slots"
        print(f"made {cell.name}: {parts}, {right - left:.2f} x {top - bottom:.2f} um, "
              f"{time.perf_counter() - start:.2f} s", flush=True)

    # write into a new folder, then put it in place of the old views
    out.mkdir(parents=True, exist_ok=True)
    fresh = pathlib.Path(tempfile.mkdtemp(prefix=".build-", dir=out))
    try:
        for cell, text, layout in views:
            netlist.save(text, fresh / "spice" / f"{cell.name}.spice")
            if layout is not None:
                tiler.save(layout, fresh / "gds" / f"{cell.name}.gds")
        for view in VIEWS:
            shutil.rmtree(out / view, ignore_errors=True)
            if (fresh / view).is_dir():
                (fresh / view).rename(out / view)
    finally:
        shutil.rmtree(fresh, ignore_errors=True)
    drawn = sum(layout is not None for _, _, layout in views)
    print(f"wrote {len(views)} netlists and {drawn} layouts under {out}", flush=True)


def main(cells, description):
    """Build the cells that cells(kit) describes; a bad kit or description stops with one line and exit code 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", default="sky130", help=f"kit to build for: {' or '.join(sorted(KITS))} "
                                                          "(default sky130)")
    parser.add_argument("--out", default="build", help="folder that receives spice/ and gds/, whose old views "
                                                       "are replaced (default build)")
    args = parser.parse_args()
    try:
        build(cells(args.kit), pathlib.Path(args.out))
    except (KitError, DescriptionError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    return 0
