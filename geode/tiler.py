"""GDS writer"""

import dataclasses
import hashlib

import klayout.db as db

from . import ring as rings
from .block import Block
from .caparray import CapArray
from .device import DescriptionError
from .primitive import Primitive, unit_name

# Lanes of the met2 drops in a slot, by row and terminal
LANES = ({"S": 0, "D": 1, "G": 2}, {"G": 3, "D": 4, "S": 5})

# Meta information that ties a drawn cell to its description; it is not written to the GDS
DESCRIPTION = "geode.description"


class NotDrawn(DescriptionError):
    pass


@dataclasses.dataclass
class Placement:
    """Where the tiler put each slot (row, column, device name and diffusion centre in um), the y of each net's
    tracks in um, and the outline."""

    slots: list
    tracks: dict
    box: tuple

    def centres(self, name):
        return [(x, y) for _, _, device, x, y in self.slots if device == name]

    def centroid(self, name):
        points = self.centres(name)
        return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def tile(primitive, layout=None):
    """Draw the primitive as a top cell of its own name; returns (layout, cell, placement).

    The layout keeps its database unit. A cell that an earlier call drew from the same description is
    used again, so every instance of a primitive shares one cell. A capacitor array goes to the capacitor
    array tiler, and a block is not drawn yet.
    """
    if isinstance(primitive, CapArray):
        from . import captiler
        return captiler.tile(primitive, layout)
    refuse_undrawn(primitive)
    primitive.check()
    kit, k = primitive.technology, primitive.technology.nm
    layout = layout if layout is not None else db.Layout()
    scale = kit.to_layout(layout)
    unit = primitive.unit.layout(kit)
    strap, space = unit.strap, k("m1.2")

    # channel tracks, from the first row outwards
    nets = primitive.channel()
    channel_bottom = unit.height
    tracks = {}
    for i, net in enumerate(nets):
        tracks.setdefault(net, []).append(channel_bottom + unit.margin + space // 2 + i * (strap + space) + strap // 2)
    channel_top = channel_bottom + 2 * unit.margin + space + len(nets) * strap + (len(nets) - 1) * space
    channel_top = kit.grid * -(-channel_top // kit.grid)

    # slots, the second row mirrored so its gate strap faces the channel
    width = len(primitive.rows[0]) * unit.pitch
    slots, instances, drops = [], [], []
    for r, c, name in primitive.slots():
        x = c * unit.pitch
        if r == 0:
            origin = -unit.bottom
            instances.append(db.Trans(x, origin))
            strap_at = {t: origin + unit.strap_y(t) for t in "SDG"}
            centre = origin + unit.centre()[1]
        else:
            origin = channel_top + unit.top
            instances.append(db.Trans(db.Trans.M0, x, origin))
            strap_at = {t: origin - unit.strap_y(t) for t in "SDG"}
            centre = origin - unit.centre()[1]
        slots.append((r, c, name, (x + unit.centre()[0]) / 1000, centre / 1000))
        drain, gate, source, _ = primitive.terminals(name)
        for terminal, net in (("S", source), ("D", drain), ("G", gate)):
            # a rail with two tracks is reached at the one nearer the row
            drops.append((x + unit.lane_x(LANES[r][terminal]), strap_at[terminal], tracks[net][-r]))

    height = channel_top + (unit.height if len(primitive.rows) > 1 else 0)
    inner = db.Box(0, 0, width, height).enlarged(k(rings.GAP), k(rings.GAP))
    ring = rings.extent(kit, primitive.unit.kind, inner)
    placement = Placement(slots, {net: tuple(y / 1000 for y in ys) for net, ys in tracks.items()},
                          tuple(value / 1000 for value in (ring.outline.left, ring.outline.bottom,
                                                           ring.outline.right, ring.outline.top)))

    # a cell already drawn from this description
    top = drawn(layout, primitive.name, description(primitive))
    if top is not None:
        return layout, top, placement

    master = drawn(layout, unit_name(primitive), description(primitive.unit, kit.name))
    if master is None:
        master = unit.draw(layout, unit_name(primitive))
        mark(master, description(primitive.unit, kit.name))
    top = layout.create_cell(primitive.name)
    mark(top, description(primitive))

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*kit.layers[layer])).insert(db.Box(x1, y1, x2, y2).transformed(scale))

    # instances of the unit
    for trans in instances:
        top.insert(db.CellInstArray(master.cell_index(), db.Trans(trans.rot, trans.is_mirror(),
                                                                  scale * trans.disp)))

    # drops from each strap to its track, a cut at each end
    via, reach = k("via.1a"), k("via.1a") // 2 + k("m2.5")
    for x, y_strap, y_track in drops:
        low, high = min(y_strap, y_track), max(y_strap, y_track)
        box(kit.drop, x - strap // 2, low - reach, x + strap // 2, high + reach)
        for y in (y_strap, y_track):
            box(kit.cut, x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    # threshold implant over every slot and the channel between the rows
    threshold = kit.device(primitive.unit.kind).get("threshold")
    if threshold:
        box(threshold, 0, 0, width, height)

    rings.draw(top, layout, kit, primitive.unit.kind, inner)

    # tracks, the rail's joined to the ring on both sides
    for net, ys in tracks.items():
        x1, x2 = (ring.left, ring.right) if net == primitive.rail else (unit.margin, width - unit.margin)
        for y in ys:
            box(kit.strap, x1, y - strap // 2, x2, y + strap // 2)

    # port labels on metal, in the top cell
    for net in primitive.ports:
        if net == primitive.rail:
            x, y = ring.left, inner.center().y
        else:
            x, y = unit.margin + strap, tracks[net][0]
        label(top, layout, kit, kit.strap, net, x, y, strap)
    return layout, top, placement


def refuse_undrawn(cell):
    """Stop on a description that the tiler cannot draw yet."""
    kinds = {Block: "block"}
    for kind, what in kinds.items():
        if isinstance(cell, kind):
            raise NotDrawn(f"{cell.name}: the layout of a {what} is not drawn yet, only primitives are tiled")
    if not isinstance(cell, Primitive):
        raise DescriptionError(f"{cell!r} is not a Primitive")
    kit = cell.technology
    if not kit.drawn:
        raise NotDrawn(f"{cell.name}: kit {kit.name} has no drawing rules yet, so its cells are netlisted only")


def description(*parts):
    return hashlib.sha256(repr(parts).encode()).hexdigest()


def drawn(layout, name, digest):
    """The cell of that name if it was drawn from the same description, None if there is none."""
    cell = layout.cell(name)
    if cell is None:
        return None
    if cell.meta_info_value(DESCRIPTION) != digest:
        raise DescriptionError(f"the layout already holds a cell '{name}' that was not drawn from this description")
    return cell


def mark(cell, digest):
    cell.add_meta_info(db.LayoutMetaInfo(DESCRIPTION, digest, "", False))


def label(cell, layout, kit, metal, text, x, y, size):
    half, scale = size // 2, kit.to_layout(layout)
    pin = db.Box(x - half, y - half, x + half, y + half).transformed(scale)
    cell.shapes(layout.layer(*kit.pins[metal])).insert(pin)
    cell.shapes(layout.layer(*kit.labels[metal])).insert(db.Text(text, db.Trans(scale * db.Vector(x, y))))


def save(layout, path):
    """Write GDS without timestamps, so that one source always gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.set_format_from_filename(str(path))
    options.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def write(primitive, path):
    layout, _, placement = tile(primitive)
    save(layout, path)
    return placement
