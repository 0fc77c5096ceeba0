"""Tau Cell filter primitives"""

from geode.device import MosUnit
from geode.mirror import mirror
from geode.quad import quad

# Bias units near 50 um2 a ratio unit (two slots), in moderate inversion at the plan's currents
BIAS_N = MosUnit("nmos", w=3.0, l=4.0, fingers=2)
BIAS_P = MosUnit("pmos", w=3.0, l=4.0, fingers=2)
QUAD = MosUnit("nmos", w=1.5, l=1.0, fingers=2)


def cells(kit):
    return [
        mirror("nmirror", kit, BIAS_N, [1, 2, 2, 1]),
        mirror("pmirror", kit, BIAS_P, [1, 1, 1]),
        quad("quad", kit, QUAD),
    ]
