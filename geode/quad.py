"""Translinear quad"""

from .primitive import Device, Primitive, Ring, common_centroid, rails


def quad(name, kit, unit, title=""):
    """The Tau Cell loop M1 to M4. M1 and M3 are diodes; M2 shares M1's gate at A, M4 shares M3's gate at B.

    M1 and M4 have their sources at R, M2 and M3 at X, and M4's drain is the output. M2's drain is the rail
    across from the bulk: VDD for an NMOS quad in the substrate, VSS for a PMOS quad in its n-well on VDD.
    """
    rail, supply = rails(kit, unit)
    devices = [Device("M1", "A", "A", "R"), Device("M2", supply, "A", "X"),
               Device("M3", "B", "B", "X"), Device("M4", "OUT", "B", "R")]
    rows = common_centroid([device.name for device in devices], [1, 1, 1, 1])
    return Primitive(name, kit, unit, ["A", "B", "R", "X", "OUT", "VDD", "VSS"], devices, rows, Ring(rail),
                     title or f"{unit.kind.upper()} Tau Cell translinear quad")
