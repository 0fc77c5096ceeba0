"""Headroom margins of the filter"""

import math
import pathlib
import re

import numpy as np

from response import ResponseError, arrays, read

# Droop criterion: VDSsat is where the current falls this far below the saturation line
DROOP = 0.05

# The saturation line runs through the currents at these two VDS, in V
LINE_VDS = (0.4, 0.6)

# Room that each headroom line of the budget keeps above the VDSsat sum, in V
BUDGET_ROOM = 0.1

OP_LINE = re.compile(r"^([a-z0-9_.]+) = (\S+)$")


def vdsat(vds, current):
    """VDS at which a device's current first reaches 95 % of its saturation line, by the droop criterion.

    vds and current are the replica's sweep at the device's own VGS and source-to-bulk voltage; both are taken as
    magnitudes, so a PMOS sweep reads as an NMOS one. The line runs through the currents at 0.4 V and 0.6 V, so
    channel-length modulation does not count as droop.
    """
    vds, current = np.abs(arrays(vds, current, ("VDS values", "currents"), "sweep", least=3))
    if np.any(np.diff(vds) <= 0):
        raise ResponseError("the sweep's VDS does not rise from point to point")
    if vds[0] > 1e-9 or vds[-1] < LINE_VDS[1] - 1e-9:
        raise ResponseError(f"the sweep runs from {vds[0]:g} V to {vds[-1]:g} V, not from 0 to {LINE_VDS[1]:g} V")

    # draw the saturation line
    low, high = np.interp(LINE_VDS, vds, current)
    if low <= 0:
        raise ResponseError(f"the replica carries no current at {LINE_VDS[0]:g} V")
    line = low + (high - low) / (LINE_VDS[1] - LINE_VDS[0]) * (vds - LINE_VDS[0])
    if np.any(line <= 0):
        raise ResponseError("the saturation line falls to zero within the sweep, so the replica never saturates")
    ratio = current / line

    # interpolate across the first point at the droop
    above = np.flatnonzero(ratio >= 1 - DROOP)
    if not above.size or above[0] == 0:
        raise ResponseError("the replica's current never rises through the droop line")
    index = above[0]
    fraction = (1 - DROOP - ratio[index - 1]) / (ratio[index] - ratio[index - 1])
    return float(vds[index - 1] + fraction * (vds[index] - vds[index - 1]))


def operating_point(path):
    """The values that the margin deck recorded, as {name: number}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResponseError(f"no operating-point file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = OP_LINE.match(line.strip())
        if not match:
            raise ResponseError(f"{path}:{number}: not a 'name = number' line: '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ResponseError(f"{path}:{number}: a value that is not finite")
        values[match[1]] = value
    if not values:
        raise ResponseError(f"{path} is empty")
    return values


def saturation(run, condition, device):
    """Droop VDSsat of one device at one condition, from its replica sweep."""
    path = pathlib.Path(run) / f"margin_{condition}_{device}.txt"
    columns = read(path, ["v-sweep", "id"])
    return vdsat(columns["v-sweep"], columns["id"])


def margins(run):
    """Every headroom figure of the budget, as (name, value in V) in print order."""
    op = operating_point(pathlib.Path(run) / "margin_op.txt")

    def value(name):
        if name not in op:
            raise ResponseError(f"margin_op.txt has no value {name}")
        return op[name]

    def room(condition, device):
        return abs(value(f"{condition}.{device}.vds")) - saturation(run, condition, device)

    vdd = value("vdd")
    stage_cascoded = value("stage_cascoded")
    if stage_cascoded not in (0.0, 1.0):
        raise ResponseError(f"margin_op.txt gives stage_cascoded = {stage_cascoded:g}, not 0 or 1")
    figures = []

    # under the interstage diode: VSG + VR + M4 and its cascode, against VDD - 0.1 V
    sat_m4, sat_mc4 = saturation(run, "in_high", "m4_1"), saturation(run, "in_high", "mc4_1")
    figures.append(("stage_sum_margin_v", value("in_high.o1") - value("in_high.vr") - sat_m4 - sat_mc4 - BUDGET_ROOM))
    for device in ("m4_1", "mc4_1", "m4_2", "mc4_2"):
        figures.append((f"{device}_margin_v", room("in_high", device)))

    # over node A of cell 2: the interstage output, and its cascode where there is one
    output = ["mpo", "mpco"] if stage_cascoded else ["mpo"]
    sat_output = sum(saturation(run, "in_high", device) for device in output)
    figures.append(("node_a2_margin_v", vdd - value("in_high.a2") - sat_output - BUDGET_ROOM))
    figures += [(f"{device}_margin_v", room("in_high", device)) for device in output]

    # over node B: the I0 sources
    for cell in (1, 2):
        sat = saturation(run, "in_high", f"src_{cell}")
        figures.append((f"node_b{cell}_margin_v", vdd - value(f"in_high.b{cell}") - sat - BUDGET_ROOM))

    # at node X: the sinks at 47 nA and the 1 MHz setting, and at 0.5 uA and the highest I0
    for condition, tag in (("in_low", "in_low"), ("i0_top", "i0_top")):
        for cell in (1, 2):
            sat = saturation(run, condition, f"sink_{cell}")
            figures.append((f"sink{cell}_{tag}_margin_v", value(f"{condition}.x{cell}") - sat))

    # M2 and VR over the tuning range, M3 at the lowest I0
    for condition in ("i0_low", "i0_mid", "i0_top"):
        for cell in (1, 2):
            figures.append((f"m2_{cell}_{condition}_margin_v", room(condition, f"m2_{cell}")))
        figures.append((f"vr_{condition}_v", value(f"{condition}.vr")))
    figures.append(("mc2_1_i0_top_margin_v", room("i0_top", "mc2_1")))
    for cell in (1, 2):
        figures.append((f"m3_{cell}_vds_i0_low_v", value(f"i0_low.d3_{cell}") - value(f"i0_low.x{cell}")))

    # VR over the input range
    figures += [("vr_in_low_v", value("in_low.vr")), ("vr_in_high_v", value("in_high.vr"))]
    return figures
