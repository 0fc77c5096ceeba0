"""Cell builder"""

import argparse
import os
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
    """Write the netlist and layout of each cell and of every cell below it into spice/ and gds/ under out.

    The build owns the cells in the list and every cell below a block among them, and it touches the views of
    those cells alone. Each of them gets its netlist, and its layout where the tiler draws it. An owned cell that
    is netlisted only loses any layout that an earlier build left, and the views of cells that the build does not
    own stay in place and are listed in the last line printed. A cell dropped from a design is no longer owned,
    so its old views stay until they are deleted.

    Every view is made in memory before any is written, so a description that fails leaves the folders as they
    were. A cell is netlisted only where the tiler raises NotDrawn: on a kit that lacks the drawing layers of its
    family (MOS for primitives and blocks, MIM for capacitor arrays, which both kits have), for a capacitor array
    that the capacitor tiler cannot route (other than two rows of units, a bottom plate off the dummy net or more
    than two top nets) and for every block that holds one of these cells. The line printed for it gives the reason.
    """
    views = []
    for cell in expand(cells):
        start = time.perf_counter()
        text = netlist.subcircuit(cell)

        # keep only the netlist of what the tiler cannot draw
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

    # list the views of cells that this build does not own
    owned = {f"{view}/{cell.name}.{view}" for cell, _, _ in views for view in VIEWS}
    kept = sorted(path.relative_to(out).as_posix() for view in VIEWS if (out / view).is_dir()
                  for path in (out / view).iterdir() if f"{view}/{path.name}" not in owned)

    # write into a new folder, then move each view into place
    out.mkdir(parents=True, exist_ok=True)
    fresh = pathlib.Path(tempfile.mkdtemp(prefix=".build-", dir=out))
    try:
        for cell, text, layout in views:
            netlist.save(text, fresh / "spice" / f"{cell.name}.spice")
            if layout is not None:
                tiler.save(layout, fresh / "gds" / f"{cell.name}.gds")
        for cell, _, _ in views:
            for view in VIEWS:
                made, old = fresh / view / f"{cell.name}.{view}", out / view / f"{cell.name}.{view}"
                if made.exists():
                    old.parent.mkdir(exist_ok=True)
                    os.replace(made, old)
                elif old.exists():
                    old.unlink()
    finally:
        shutil.rmtree(fresh, ignore_errors=True)

    drawn = sum(layout is not None for _, _, layout in views)
    print(f"wrote {len(views)} netlists and {drawn} layouts under {out}", flush=True)
    if kept:
        print(f"kept {len(kept)} views of cells that this build does not own: {', '.join(kept)}", flush=True)


def main(cells, description):
    """Build the cells that cells(kit) describes; a bad kit or description stops with one line and exit code 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", default="sky130", help=f"kit to build for: {' or '.join(sorted(KITS))} "
                                                          "(default sky130)")
    parser.add_argument("--out", default="build", help="folder that receives spice/ and gds/, where the views of "
                                                       "these cells are replaced and others kept (default build)")
    args = parser.parse_args()
    try:
        build(cells(args.kit), pathlib.Path(args.out))
    except (KitError, DescriptionError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    return 0
