"""Primitive description"""

import dataclasses
import functools
import re

from . import kit as kits
from .device import DescriptionError, DiodeUnit, MosUnit, refuse_mim, whole

DUMMY = "dummy"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Bulk rail of each device kind, and the rail across from it
RAILS = {"nmos": ("VSS", "VDD"), "pmos": ("VDD", "VSS")}


@dataclasses.dataclass(frozen=True)
class Device:
    """A device of the primitive: its nets, drain, gate and source. Its bulk is the ring's net."""

    name: str
    drain: str
    gate: str
    source: str

    def nets(self):
        return self.drain, self.gate, self.source


@dataclasses.dataclass(frozen=True)
class Diode:
    """A diode of the primitive: its cathode net. Its anode is the bulk, the ring's net."""

    name: str
    cathode: str

    def nets(self):
        return (self.cathode,)


# The kind of device that each kind of unit holds
MEMBERS = {MosUnit: Device, DiodeUnit: Diode}


@dataclasses.dataclass(frozen=True)
class Ring:
    """The tie ring around the array, the cell's only bulk tie: p+ in the substrate or n+ in the n-well."""

    net: str


class Grid:
    """Slots of a description's rows, each naming one of its members or DUMMY."""

    def units(self, name):
        return sum(row.count(name) for row in self.rows)

    def slots(self):
        """Every slot as (row, column, member name or DUMMY)."""
        return [(r, c, name) for r, row in enumerate(self.rows) for c, name in enumerate(row)]

    def check_grid(self, names, what):
        """Stop on rows of unequal or no length, on a slot naming no member, and on a member with no slot."""
        if not self.rows or not all(self.rows) or len({len(row) for row in self.rows}) != 1:
            raise DescriptionError(f"{self.name}: the slot grid must have rows of equal, non-zero length")
        placed = {slot for row in self.rows for slot in row}
        if placed - set(names) - {DUMMY}:
            unknown = sorted(map(repr, placed - set(names) - {DUMMY}))
            raise DescriptionError(f"{self.name}: slots name unknown {what} {', '.join(unknown)}")
        if set(names) - placed:
            raise DescriptionError(f"{self.name}: {what} without a slot {sorted(set(names) - placed)}")


@dataclasses.dataclass(frozen=True)
class Primitive(Grid):
    """Ports, devices, a grid of unit slots with dummies, and the ring. Both views are written from this alone.

    The description is frozen once it is checked: its lists become tuples, and the writers check it again.
    tracks orders the channel from the first row outwards; left empty, the channel follows the port list. Only
    the rail may have more than one track, because the ring joins them.
    """

    name: str
    kit: str
    unit: MosUnit
    ports: tuple
    devices: tuple
    rows: tuple
    ring: Ring
    title: str = ""
    tracks: tuple = ()

    def __post_init__(self):
        for field in ("ports", "devices", "tracks"):
            object.__setattr__(self, field, sequence(getattr(self, field), f"{field} of {self.name!r}"))
        rows = sequence(self.rows, f"rows of {self.name!r}")
        object.__setattr__(self, "rows", tuple(sequence(row, f"a row of {self.name!r}") for row in rows))
        self.check()

    @functools.cached_property
    def technology(self):
        return kits.load(self.kit)

    @property
    def rail(self):
        return self.ring.net

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def check(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise DescriptionError(f"{self.name!r} is not a cell name")
        if type(self.unit) not in MEMBERS:
            raise DescriptionError(f"{self.name}: the unit must be a MosUnit or a DiodeUnit, not {self.unit!r}")
        self.unit.check(self.technology)
        if not isinstance(self.ring, Ring):
            raise DescriptionError(f"{self.name}: the ring must be a Ring, not {self.ring!r}")
        if not isinstance(self.title, str):
            raise DescriptionError(f"{self.name}: the title must be text, not {self.title!r}")
        member = MEMBERS[type(self.unit)]
        for device in self.devices:
            if type(device) is not member:
                raise DescriptionError(f"{self.name}: {device!r} is not a {member.__name__}, which a "
                                       f"{type(self.unit).__name__} holds")

        # names
        names = [device.name for device in self.devices]
        for name in names:
            if not isinstance(name, str) or not NAME.fullmatch(name):
                raise DescriptionError(f"{self.name}: {name!r} is not a device name")
        distinct(self.name, "device names", [*names, DUMMY])
        distinct(self.name, "ports", self.ports)
        nets = [net for device in self.devices for net in device.nets()] + [self.rail]
        for net in [*nets, *self.ports]:
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise DescriptionError(f"{self.name}: {net!r} is not a net name")
        distinct(self.name, "nets", list(dict.fromkeys([*self.ports, *nets])))
        if set(nets) != set(self.ports):
            raise DescriptionError(f"{self.name}: the ports {sorted(self.ports)} are not the nets {sorted(set(nets))}")

        # slot grid
        self.check_grid(names, "devices")
        if len(self.rows) > 2:
            raise DescriptionError(f"{self.name}: the tiler routes one or two rows, not {len(self.rows)}")

        # channel tracks
        if self.tracks:
            needed = self.channel_nets()
            signals = [net for net in self.tracks if net != self.rail]
            if len(set(signals)) != len(signals) or set(self.tracks) - {self.rail} != set(needed) - {self.rail} \
                    or (self.rail in needed) != (self.rail in self.tracks):
                raise DescriptionError(f"{self.name}: the tracks {list(self.tracks)} must name each of "
                                       f"{sorted(needed)} once, only the rail {self.rail} more than once")

    def terminals(self, name):
        """The nets of a slot in the order of the unit's pins, the bulk last: drain, gate, source and bulk of a
        MOS, cathode and anode of a diode. A dummy has every terminal on the rail."""
        if name == DUMMY:
            return (self.rail,) * len(self.unit.pins)
        return (*self.device(name).nets(), self.rail)

    def straps(self, name):
        """The net of each strap of a slot, by the strap's letter: S, D and G of a MOS, D (the cathode) of a
        diode."""
        letters = {MosUnit: "DGS", DiodeUnit: "D"}[type(self.unit)]
        return dict(zip(letters, self.terminals(name)))

    def channel_nets(self):
        """The nets that a slot reaches, in port order."""
        nets = {net for _, _, name in self.slots() for net in self.straps(name).values()}
        return [net for net in self.ports if net in nets]

    def channel(self):
        """The channel tracks in order, from the first row outwards."""
        return list(self.tracks) or self.channel_nets()


def unit_name(cell):
    """The name of a cell's unit subcircuit and unit cell."""
    return f"{cell.name}_unit"


def sequence(value, what):
    """A list or tuple as a tuple; anything else stops."""
    if not isinstance(value, (list, tuple)):
        raise DescriptionError(f"the {what} must be a list, not {value!r}")
    return tuple(value)


def distinct(cell, what, names):
    """Stop on names that repeat, or that differ only in case, which SPICE reads as one name."""
    seen = {}
    for name in names:
        other = seen.setdefault(name.lower(), name)
        if other == name and names.count(name) > 1:
            raise DescriptionError(f"{cell}: {what} repeat {name!r}")
        if other != name:
            raise DescriptionError(f"{cell}: {what} {other!r} and {name!r} differ only in case, "
                                   f"which SPICE reads as one name")


def rails(kit, unit):
    """The bulk rail of a unit's kind and the rail across from it."""
    if type(unit) not in MEMBERS:
        raise DescriptionError(f"the unit must be a MosUnit or a DiodeUnit, not {unit!r}")
    technology = kits.load(kit)
    device = technology.device(unit.kind)
    refuse_mim(technology, unit.kind)
    if device.get("family") not in ("mos", "diode"):
        raise DescriptionError(f"no bulk rail is known for device kind {unit.kind!r}")
    return RAILS["nmos" if device["well"] is None else "pmos"]


def ratio_list(ratios):
    """The ratios as a list of whole numbers of at least 1."""
    if not isinstance(ratios, (list, tuple)) or not ratios:
        raise DescriptionError(f"the ratios must be a non-empty list of whole numbers, not {ratios!r}")
    for count in ratios:
        if not whole(count) or count < 1:
            raise DescriptionError(f"every ratio must be a whole number of at least 1, not {count!r}")
    return list(ratios)


def interleave(counts):
    """One row in which each device's units are spread evenly: ordered by (k + 1/2) / count, then by device."""
    counts = ratio_list(counts)
    keyed = [((k + 0.5) / count, index) for index, count in enumerate(counts) for k in range(count)]
    return [index for _, index in sorted(keyed)]


def common_centroid(names, counts, dummies=1):
    """Two rows, the second the first reversed, so every device's centroid is the array's centre.

    Each ratio unit takes one slot in each row. Dummies close both ends of each row.
    """
    first = [names[index] for index in interleave(counts)]
    ends = [DUMMY] * dummies
    return [ends + first + ends, ends + first[::-1] + ends]
