"""Cell builder"""

import argparse
import pathlib
import sys
import time

from . import netlist, tiler
from .block import Block
from .device import DescriptionError
from .kit import KitError
from .primitive import Primitive


def build(cells, out):
    """Write each cell's netlist and layout under out; both views are made before either is written.

    A block or a capacitor array has its netlist only, because its layout is not drawn yet.
    """
    for cell in cells:
        start = time.perf_counter()
        text = netlist.subcircuit(cell)
        spice = out / "spice" / f"{cell.name}.spice"

        # write only the netlist of a block or an array
        if not isinstance(cell, Primitive):
            netlist.save(text, spice)
            what = "block" if isinstance(cell, Block) else "capacitor array"
            print(f"built {cell.name}: netlist only, the layout of a {what} is not drawn yet, "
                  f"{time.perf_counter() - start:.2f} s", flush=True)
            continue

        layout, _, placement = tiler.tile(cell)
        netlist.save(text, spice)
        tiler.save(layout, out / "gds" / f"{cell.name}.gds")
        left, bottom, right, top = placement.box
        print(f"built {cell.name}: {len(cell.slots())} slots, {right - left:.2f} x {top - bottom:.2f} um, "
              f"{time.perf_counter() - start:.2f} s", flush=True)


def main(cells, description):
    """Build the cells that cells(kit) describes; a bad kit or description stops with one line and exit code 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    try:
        build(cells(args.kit), pathlib.Path(args.out))
    except (KitError, DescriptionError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    return 0
