"""Tau Cell low-pass: cells and the filter block"""

from geode.block import Block, Instance
from geode.caparray import caparray
from geode.centroid import centroid
from geode.device import DiodeUnit, MimUnit, MosUnit
from geode.diodes import diodes
from geode.kit import KitError, load
from geode.mirror import mirror
from geode.primitive import Device, Diode
from geode.quad import quad

# Sizes a kit, W and L in um. The loop's M1 and M4 are 2 units and M2 and M3 are 5; bias mirror units are whole
# ratio units of two slots.
SIZES = {
    "sky130": {
        "bias_n": MosUnit("nmos", w=11.5, l=7.0),
        "bias_p": MosUnit("pmos", w=5.0, l=10.0),
        "loop": MosUnit("nmos", w=2.0, l=1.0),
        # low-threshold, because with nfet_01v8 the diode M1 keeps too little VDS under its cascode
        # (designs/tau_lpf/study)
        "cascode": MosUnit("nmos_lvt", w=5.0, l=0.5, fingers=2),
        "stage": MosUnit("pmos", w=6.25, l=0.5, fingers=2),
        "stage_cascode": MosUnit("pmos_lvt", w=6.25, l=0.35, fingers=2),
        "ref_n": MosUnit("nmos", w=5.0, l=5.0),
        "ref_p": MosUnit("pmos", w=5.0, l=5.0),
        "follower_gate": MosUnit("nmos", w=0.5, l=8.0),
        "follower": MosUnit("nmos", w=5.0, l=1.0),
        "shunt": MosUnit("nmos", w=5.0, l=0.5, fingers=2),
        "cap": MimUnit(w=15.5, l=15.5),
        # n+ diode at PB, half of its leakage at 125 C through its perimeter, so that it follows the loops'
        # junctions from 85 to 125 C (designs/tau_lpf/study)
        "leak": DiodeUnit("ndiode", w=6.5, l=7.0),
    },
    "sg13g2": {
        # Thick-oxide loop, sinks, sources and shunt, because the thin-oxide devices conduct more than the lowest
        # I0 at zero gate voltage at 125 C. The cascodes stay thin-oxide, so that the diodes keep their VDS
        # under them. The interstage mirror has no cascode (designs/tau_lpf/study).
        "bias_n": MosUnit("nmos_hv", w=5.0, l=4.0, fingers=2),
        "bias_p": MosUnit("pmos_hv", w=5.0, l=1.0, fingers=4),
        "loop": MosUnit("nmos_hv", w=10.0, l=0.45, fingers=2),
        "cascode": MosUnit("nmos", w=10.0, l=0.5, fingers=4),
        "stage": MosUnit("pmos", w=6.25, l=1.0, fingers=2),
        "stage_cascode": None,
        "ref_n": MosUnit("nmos", w=5.0, l=5.0),
        "ref_p": MosUnit("pmos", w=5.0, l=5.0),
        "follower_gate": MosUnit("nmos", w=0.5, l=8.0),
        "follower": MosUnit("nmos", w=5.0, l=1.0),
        "shunt": MosUnit("nmos_hv", w=10.0, l=0.5, fingers=8),
        "cap": MimUnit(w=16.5, l=16.5),
        "leak": None,
    },
}
LOOP_COUNTS = [2, 5, 5, 2]
STAGE_COUNTS = [2, 2]

# Capacitor units of about 0.5 pF a cell
CAP_UNITS = 4

# Width in um of the capacitor array's edge dummies
EDGE = 2.0

def sizes(kit):
    """The sizes of the filter on that kit."""
    load(kit)
    if kit not in SIZES:
        raise KitError(f"the Tau Cell low-pass has no sizes for kit {kit!r}; it has {', '.join(sorted(SIZES))}")
    return SIZES[kit]


def tau_cell(kit):
    """The loop M1 to M4 of one cell with its cascodes; the capacitor, sink and source are in shared arrays.

    MC1 over the diode M1 and MC4 over M4 share gate A, so M4's drain follows M1's. MC3 over the diode M3 and MC2
    over M2 share gate B in the same way.
    """
    loop = quad("tau_quad", kit, sizes(kit)["loop"], counts=LOOP_COUNTS,
                drains={"M1": "D1", "M2": "D2", "M3": "D3", "M4": "D4"})
    cascode = centroid("tau_cascode", kit, sizes(kit)["cascode"], [
        Device("MC1", "A", "A", "D1"), Device("MC4", "OUT", "A", "D4"),
        Device("MC3", "B", "B", "D3"), Device("MC2", "VDD", "B", "D2")], [1, 1, 1, 1],
        title="Tau Cell cascodes gated by A and B")
    nets = {port: port for port in ("A", "B", "R", "X", "D1", "D2", "D3", "D4", "VSS")}
    return Block("tau_cell", kit, ["A", "B", "R", "X", "OUT", "VDD", "VSS"], [
        Instance("loop", loop, {port: nets[port] for port in loop.ports}),
        Instance("cascode", cascode, {port: port for port in cascode.ports}),
    ], [["loop", "cascode"]], "Tau Cell loop with cascodes")


def regulator(kit):
    """Flipped voltage follower that holds R, biased from IREF."""
    reference = mirror("refmirror", kit, sizes(kit)["ref_n"], [1, 1])
    sources = mirror("refsource", kit, sizes(kit)["ref_p"], [1, 1, 1])
    gate = centroid("follower_gate", kit, sizes(kit)["follower_gate"], [Device("MG", "G", "G", "VSS")], [1])
    follower = centroid("follower", kit, sizes(kit)["follower"], [Device("MF", "F", "G", "R")], [1])
    shunt = centroid("shunt", kit, sizes(kit)["shunt"], [Device("MS", "R", "F", "VSS")], [1])
    return Block("regulator", kit, ["IREF", "R", "VDD", "VSS"], [
        Instance("reference", reference, {"IN": "IREF", "OUT1": "PR", "VSS": "VSS"}),
        Instance("sources", sources, {"IN": "PR", "OUT1": "G", "OUT2": "F", "VDD": "VDD"}),
        Instance("gate", gate, {"G": "G", "VSS": "VSS"}),
        Instance("follower", follower, {"F": "F", "G": "G", "R": "R", "VSS": "VSS"}),
        Instance("shunt", shunt, {"R": "R", "F": "F", "VSS": "VSS"}),
    ], [["reference", "sources"], ["gate", "follower", "shunt"]], "Regulator at R")


def interstage(kit):
    """The PMOS mirror from cell 1's output to A of cell 2, as the instances of the filter.

    Where the kit has a cascode size, the pair and its cascodes form a block of their own, the cascodes over the
    pair, so that P1 and P2 stay inside it. Otherwise the mirror is plain, because a cascoded output does not fit
    under A of cell 2 at the lowest supply.
    """
    unit, cascode = sizes(kit)["stage"], sizes(kit)["stage_cascode"]
    if cascode is None:
        stage = centroid("stage", kit, unit, [Device("MD", "O1", "O1", "VDD"), Device("MO", "A2", "O1", "VDD")],
                         STAGE_COUNTS, title="Interstage PMOS mirror")
        return [Instance("stage", stage, {"O1": "O1", "A2": "A2", "VDD": "VDD"})]
    stage = centroid("stage", kit, unit, [Device("MD", "P1", "O1", "VDD"), Device("MO", "P2", "O1", "VDD")],
                     STAGE_COUNTS, title="Interstage PMOS mirror")
    stage_cascode = centroid("stage_cascode", kit, cascode, [
        Device("MCD", "O1", "O1", "P1"), Device("MCO", "A2", "O1", "P2")], STAGE_COUNTS,
        title="Interstage cascodes gated by the diode node")
    block = Block("interstage", kit, ["O1", "A2", "VDD"], [
        Instance("stage", stage, {"P1": "P1", "O1": "O1", "P2": "P2", "VDD": "VDD"}),
        Instance("stage_cascode", stage_cascode, {"O1": "O1", "P1": "P1", "A2": "A2", "P2": "P2", "VDD": "VDD"}),
    ], [["stage_cascode"], ["stage"]], "Cascoded interstage PMOS mirror")
    return [Instance("interstage", block, {"O1": "O1", "A2": "A2", "VDD": "VDD"})]


def i0_sources(kit):
    """The PMOS I0 sources at B1 and B2, with the leakage diode at PB below them where the kit needs one."""
    sources = mirror("pmirror", kit, sizes(kit)["bias_p"], [1, 1, 1])
    nets = {"IN": "PB", "OUT1": "B1", "OUT2": "B2", "VDD": "VDD"}
    leak = leak_diode(kit)
    if not leak:
        return [Instance("sources", sources, nets)]
    block = Block("i0_sources", kit, ["PB", "B1", "B2", "VDD", "VSS"], [
        Instance("sources", sources, nets), *leak], [["sources"], [part.name for part in leak]],
        "I0 sources with the leakage diode at PB")
    return [Instance("i0_sources", block, {port: port for port in block.ports})]


# Rows of the filter from the top, by instance. The cells face each other, cell 1 mirrored. On SKY130 the array
# stands at the right of the top row, beside the regulator and the interstage, so that only X1, X2 and R run in
# the channel beside it. On SG13G2 the array and the regulator fill the top row and the bias cells the bottom
# one, which is the smallest floorplan of the tiler's rows there (designs/tau_lpf/README.md).
FLOORPLANS = {
    "sky130": [["regulator", "interstage", "caps"], ["cell1", "cell2"], ["sinks", "i0_sources"]],
    "sg13g2": [["caps", "regulator"], ["cell1", "cell2"], ["sinks", "sources", "stage"]],
}


def tau_lpf(kit):
    """Two Tau Cells in cascade with a PMOS mirror between them."""
    cell = tau_cell(kit)
    caps = caparray("tau_caps", kit, sizes(kit)["cap"], [("C1", "X1", "R", CAP_UNITS), ("C2", "X2", "R", CAP_UNITS)], "R",
                    title="Tau Cell capacitors, common centroid with a ring of dummies on R", edge=EDGE)
    sinks = mirror("nmirror", kit, sizes(kit)["bias_n"], [1, 2, 2, 1])
    sources = i0_sources(kit)
    stage = interstage(kit)
    rails = {"VDD": "VDD", "VSS": "VSS"}
    return Block("tau_lpf", kit, ["VDD", "VSS", "IIN", "IOUT", "IBIAS", "IREF"], [
        Instance("cell1", cell, {"A": "IIN", "B": "B1", "R": "R", "X": "X1", "OUT": "O1", **rails}, mirror=True),
        Instance("cell2", cell, {"A": "A2", "B": "B2", "R": "R", "X": "X2", "OUT": "IOUT", **rails}),
        Instance("caps", caps, {"X1": "X1", "X2": "X2", "R": "R"}),
        Instance("sinks", sinks, {"IN": "IBIAS", "OUT1": "X1", "OUT2": "X2", "OUT3": "PB", "VSS": "VSS"}),
        *sources,
        *stage,
        Instance("regulator", regulator(kit), {"IREF": "IREF", "R": "R", **rails}),
    ], FLOORPLANS[kit], "Second-order Tau Cell low-pass")


def leak_diode(kit):
    """An n+ diode from PB to VSS that leaks out of PB at 125 C about as much as the loops' junctions leak out of
    X and D3, because a leak out of PB raises the I0 sources by as much when the PMOS diode there carries it too."""
    unit = sizes(kit)["leak"]
    if unit is None:
        return []
    diode = diodes("leak_diode", kit, unit, [Diode("D", "PB")], [1], title="Junction leakage diode at PB")
    return [Instance("diode", diode, {"PB": "PB", "VSS": "VSS"})]


def cells(kit):
    """Every cell of the filter, leaves first, then the filter."""
    top = tau_lpf(kit)
    return [*top.cells(), top]
