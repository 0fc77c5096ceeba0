"""MOS and MIM units"""

import dataclasses
import math
import numbers

import klayout.db as db


class DescriptionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class MosUnit:
    """One slot of an array: a multi-finger MOS device with W per finger, L and fingers, all in um."""

    kind: str
    w: float
    l: float
    fingers: int = 1

    pins = ("D", "G", "S", "B")

    def __post_init__(self):
        if not isinstance(self.kind, str):
            raise DescriptionError(f"a MOS unit's kind is a device name such as 'nmos', not {self.kind!r}")
        if not all(size(value) for value in (self.w, self.l)) or not self.w > 0 or not self.l > 0:
            raise DescriptionError(f"a MOS unit needs a positive W and L in um, as finite numbers, "
                                   f"not W={self.w!r} L={self.l!r}")
        if not whole(self.fingers) or self.fingers < 1:
            raise DescriptionError(f"a MOS unit needs a whole number of fingers of at least 1, not {self.fingers!r}")

    def check(self, kit):
        device = kit.device(self.kind)
        if device.get("family") != "mos":
            raise DescriptionError(f"a MOS unit needs a MOS device kind, and {self.kind!r} of kit {kit.name} "
                                   f"is not one")
        if self.w < device["wmin"] or self.l < device["lmin"]:
            raise DescriptionError(f"{device['model']} needs W >= {device['wmin']} and L >= {device['lmin']} um, "
                                   f"not W={self.w} L={self.l}")
        on_grid(kit, W=self.w, L=self.l)

    def describe(self):
        return f"{self.kind} unit W={um(self.w)} L={um(self.l)} fingers={self.fingers}"

    @property
    def area(self):
        return self.w * self.l * self.fingers

    def spice(self, kit):
        """The lines of the unit's subcircuit body, one device a finger, each with its junctions."""
        device = kit.device(self.kind)
        lines = []
        for finger, junction in enumerate(self.junctions(kit)):
            sizes = device["sizes"].format(w=um(self.w), l=um(self.l), **{key: area(value) if key.endswith("area")
                                                                          else um(value) for key, value in junction.items()})
            lines.append(f"{device['prefix']}M{finger} D G S B {device['model']} {sizes}")
        return lines

    def junctions(self, kit):
        """Drain and source area (um2) and perimeter (um) of each finger, as drawn.

        Regions alternate source and drain from the left, each one region wide by W. An end region belongs to its
        finger alone, and a region between two fingers gives each of them half its area and half its perimeter,
        as Magic splits it. A perimeter counts every edge, the gate edge too, as Magic does.
        """
        length, width = region(kit), kit.nm(self.w)
        whole = {"area": length * width / 1e6, "perimeter": 2 * (length + width) / 1e3}
        fingers = []
        for finger in range(self.fingers):
            sides = {}
            for index in (finger, finger + 1):
                share = 1 if index in (0, self.fingers) else 0.5
                terminal = "source" if index % 2 == 0 else "drain"
                sides.update({f"{terminal}_{key}": value * share for key, value in whole.items()})
            fingers.append(sides)
        return fingers

    def layout(self, kit):
        return MosLayout(self, kit)


@dataclasses.dataclass(frozen=True)
class MimUnit:
    """One slot of a capacitor array: a MIM capacitor of W by L um, top plate first."""

    w: float
    l: float

    kind = "mim"
    pins = ("TOP", "BOTTOM")

    def __post_init__(self):
        if not all(size(value) for value in (self.w, self.l)) or not self.w > 0 or not self.l > 0:
            raise DescriptionError(f"a MIM unit needs a positive W and L in um, as finite numbers, "
                                   f"not W={self.w!r} L={self.l!r}")

    def check(self, kit):
        device = kit.device(self.kind)
        if self.w < device["wmin"] or self.l < device["lmin"]:
            raise DescriptionError(f"{device['model']} needs W >= {device['wmin']} and L >= {device['lmin']} um, "
                                   f"not W={self.w} L={self.l}")
        for name, value, most in (("W", self.w, device["wmax"]), ("L", self.l, device["lmax"])):
            if most is not None and value > most:
                raise DescriptionError(f"{device['model']} needs {name} <= {most} um, not {name}={value}")
        if device["amax"] is not None and self.area > device["amax"]:
            raise DescriptionError(f"{device['model']} needs an area of at most {device['amax']:g} um2, "
                                   f"not {self.area:g}")
        on_grid(kit, W=self.w, L=self.l)

    @property
    def area(self):
        return self.w * self.l

    def describe(self):
        return f"{self.kind} unit W={um(self.w)} L={um(self.l)}"

    def spice(self, kit):
        """The unit subcircuit's body: one capacitor between its pins."""
        return [self.line(kit, "C0", "TOP", "BOTTOM")]

    def line(self, kit, name, top, bottom):
        """One capacitor of this size as a device line."""
        device = kit.device(self.kind)
        sizes = device["sizes"].format(w=um(self.w), l=um(self.l))
        return f"{device['prefix']}{name} {top} {bottom} {device['model']} {sizes}"


def on_grid(kit, **lengths):
    """Stop on a length in um that is off the kit's grid."""
    for name, value in lengths.items():
        if abs(value * 1000 - kit.nm(value)) > 1e-6:
            raise DescriptionError(f"{name}={value} um is off the {kit.grid} nm grid")


def size(value):
    """A finite real number that is not a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def um(value):
    """A length in um as SPICE text, exact to the nm."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def area(value):
    """An area in um2 as SPICE text, exact to a hundredth of a square nm."""
    return f"{value:.8f}".rstrip("0").rstrip(".")


def region(kit):
    """Length in nm of a source or drain region along the channel: room for a contact between two gates, or at
    an end of the diffusion."""
    contact, to_gate = kit.nm(kit.role("contact")), kit.nm(kit.role("contact_to_gate"))
    return max(2 * to_gate + contact, kit.nm(kit.role("diffusion_enclosure")) + contact + to_gate,
               kit.nm(kit.role("diffusion_past_gate")))


def whole(value):
    """An integer that is not a bool."""
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


class MosLayout:
    """The drawn unit in nm. Sources and drains alternate, sources at both ends for an even finger count.

    From the bottom: source strap, diffusion, drain strap, gate strap. Every strap is met1 across the whole frame,
    so that the tiler can drop met2 to it anywhere along the slot. Each source and drain contact column has met1
    over its whole length, joined to its own strap, so no current runs far in li.
    """

    lanes = 6

    def __init__(self, unit, kit):
        self.unit, self.kit = unit, kit
        k = kit.nm
        self.width = k(unit.w)
        self.length = k(unit.l)
        contact = k("licon.1")
        self.region = region(kit)
        self.diff_width = 2 * self.region + unit.fingers * self.length + (unit.fingers - 1) * self.region
        self.strap = k("via.1a") + 2 * k("via.5a")
        self.lane_pitch = k("m2.5") * 2 + k("via.1a") + k("m2.2")
        self.margin = k("m1.2") // 2 + kit.grid

        # frame in x: the diffusion centred, room for every lane's via inside the straps
        edge = self.margin + k("via.5a") + k("via.1a") // 2
        self.pitch = max(self.diff_width + k("difftap.3") + 2 * k("poly.4"),
                         (self.lanes - 1) * self.lane_pitch + 2 * edge)
        self.pitch = 2 * kit.grid * -(-self.pitch // (2 * kit.grid))
        self.x0 = (self.pitch - self.diff_width) // 2

        # straps in y, the diffusion from 0 to width
        mcon_gap = max(k("poly.8") + k("m1.2"), k("li.3"))
        self.source_y = (-mcon_gap - self.strap, -mcon_gap)
        self.drain_y = (self.width + mcon_gap, self.width + mcon_gap + self.strap)
        gate_bottom = self.drain_y[1] + k("m1.2") + 2 * kit.grid
        self.poly_strap = contact + 2 * k("licon.8a")
        self.gate_y = (gate_bottom, gate_bottom + self.strap)
        self.poly_y = (gate_bottom, gate_bottom + self.poly_strap)
        self.bottom = self.source_y[0] - self.margin
        self.top = max(self.gate_y[1], self.poly_y[1]) + self.margin
        self.height = self.top - self.bottom

    def lane_x(self, lane):
        return self.kit.snap(self.pitch // 2 + round((lane - (self.lanes - 1) / 2) * self.lane_pitch))

    def strap_y(self, terminal):
        low, high = {"S": self.source_y, "D": self.drain_y, "G": self.gate_y}[terminal]
        return (low + high) // 2

    def fingers_x(self):
        return [self.x0 + self.region + i * (self.length + self.region) for i in range(self.unit.fingers)]

    def regions_x(self):
        """Centre of each source or drain region, left to right, and whether it is a source."""
        return [(self.x0 + i * (self.length + self.region) + self.region // 2, i % 2 == 0)
                for i in range(self.unit.fingers + 1)]

    def centre(self):
        return self.x0 + self.diff_width // 2, self.width // 2

    def draw(self, layout, name):
        kit, k = self.kit, self.kit.nm
        cell = layout.create_cell(name)
        device = kit.device(self.unit.kind)
        scale = kit.to_layout(layout)

        def box(layer, x1, y1, x2, y2):
            cell.shapes(layout.layer(*kit.layers[layer])).insert(db.Box(x1, y1, x2, y2).transformed(scale))

        contact, half = k("licon.1"), k("licon.1") // 2

        # diffusion and implant
        box("diff", self.x0, 0, self.x0 + self.diff_width, self.width)
        box(device["implant"], 0, self.bottom, self.pitch, self.top)

        # gates and the poly strap
        fingers = self.fingers_x()
        for x in fingers:
            box("poly", x, -k("poly.8"), x + self.length, self.poly_y[1])
        poly_left, poly_right = fingers[0], fingers[-1] + self.length
        if poly_right - poly_left < self.poly_strap:
            grow = (self.poly_strap - (poly_right - poly_left) + 2 * kit.grid - 1) // (2 * kit.grid) * kit.grid
            poly_left, poly_right = poly_left - grow, poly_right + grow
        box("poly", poly_left, self.poly_y[0], poly_right, self.poly_y[1])

        # poly contacts under npc, li and met1 gate strap
        pitch = contact + k("licon.2")
        inner = poly_right - poly_left - 2 * k("licon.8a")
        count = max(1, (inner - contact) // pitch + 1)
        start = poly_left + (poly_right - poly_left - (count - 1) * pitch - contact) // 2
        start = kit.snap(start)
        y1 = self.poly_y[0] + k("licon.8a")
        for i in range(count):
            box("licon", start + i * pitch, y1, start + i * pitch + contact, y1 + contact)
        last = start + (count - 1) * pitch + contact
        box("npc", start - k("licon.15"), y1 - k("licon.15"), last + k("licon.15"), y1 + contact + k("licon.15"))
        li_left, li_right = start - k("li.5"), last + k("li.5")
        box("li", li_left, y1, li_right, y1 + contact)
        self._mcons(box, li_left, li_right, y1)
        box(kit.strap, self.margin, self.gate_y[0], self.pitch - self.margin, self.gate_y[1])

        # source and drain contacts under li
        rows = max(1, (self.width - 2 * k("licon.5c") - contact) // pitch + 1)
        y0 = kit.snap((self.width - (rows - 1) * pitch - contact) // 2)
        li_low, li_high = self._li_ends(y0, y0 + (rows - 1) * pitch + contact)
        for x, _ in self.regions_x():
            for j in range(rows):
                box("licon", x - half, y0 + j * pitch, x + half, y0 + j * pitch + contact)
            box("li", x - half, li_low, x + half, li_high)

        # mcons along each column, met1 over it to its own strap
        size = k("ct.1")
        column = max(size + 2 * k("m1.4"), k("m1.1")) // 2
        starts = self._spread(li_low, li_high)
        for x, is_source in self.regions_x():
            for y in starts:
                box("mcon", x - size // 2, y, x + size // 2, y + size)
            if is_source:
                box(kit.strap, x - column, self.source_y[0], x + column, starts[-1] + size + k("m1.5"))
            else:
                box(kit.strap, x - column, starts[0] - k("m1.5"), x + column, self.drain_y[1])
        for low, high in (self.source_y, self.drain_y):
            box(kit.strap, self.margin, low, self.pitch - self.margin, high)
        return cell

    def _li_ends(self, low, high):
        """Ends of a contact column's li, grown evenly where the column alone is under the minimum area."""
        k, grid = self.kit.nm, self.kit.grid
        low, high = low - k("li.5"), high + k("li.5")
        least = -(-round(self.kit.rules["li.6"] * 1e6) // k("licon.1"))
        grow = max(0, least - (high - low))
        grow = grid * -(-grow // (2 * grid))
        return low - grow, high + grow

    def _spread(self, low, high):
        """Starts of as many mcons as fit from low to high at the kit's pitch, centred."""
        k = self.kit.nm
        size, pitch = k("ct.1"), k("ct.1") + k("ct.2")
        count = max(1, (high - low - size) // pitch + 1)
        start = self.kit.snap(low + (high - low - (count - 1) * pitch - size) // 2)
        return [start + i * pitch for i in range(count)]

    def _mcons(self, box, left, right, y):
        size = self.kit.nm("ct.1")
        for x in self._spread(left, right):
            box("mcon", x, y, x + size, y + size)
