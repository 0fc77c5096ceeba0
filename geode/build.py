"""Cell builder"""

import argparse
import pathlib
import sys
import time

from . import netlist, tiler
from .device import DescriptionError
from .kit import KitError


def build(cells, out):
    """Write each cell's netlist and layout under out; both views are made before either is written.

    A block, a capacitor array or a primitive of low-threshold units has its netlist only, because the tiler
    cannot draw it yet; the line printed for it says so.
    """
    for cell in cells:
        start = time.perf_counter()
        text = netlist.subcircuit(cell)
        spice = out / "spice" / f"{cell.name}.spice"

        # write only the netlist of what the tiler cannot draw yet
        try:
            layout, _, placement = tiler.tile(cell)
        except tiler.NotDrawn as reason:
            netlist.save(text, spice)
            print(f"built {cell.name}: netlist only ({reason}), {time.perf_counter() - start:.2f} s", flush=True)
            continue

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
