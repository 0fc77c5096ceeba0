"""Block tiler"""

import dataclasses

import klayout.db as db

from . import tiler
from .block import Block
from .device import DescriptionError, drop_width, strap_width
from .tiler import NotDrawn, Placement, description, drawn, label, mark


class RoutingError(DescriptionError):
    pass


@dataclasses.dataclass
class Placed:
    """An instance's cell, its outline and exits in the cell's own nm, its row, and where its outline goes."""

    instance: object
    cell: object
    outline: db.Box
    exits: list
    row: int
    x: int = 0
    y: int = 0

    def exit_x(self, x):
        """An x of the cell's own frame in the block, the mirror taken into account."""
        if self.instance.mirror:
            return self.x + self.outline.right - x
        return self.x + x - self.outline.left

    def trans(self, scale):
        """The transformation of the cell into the block, in database units."""
        if self.instance.mirror:
            shift = scale * db.Vector(self.x + self.outline.right, self.y - self.outline.bottom)
            return db.Trans(db.Trans.M90, shift.x, shift.y)
        return db.Trans(scale * db.Vector(self.x - self.outline.left, self.y - self.outline.bottom))

    @property
    def top(self):
        return self.y + self.outline.height()


class BlockLayout:
    """The block in nm: its rows from the floorplan, a channel of trunks between rows, and spines at the left.

    Rows go from the floorplan's first (the top) down, each from the left, with cells bottom-aligned at the
    n-well space from each other. Every instance port is joined at an exit of its cell, on the edge facing the
    channel nearest the net's other ports. In a channel each net has one trunk of the strap metal, reached from
    the exits by branches of the drop metal. A net whose channels lie above and below rows that hold a cell of it
    passes through those cells on their exit lines. Any other net in more than one channel, and every port of the
    block, has a spine of the drop metal in the column at the left, which carries a port to both edges.
    """

    def __init__(self, block, cells):
        self.block, self.kit = block, block.technology
        kit, k = self.kit, self.kit.role_nm
        self.width, self.drop = strap_width(kit), drop_width(kit)
        self.space = max(k("strap_space"), k("drop_space"))
        self.pitch = self.width + self.space
        self.reach = k("strap_cut") // 2 + k("drop_cut_enclosure")
        self.gap = k("well_space")
        self.open_gap = k("cell_space")

        # cells of each row
        self.rows = []
        for r, names in enumerate(block.floorplan):
            row = []
            for name in names:
                instance = block.instance(name)
                cell, placement = cells[instance.cell.name]
                outline = db.Box(*(round(value * 1000) for value in placement.box))
                exits = [(port, round(x * 1000), edge) for port, x, edge in placement.exits]
                row.append(Placed(instance, cell, outline, exits, r))
            self.rows.append(row)

        self.assign()
        self.shift_rows()
        self.place_rows()

    def assign(self):
        """The channel of every instance port: channel c lies above row c, channel n below the last row."""
        count = len(self.rows)
        pins = {}
        for row in self.rows:
            for placed in row:
                for port, net in placed.instance.nets:
                    pins.setdefault(net, []).append((placed, port))
        self.pins = {}
        for net, ends in pins.items():
            middle = sum(placed.row + 0.5 for placed, _ in ends) / len(ends)
            for placed, port in ends:
                options = [(placed.row, "top"), (placed.row + 1, "bottom")]
                options = [(channel, edge) for channel, edge in options
                           if any(name == port and side == edge for name, _, side in placed.exits)]
                if not options:
                    raise RoutingError(f"{self.block.name}: {placed.instance.cell.name} has no exit for port {port}")
                channel, edge = min(options, key=lambda option: (option[0] in (0, count), abs(option[0] - middle),
                                                                 -option[0]))
                x = next(x for name, x, side in placed.exits if name == port and side == edge)
                self.pins.setdefault(net, []).append((placed, x, edge, channel))
        bridged = {net for net in self.pins if net not in self.block.ports and self.bridge(net)}
        self.channels = {net: sorted({channel for *_, channel in ends}) for net, ends in self.pins.items()}
        self.spined = [net for net in self.pins
                       if net in self.block.ports or (len(self.channels[net]) > 1 and net not in bridged)]
        self.spined.sort(key=lambda net: (net not in self.block.ports, self.block.ports.index(net)
                                          if net in self.block.ports else 0, net))

    def bridge(self, net):
        """Join a net's channels through its own cells where every two of them have a cell of the net between.

        A cell's exits of one port at its top and bottom edges are one line across it, so a net that reaches
        the channels above and below a row through such a cell needs no spine.
        """
        ends = self.pins[net]
        channels = sorted({channel for *_, channel in ends})
        if len(channels) < 2 or channels[-1] - channels[0] != len(channels) - 1:
            return False
        through = []
        for channel in channels[:-1]:
            row = [(placed, port) for placed in self.rows[channel] for port, name in placed.instance.nets
                   if name == net]
            crossing = [(placed, port) for placed, port in row
                        if all(any(name == port and side == edge for name, _, side in placed.exits)
                               for edge in ("top", "bottom"))]
            if not crossing:
                return False
            through.append((channel, *crossing[0]))
        for channel, placed, port in through:
            for edge, at in (("top", channel), ("bottom", channel + 1)):
                if not any(other is placed and side == edge for other, _, side, _ in ends):
                    x = next(x for name, x, side in placed.exits if name == port and side == edge)
                    ends.append((placed, x, edge, at))
        return True

    def shift_rows(self):
        """Move each row right, a pitch at a time, until the channel above it can be routed.

        Exits of the cells above and below a channel that meet in one column fix the order of their tracks, and
        two such columns that fix opposite orders cannot be routed without a jog, which the tiler does not draw.
        """
        self.offsets = [0] * len(self.rows)
        for row in range(1, len(self.rows)):
            widest = max(placed.outline.width() for placed in self.rows[row - 1] + self.rows[row])
            for step in range(widest // self.pitch + 1):
                self.offsets[row] = step * self.pitch
                self.place_columns()
                try:
                    self.order_tracks(row)
                except RoutingError:
                    continue
                break
            else:
                self.offsets[row] = 0
                self.place_columns()
                self.order_tracks(row)
        self.place_columns()
        self.tracks = {channel: self.order_tracks(channel) for channel in range(len(self.rows) + 1)}

    def place_columns(self):
        """x of every cell, and of every spine in the column at the left.

        Two cells side by side keep the well space where both hold a well, and the cell space otherwise.
        """
        margin = self.space
        self.spine_x = {net: margin + i * self.pitch + self.width // 2 for i, net in enumerate(self.spined)}
        start = margin + len(self.spined) * self.pitch + self.gap if self.spined else margin
        right = start
        for row, offset in zip(self.rows, self.offsets):
            x = start + offset
            for i, placed in enumerate(row):
                if i:
                    x += self.gap if self.welled(row[i - 1]) and self.welled(placed) else self.open_gap
                placed.x = x
                x += placed.outline.width()
            right = max(right, x)
        self.right = self.kit.grid * -(-(right + margin) // self.kit.grid)

    def welled(self, placed):
        """Whether a cell holds any shape of the kit's well layer."""
        layout = placed.cell.layout()
        index = layout.find_layer(*self.kit.layer("well"))
        return index is not None and not placed.cell.bbox_per_layer(index).empty()

    def branches(self, channel):
        """The exits that reach a channel from above and from below, as (x in the block, net)."""
        above, below = [], []
        for net, ends in self.pins.items():
            for placed, x, edge, at in ends:
                if at == channel:
                    (above if edge == "bottom" else below).append((placed.exit_x(x), net))
        return above, below

    def order_tracks(self, channel):
        """The nets of a channel from the top down, each branch from above reaching a track over every branch
        from below in its column."""
        above, below = self.branches(channel)
        ends = above + below
        nets = sorted({net for _, net in ends}, key=lambda net: (min(x for x, name in ends if name == net), net))
        over = {net: set() for net in nets}
        for x_above, upper in above:
            for x_below, lower in below:
                if upper != lower and abs(x_above - x_below) < self.pitch:
                    over[upper].add(lower)

        # take the nets with nothing left above them, left to right
        order, left = [], list(nets)
        while left:
            free = [net for net in left if not any(net in over[other] for other in left)]
            if not free:
                raise RoutingError(f"{self.block.name}: the channel {self.where(channel)} cannot be routed, "
                                   f"because the exits of {', '.join(sorted(left))} cross each other from both rows")
            order.append(free[0])
            left.remove(free[0])
        return order

    def where(self, channel):
        count = len(self.rows)
        if channel == 0:
            return "above the top row"
        if channel == count:
            return "below the bottom row"
        return f"between rows {channel} and {channel + 1}"

    def place_rows(self):
        """y of every channel's tracks and every row, from the bottom up."""
        count = len(self.rows)
        y, self.track_y = 0, {}
        for channel in range(count, -1, -1):
            tracks = self.tracks[channel]
            inner = 0 < channel < count
            if tracks or inner:
                height = 2 * self.space + len(tracks) * self.pitch
                height = max(height, self.gap) if inner else height
                top = y + height
                for i, net in enumerate(tracks):
                    self.track_y[(channel, net)] = top - self.space - i * self.pitch - self.width // 2
                y = top
            if channel:
                row = self.rows[channel - 1]
                for placed in row:
                    placed.y = y
                y += max(placed.outline.height() for placed in row)
        self.top = self.kit.grid * -(-y // self.kit.grid)

    def draw(self, layout, name):
        kit = self.kit
        scale = kit.to_layout(layout)
        cell = layout.create_cell(name)

        def box(layer, x1, y1, x2, y2):
            cell.shapes(layout.layer(*kit.layers[layer])).insert(db.Box(x1, y1, x2, y2).transformed(scale))

        def cut(x, y):
            half = kit.role_nm("strap_cut") // 2
            box(kit.cut, x - half, y - half, x + half, y + half)

        half, drop = self.width // 2, self.drop // 2

        # instances
        for row in self.rows:
            for placed in row:
                cell.insert(db.CellInstArray(placed.cell.cell_index(), placed.trans(scale)))

        # branches of a net that meet its track closer than a pitch share the first one's cut, under a bar
        reached = {}
        for net, ends in self.pins.items():
            for i, (placed, x, _, channel) in enumerate(ends):
                reached.setdefault((net, self.track_y[(channel, net)]), []).append((placed.exit_x(x), i))
        shared, bars = set(), []
        for (net, track), branches in reached.items():
            branches.sort()
            group = [branches[0]]
            for branch in [*branches[1:], None]:
                if branch is not None and branch[0] - group[-1][0] < self.pitch:
                    group.append(branch)
                    continue
                if len(group) > 1 and group[-1][0] > group[0][0]:
                    shared.update((net, i) for _, i in group[1:])
                    bars.append((group[0][0], group[-1][0], track))
                group = [branch]

        # branches from the exits to their tracks, a cut at each
        for net, ends in self.pins.items():
            for i, (placed, x, edge, channel) in enumerate(ends):
                x = placed.exit_x(x)
                start = placed.y if edge == "bottom" else placed.top
                track = self.track_y[(channel, net)]
                low, high = min(start, track - self.reach), max(start, track + self.reach)
                box(kit.drop, x - drop, low, x + drop, high)
                if (net, i) not in shared:
                    cut(x, track)
        for left, right, track in bars:
            box(kit.drop, left - drop, track - self.reach, right + drop, track + self.reach)

        # trunks, to the spine where the net has one
        for (channel, net), y in self.track_y.items():
            xs = [placed.exit_x(x) for placed, x, _, at in self.pins[net] if at == channel]
            if net in self.spine_x:
                xs.append(self.spine_x[net])
                cut(self.spine_x[net], y)
            box(kit.strap, min(xs) - half, y - half, max(xs) + half, y + half)

        # spines, a port's from edge to edge with a pin at each
        for net, x in self.spine_x.items():
            ys = [y for (channel, name), y in self.track_y.items() if name == net]
            low, high = (0, self.top) if net in self.block.ports else (min(ys) - self.reach, max(ys) + self.reach)
            box(kit.drop, x - drop, low, x + drop, high)
            if net in self.block.ports:
                for y in (drop, self.top - drop):
                    label(cell, layout, kit, kit.drop, net, x, y, self.drop)

        box(kit.layer_name("boundary"), 0, 0, self.right, self.top)
        return cell

    def placement(self):
        slots = [(placed.row, column, placed.instance.name, (placed.x + placed.outline.width() / 2) / 1000,
                  (placed.y + placed.outline.height() / 2) / 1000)
                 for row in self.rows for column, placed in enumerate(row)]
        tracks = {}
        for (channel, net), y in sorted(self.track_y.items()):
            tracks.setdefault(net, []).append(y / 1000)
        exits = [(net, self.spine_x[net] / 1000, edge) for net in self.block.ports for edge in ("top", "bottom")]
        return Placement(slots, {net: tuple(ys) for net, ys in tracks.items()}, (0, 0, self.right / 1000,
                                                                                self.top / 1000), exits)


def tile(block, layout=None):
    """Draw the block and every cell below it, each once; returns (layout, cell, placement)."""
    if not isinstance(block, Block):
        raise DescriptionError(f"{block!r} is not a Block")
    block.check()
    kit = block.technology
    if not kit.draws("mos"):
        raise NotDrawn(f"{block.name}: kit {kit.name} has no drawing layers for MOS arrays yet, so its cells are "
                       "netlisted only")
    layout = layout if layout is not None else db.Layout()

    # cells below, each drawn once
    cells = {}
    for instance in block.instances:
        if instance.cell.name not in cells:
            if isinstance(instance.cell, Block):
                _, cell, placement = tile(instance.cell, layout)
            else:
                _, cell, placement = tiler.tile(instance.cell, layout)
            cells[instance.cell.name] = (cell, placement)

    drawing = BlockLayout(block, cells)
    top = drawn(layout, block.name, description(block))
    if top is None:
        top = drawing.draw(layout, block.name)
        mark(top, description(block))
    return layout, top, drawing.placement()
