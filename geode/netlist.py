"""SPICE writer"""

from .block import Block
from .caparray import CapArray
from .device import DescriptionError
from .primitive import DUMMY, Primitive, unit_name


def subcircuit(cell):
    """The cell's subcircuits as text.

    A primitive or capacitor array gives its unit, then the cell with one instance a slot. A block gives every
    primitive and capacitor array below it once, then the blocks below it, then its own subcircuit.
    """
    if isinstance(cell, Block):
        cell.check()
        below = cell.cells()
        texts = [leaf(part) for part in below if not isinstance(part, Block)]
        texts += [own(part) for part in below if isinstance(part, Block)]
        return "\n".join([*texts, own(cell)])
    if isinstance(cell, (Primitive, CapArray)):
        cell.check()
        return leaf(cell)
    raise DescriptionError(f"{cell!r} is not a Primitive, a CapArray or a Block")


def leaf(cell):
    """A primitive's or capacitor array's unit subcircuit, then its own with one instance a slot.

    A capacitor array's narrowed edge dummy is written as a device line of its own size.
    """
    kit, unit = cell.technology, cell.unit
    lines = [f"* {cell.title or cell.name}",
             f"* {unit.describe()}, written by geode from its description",
             f".subckt {unit_name(cell)} {' '.join(unit.pins)}"]
    lines += unit.spice(kit)
    lines += [".ends", "", f".subckt {cell.name} {' '.join(cell.ports)}"]
    counters = {}
    for row, column, name in cell.slots():
        counters[name] = counters.get(name, 0) + 1
        label = f"{'DUMMY' if name == DUMMY else name}_{counters[name]}"
        drawn = cell.slot_unit(row, column) if isinstance(cell, CapArray) else unit
        if drawn != unit:
            lines.append(drawn.line(kit, label, *cell.terminals(name)))
            continue
        lines.append(f"X{label} {' '.join(cell.terminals(name))} {unit_name(cell)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def own(block):
    """A block's own subcircuit, one instance line a cell."""
    lines = [f"* {block.title or block.name}", " ".join([".subckt", block.name, *block.ports])]
    for instance in block.instances:
        lines.append(" ".join([f"X{instance.name}", *instance.connections(), instance.cell.name]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def save(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(cell, path):
    return save(subcircuit(cell), path)
