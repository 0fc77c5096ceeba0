"""Translinear quad"""

from .primitive import Device, Primitive, Ring, common_centroid


def quad(name, kit, unit, title=""):
    """The Tau Cell loop M1 to M4. M1 and M3 are diodes; M2 shares M1's gate at A, M4 shares M3's gate at B.

    M1 and M4 have their sources at R, M2 and M3 at X. M2's drain is VDD and M4's is the output.
    """
    devices = [Device("M1", "A", "A", "R"), Device("M2", "VDD", "A", "X"),
               Device("M3", "B", "B", "X"), Device("M4", "OUT", "B", "R")]
    rows = common_centroid([device.name for device in devices], [1, 1, 1, 1])
    return Primitive(name, kit, unit, ["A", "B", "R", "X", "OUT", "VDD", "VSS"], devices, rows, Ring("VSS"),
                     title or "Tau Cell translinear quad")
