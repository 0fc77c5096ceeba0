"""Cell builder"""

import argparse
import pathlib
import sys
import time

from . import netlist, tiler
from .device import DescriptionError
from .kit import KitError


def build(primitives, out):
    """Write each primitive's netlist and layout under out; both views are made before either is written."""
    for primitive in primitives:
        start = time.perf_counter()
        text = netlist.subcircuit(primitive)
        layout, _, placement = tiler.tile(primitive)
        spice = out / "spice" / f"{primitive.name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(text)
        tiler.save(layout, out / "gds" / f"{primitive.name}.gds")
        left, bottom, right, top = placement.box
        print(f"built {primitive.name}: {len(primitive.slots())} slots, {right - left:.2f} x {top - bottom:.2f} um, "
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
