"""Translinear quad"""

from collections.abc import Mapping

from .device import DescriptionError
from .primitive import Device, Primitive, Ring, common_centroid, ratio_list, rails

NAMES = ("M1", "M2", "M3", "M4")
RAILS = ("VDD", "VSS")


def quad(name, kit, unit, title="", counts=None, drains=None):
    """The Tau Cell loop M1 to M4. M1 and M3 are diodes; M2 shares M1's gate at A, M4 shares M3's gate at B.

    M1 and M4 have their sources at R, M2 and M3 at X, and M4's drain is the output. M2's drain is the rail
    across from the bulk: VDD for an NMOS quad in the substrate, VSS for a PMOS quad in its n-well on VDD.

    counts gives the ratio units of M1 to M4 (one each by default). drains maps a device to a drain net of its
    own in place of M1's A, M2's rail, M3's B or M4's OUT. The ports are then A B R X, OUT while M4 keeps it,
    the new drain nets in the order M1 to M4, and VDD and VSS where a device still reaches them.
    """
    rail, supply = rails(kit, unit)
    counts = ratio_list([1, 1, 1, 1] if counts is None else counts)
    if len(counts) != len(NAMES):
        raise DescriptionError(f"a quad needs a ratio for each of M1 to M4, not {counts!r}")
    drains = {} if drains is None else drains
    if not isinstance(drains, Mapping):
        raise DescriptionError(f"the drains must map devices of the quad to nets, not {drains!r}")
    for device in drains:
        if device not in NAMES:
            raise DescriptionError(f"the quad has no device {device!r} to give a drain, only {' '.join(NAMES)}")

    # devices, with any drain moved to its own net
    drain = dict(zip(NAMES, ("A", supply, "B", "OUT")), **drains)
    devices = [Device("M1", drain["M1"], "A", "R"), Device("M2", drain["M2"], "A", "X"),
               Device("M3", drain["M3"], "B", "X"), Device("M4", drain["M4"], "B", "R")]
    rows = common_centroid(list(NAMES), counts)

    # ports in the documented order
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)} | {rail}
    moved = [drains[device] for device in NAMES if device in drains]
    ports = ["A", "B", "R", "X", "OUT", *(net for net in moved if net not in RAILS), *RAILS]
    ports = [port for port in dict.fromkeys(ports) if port in nets]
    ratio = "" if counts == [1, 1, 1, 1] else " " + ":".join(str(count) for count in counts)
    return Primitive(name, kit, unit, ports, devices, rows, Ring(rail),
                     title or f"{unit.kind.upper()} Tau Cell translinear quad{ratio}")
