"""Capacitor array"""

import dataclasses
import functools

from . import kit as kits
from .device import DescriptionError, MimUnit, size, whole
from .primitive import DUMMY, NAME, Grid, distinct, interleave, sequence


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A capacitor of the array: its name and the nets of its top and bottom plates."""

    name: str
    top: str
    bottom: str


@dataclasses.dataclass(frozen=True)
class CapArray(Grid):
    """Ports, capacitors and a grid of MIM unit slots whose every edge slot is a dummy.

    A dummy has both plates on dummy_net. Each capacitor's centroid must lie within half a slot of the grid's
    centre in both directions. edge, in um, narrows the dummies of the grid's edge to strips that wide, which gives
    every unit the same neighbour at a fraction of the area; left at None they are whole units.
    """

    name: str
    kit: str
    unit: MimUnit
    ports: tuple
    capacitors: tuple
    rows: tuple
    dummy_net: str
    title: str = ""
    edge: float = None

    def __post_init__(self):
        for field in ("ports", "capacitors"):
            object.__setattr__(self, field, sequence(getattr(self, field), f"{field} of {self.name!r}"))
        rows = sequence(self.rows, f"rows of {self.name!r}")
        object.__setattr__(self, "rows", tuple(sequence(row, f"a row of {self.name!r}") for row in rows))
        self.check()

    @functools.cached_property
    def technology(self):
        return kits.load(self.kit)

    def capacitor(self, name):
        return next(capacitor for capacitor in self.capacitors if capacitor.name == name)

    def check(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise DescriptionError(f"{self.name!r} is not a cell name")
        if not isinstance(self.unit, MimUnit):
            raise DescriptionError(f"{self.name}: the unit must be a MimUnit, not {self.unit!r}")
        self.unit.check(self.technology)
        if not isinstance(self.title, str):
            raise DescriptionError(f"{self.name}: the title must be text, not {self.title!r}")
        for capacitor in self.capacitors:
            if not isinstance(capacitor, Capacitor):
                raise DescriptionError(f"{self.name}: {capacitor!r} is not a Capacitor")
        if not self.capacitors:
            raise DescriptionError(f"{self.name}: a capacitor array needs at least one capacitor")

        # names
        names = [capacitor.name for capacitor in self.capacitors]
        for name in names:
            if not isinstance(name, str) or not NAME.fullmatch(name):
                raise DescriptionError(f"{self.name}: {name!r} is not a capacitor name")
        distinct(self.name, "capacitor names", [*names, DUMMY])
        distinct(self.name, "ports", self.ports)
        nets = [net for capacitor in self.capacitors for net in (capacitor.top, capacitor.bottom)] + [self.dummy_net]
        for net in [*nets, *self.ports]:
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise DescriptionError(f"{self.name}: {net!r} is not a net name")
        distinct(self.name, "nets", list(dict.fromkeys([*self.ports, *nets])))
        if set(nets) != set(self.ports):
            raise DescriptionError(f"{self.name}: the ports {sorted(self.ports)} are not the nets {sorted(set(nets))}")
        for capacitor in self.capacitors:
            if capacitor.top == capacitor.bottom:
                raise DescriptionError(f"{self.name}: {capacitor.name} has both plates on {capacitor.top}")

        # one capacitor a top net, because two on one net would netlist as one capacitor
        tops = {}
        for capacitor in self.capacitors:
            first = tops.setdefault(capacitor.top, capacitor.name)
            if first != capacitor.name:
                raise DescriptionError(f"{self.name}: {first} and {capacitor.name} both have their top plate on "
                                       f"{capacitor.top}, so the netlist would hold them as one capacitor; give each "
                                       f"capacitor a top net of its own")

        # edge dummies
        if self.edge is not None:
            if not size(self.edge):
                raise DescriptionError(f"{self.name}: the edge dummies' width must be a number in um, "
                                       f"not {self.edge!r}")
            MimUnit(self.edge, self.edge).check(self.technology)
            if self.edge > min(self.unit.w, self.unit.l):
                raise DescriptionError(f"{self.name}: edge dummies of {self.edge} um are wider than the unit")

        # slot grid
        self.check_grid(names, "capacitors")
        edge = [*self.rows[0], *self.rows[-1], *(row[0] for row in self.rows), *(row[-1] for row in self.rows)]
        if any(slot != DUMMY for slot in edge):
            raise DescriptionError(f"{self.name}: every slot on the edge of the grid must be a dummy")

        # centroids
        middle = self.centre()
        for name in names:
            row, column = self.centroid(name)
            if abs(row - middle[0]) > 0.5 or abs(column - middle[1]) > 0.5:
                raise DescriptionError(f"{self.name}: the centroid of {name} lies at row {row:g}, column {column:g}, "
                                       f"more than half a slot from the centre at row {middle[0]:g}, "
                                       f"column {middle[1]:g}")

    def terminals(self, name):
        """The nets of a slot, top plate first; a dummy has both plates on the dummy net."""
        if name == DUMMY:
            return self.dummy_net, self.dummy_net
        capacitor = self.capacitor(name)
        return capacitor.top, capacitor.bottom

    def slot_unit(self, row, column):
        """The MIM unit drawn in a slot: the array's unit, or a strip on the edge where edge is set."""
        if self.edge is None:
            return self.unit
        w = self.edge if column in (0, len(self.rows[0]) - 1) else self.unit.w
        l = self.edge if row in (0, len(self.rows) - 1) else self.unit.l
        return MimUnit(w, l)

    def centre(self):
        """The grid's centre as (row, column), counted in slots."""
        return (len(self.rows) - 1) / 2, (len(self.rows[0]) - 1) / 2

    def centroid(self, name):
        """The mean (row, column) of a capacitor's slots."""
        places = [(r, c) for r, c, slot in self.slots() if slot == name]
        return sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places)


def caparray(name, kit, unit, caps, dummy_net, title="", edge=None):
    """A common-centroid array of MIM units, one ring of dummies around it, the dummies' plates on dummy_net.

    caps lists each capacitor as (name, top net, bottom net, unit count). The ports are the top nets, then the
    bottom nets and the dummy net, each where it is first used. edge narrows the ring's dummies to strips.
    """
    if not isinstance(caps, (list, tuple)) or not caps:
        raise DescriptionError(f"{name}: the capacitors must be a non-empty list, not {caps!r}")
    for cap in caps:
        if not isinstance(cap, (list, tuple)) or len(cap) != 4:
            raise DescriptionError(f"{name}: each capacitor is (name, top net, bottom net, unit count), not {cap!r}")
        if not whole(cap[3]) or cap[3] < 1:
            raise DescriptionError(f"{name}: every unit count must be a whole number of at least 1, not {cap[3]!r}")
    capacitors = [Capacitor(cap_name, top, bottom) for cap_name, top, bottom, _ in caps]
    counts = [count for *_, count in caps]
    ports = list(dict.fromkeys([*(cap.top for cap in capacitors), *(cap.bottom for cap in capacitors), dummy_net]))
    rows = centroid_grid([cap.name for cap in capacitors], counts)
    title = title or f"MIM capacitor array {':'.join(str(count) for count in counts)}"
    return CapArray(name, kit, unit, ports, capacitors, rows, dummy_net, title, edge)


def centroid_grid(names, counts):
    """Two rows of units in common centroid inside one ring of dummies.

    Units go four at a time into the outer columns: the first row is a half row and its mirror image, the second
    the same two swapped, so two capacitors of four units give ABBA over BAAB. Units left over sit in the middle
    columns in pairs that are point-symmetric about the centre. A lone unit pairs with another capacitor's lone
    unit or with a dummy, so its capacitor's centroid is the only one off the centre.
    """
    quarters = [count // 4 for count in counts]
    used = [index for index, quarter in enumerate(quarters) if quarter]
    half = [names[used[i]] for i in interleave([quarters[index] for index in used])] if used else []

    # middle columns as (first row, second row) pairs, the lone units nearest the centre
    pairs, lone = [], []
    for name, count in zip(names, counts):
        pairs += [(name, name)] * (count % 4 // 2)
        if count % 2:
            lone.append(name)
    if len(lone) % 2:
        lone.append(DUMMY)
    singles = list(zip(lone[0::2], lone[1::2]))
    middle = pairs[:len(pairs) // 2] + singles + pairs[len(pairs) // 2:]

    first = half + [upper for upper, _ in middle] + half[::-1]
    second = half[::-1] + [lower for _, lower in middle[::-1]] + half
    ring = [DUMMY] * (len(first) + 2)
    return [ring, [DUMMY, *first, DUMMY], [DUMMY, *second, DUMMY], ring]
