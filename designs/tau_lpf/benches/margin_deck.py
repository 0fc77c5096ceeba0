"""Writer of the margin bench and its device replicas"""

import importlib.util
import pathlib
import re
import sys

from geode import netlist
from geode.primitive import unit_name

HERE = pathlib.Path(__file__).resolve().parent
KITS = ("sky130", "sg13g2")

# Replica of each unit kind: subcircuit, primitive whose unit it copies, polarity
REPLICAS = {
    "quad": ("quad_replica", "tau_quad", "n"), "cascode": ("cascode_replica", "tau_cascode", "n"),
    "sink": ("sink_replica", "nmirror", "n"), "source": ("source_replica", "pmirror", "p"),
    "stage": ("stage_replica", "stage", "p"), "stagecas": ("stage_cascode_replica", "stage_cascode", "p"),
}

# Devices whose margin is taken: replica, drain, gate, source
DEVICES = {
    "m4_1": ("quad", "xdut.xcell1.d4", "xdut.b1", "xdut.r"),
    "mc4_1": ("cascode", "xdut.o1", "iin", "xdut.xcell1.d4"),
    "m4_2": ("quad", "xdut.xcell2.d4", "xdut.b2", "xdut.r"),
    "mc4_2": ("cascode", "iout", "xdut.a2", "xdut.xcell2.d4"),
    "mpo": ("stage", "xdut.xinterstage.p2", "xdut.o1", "vdd"),
    "mpco": ("stagecas", "xdut.a2", "xdut.o1", "xdut.xinterstage.p2"),
    "src_1": ("source", "xdut.b1", "xdut.pb", "vdd"),
    "src_2": ("source", "xdut.b2", "xdut.pb", "vdd"),
    "sink_1": ("sink", "xdut.x1", "ibias", None),
    "sink_2": ("sink", "xdut.x2", "ibias", None),
    "m2_1": ("quad", "xdut.xcell1.d2", "iin", "xdut.x1"),
    "m2_2": ("quad", "xdut.xcell2.d2", "xdut.a2", "xdut.x2"),
    "mc2_1": ("cascode", "vdd", "xdut.b1", "xdut.xcell1.d2"),
}

# Devices and nodes that only a cascoded interstage has, and the drain of its output where it is plain
CASCODED = {"mpco", "p2"}
PLAIN_DRAIN = {"mpo": "xdut.a2"}

# Node voltages recorded at each condition
NODES = {"vr": "xdut.r", "a1": "iin", "a2": "xdut.a2", "b1": "xdut.b1", "b2": "xdut.b2",
         "x1": "xdut.x1", "x2": "xdut.x2", "o1": "xdut.o1", "p2": "xdut.xinterstage.p2",
         "d2_1": "xdut.xcell1.d2", "d3_1": "xdut.xcell1.d3", "d4_1": "xdut.xcell1.d4",
         "d2_2": "xdut.xcell2.d2", "d3_2": "xdut.xcell2.d3", "d4_2": "xdut.xcell2.d4"}

# Conditions: name, input DC, I0 setting, devices swept
CONDITIONS = [
    ("in_high", "6.4u", "i0_1mhz", ["m4_1", "mc4_1", "m4_2", "mc4_2", "mpo", "mpco", "src_1", "src_2"]),
    ("in_low", "47n", "i0_1mhz", ["sink_1", "sink_2"]),
    ("i0_low", "0.5u", "i0_low", ["m2_1", "m2_2"]),
    ("i0_mid", "0.5u", "i0_1mhz", ["m2_1", "m2_2"]),
    ("i0_top", "0.5u", "i0_high", ["m2_1", "m2_2", "mc2_1", "sink_1", "sink_2"]),
]

# Sweep step in V. Under the kit's compatibility mode each point of a sweep falls back to gmin stepping (about
# 0.1 s a point), so the step is coarse and vdsat() interpolates between points.
STEP = 0.02

HEAD = """* Tau Cell low-pass: headroom margins, with VDSsat from device replicas
* written by margin_deck.py
.param i0_set = {i0_1mhz}

* supply, input, references and load
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Iin sig iin dc {iin_dc}
Bbias vdd ibias I = {i0_set} * (temper + 273.15) / 300.15
Iref vdd iref dc {iref}
Vload vload 0 {vdd}
Xload load vload out_load
Vout load iout 0

Xdut vdd 0 iin iout ibias iref tau_lpf
Vcascoded cascoded 0 {stage_cascoded}

* one replica a unit kind, from the kit's replica file, biased from the filter's operating point and swept in VDS"""


def deck():
    lines = [HEAD]
    for name, (subcircuit, _, kind) in REPLICAS.items():
        bulk = "0" if kind == "n" else "vdd"
        lines += [f"Xrep_{name} rd_{name} rg_{name} rs_{name} {bulk} {subcircuit}",
                  f"Vrs_{name} rs_{name} 0 0", f"Vrg_{name} rg_{name} rs_{name} 0", f"Vrd_{name} rd_{name} rs_{name} 0"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "",
              "* record the supply and the interstage kind", "op", "let flag = v(cascoded)", "set cascoded = $&flag",
              'echo "vdd = $&v(vdd)" > margin_op.txt', 'echo "stage_cascoded = $&v(cascoded)" >> margin_op.txt']
    for condition, iin, i0, devices in CONDITIONS:
        lines += ["", f"* set input DC {iin} and I0 at {i0}", f"alterparam i0_set = {{{i0}}}", "reset",
                  f"alter Iin dc = {iin}", "op"]
        for key, node in NODES.items():
            line = f'echo "{condition}.{key} = $&v({node})" >> margin_op.txt'
            lines += cascoded([line]) if key in CASCODED else [line]
        for device in devices:
            lines += bias(condition, device)
        lines.append("* sweep each replica at the device's VGS")
        for device in devices:
            replica = DEVICES[device][0]
            sign = "" if REPLICAS[replica][2] == "n" else "-"
            sweep = [f"alter Vrs_{replica} dc = $vs_{device}", f"alter Vrg_{replica} dc = $vg_{device}",
                     f"dc Vrd_{replica} 0 {sign}0.6 {sign}{STEP}",
                     f"let id = i(Vrd_{replica})", f"wrdata margin_{condition}_{device}.txt id"]
            lines += cascoded(sweep) if device in CASCODED else sweep
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias(condition, device):
    """Control lines that keep a device's bias in shell variables, because the sweeps change the current plot."""
    _, drain, gate, source = DEVICES[device]
    ground = source is None

    def lines(drain):
        return [f"let vs = {'0' if ground else f'v({source})'}",
                f"let vg = v({gate}){'' if ground else f' - v({source})'}",
                f"let vd = v({drain}){'' if ground else f' - v({source})'}",
                f"set vs_{device} = $&vs", f"set vg_{device} = $&vg",
                f'echo "{condition}.{device}.vds = $&vd" >> margin_op.txt']

    if device in CASCODED:
        return cascoded(lines(drain))
    if device in PLAIN_DRAIN:
        return ["if $cascoded > 0.5", *lines(drain), "else", *lines(PLAIN_DRAIN[device]), "end"]
    return lines(drain)


def cascoded(lines):
    """Control lines run only where the interstage is cascoded."""
    return ["if $cascoded > 0.5", *lines, "end"]


class ReplicaError(Exception):
    """A unit that the replicas cannot be copied from."""


def described():
    """designs/tau_lpf/cells.py, loaded by its path so that no other cells module stands in for it."""
    spec = importlib.util.spec_from_file_location("tau_lpf_cells", HERE.parent / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def replicas(kit, text=None):
    """The kit's replica file: each replica holds the device lines of its unit subcircuit in the filter's netlist.

    The netlist is the one geode writes for the filter, unless text stands in for it.
    """
    cells = described()
    top = cells.tau_lpf(kit)
    text = netlist.subcircuit(top) if text is None else text
    primitives = {cell.name: cell for cell in top.cells()}
    plain = cells.sizes(kit)["stage_cascode"] is None
    lines = [f"* Tau Cell low-pass on {kit}: unit replicas of the margin bench, written by margin_deck.py",
             "* Each body is the unit subcircuit of the filter's netlist as geode writes it."]
    for subcircuit, primitive, _ in REPLICAS.values():
        label = f"* unit of {primitive}"

        # copy the stage unit where the interstage has no cascode
        if plain and primitive == "stage_cascode":
            primitive = "stage"
            label = "* unit of stage: the interstage has no cascode on this kit, so the bench never sweeps this one"
        if primitive not in primitives:
            raise ReplicaError(f"{kit}: the filter has no primitive {primitive}, whose unit {subcircuit} copies")
        lines += ["", label, f".subckt {subcircuit} d g s b",
                  *unit_lines(text, unit_name(primitives[primitive]), kit), ".ends"]
    return "\n".join(lines) + "\n"


def unit_lines(text, name, kit):
    """The device lines of a unit subcircuit D G S B; a missing, repeated, empty or garbled unit stops."""
    found = re.findall(rf"^\.subckt {re.escape(name)}( [^\n]*)?\n(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise ReplicaError(f"{kit}: the filter's netlist holds {len(found)} unit subcircuits {name}, not one")
    pins, body = found[0]
    if pins.split() != ["D", "G", "S", "B"]:
        raise ReplicaError(f"{kit}: unit {name} has pins {pins.split()}, not D G S B")
    lines = body.splitlines()
    if not lines:
        raise ReplicaError(f"{kit}: unit {name} has no device lines")
    for line in lines:
        fields = line.split()
        if len(fields) < 7 or fields[0][0] not in "XxMm" or fields[1:5] != ["D", "G", "S", "B"] \
                or "=" in fields[5] or not all("=" in field for field in fields[6:]):
            raise ReplicaError(f"{kit}: {line!r} in unit {name} is not a device line D G S B, model and sizes")
    return lines


def main():
    # make every file before writing any
    try:
        files = {HERE / "margin.sp": deck(), **{HERE / f"replicas_{kit}.sp": replicas(kit) for kit in KITS}}
    except ReplicaError as error:
        print(f"margin_deck: {error}", file=sys.stderr)
        return 2
    for path, text in files.items():
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
