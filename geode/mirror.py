"""Current mirror"""

from .device import DescriptionError
from .primitive import Device, Primitive, Ring, common_centroid, ratio_list, rails


def mirror(name, kit, unit, ratios, reference="IN", title=""):
    """A mirror with one device a ratio, the first the diode that takes the reference.

    Every device shares the gate net of the diode and the source on the rail. Each ratio unit is one slot
    in each of two rows, in common centroid, with a dummy at both ends of each row.
    """
    rail, _ = rails(kit, unit)
    ratios = ratio_list(ratios)
    if len(ratios) < 2:
        raise DescriptionError(f"a mirror needs a ratio for its diode and at least one output, not {ratios!r}")
    names = [f"M{i}" for i in range(len(ratios))]
    rows = common_centroid(names, ratios)
    outputs = [f"OUT{i}" for i in range(1, len(ratios))]
    devices = [Device(names[0], reference, reference, rail)]
    devices += [Device(device, output, reference, rail) for device, output in zip(names[1:], outputs)]
    title = title or f"{unit.kind.upper()} current mirror {':'.join(str(r) for r in ratios)}"
    return Primitive(name, kit, unit, [reference, *outputs, rail], devices, rows, Ring(rail), title,
                     symmetric_tracks(reference, outputs, ratios[1:], rail))


def symmetric_tracks(gate, outputs, ratios, rail):
    """Outputs of equal ratio in pairs on either side of the gate track, lone outputs outside them.

    Rail tracks pad the shorter side, and close both edges where the sides already match, so that the gate
    track lies in the middle of the channel. Both edges of the channel face the gate straps of a row, and the
    second row is the first mirrored, so each output of a pair sees the same nets at the same distances.
    """
    groups = {}
    for output, ratio in zip(outputs, ratios):
        groups.setdefault(ratio, []).append(output)
    below, above, lone = [], [], []
    for group in groups.values():
        for first, second in zip(group[0::2], group[1::2]):
            below.insert(0, first)
            above.append(second)
        if len(group) % 2:
            lone.append(group[-1])
    for i, output in enumerate(lone):
        if i % 2 == 0:
            below.insert(0, output)
        else:
            above.append(output)

    # pad with the rail
    while len(below) < len(above):
        below.insert(0, rail)
    while len(above) < len(below):
        above.append(rail)
    if rail not in below + above:
        below.insert(0, rail)
        above.append(rail)
    return [*below, gate, *above]
