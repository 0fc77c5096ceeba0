"""SPICE writer"""

from .device import um
from .primitive import DUMMY


def unit_name(primitive):
    return f"{primitive.name}_unit"


def subcircuit(primitive):
    """The primitive's subcircuits as text: the unit, then the cell with one instance a slot."""
    primitive.check()
    kit, unit = primitive.technology, primitive.unit
    lines = [f"* {primitive.title or primitive.name}",
             f"* {unit.kind} unit W={um(unit.w)} L={um(unit.l)} fingers={unit.fingers}, "
             f"written by geode from its description",
             f".subckt {unit_name(primitive)} D G S B"]
    lines += unit.spice(kit)
    lines += [".ends", "", f".subckt {primitive.name} {' '.join(primitive.ports)}"]
    counters = {}
    for _, _, name in primitive.slots():
        counters[name] = counters.get(name, 0) + 1
        prefix = "XDUMMY" if name == DUMMY else f"X{name}"
        lines.append(f"{prefix}_{counters[name]} {' '.join(primitive.terminals(name))} {unit_name(primitive)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(primitive, path):
    text = subcircuit(primitive)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
