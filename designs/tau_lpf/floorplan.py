"""Floorplan table of the filter"""

import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import cells  # noqa: E402
from sizes import marked  # noqa: E402
from geode import blocktiler, tiler  # noqa: E402
from geode.block import Block  # noqa: E402

README = pathlib.Path(__file__).resolve().parent / "README.md"
KITS = ("sky130", "sg13g2")
HEADER = ["| band | holds | height (um) | area (um²) | cells (um²) |", "|---|---|---|---|---|"]
MARK = "<!-- {kit} floorplan, written by designs/tau_lpf/floorplan.py --write from cells.py -->"


def drawing(kit):
    """The block tiler's placement of the filter, its cells drawn into a fresh layout."""
    block = cells.tau_lpf(kit)
    layout, drawn = db.Layout(), {}
    for instance in block.instances:
        if instance.cell.name not in drawn:
            tile = blocktiler.tile if isinstance(instance.cell, Block) else tiler.tile
            _, cell, placement = tile(instance.cell, layout)
            drawn[instance.cell.name] = (cell, placement)
    return blocktiler.BlockLayout(block, drawn)


def bands(kit):
    """(band, what it holds, height in um, area in um², cell area in um²) from the top of the block down."""
    plan = drawing(kit)
    width = plan.right / 1000
    lines, top = [], plan.top
    for r, row in enumerate(plan.rows):
        bottom = min(placed.y for placed in row)
        height = max(placed.outline.height() for placed in row)
        tracks = plan.tracks[r]
        if top > bottom + height:
            lines.append((f"channel {r}", f"{len(tracks)} tracks", (top - bottom - height) / 1000,
                          width * (top - bottom - height) / 1000, 0.0))
        used = sum(placed.outline.width() * placed.outline.height() for placed in row) / 1e6
        lines.append((f"row {r + 1}", ", ".join(f"`{placed.instance.name}`" for placed in row), height / 1000,
                      width * height / 1000, used))
        top = bottom
    tracks = plan.tracks[len(plan.rows)]
    if top > 0:
        lines.append((f"channel {len(plan.rows)}", f"{len(tracks)} tracks", top / 1000, width * top / 1000, 0.0))
    start = min(placed.x for row in plan.rows for placed in row) / 1000
    spines = f"{width:.2f} um wide, with {len(plan.spined)} spines in a column {start:.2f} um wide at the left"
    return lines, width, plan.top / 1000, spines


def table(kit):
    lines, width, height, spines = bands(kit)
    body = [f"| {band} | {holds} | {size:.2f} | {area:.0f} | {used:.0f} |" for band, holds, size, area, used in lines]
    total = f"| block | {spines} | {height:.2f} | {width * height:.0f} | {sum(line[4] for line in lines):.0f} |"
    return "\n".join([MARK.format(kit=kit), *HEADER, *body, total])


def written(text, kit):
    """The table under the kit's mark in text, or None."""
    return marked(text, MARK.format(kit=kit))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="replace the tables in the design note")
    args = parser.parse_args()
    if not args.write:
        for kit in KITS:
            print(table(kit))
        return 0
    text = README.read_text()
    for kit in KITS:
        old = written(text, kit)
        if old is None:
            print(f"{README} has no mark for the {kit} floorplan", file=sys.stderr)
            return 2
        text = text.replace(old, table(kit))
        print(f"wrote the {kit} floorplan")
    README.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
