"""GDS writer"""

import dataclasses
import hashlib
import math

import klayout.db as db
import numpy

from . import ring as rings
from .block import Block
from .caparray import CapArray
from .device import DescriptionError
from .primitive import DUMMY, Primitive, unit_name

# Step in nm of the grid on a diffusion at which the distance to the nearest tap contact is taken
STEP = 250

# Lanes of the met2 drops in a slot, by row and terminal
LANES = ({"S": 0, "D": 1, "G": 2}, {"G": 3, "D": 4, "S": 5})

# Meta information that ties a drawn cell to its description; it is not written to the GDS
DESCRIPTION = "geode.description"


class NotDrawn(DescriptionError):
    pass


@dataclasses.dataclass
class Placement:
    """Where the tiler put each slot (row, column, device name and diffusion centre in um), the y of each net's
    tracks in um, the outline, and each port's exits as (net, x in um, "top" or "bottom") on the drop metal."""

    slots: list
    tracks: dict
    box: tuple
    exits: list = dataclasses.field(default_factory=list)

    def exit(self, net, edge):
        """The x in um of a net's exit on an edge, or None."""
        return next((x for name, x, side in self.exits if name == net and side == edge), None)

    def centres(self, name):
        return [(x, y) for _, _, device, x, y in self.slots if device == name]

    def centroid(self, name):
        points = self.centres(name)
        return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def tile(primitive, layout=None):
    """Draw the primitive as a top cell of its own name; returns (layout, cell, placement).

    The layout keeps its database unit. A cell that an earlier call drew from the same description is
    used again, so every instance of a primitive shares one cell. A capacitor array goes to the capacitor
    array tiler, and a block to the block tiler.
    """
    if isinstance(primitive, CapArray):
        from . import captiler
        return captiler.tile(primitive, layout)
    if isinstance(primitive, Block):
        from . import blocktiler
        return blocktiler.tile(primitive, layout)
    refuse_undrawn(primitive)
    primitive.check()
    kit, k = primitive.technology, primitive.technology.nm
    role = kit.role_nm
    layout = layout if layout is not None else db.Layout()
    scale = kit.to_layout(layout)
    unit = primitive.unit.layout(kit)
    strap, space = unit.strap, role("strap_space")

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
    slots, instances, drops, ties = [], [], [], []
    for r, c, name in primitive.slots():
        x = c * unit.pitch
        if r == 0:
            origin = -unit.bottom
            instances.append(db.Trans(x, origin))
            strap_at = {t: origin + unit.strap_y(t) for t in unit.straps}
            centre = origin + unit.centre()[1]
        else:
            origin = channel_top + unit.top
            instances.append(db.Trans(db.Trans.M0, x, origin))
            strap_at = {t: origin - unit.strap_y(t) for t in unit.straps}
            centre = origin - unit.centre()[1]
        slots.append((r, c, name, (x + unit.centre()[0]) / 1000, centre / 1000))
        # a dummy at the end of a row is tied to the ring beside it, which leaves its lanes to the exits
        if name == DUMMY and c in (0, len(primitive.rows[0]) - 1):
            ties.extend((c, strap_at[terminal]) for terminal in unit.straps)
            continue
        nets = primitive.straps(name)
        for terminal in unit.straps:
            net = nets[terminal]
            # a rail with two tracks is reached at the one nearer the row
            drops.append((x + unit.lane_x(LANES[r][terminal]), strap_at[terminal], tracks[net][-r], net))

    height = channel_top + (unit.height if len(primitive.rows) > 1 else 0)
    inner = db.Box(0, 0, width, height).enlarged(k(rings.GAP), k(rings.GAP))
    ring = rings.extent(kit, primitive.unit.kind, inner)
    strip = tap_strip(primitive, unit, slots_diffusions(primitive, unit, channel_top), inner, channel_bottom,
                      channel_top)
    outline = ring.outline
    reach = role("strap_cut") // 2 + role("drop_cut_enclosure")
    least = kit.grid * -(-round(kit.role("drop_area") * 1e6) // (unit.drop * kit.grid))
    drops = [(x, *span(y_strap, y_track, reach, least), y_strap, y_track, net) for x, y_strap, y_track, net in drops]
    exits = route_exits(primitive, unit, tracks, drops, outline, reach, role("drop_space"))

    # rail exits from the ring's corners, outside every lane
    side = rings.width(kit)
    for edge, y in (("top", inner.top + side // 2), ("bottom", inner.bottom - side // 2)):
        for x in (ring.left, ring.right):
            exits.append((primitive.rail, x, edge, y))
    placement = Placement(slots, {net: tuple(y / 1000 for y in ys) for net, ys in tracks.items()},
                          tuple(value / 1000 for value in (outline.left, outline.bottom, outline.right, outline.top)),
                          [(net, x / 1000, edge) for net, x, edge, _ in exits])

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
    via, drop = role("strap_cut"), unit.drop
    for x, low, high, y_strap, y_track, _ in drops:
        box(kit.drop, x - drop // 2, low, x + drop // 2, high)
        for y in (y_strap, y_track):
            box(kit.cut, x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    # threshold implant over every slot and the channel between the rows
    threshold = kit.device(primitive.unit.kind).get("threshold")
    if threshold:
        box(threshold, 0, 0, width, height)

    rings.draw(top, layout, kit, primitive.unit.kind, inner)
    if strip is not None:
        rings.draw_strip(top, layout, kit, primitive.unit.kind, inner, strip)

    # thick-oxide marker over the ring and all inside it, one shape a cell
    oxide = kit.device(primitive.unit.kind).get("oxide")
    if oxide:
        marker = rings.oxide(kit, primitive.unit.kind, ring.outer)
        box(oxide, marker.left, marker.bottom, marker.right, marker.top)

    # end dummies' straps into the ring
    half_ring = rings.width(kit) // 2
    for c, y in ties:
        x1, x2 = (inner.left - half_ring, unit.margin) if c == 0 else (width - unit.margin, inner.right + half_ring)
        box(kit.strap, x1, y - strap // 2, x2, y + strap // 2)

    # tracks, the rail's joined to the ring on both sides
    for net, ys in tracks.items():
        x1, x2 = (ring.left, ring.right) if net == primitive.rail else (unit.margin, width - unit.margin)
        for y in ys:
            box(kit.strap, x1, y - strap // 2, x2, y + strap // 2)

    # exits on the drop metal to the edge, each with its pin there, a short one grown inwards to its least area
    for net, x, edge, y in exits:
        end = outline.top if edge == "top" else outline.bottom
        low, high = min(y, end) - (reach if end > y else 0), max(y, end) + (reach if end < y else 0)
        low, high = (min(low, high - least), high) if edge == "top" else (low, max(high, low + least))
        box(kit.drop, x - drop // 2, low, x + drop // 2, high)
        box(kit.cut, x - via // 2, y - via // 2, x + via // 2, y + via // 2)
        label(top, layout, kit, kit.drop, net, x, end - drop // 2 if edge == "top" else end + drop // 2, drop)

    box(kit.layer_name("boundary"), outline.left, outline.bottom, outline.right, outline.top)
    return layout, top, placement


def slots_diffusions(primitive, unit, channel_top):
    """The diffusion box of every slot in nm, the second row mirrored above the channel."""
    boxes = []
    for r, c, _ in primitive.slots():
        x = c * unit.pitch + unit.x0
        if r == 0:
            y = -unit.bottom
            boxes.append(db.Box(x, y, x + unit.diff_width, y + unit.width))
        else:
            y = channel_top + unit.top
            boxes.append(db.Box(x, y - unit.width, x + unit.diff_width, y))
    return boxes


def farthest(boxes, ties):
    """A bound in nm on the largest distance from a point of the boxes to the nearest tie contact.

    The distance is taken on a grid of points at most STEP apart each way, and half the grid's diagonal is added,
    because the distance to a set of points changes by no more than the distance moved, so no point between
    the grid's can lie farther.
    """
    ties = numpy.array(ties, dtype=float)
    found, slack = 0.0, 0.0
    for box in boxes:
        xs = numpy.linspace(box.left, box.right, max(2, -(-box.width() // STEP) + 1))
        ys = numpy.linspace(box.bottom, box.top, max(2, -(-box.height() // STEP) + 1))
        points = numpy.stack(numpy.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        nearest = numpy.sqrt(((points[:, None, :] - ties[None, :, :]) ** 2).sum(axis=2)).min(axis=1)
        found = max(found, float(nearest.max()))
        slack = max(slack, math.hypot(xs[1] - xs[0], ys[1] - ys[0]) / 2)
    return found + slack


def tap_strip(primitive, unit, boxes, inner, channel_bottom, channel_top):
    """The height of a tap strip through the middle of the channel where a diffusion lies farther from the ring's
    contacts than the kit's tap reach, or None. The strip keeps the array's centroid, because it spans the array."""
    kit = primitive.technology
    limit = kit.role_nm("tap_reach")
    if farthest(boxes, rings.contacts(kit, inner)) <= limit:
        return None
    clear = max(kit.role_nm("implant_enclosure"), kit.role_nm("local_space") if kit.has("local") else 0) + kit.grid
    if channel_top - channel_bottom < rings.width(kit) + 2 * clear:
        raise DescriptionError(f"{primitive.name}: a diffusion lies farther than {limit / 1000:g} um from the ring's "
                               "contacts, and the channel has no room for a tap strip")
    y = kit.snap((channel_bottom + channel_top) // 2)
    reach = farthest(boxes, rings.contacts(kit, inner) + rings.strip_contacts(kit, inner, y))
    if reach > limit:
        raise DescriptionError(f"{primitive.name}: a diffusion lies {reach / 1000:.2f} um from the nearest tap "
                               f"contact even with a tap strip in the channel, over the {limit / 1000:g} um of the kit")
    return y


def span(y_strap, y_track, reach, least):
    """The ends of a drop from a strap to a track, a cut's reach past each, grown at the strap's end to the least
    length that the drop metal's least area asks."""
    low, high = min(y_strap, y_track) - reach, max(y_strap, y_track) + reach
    if high - low >= least:
        return low, high
    return (high - least, high) if y_strap < y_track else (low, low + least)


def route_exits(primitive, unit, tracks, drops, outline, reach, space):
    """Exits of each port but the rail, from its track to the edge in a lane where no met2 of another net lies.
    Returns (net, x, edge, y of the track) in nm.

    The end columns of dummies carry no met2 of their own, so a port first takes a lane there from edge to edge,
    which couples it to the rail and not to a signal. A port and the port on the mirrored track (the outputs of a
    mirror either side of its gate) take lanes mirrored about the middle of the cell, and a port on the middle
    track takes both, so such pairs see the same neighbours. Lanes a lane apart come first, then side by side.
    A port left over takes a lane up and one down nearest the middle of the cell, where they are free.
    """
    columns = len(primitive.rows[0])
    width = columns * unit.pitch
    taken = [(x, low, high, net, False) for x, low, high, _, _, net in drops]
    lanes = sorted((c * unit.pitch + unit.lane_x(lane) for c in range(columns) for lane in range(unit.lanes)),
                   key=lambda x: (abs(2 * x - width), x))
    ends = [x for x in lanes if x // unit.pitch in (0, columns - 1)
            and all(row[x // unit.pitch] == DUMMY for row in primitive.rows)]
    ports = [net for net in primitive.ports if net != primitive.rail]
    order = primitive.channel()

    def span(net, edge):
        y = tracks[net][0]
        return {"top": (y - reach, outline.top), "bottom": (outline.bottom, y + reach),
                "both": (outline.bottom, outline.top)}[edge]

    def free(x, net, edge, clear=0):
        """No met2 of another net in the lane, nor another exit within clear of it, along the exit."""
        low, high = span(net, edge)
        return all(abs(other - x) > (clear if is_exit else 0) or other_net == net or other_high + space <= low
                   or other_low >= high + space for other, other_low, other_high, other_net, is_exit in taken)

    def take(x, net, edge):
        taken.append((x, *span(net, edge), net, True))
        for side in ("top", "bottom") if edge == "both" else (edge,):
            exits.append((net, x, side, tracks[net][0]))

    # lanes from edge to edge in the end columns, mirrored for a pair
    exits = []
    for clear in (unit.lane_pitch, 0):
        for net in ports:
            if any(name == net for name, *_ in exits):
                continue
            partner = order[len(order) - 1 - order.index(net)]
            paired = partner if partner in ports and not any(name == partner for name, *_ in exits) else None
            for x in ends:
                if not free(x, net, "both", clear):
                    continue
                if paired is None:
                    take(x, net, "both")
                    break
                if width - x != x and free(width - x, paired, "both", clear):
                    take(x, net, "both")
                    if free(width - x, paired, "both", clear):
                        take(width - x, paired, "both")
                        break
                    exits[:] = [exit for exit in exits if exit[:2] != (net, x)]
                    taken.pop()

    # a port left over takes a lane each way nearest the middle
    for net in ports:
        if any(name == net for name, *_ in exits):
            continue
        for edge in ("top", "bottom"):
            x = next((x for x in lanes if free(x, net, edge)), None)
            if x is not None:
                take(x, net, edge)
        if not any(name == net for name, *_ in exits):
            raise DescriptionError(f"{primitive.name}: no lane is free for an exit of {net}")
    return exits


def refuse_undrawn(cell):
    """Stop on a description that the tiler cannot draw yet."""
    if not isinstance(cell, Primitive):
        raise DescriptionError(f"{cell!r} is not a Primitive")
    kit = cell.technology
    if not kit.draws("mos"):
        raise NotDrawn(f"{cell.name}: kit {kit.name} has no drawing layers for MOS arrays yet, so its cells are "
                       "netlisted only")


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
