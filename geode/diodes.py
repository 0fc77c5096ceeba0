"""Diode array"""

from .device import DescriptionError, DiodeUnit
from .primitive import Diode, Primitive, Ring, interleave, ratio_list, rails


def diodes(name, kit, unit, devices, counts, title=""):
    """Diodes of one unit size in one row, each ratio unit a slot, spread evenly along the row.

    The anodes are the bulk, tied by the ring on the rail of the unit's kind. The ports are the cathodes in the
    order of the devices, then the rail.
    """
    if not isinstance(unit, DiodeUnit):
        raise DescriptionError(f"{name}: the unit must be a DiodeUnit, not {unit!r}")
    rail, _ = rails(kit, unit)
    if not isinstance(devices, (list, tuple)) or not devices:
        raise DescriptionError(f"{name}: the devices must be a non-empty list, not {devices!r}")
    for device in devices:
        if not isinstance(device, Diode):
            raise DescriptionError(f"{name}: {device!r} is not a Diode")
    counts = ratio_list(counts)
    if len(counts) != len(devices):
        raise DescriptionError(f"{name}: {len(devices)} diodes need as many ratios, not {counts!r}")
    rows = [[devices[index].name for index in interleave(counts)]]
    title = title or f"{unit.kind} array {':'.join(str(count) for count in counts)}"
    ports = [*dict.fromkeys(device.cathode for device in devices if device.cathode != rail), rail]
    return Primitive(name, kit, unit, ports, devices, rows, Ring(rail), title)
