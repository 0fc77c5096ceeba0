"""capm.10 check"""

import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from geode import kit as kits  # noqa: E402
from layouts import ConfigError, LayoutError, layouts, top_cell  # noqa: E402

RULE = "capm.10"


class CapmError(ValueError):
    pass


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"


def um(value):
    """A length in um with two decimals, or three where the 5 nm grid needs them."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def forbidden(kit):
    """The capm layer and the layers that it may not overlap, as {name: (layer, datatype)}."""
    if not kit.under_mim:
        raise CapmError(f"kit {kit.name} has no {RULE} layer list (UNDER_MIM is empty), so the check cannot run")
    try:
        plate = kit.layer("mim")
    except kits.KitError as error:
        raise CapmError(str(error)) from None
    unknown = [name for name in kit.under_mim if name not in kit.layers]
    if unknown:
        raise CapmError(f"kit {kit.name} lists {', '.join(unknown)} under capm but has no such layer")
    return plate, {name: kit.layers[name] for name in kit.under_mim}


def top(path):
    """The layout of a GDS file and its single top cell."""
    try:
        return top_cell(path)
    except LayoutError as error:
        raise CapmError(str(error)) from None


def inspect(kit, name, path, config="the configuration"):
    """The lines of one cell and whether it passes."""
    if path is None:
        return [f"{RULE}: {name}: not drawn (layout = \"\" in {config})"], True
    plate, under = forbidden(kit)
    layout, cell = top(pathlib.Path(path))

    # flatten each layer of the top cell
    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    capm = region(plate)
    if capm.is_empty():
        return [f"{RULE}: {name}: no capm"], True

    # report the lowest-left overlap on each layer
    lines = []
    for layer, numbers in under.items():
        overlap = capm & region(numbers)
        if overlap.is_empty():
            continue
        boxes = sorted((polygon.bbox() for polygon in overlap.each()), key=lambda box: (box.left, box.bottom))
        first = boxes[0].to_dtype(layout.dbu)
        more = f", and {len(boxes) - 1} more" if len(boxes) > 1 else ""
        lines.append(f"{RULE}: {name}: capm over {layer} at ({um(first.left)}, {um(first.bottom)})-"
                     f"({um(first.right)}, {um(first.top)}) um{more}")
    if lines:
        return lines, False
    count = capm.count()
    shapes = "shape" if count == 1 else "shapes"
    return [f"{RULE}: {name}: {count} capm {shapes}, none over {listing(list(under))}"], True


def check(kit, cells, report=print, config="the configuration"):
    """Check every cell of (name, GDS path or None), reporting each line; returns the names of the failing cells."""
    forbidden(kit)
    failed = []
    for name, path in cells:
        lines, passed = inspect(kit, name, path, config)
        for line in lines:
            report(line)
        if not passed:
            failed.append(name)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Rule {RULE}: no capm over the layers that the kit lists")
    parser.add_argument("files", nargs="+", type=pathlib.Path,
                        help="sign-off configurations, or GDS files where --kit is given")
    parser.add_argument("--kit", help="kit of bare GDS files (each file's name is taken as its cell's)")
    args = parser.parse_args(argv)

    # check every configuration, or the bare files, before the verdict
    failed = []
    try:
        if args.kit:
            try:
                kit = kits.load(args.kit)
            except kits.KitError as error:
                raise CapmError(str(error)) from None
            failed += check(kit, [(path.stem, path) for path in args.files])
        else:
            for config in args.files:
                try:
                    kit, cells = layouts(config)
                except (ConfigError, kits.KitError) as error:
                    raise CapmError(str(error)) from None
                failed += check(kit, cells, config=config)
    except CapmError as error:
        print(f"{RULE}: error: {error}", file=sys.stderr)
        return 2

    if failed:
        print(f"{RULE}: FAIL in {', '.join(failed)}")
        return 1
    print(f"{RULE}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
