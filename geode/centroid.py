"""Common-centroid MOS array"""

from .device import DescriptionError
from .primitive import Device, Primitive, Ring, common_centroid, ratio_list, rails


def centroid(name, kit, unit, devices, counts, title=""):
    """Devices of one unit size in two rows of common centroid, with a dummy at both ends of each row.

    counts gives each device's ratio units, and each ratio unit takes one slot in each row. Every bulk and the
    ring are on the rail of the unit's kind. The ports are the devices' nets where they are first used (drain,
    gate, source, device by device), then the rail.
    """
    rail, _ = rails(kit, unit)
    if not isinstance(devices, (list, tuple)) or not devices:
        raise DescriptionError(f"{name}: the devices must be a non-empty list, not {devices!r}")
    for device in devices:
        if not isinstance(device, Device):
            raise DescriptionError(f"{name}: {device!r} is not a Device")
    counts = ratio_list(counts)
    if len(counts) != len(devices):
        raise DescriptionError(f"{name}: {len(devices)} devices need as many ratios, not {counts!r}")
    nets = [net for device in devices for net in (device.drain, device.gate, device.source) if net != rail]
    rows = common_centroid([device.name for device in devices], counts)
    title = title or f"{unit.kind.upper()} common-centroid array {':'.join(str(count) for count in counts)}"
    return Primitive(name, kit, unit, [*dict.fromkeys(nets), rail], devices, rows, Ring(rail), title)
