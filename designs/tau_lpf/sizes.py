"""Size tables of the filter"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import cells  # noqa: E402
from geode.block import Block  # noqa: E402
from geode.caparray import CapArray  # noqa: E402
from geode.device import DiodeUnit, um  # noqa: E402
from geode.primitive import DUMMY  # noqa: E402

README = pathlib.Path(__file__).resolve().parent / "README.md"
HEADER = ["| cell | devices | model | W/L (um) | unit W/L (um) | slots |", "|---|---|---|---|---|---|"]
MARK = "<!-- {kit} sizes, written by designs/tau_lpf/sizes.py --write from cells.py -->"


def model(cell):
    name = cell.technology.device(cell.unit.kind)["model"]
    return name.removeprefix("sky130_fd_pr__")


def rows(kit):
    """One row for each group of equal devices of a cell, in the filter's order of cells."""
    lines = []
    for cell in cells.tau_lpf(kit).cells():
        if isinstance(cell, Block):
            continue
        unit = cell.unit
        if isinstance(cell, CapArray):
            for capacitor in cell.capacitors:
                count = cell.units(capacitor.name)
                lines.append((cell.name, capacitor.name, model(cell), f"{count} × {um(unit.w)} × {um(unit.l)}",
                              f"{um(unit.w)} × {um(unit.l)}", count))
            lines.append((cell.name, "dummies", model(cell), "", f"{um(unit.w)} × {um(unit.l)}", cell.units(DUMMY)))
            continue

        # give a diode its drawn sides
        if isinstance(unit, DiodeUnit):
            for device in cell.devices:
                count = cell.units(device.name)
                lines.append((cell.name, device.name, model(cell), f"{count} × {um(unit.w)} × {um(unit.l)}",
                              f"{um(unit.w)} × {um(unit.l)}", count))
            continue

        # group devices of equal slots
        groups = {}
        for device in cell.devices:
            groups.setdefault(cell.units(device.name), []).append(device.name)
        fingers = f" × {unit.fingers} fingers" if unit.fingers > 1 else ""
        for slots, names in groups.items():
            total = slots * unit.w * unit.fingers
            lines.append((cell.name, ", ".join(names), model(cell), f"{um(total)}/{um(unit.l)}",
                          f"{um(unit.w)}/{um(unit.l)}{fingers}", slots))
        dummies = cell.units(DUMMY)
        if dummies:
            lines.append((cell.name, "dummies", model(cell), "", f"{um(unit.w)}/{um(unit.l)}{fingers}", dummies))
    return lines


def table(kit):
    return "\n".join([MARK.format(kit=kit), *HEADER,
                      *(f"| `{name}` | {devices} | {model} | {size} | {unit} | {slots} |"
                        for name, devices, model, size, unit, slots in rows(kit))])


def written(text, kit):
    """The table under the kit's mark in text, or None."""
    return marked(text, MARK.format(kit=kit))


def marked(text, mark):
    """The mark's line and the table right under it in text, or None."""
    found = re.search(re.escape(mark) + r"\n(\|.*\n?)+", text)
    return found[0].rstrip("\n") if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="replace the tables in the design note")
    args = parser.parse_args()
    text = README.read_text()
    for kit in cells.SIZES:
        if not args.write:
            print(table(kit) + "\n")
            continue
        old = written(text, kit)
        if old is None:
            print(f"{README} has no mark for the {kit} table", file=sys.stderr)
            return 2
        text = text.replace(old, table(kit))
        print(f"wrote the {kit} table")
    if args.write:
        README.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
