"""Capacitor array tiler"""

import math

import klayout.db as db

from .device import DescriptionError
from .primitive import DUMMY
from .tiler import NotDrawn, Placement, description, drawn, label, mark

# Cuts each way in the field of a top plate
FIELD = 3


class MimArrayLayout:
    """The drawn array in nm, capm of slot (0, 0) at the origin and rows upwards.

    Every slot is one capm rectangle of its own size at the capm space from its neighbours, all on one bottom plate
    of the array's bottom net. A unit of the lower row reaches down and one of the upper row up, from a small
    cut field at its outer edge, on a top-metal drop over the edge dummy to a lane of bottom metal beyond the
    unit-to-metal space. The first top net takes the inner lane below and the outer lane above, and the second
    the reverse, with side lines left and right. A dummy's top plate is tied to the bottom plate through a cut
    in the space beside it.
    """

    def __init__(self, array):
        self.array, self.kit = array, array.technology
        kit, role = self.kit, self.kit.role_nm
        self.device = kit.device(array.unit.kind)
        self.refuse()

        # slot frames, at the plate space or wider where a cut to the bottom plate needs it
        space = max(role("mim_space"), role("top_cut") + 2 * role("mim_to_cut"))
        space = 2 * kit.grid * -(-space // (2 * kit.grid))
        rows, columns = len(array.rows), len(array.rows[0])
        widths = [kit.nm(array.slot_unit(1, c).w) for c in range(columns)]
        heights = [kit.nm(array.slot_unit(r, 1).l) for r in range(rows)]
        self.xs = [sum(widths[:c]) + c * space for c in range(columns)]
        self.ys = [sum(heights[:r]) + r * space for r in range(rows)]
        self.frames = {(r, c): db.Box(self.xs[c], self.ys[r], self.xs[c] + widths[c], self.ys[r] + heights[r])
                       for r in range(rows) for c in range(columns)}
        self.extent = db.Box(0, 0, self.xs[-1] + widths[-1], self.ys[-1] + heights[-1])
        self.space = space

        # lanes and side lines of bottom metal beyond the unit-to-metal space
        cut = role("top_cut")
        self.lane = max(role("bottom_metal_width"), cut + 2 * role("top_cut_enclosure"))
        self.lane = kit.grid * -(-self.lane // (2 * kit.grid)) * 2
        self.pitch = self.lane + role("bottom_metal_space")
        clear = max(role("mim_to_metal"), role("mim_bottom_enclosure") + role("bottom_metal_wide_space")) + self.lane // 2
        self.nets = list(dict.fromkeys(capacitor.top for capacitor in array.capacitors))
        self.below = {net: self.extent.bottom - clear - i * self.pitch for i, net in enumerate(self.nets)}
        self.above = {net: self.extent.top + clear + i * self.pitch for i, net in enumerate(reversed(self.nets))}
        self.side = {net: x for net, x in zip(self.nets, (self.extent.left - clear, self.extent.right + clear))}
        self.middle = kit.snap(self.extent.center().y)
        self.drop = max(role("top_metal_width"), cut + 2 * role("top_metal_cut_enclosure"))

        # outline on the lanes and side lines and the top-metal ends over the outer lanes, exits at both edges
        half = self.lane // 2
        reach = max(half, role("top_cut") // 2 + role("top_metal_cut_enclosure"))
        self.outline = db.Box(self.extent.left - clear - half, min(self.below.values()) - reach,
                              self.extent.right + clear + half, max(self.above.values()) + reach)
        self.centre = self.xs[columns // 2] - space // 2
        self.exits = [(net, self.side[net], edge) for net in self.nets for edge in ("bottom", "top")]
        self.exits += [(array.dummy_net, self.centre, edge) for edge in ("bottom", "top")]

    def refuse(self):
        """Stop on an array that this tiler cannot route."""
        array = self.array
        if len(array.rows) != 4:
            raise NotDrawn(f"{array.name}: the tiler draws two rows of units inside one ring of dummies, "
                           f"not {len(array.rows) - 2}")
        bottoms = {capacitor.bottom for capacitor in array.capacitors}
        if bottoms != {array.dummy_net}:
            raise NotDrawn(f"{array.name}: every bottom plate must be on the dummy net {array.dummy_net}, because the "
                           "array is drawn on one bottom plate")
        if len({capacitor.top for capacitor in array.capacitors}) > 2:
            raise NotDrawn(f"{array.name}: the tiler routes at most two top nets, one a side")

    def field(self, frame, side):
        """The cut field of a top plate: at its bottom, top, left or right edge, centred along it."""
        role, kit = self.kit.role_nm, self.kit
        cut, pitch, enclosure = role("top_cut"), role("top_cut") + role("top_cut_space"), role("mim_cut_enclosure")
        room = [(length - 2 * enclosure - cut) // pitch + 1 for length in (frame.width(), frame.height())]
        across, up = (min(FIELD, count) for count in room)
        width, height = (across - 1) * pitch + cut, (up - 1) * pitch + cut
        x = {"left": frame.left + enclosure, "right": frame.right - enclosure - width}.get(
            side, kit.snap(frame.center().x - width // 2))
        y = {"bottom": frame.bottom + enclosure, "top": frame.top - enclosure - height}.get(
            side, kit.snap(frame.center().y - height // 2))
        return [db.Box(x + i * pitch, y + j * pitch, x + i * pitch + cut, y + j * pitch + cut)
                for i in range(across) for j in range(up)]

    def draw(self, layout, name):
        array, kit, role = self.array, self.kit, self.kit.role_nm
        device = self.device
        cell = layout.create_cell(name)
        scale = kit.to_layout(layout)

        def put(layer, shape):
            cell.shapes(layout.layer(*kit.layers[layer])).insert(shape.transformed(scale))

        cut = role("top_cut")
        lower_row = 1
        drops = {net: {"below": [], "above": []} for net in self.nets}

        # bottom plate under every slot
        plate = self.extent.enlarged(role("mim_bottom_enclosure"), role("mim_bottom_enclosure"))
        put(device["bottom"], plate)

        for (r, c), frame in self.frames.items():
            slot = array.rows[r][c]
            put(device["plate"], frame)

            # units: a field at the outer edge and a drop to the lane
            if slot != DUMMY:
                net = array.capacitor(slot).top
                where = "below" if r == lower_row else "above"
                cuts = self.field(frame, "bottom" if where == "below" else "top")
                patch = self.cover(cuts, role("top_metal_cut_enclosure"))
                x = frame.center().x
                lane = (self.below if where == "below" else self.above)[net]
                end = lane - cut // 2 - role("top_metal_cut_enclosure") if where == "below" else \
                    lane + cut // 2 + role("top_metal_cut_enclosure")
                put(device["top"], db.Box(x - self.drop // 2, min(end, patch.bottom), x + self.drop // 2,
                                          max(end, patch.top)))
                put(device["cut"], db.Box(x - cut // 2, lane - cut // 2, x + cut // 2, lane + cut // 2))
                drops[net][where].append(x)

            # dummies: a field at the end beside the space to the right of column 0, else to the left
            else:
                side = "right" if c == 0 else "left"
                cuts = self.field(frame, side)
                patch = self.cover(cuts, role("top_metal_cut_enclosure"))
                x = frame.right + self.space // 2 if side == "right" else frame.left - self.space // 2
                y = kit.snap(frame.center().y)
                tie = db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
                put(device["cut"], tie)
                patch += tie.enlarged(role("top_metal_cut_enclosure"), role("top_metal_cut_enclosure"))
            put(device["top"], patch)
            for box in cuts:
                put(device["cut"], box)

        # lanes and side lines
        half = self.lane // 2
        for net in self.nets:
            x = self.side[net]
            ys = [self.middle]
            for where, lanes in (("below", self.below), ("above", self.above)):
                if drops[net][where]:
                    y = lanes[net]
                    ys.append(y)
                    xs = [x, *drops[net][where]]
                    put(device["bottom"], db.Box(min(xs) - half, y - half, max(xs) + half, y + half))
            put(device["bottom"], db.Box(x - half, min(ys) - half, x + half, max(ys) + half))

        # exits on the drop metal at both edges: each top net on its side line, R from the middle spaces
        lower, enclosure = role("lower_cut"), role("drop_lower_cut_enclosure")
        pad = lower + 2 * enclosure
        outline = self.outline
        for net in self.nets:
            x = self.side[net]
            self.down(put, x, self.middle)
            put(kit.drop, db.Box(x - pad // 2, outline.bottom, x + pad // 2, outline.top))
        x = self.centre
        for y, edge in ((self.ys[lower_row] - self.space // 2, "bottom"),
                        (self.ys[lower_row + 2] - self.space // 2, "top")):
            self.down(put, x, y)
            end = outline.bottom if edge == "bottom" else outline.top
            put(kit.drop, db.Box(x - pad // 2, min(y - pad // 2, end), x + pad // 2, max(y + pad // 2, end)))

        # port labels at the bottom edge, and the outline
        for net in array.ports:
            x = next(x for name, x, edge in self.exits if name == net and edge == "bottom")
            label(cell, layout, kit, kit.drop, net, x, outline.bottom + pad // 2, pad)
        put(kit.layer_name("boundary"), outline)
        if (cell.bbox().transformed(scale.inverted()) + outline) != outline:
            raise DescriptionError(f"{array.name}: a shape lies outside the outline {outline}")
        return cell

    def down(self, put, x, y):
        """Cuts from the bottom metal down to the drop metal at (x, y), with a pad of each metal between."""
        role, kit = self.kit.role_nm, self.kit
        lower = role("lower_cut")
        cut = db.Box(x - lower // 2, y - lower // 2, x + lower // 2, y + lower // 2)
        if self.device.get("stack"):
            side = max(lower + 2 * role("stack_cut_enclosure"), role("stack_metal_width"),
                       kit.nm(math.sqrt(kit.role("stack_metal_area"))))
            side = 2 * kit.grid * -(-side // (2 * kit.grid))
            for layer, metal in self.device["stack"]:
                put(layer, cut)
                put(metal, db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
        put(self.device["lower_cut"], cut)

    @staticmethod
    def cover(cuts, enclosure):
        """The box over a field of cuts with their enclosure."""
        box = db.Box()
        for cut in cuts:
            box += cut
        return box.enlarged(enclosure, enclosure)


def tile(array, layout=None):
    """Draw the capacitor array as a top cell of its own name; returns (layout, cell, placement)."""
    array.check()
    kit = array.technology
    if not kit.draws("mim"):
        raise NotDrawn(f"{array.name}: kit {kit.name} has no drawing layers for MIM arrays yet, so its arrays are "
                       "netlisted only")
    layout = layout if layout is not None else db.Layout()
    drawing = MimArrayLayout(array)

    top = drawn(layout, array.name, description(array))
    if top is None:
        top = drawing.draw(layout, array.name)
        mark(top, description(array))

    slots = [(r, c, array.rows[r][c], frame.center().x / 1000, frame.center().y / 1000)
             for (r, c), frame in drawing.frames.items()]
    lanes = {net: tuple(y / 1000 for y in (drawing.below[net], drawing.above[net])) for net in drawing.nets}
    box = tuple(value / 1000 for value in (drawing.outline.left, drawing.outline.bottom, drawing.outline.right,
                                           drawing.outline.top))
    exits = [(net, x / 1000, edge) for net, x, edge in drawing.exits]
    return layout, top, Placement(slots, lanes, box, exits)
