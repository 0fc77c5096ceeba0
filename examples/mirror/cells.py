"""Example: an NMOS 1:2 mirror of your own"""

from geode.device import MosUnit
from geode.mirror import mirror


def cells(kit):
    return [mirror("my_mirror", kit, MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 2])]
