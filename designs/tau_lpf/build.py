"""Build the filter's cells"""

import argparse
import pathlib
import sys
import time

from geode import netlist, tiler

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from cells import cells  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    out = pathlib.Path(args.out)

    for primitive in cells(args.kit):
        start = time.perf_counter()
        netlist.write(primitive, out / "spice" / f"{primitive.name}.spice")
        placement = tiler.write(primitive, out / "gds" / f"{primitive.name}.gds")
        left, bottom, right, top = placement.box
        print(f"built {primitive.name}: {len(primitive.slots())} slots, {right - left:.2f} x {top - bottom:.2f} um, "
              f"{time.perf_counter() - start:.2f} s", flush=True)


if __name__ == "__main__":
    main()
