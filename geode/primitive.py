"""Primitive description"""

import dataclasses
import re

from . import kit as kits
from .device import DescriptionError, MosUnit

DUMMY = "dummy"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclasses.dataclass(frozen=True)
class Device:
    """A device of the primitive: its nets, drain, gate and source. Its bulk is the ring's net."""

    name: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass(frozen=True)
class Ring:
    """The tie ring around the array, the cell's only bulk tie: p+ in the substrate or n+ in the n-well."""

    net: str


@dataclasses.dataclass
class Primitive:
    """Ports, devices, a grid of unit slots with dummies, and the ring. Both views are written from this alone."""

    name: str
    kit: str
    unit: MosUnit
    ports: list
    devices: list
    rows: list
    ring: Ring
    title: str = ""

    def __post_init__(self):
        self.technology = kits.load(self.kit)
        self.check()

    @property
    def rail(self):
        return self.ring.net

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def check(self):
        self.unit.check(self.technology)
        if not NAME.fullmatch(self.name):
            raise DescriptionError(f"'{self.name}' is not a cell name")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names) or DUMMY in names:
            raise DescriptionError(f"{self.name}: device names must be distinct and not '{DUMMY}': {names}")
        if len(set(self.ports)) != len(self.ports):
            raise DescriptionError(f"{self.name}: a port is listed twice: {self.ports}")
        nets = {net for device in self.devices for net in (device.drain, device.gate, device.source)} | {self.rail}
        for net in nets | set(self.ports):
            if not NAME.fullmatch(net):
                raise DescriptionError(f"{self.name}: '{net}' is not a net name")
        if nets != set(self.ports):
            raise DescriptionError(f"{self.name}: the ports {sorted(self.ports)} are not the nets {sorted(nets)}")
        if not self.rows or not all(self.rows) or len({len(row) for row in self.rows}) != 1:
            raise DescriptionError(f"{self.name}: the slot grid must have rows of equal, non-zero length")
        if len(self.rows) > 2:
            raise DescriptionError(f"{self.name}: the tiler routes one or two rows, not {len(self.rows)}")
        placed = {slot for row in self.rows for slot in row}
        if placed - set(names) - {DUMMY}:
            raise DescriptionError(f"{self.name}: slots name unknown devices {sorted(placed - set(names) - {DUMMY})}")
        if set(names) - placed:
            raise DescriptionError(f"{self.name}: devices without a slot {sorted(set(names) - placed)}")

    def units(self, device):
        return sum(row.count(device) for row in self.rows)

    def slots(self):
        """Every slot as (row, column, device name or DUMMY)."""
        return [(r, c, name) for r, row in enumerate(self.rows) for c, name in enumerate(row)]

    def terminals(self, name):
        """The nets of a slot, drain, gate, source and bulk; a dummy has every terminal on the rail."""
        if name == DUMMY:
            return self.rail, self.rail, self.rail, self.rail
        device = self.device(name)
        return device.drain, device.gate, device.source, self.rail


def interleave(counts):
    """One row in which each device's units are spread evenly: ordered by (k + 1/2) / count, then by device."""
    if not counts:
        raise DescriptionError("an empty ratio list")
    for count in counts:
        if not isinstance(count, int) or count < 1:
            raise DescriptionError(f"every ratio must be a whole number of at least 1, not {count!r}")
    keyed = [((k + 0.5) / count, index) for index, count in enumerate(counts) for k in range(count)]
    return [index for _, index in sorted(keyed)]


def common_centroid(names, counts, dummies=1):
    """Two rows, the second the first reversed, so every device's centroid is the array's centre.

    Each ratio unit takes one slot in each row. Dummies close both ends of each row.
    """
    first = [names[index] for index in interleave(counts)]
    ends = [DUMMY] * dummies
    return [ends + first + ends, ends + first[::-1] + ends]
