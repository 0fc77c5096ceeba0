"""Library cells outside the filter"""

from geode.block import Block, Instance
from geode.device import MosUnit
from geode.kit import KitError, load
from geode.mirror import mirror
from geode.primitive import DUMMY, Device, Primitive, Ring
from geode.quad import quad

# Units a kit, W and L in um. The smallest units are the least that the kit file and the MOS unit allow: on SG13G2
# the unit's contact row needs W = Cnt_a + 2 Cnt_c = 0.3 um, over the model's 0.15 um.
SIZES = {
    "sky130": {
        "quad": MosUnit("nmos", w=1.5, l=1.0, fingers=2),
        "pquad": MosUnit("pmos", w=2.0, l=0.5, fingers=2),
        "min": MosUnit("nmos", w=0.42, l=0.15, fingers=1),
        "sink": MosUnit("nmos", w=3.0, l=0.5, fingers=3),
        "wide": MosUnit("pmos", w=20.0, l=1.0, fingers=3),
        "big": MosUnit("nmos", w=20.0, l=4.0, fingers=3),
        "row": MosUnit("pmos", w=2.0, l=0.5, fingers=2),
    },
    "sg13g2": {
        "quad": MosUnit("nmos", w=1.5, l=1.0, fingers=2),
        "pquad": MosUnit("pmos", w=2.0, l=0.5, fingers=2),
        "min": MosUnit("nmos", w=0.3, l=0.13, fingers=1),
        "sink": MosUnit("nmos", w=3.0, l=0.5, fingers=3),
        "wide": MosUnit("pmos", w=10.0, l=1.0, fingers=3),
        "row": MosUnit("pmos", w=2.0, l=0.5, fingers=2),
        "pmin": MosUnit("pmos", w=0.3, l=0.13, fingers=1),
        "nhv_min": MosUnit("nmos_hv", w=0.3, l=0.45, fingers=1),
        "phv_min": MosUnit("pmos_hv", w=0.3, l=0.4, fingers=1),
    },
}


def cells(kit):
    load(kit)
    if kit not in SIZES:
        raise KitError(f"the library has no sizes for kit {kit!r}; it has {', '.join(sorted(SIZES))}")
    units = SIZES[kit]
    sink = mirror("nmirror_21", kit, units["sink"], [2, 1])
    source = mirror("pmirror_wide", kit, units["wide"], [1, 1])
    library = [
        quad("quad", kit, units["quad"]),
        quad("pquad", kit, units["pquad"]),
        mirror("nmirror_min", kit, units["min"], [1, 3]),
        sink,
        source,
    ]
    if "big" in units:
        library.append(mirror("nmirror_big", kit, units["big"], [1, 1]))
    library.append(Primitive("pone_row", kit, units["row"], ["D", "G", "VDD"], [Device("M", "D", "G", "VDD")],
                             [[DUMMY, "M", "M", DUMMY]], Ring("VDD"), "PMOS device in one row"))

    # the smallest unit of each other kind, as a 1:1 mirror
    for name, unit in (("pmirror_min", "pmin"), ("nhv_mirror_min", "nhv_min"), ("phv_mirror_min", "phv_min")):
        if unit in units:
            library.append(mirror(name, kit, units[unit], [1, 1]))

    # the sink's output is the source's reference, the source drawn mirrored under it
    library.append(Block("mirror_chain", kit, ["IN", "MID", "OUT", "VDD", "VSS"], [
        Instance("sink", sink, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
        Instance("source", source, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"}, mirror=True),
    ], [["sink"], ["source"]], "NMOS 2:1 mirror into a PMOS 1:1 mirror"))
    return library
