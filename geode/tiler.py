"""GDS writer"""

import dataclasses

import klayout.db as db

from . import ring as rings
from .netlist import unit_name

# Lanes of the met2 drops in a slot, by row and terminal
LANES = ({"S": 0, "D": 1, "G": 2}, {"G": 3, "D": 4, "S": 5})


@dataclasses.dataclass
class Placement:
    """Where the tiler put each slot: device name and diffusion centre in um, by row and column."""

    slots: list
    tracks: dict
    box: tuple

    def centres(self, name):
        return [(x, y) for _, _, device, x, y in self.slots if device == name]

    def centroid(self, name):
        points = self.centres(name)
        return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def tile(primitive, layout=None):
    """Draw the primitive into a new top cell; returns (layout, cell, placement)."""
    kit, k = primitive.technology, primitive.technology.nm
    layout = layout or db.Layout()
    layout.dbu = 0.001
    unit = primitive.unit.layout(kit)
    master = unit.draw(layout, unit_name(primitive))
    top = layout.create_cell(primitive.name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*kit.layers[layer])).insert(db.Box(x1, y1, x2, y2))

    # channel tracks, one a net that any slot needs
    nets = []
    for _, _, name in primitive.slots():
        for net in primitive.terminals(name)[:3]:
            if net not in nets:
                nets.append(net)
    nets.sort(key=primitive.ports.index)
    strap, space = unit.strap, k("m1.2")
    channel_bottom = unit.height
    tracks = {net: channel_bottom + unit.margin + space // 2 + i * (strap + space) + strap // 2 for i, net in enumerate(nets)}
    channel_top = channel_bottom + 2 * unit.margin + space + len(nets) * strap + (len(nets) - 1) * space
    channel_top = kit.grid * -(-channel_top // kit.grid)

    # slots, the second row mirrored so its gate strap faces the channel
    columns = len(primitive.rows[0])
    width = columns * unit.pitch
    slots, drops = [], []
    for r, c, name in primitive.slots():
        x = c * unit.pitch
        if r == 0:
            origin = -unit.bottom
            top.insert(db.CellInstArray(master.cell_index(), db.Trans(x, origin)))
            strap_at = {t: origin + unit.strap_y(t) for t in "SDG"}
            centre = origin + unit.centre()[1]
        else:
            origin = channel_top + unit.top
            top.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Trans.M0, x, origin)))
            strap_at = {t: origin - unit.strap_y(t) for t in "SDG"}
            centre = origin - unit.centre()[1]
        slots.append((r, c, name, (x + unit.centre()[0]) / 1000, centre / 1000))
        drain, gate, source, _ = primitive.terminals(name)
        for terminal, net in (("S", source), ("D", drain), ("G", gate)):
            drops.append((x + unit.lane_x(LANES[r][terminal]), strap_at[terminal], tracks[net]))

    # drops: met2 from each strap to its track, a via at each end
    via, reach = k("via.1a"), k("via.1a") // 2 + k("m2.5")
    for x, y_strap, y_track in drops:
        low, high = min(y_strap, y_track), max(y_strap, y_track)
        box("met2", x - strap // 2, low - reach, x + strap // 2, high + reach)
        for y in (y_strap, y_track):
            box("via1", x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    height = channel_top + (unit.height if len(primitive.rows) > 1 else 0)
    inner = db.Box(0, 0, width, height).enlarged(k(rings.GAP), k(rings.GAP))
    ring = rings.draw(top, layout, kit, primitive.unit.kind, inner)

    # tracks, the rail's joined to the ring on both sides
    for net, y in tracks.items():
        x1, x2 = (ring.left, ring.right) if net == primitive.rail else (unit.margin, width - unit.margin)
        box("met1", x1, y - strap // 2, x2, y + strap // 2)

    # port labels on metal, in the top cell
    for net in primitive.ports:
        if net == primitive.rail:
            x, y = ring.left, inner.center().y
        else:
            x, y = unit.margin + strap, tracks[net]
        label(top, layout, kit, "met1", net, x, y, strap)

    outline = ring.outline
    return layout, top, Placement(slots, {net: y / 1000 for net, y in tracks.items()},
                                  (outline.left / 1000, outline.bottom / 1000, outline.right / 1000, outline.top / 1000))


def label(cell, layout, kit, metal, text, x, y, size):
    half = size // 2
    cell.shapes(layout.layer(*kit.pins[metal])).insert(db.Box(x - half, y - half, x + half, y + half))
    cell.shapes(layout.layer(*kit.labels[metal])).insert(db.Text(text, db.Trans(x, y)))


def write(primitive, path):
    layout, _, placement = tile(primitive)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return placement
