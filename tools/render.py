"""Layout picture"""

import argparse
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from geode import kit as kits  # noqa: E402
from layouts import LayoutError, top_cell  # noqa: E402


class RenderError(ValueError):
    pass


def render(gds, png, kit, width=1600, height=1200):
    """Draw the top cell of gds into png at width x height pixels, with every level of its hierarchy and without
    the boundary layer, which would hide the rest."""
    try:
        top_cell(gds)
    except LayoutError as error:
        raise RenderError(str(error)) from None

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    boundary = kit.layers[kit.layer_roles["boundary"]]
    for properties in view.each_layer():
        if (properties.source_layer, properties.source_datatype) == boundary:
            properties.visible = False
    view.max_hier()
    view.zoom_fit()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout into a PNG, every level of its hierarchy, without the "
                                                 "kit's boundary layer")
    parser.add_argument("gds", type=pathlib.Path, help="GDS file with one top cell")
    parser.add_argument("png", type=pathlib.Path, help="picture to write; its folder is made where missing")
    parser.add_argument("--kit", default="sky130", help=f"kit of the layout, whose boundary layer is hidden: "
                                                          f"{' or '.join(sorted(kits.KITS))} (default sky130)")
    parser.add_argument("--width", type=int, default=1600, help="width in pixels (default 1600)")
    parser.add_argument("--height", type=int, default=1200, help="height in pixels (default 1200)")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, kits.load(args.kit), args.width, args.height)
    except (RenderError, kits.KitError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    print(f"render: wrote {args.png} from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
