"""Library cells outside the filter"""

from geode.block import Block, Instance
from geode.device import MosUnit
from geode.mirror import mirror
from geode.primitive import DUMMY, Device, Primitive, Ring
from geode.quad import quad


def cells(kit):
    sink = mirror("nmirror_21", kit, MosUnit("nmos", w=3.0, l=0.5, fingers=3), [2, 1])
    source = mirror("pmirror_wide", kit, MosUnit("pmos", w=20.0, l=1.0, fingers=3), [1, 1])
    return [
        quad("quad", kit, MosUnit("nmos", w=1.5, l=1.0, fingers=2)),
        quad("pquad", kit, MosUnit("pmos", w=2.0, l=0.5, fingers=2)),
        mirror("nmirror_min", kit, MosUnit("nmos", w=0.42, l=0.15, fingers=1), [1, 3]),
        sink,
        source,
        mirror("nmirror_big", kit, MosUnit("nmos", w=20.0, l=4.0, fingers=3), [1, 1]),
        Primitive("pone_row", kit, MosUnit("pmos", w=2.0, l=0.5, fingers=2), ["D", "G", "VDD"],
                  [Device("M", "D", "G", "VDD")], [[DUMMY, "M", "M", DUMMY]], Ring("VDD"), "PMOS device in one row"),
        # the sink's output is the source's reference, the source drawn mirrored under it
        Block("mirror_chain", kit, ["IN", "MID", "OUT", "VDD", "VSS"], [
            Instance("sink", sink, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
            Instance("source", source, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"}, mirror=True),
        ], [["sink"], ["source"]], "NMOS 2:1 mirror into a PMOS 1:1 mirror"),
    ]
