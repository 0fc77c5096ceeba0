"""Current mirror"""

from . import kit as kits
from .primitive import Device, Primitive, Ring, common_centroid

RAILS = {"nmos": "VSS", "pmos": "VDD"}


def mirror(name, kit, unit, ratios, reference="IN", title=""):
    """A mirror with one device a ratio, the first the diode that takes the reference.

    Every device shares the gate net of the diode and the source on the rail. Each ratio unit is one slot
    in each of two rows, in common centroid, with a dummy at both ends of each row.
    """
    kits.load(kit).device(unit.kind)
    rail = RAILS[unit.kind]
    names = [f"M{i}" for i in range(len(ratios))]
    counts = list(ratios)
    rows = common_centroid(names, counts)
    outputs = [f"OUT{i}" for i in range(1, len(ratios))]
    devices = [Device(names[0], reference, reference, rail)]
    devices += [Device(device, output, reference, rail) for device, output in zip(names[1:], outputs)]
    title = title or f"{unit.kind.upper()} current mirror {':'.join(str(r) for r in ratios)}"
    return Primitive(name, kit, unit, [reference, *outputs, rail], devices, rows, Ring(rail), title)
