"""MOS, diode and MIM units"""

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
        refuse_mim(kit, self.kind)
        if device.get("family") != "mos":
            raise DescriptionError(f"a MOS unit needs a MOS device kind, and {self.kind!r} of kit {kit.name} "
                                   f"is not one")
        if self.w < device["wmin"] or self.l < device["lmin"]:
            raise DescriptionError(f"{device['model']} needs W >= {device['wmin']} and L >= {device['lmin']} um, "
                                   f"not W={self.w} L={self.l}")
        least = kit.role("contact") + 2 * kit.role("diffusion_end_enclosure")
        if self.w < least - 1e-9:
            raise DescriptionError(f"the MOS unit draws a contact across W, so {device['model']} needs W >= "
                                   f"{least:g} um, not W={self.w}")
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
class DiodeUnit:
    """One slot of an array: a junction diode of W by L um, its cathode a diffusion in the bulk of the ring."""

    kind: str
    w: float
    l: float

    pins = ("K", "A")

    def __post_init__(self):
        if not isinstance(self.kind, str):
            raise DescriptionError(f"a diode unit's kind is a device name such as 'ndiode', not {self.kind!r}")
        if not all(size(value) for value in (self.w, self.l)) or not self.w > 0 or not self.l > 0:
            raise DescriptionError(f"a diode unit needs a positive W and L in um, as finite numbers, "
                                   f"not W={self.w!r} L={self.l!r}")

    def check(self, kit):
        device = kit.device(self.kind)
        if device.get("family") != "diode":
            raise DescriptionError(f"a diode unit needs a diode device kind, and {self.kind!r} of kit {kit.name} "
                                   f"is not one")
        least = kit.role("contact") + 2 * kit.role("diffusion_end_enclosure")
        if self.w < least - 1e-9 or self.l < least - 1e-9:
            raise DescriptionError(f"the diode unit draws a contact inside its diffusion, so {device['model']} "
                                   f"needs W and L >= {least:g} um, not W={self.w} L={self.l}")
        on_grid(kit, W=self.w, L=self.l)

    def describe(self):
        return f"{self.kind} unit W={um(self.w)} L={um(self.l)}"

    @property
    def area(self):
        return self.w * self.l

    @property
    def perimeter(self):
        return 2 * (self.w + self.l)

    def spice(self, kit):
        """The unit subcircuit's body: one diode, its pins in the model's order."""
        device = kit.device(self.kind)
        sizes = device["sizes"].format(area=area(self.area), perimeter=um(self.perimeter))
        return [f"{device['prefix']}D0 {' '.join(device['order'])} {device['model']} {sizes}"]

    def layout(self, kit):
        return DiodeLayout(self, kit)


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


def refuse_mim(kit, kind):
    """Stop on a MIM kind given where a MOS or diode unit's kind belongs."""
    if kit.device(kind).get("family") == "mim":
        raise DescriptionError(f"{kind!r} of kit {kit.name} is a MIM capacitor, not a MOS device kind. A MIM unit is "
                               "described with MimUnit(w, l) and used in a capacitor array (geode.caparray.caparray)")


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
    contact, to_gate = kit.role_nm("contact"), kit.role_nm("contact_to_gate")
    return max(2 * to_gate + contact, kit.role_nm("diffusion_enclosure") + contact + to_gate,
               kit.role_nm("diffusion_past_gate"))


def strap_width(kit):
    """Width in nm of a strap or track of the strap metal: a cut to the drop metal with its enclosure."""
    return kit.role_nm("strap_cut") + 2 * kit.role_nm("strap_cut_enclosure")


def drop_width(kit):
    """Width in nm of a drop of the drop metal: a cut with the side enclosure, or the metal's least width."""
    return max(kit.role_nm("strap_cut") + 2 * kit.role_nm("drop_cut_side_enclosure"), kit.role_nm("drop_width"))


def whole(value):
    """An integer that is not a bool."""
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


class MosLayout:
    """The drawn unit in nm. Sources and drains alternate, sources at both ends for an even finger count.

    From the bottom: source strap, diffusion, drain strap, gate strap. Every strap is of the strap metal across the
    whole frame, so that the tiler can drop to it anywhere along the slot. Each source and drain contact column has
    strap metal over its whole length, joined to its own strap, so no current runs far in a local interconnect.
    Where the kit has one (li on SKY130), contacts land on it and a second row of cuts reaches the strap metal;
    otherwise the strap metal lies on the contacts.
    """

    lanes = 6
    straps = ("S", "D", "G")

    def __init__(self, unit, kit):
        self.unit, self.kit = unit, kit
        k, role = kit.nm, self.role
        self.width = k(unit.w)
        self.length = k(unit.l)
        contact = role("contact")
        self.region = region(kit)
        self.diff_width = 2 * self.region + unit.fingers * self.length + (unit.fingers - 1) * self.region
        self.frame(max(self.diff_width + role("diffusion_space") + 2 * role("gate_to_diffusion"),
                       self.diff_width + 2 * role("implant_enclosure")))

        # straps in y, the diffusion from 0 to width
        gap = role("gate_endcap") + role("strap_space")
        if kit.has("local"):
            gap = max(gap, role("local_space"))
        self.source_y = (-gap - self.strap, -gap)
        self.drain_y = (self.width + gap, self.width + gap + self.strap)
        gate_bottom = self.drain_y[1] + role("strap_space") + 2 * kit.grid
        self.poly_strap = contact + 2 * role("gate_contact_enclosure")
        self.gate_y = (gate_bottom, gate_bottom + self.strap)
        self.poly_y = (gate_bottom, gate_bottom + self.poly_strap)
        self.bottom = self.source_y[0] - self.margin
        self.top = max(self.gate_y[1], self.poly_y[1]) + self.margin
        self.height = self.top - self.bottom

    def frame(self, least):
        """Set the widths of straps and drops and the slot's pitch in x: at least least for the diffusion, room for
        every lane's via inside the straps, and a lane's pitch between the lanes of two slots, the diffusion
        centred."""
        kit, role = self.kit, self.role
        self.strap, self.drop = strap_width(kit), drop_width(kit)
        self.lane_pitch = self.drop + role("drop_space")
        self.margin = role("strap_space") // 2 + kit.grid
        edge = self.margin + role("strap_cut_enclosure") + role("strap_cut") // 2
        pitch = max(least, (self.lanes - 1) * self.lane_pitch + 2 * edge, self.lanes * self.lane_pitch)
        self.pitch = 2 * kit.grid * -(-pitch // (2 * kit.grid))
        self.x0 = (self.pitch - self.diff_width) // 2

    def role(self, name):
        """A drawing role of the unit's device kind, in nm."""
        return self.kit.role_nm(name, self.unit.kind)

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
        kit, role = self.kit, self.role
        cell = layout.create_cell(name)
        device = kit.device(self.unit.kind)
        scale = kit.to_layout(layout)
        local = kit.has("local")
        layer = kit.layer_name

        def box(name, x1, y1, x2, y2):
            cell.shapes(layout.layer(*kit.layers[name])).insert(db.Box(x1, y1, x2, y2).transformed(scale))

        contact, half = role("contact"), role("contact") // 2

        # diffusion and implant
        box(layer("diffusion"), self.x0, 0, self.x0 + self.diff_width, self.width)
        if device["implant"]:
            box(device["implant"], 0, self.bottom, self.pitch, self.top)

        # gates and the poly strap
        fingers = self.fingers_x()
        for x in fingers:
            box(layer("gate"), x, -role("gate_endcap"), x + self.length, self.poly_y[1])
        poly_left, poly_right = fingers[0], fingers[-1] + self.length
        if poly_right - poly_left < self.poly_strap:
            grow = (self.poly_strap - (poly_right - poly_left) + 2 * kit.grid - 1) // (2 * kit.grid) * kit.grid
            poly_left, poly_right = poly_left - grow, poly_right + grow
        box(layer("gate"), poly_left, self.poly_y[0], poly_right, self.poly_y[1])

        # poly contacts, under their implant where the kit has one, and the gate strap
        pitch = contact + role("contact_space")
        enclosure = role("gate_contact_enclosure")
        inner = poly_right - poly_left - 2 * enclosure
        count = max(1, (inner - contact) // pitch + 1)
        start = poly_left + (poly_right - poly_left - (count - 1) * pitch - contact) // 2
        start = kit.snap(start)
        y1 = self.poly_y[0] + enclosure
        for i in range(count):
            box(layer("contact"), start + i * pitch, y1, start + i * pitch + contact, y1 + contact)
        last = start + (count - 1) * pitch + contact
        if kit.has("gate_contact_implant"):
            grow = role("gate_contact_implant_enclosure")
            box(layer("gate_contact_implant"), start - grow, y1 - grow, last + grow, y1 + contact + grow)
        if local:
            local_left, local_right = start - role("local_end_enclosure"), last + role("local_end_enclosure")
            box(layer("local"), local_left, y1, local_right, y1 + contact)
            self._cuts(box, local_left, local_right, y1)
        box(kit.strap, self.margin, self.gate_y[0], self.pitch - self.margin, self.gate_y[1])

        # source and drain contacts, with a local interconnect column over each where the kit has one
        rows = max(1, (self.width - 2 * role("diffusion_end_enclosure") - contact) // pitch + 1)
        y0 = kit.snap((self.width - (rows - 1) * pitch - contact) // 2)
        low, high = y0, y0 + (rows - 1) * pitch + contact
        if local:
            low, high = self._local_ends(low, high)
        for x, _ in self.regions_x():
            for j in range(rows):
                box(layer("contact"), x - half, y0 + j * pitch, x + half, y0 + j * pitch + contact)
            if local:
                box(layer("local"), x - half, low, x + half, high)

        # cuts up to the strap metal along each column, the strap metal over it to its own strap
        size = role("strap_contact")
        column = max(size + 2 * role("strap_contact_enclosure"), role("strap_width")) // 2
        starts = self._spread(low, high) if local else [y0 + j * pitch for j in range(rows)]
        for x, is_source in self.regions_x():
            if local:
                for y in starts:
                    box(layer("local_contact"), x - size // 2, y, x + size // 2, y + size)
            if is_source:
                box(kit.strap, x - column, self.source_y[0], x + column,
                    starts[-1] + size + role("strap_contact_end_enclosure"))
            else:
                box(kit.strap, x - column, starts[0] - role("strap_contact_end_enclosure"), x + column,
                    self.drain_y[1])
        for low, high in (self.source_y, self.drain_y):
            box(kit.strap, self.margin, low, self.pitch - self.margin, high)
        return cell

    def _local_ends(self, low, high):
        """Ends of a contact column's local interconnect, grown evenly where the column alone is under its least
        area."""
        role, grid = self.role, self.kit.grid
        low, high = low - role("local_end_enclosure"), high + role("local_end_enclosure")
        least = -(-round(self.kit.role("local_area") * 1e6) // role("contact"))
        grow = max(0, least - (high - low))
        grow = grid * -(-grow // (2 * grid))
        return low - grow, high + grow

    def _spread(self, low, high):
        """Starts of as many cuts to the strap metal as fit from low to high at the kit's pitch, centred."""
        role = self.role
        size, pitch = role("strap_contact"), role("strap_contact") + role("strap_contact_space")
        count = max(1, (high - low - size) // pitch + 1)
        start = self.kit.snap(low + (high - low - (count - 1) * pitch - size) // 2)
        return [start + i * pitch for i in range(count)]

    def _cuts(self, box, left, right, y):
        size = self.role("strap_contact")
        for x in self._spread(left, right):
            box(self.kit.layer_name("local_contact"), x, y, x + size, y + size)


class DiodeLayout:
    """The drawn diode in nm, with the frame and lanes of a MOS slot so that the tiler places it as one.

    The diffusion lies under the kit's diode marker. Contact columns cross it at the least pitch of the contacts,
    the local interconnect and the strap metal, each column with strap metal up to the cathode strap above the
    diffusion, which the tiler reaches as a drain strap.
    """

    lanes = MosLayout.lanes
    straps = ("D",)
    frame, role, lane_x, centre, _spread = (MosLayout.frame, MosLayout.role, MosLayout.lane_x, MosLayout.centre,
                                            MosLayout._spread)

    def __init__(self, unit, kit):
        self.unit, self.kit = unit, kit
        role = self.role
        self.width, self.diff_width = kit.nm(unit.w), kit.nm(unit.l)
        self.frame(max(self.diff_width + role("diffusion_space"), self.diff_width + 2 * role("implant_enclosure")))

        # cathode strap above the diffusion, implant room below it
        gap = max(role("strap_space"), role("local_space")) if kit.has("local") else role("strap_space")
        self.drain_y = (self.width + gap, self.width + gap + self.strap)
        self.bottom = -max(self.margin, role("implant_enclosure"))
        self.top = self.drain_y[1] + self.margin
        self.height = self.top - self.bottom

    def strap_y(self, terminal):
        if terminal not in self.straps:
            raise DescriptionError(f"a diode slot has no {terminal} strap")
        return sum(self.drain_y) // 2

    def columns_x(self):
        """Left edges of the contact columns, as many as fit at their pitch, centred on the diffusion."""
        role = self.role
        contact = role("contact")
        column = max(role("strap_contact") + 2 * role("strap_contact_enclosure"), role("strap_width"))
        pitch = max(contact + role("contact_space"), column + role("strap_space"),
                    contact + role("local_space") if self.kit.has("local") else 0)
        inner = self.diff_width - 2 * role("diffusion_enclosure")
        count = max(1, (inner - max(contact, column)) // pitch + 1)
        start = self.x0 + (self.diff_width - (count - 1) * pitch - contact) // 2
        return [self.kit.snap(start + i * pitch) for i in range(count)]

    def draw(self, layout, name):
        kit, role = self.kit, self.role
        cell = layout.create_cell(name)
        device = kit.device(self.unit.kind)
        scale = kit.to_layout(layout)
        local = kit.has("local")
        layer = kit.layer_name

        def box(name, x1, y1, x2, y2):
            cell.shapes(layout.layer(*kit.layers[name])).insert(db.Box(x1, y1, x2, y2).transformed(scale))

        # diffusion under the marker, implant over the frame
        diffusion = (self.x0, 0, self.x0 + self.diff_width, self.width)
        box(layer("diffusion"), *diffusion)
        box(layer("diode_marker"), *diffusion)
        box(device["implant"], 0, self.bottom, self.pitch, self.top)

        # contact columns with local interconnect over each
        contact, pitch = role("contact"), role("contact") + role("contact_space")
        rows = max(1, (self.width - 2 * role("diffusion_end_enclosure") - contact) // pitch + 1)
        y0 = kit.snap((self.width - (rows - 1) * pitch - contact) // 2)
        low, high = y0, y0 + (rows - 1) * pitch + contact
        if local:
            low, high = low - role("local_end_enclosure"), high + role("local_end_enclosure")
        for x in self.columns_x():
            for j in range(rows):
                box(layer("contact"), x, y0 + j * pitch, x + contact, y0 + j * pitch + contact)
            if local:
                box(layer("local"), x, low, x + contact, high)

        # cuts up each column, strap metal from them to the cathode strap
        size = role("strap_contact")
        column = max(size + 2 * role("strap_contact_enclosure"), role("strap_width")) // 2
        starts = self._spread(low, high) if local else [y0 + j * pitch for j in range(rows)]
        for x in self.columns_x():
            middle = x + contact // 2
            if local:
                for y in starts:
                    box(layer("local_contact"), middle - size // 2, y, middle + size // 2, y + size)
            box(kit.strap, middle - column, starts[0] - role("strap_contact_end_enclosure"), middle + column,
                self.drain_y[1])
        box(kit.strap, self.margin, self.drain_y[0], self.pitch - self.margin, self.drain_y[1])
        return cell
