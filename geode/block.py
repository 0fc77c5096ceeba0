"""Blocks of primitives"""

import dataclasses
import functools
from collections.abc import Mapping

from . import kit as kits
from .caparray import CapArray
from .device import DescriptionError
from .primitive import NAME, Primitive, distinct, sequence, unit_name

# Cells that are netlisted with a unit subcircuit of their own
LEAVES = (Primitive, CapArray)


@dataclasses.dataclass(frozen=True)
class Instance:
    """A cell placed in a block. nets maps each of the cell's ports to a net of the block.

    nets may be given as a dict and is kept as (port, net) pairs in the cell's port order. A mirrored instance is
    drawn flipped left to right.
    """

    name: str
    cell: object
    nets: tuple
    mirror: bool = False

    def __post_init__(self):
        object.__setattr__(self, "nets", pairs(self.name, self.cell, self.nets))
        self.check()

    def check(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise DescriptionError(f"{self.name!r} is not an instance name")
        if not isinstance(self.cell, (*LEAVES, Block)):
            raise DescriptionError(f"instance {self.name}: the cell must be a Primitive, a CapArray or a Block, "
                                   f"not {self.cell!r}")
        if not isinstance(self.mirror, bool):
            raise DescriptionError(f"instance {self.name}: mirror must be True or False, not {self.mirror!r}")
        joined = dict(self.nets)
        for port in joined:
            if port not in self.cell.ports:
                raise DescriptionError(f"instance {self.name}: {self.cell.name} has no port {port!r}, "
                                       f"its ports are {' '.join(self.cell.ports)}")
        for port in self.cell.ports:
            if port not in joined:
                raise DescriptionError(f"instance {self.name}: port {port} of {self.cell.name} is joined to no net")
        for net in joined.values():
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise DescriptionError(f"instance {self.name}: {net!r} is not a net name")

    def connections(self):
        """The block's nets in the cell's port order."""
        joined = dict(self.nets)
        return [joined[port] for port in self.cell.ports]


@dataclasses.dataclass(frozen=True)
class Block:
    """A circuit of instances of primitives, capacitor arrays and smaller blocks.

    floorplan holds rows of instance names from the top row down, each row from the left, each instance exactly
    once. It is the only source of the block tiler's placement.
    """

    name: str
    kit: str
    ports: tuple
    instances: tuple
    floorplan: tuple
    title: str = ""

    def __post_init__(self):
        for field in ("ports", "instances"):
            object.__setattr__(self, field, sequence(getattr(self, field), f"{field} of {self.name!r}"))
        rows = sequence(self.floorplan, f"floorplan of {self.name!r}")
        object.__setattr__(self, "floorplan", tuple(sequence(row, f"a floorplan row of {self.name!r}")
                                                   for row in rows))
        self.check()

    @functools.cached_property
    def technology(self):
        return kits.load(self.kit)

    def instance(self, name):
        return next(instance for instance in self.instances if instance.name == name)

    def check(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise DescriptionError(f"{self.name!r} is not a cell name")
        kits.load(self.kit)
        if not isinstance(self.title, str):
            raise DescriptionError(f"{self.name}: the title must be text, not {self.title!r}")
        if not self.instances:
            raise DescriptionError(f"{self.name}: a block needs at least one instance")
        for instance in self.instances:
            if not isinstance(instance, Instance):
                raise DescriptionError(f"{self.name}: {instance!r} is not an Instance")
            instance.check()

        # names
        names = [instance.name for instance in self.instances]
        distinct(self.name, "instance names", names)
        for port in self.ports:
            if not isinstance(port, str) or not NAME.fullmatch(port):
                raise DescriptionError(f"{self.name}: {port!r} is not a port name")
        distinct(self.name, "ports", self.ports)

        # nets
        reached = {}
        for instance in self.instances:
            for port, net in instance.nets:
                reached.setdefault(net, []).append(f"{instance.name}.{port}")
        distinct(self.name, "nets", list(dict.fromkeys([*self.ports, *reached])))
        for net, ends in reached.items():
            if len(ends) == 1 and net not in self.ports:
                raise DescriptionError(f"{self.name}: net {net} reaches only {ends[0]}, and it is not a port")
        for port in self.ports:
            if port not in reached:
                raise DescriptionError(f"{self.name}: port {port} reaches no instance")

        # cells below
        below = self.cells()
        for cell in below:
            if cell.kit != self.kit:
                raise DescriptionError(f"{self.name}: cell {cell.name} is of kit {cell.kit!r}, "
                                       f"not of the block's kit {self.kit}")
        for cell in below:
            cell.check()
        subcircuits = [self.name, *(cell.name for cell in below)]
        subcircuits += [unit_name(cell) for cell in below if isinstance(cell, LEAVES)]
        distinct(self.name, "cell names", subcircuits)

        # floorplan
        for number, row in enumerate(self.floorplan, 1):
            if not row:
                raise DescriptionError(f"{self.name}: row {number} of the floorplan is empty")
        placed = [name for row in self.floorplan for name in row]
        for name in placed:
            if name not in names:
                raise DescriptionError(f"{self.name}: the floorplan names {name!r}, which is not an instance")
            if placed.count(name) > 1:
                raise DescriptionError(f"{self.name}: the floorplan places {name} {placed.count(name)} times")
        for name in names:
            if name not in placed:
                raise DescriptionError(f"{self.name}: the floorplan leaves out {name}")

    def cells(self):
        """Every distinct cell below the block in the order a netlist needs them.

        Primitives and capacitor arrays come first, then the blocks, each after every block that it holds.
        Two cells of one name must have equal descriptions.
        """
        leaves, blocks = {}, {}

        def visit(block):
            for instance in block.instances:
                cell = instance.cell
                found = {**leaves, **blocks}.get(cell.name)
                if found is not None:
                    if found != cell:
                        raise DescriptionError(f"{self.name}: two cells named {cell.name} have different "
                                               f"descriptions")
                    continue
                if isinstance(cell, Block):
                    visit(cell)
                    blocks[cell.name] = cell
                else:
                    leaves[cell.name] = cell

        visit(self)
        return [*leaves.values(), *blocks.values()]


def pairs(name, cell, nets):
    """The (port, net) pairs of a dict or of a list of pairs, in the cell's port order."""
    if isinstance(nets, Mapping):
        items = list(nets.items())
    elif isinstance(nets, (list, tuple)) and all(isinstance(item, (list, tuple)) and len(item) == 2 for item in nets):
        items = [tuple(item) for item in nets]
    else:
        raise DescriptionError(f"instance {name!r}: nets must be a dict of cell port to block net, not {nets!r}")
    ports = [port for port, _ in items]
    for port in ports:
        if not isinstance(port, str):
            raise DescriptionError(f"instance {name!r}: {port!r} is not a port name")
    if len(set(ports)) != len(ports):
        raise DescriptionError(f"instance {name!r}: nets name a port more than once")
    order = list(getattr(cell, "ports", ()))
    return tuple(sorted(items, key=lambda item: order.index(item[0]) if item[0] in order else len(order)))
