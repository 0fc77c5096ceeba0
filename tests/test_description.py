"""Kits and descriptions"""

import pytest

from geode import kit
from geode.device import DescriptionError, MosUnit
from geode.mirror import mirror
from geode.primitive import common_centroid, interleave
from geode.quad import quad

UNIT = MosUnit("nmos", w=2.0, l=1.0, fingers=2)


def test_known_kit_loads():
    sky130 = kit.load("sky130")
    assert sky130.layers["diff"] == (65, 20)
    assert sky130.nm("licon.1") == 170


def test_unknown_kit_names_the_kits():
    with pytest.raises(kit.KitError, match=r"unknown kit 'nokit'; the kits are sky130"):
        kit.load("nokit")


def test_unknown_kit_in_a_description():
    with pytest.raises(kit.KitError, match="nokit"):
        mirror("m", "nokit", UNIT, [1, 1])


@pytest.mark.parametrize("unit, message", [
    (MosUnit("nmos", w=-1.0, l=1.0), "positive W"),
    (MosUnit("nmos", w=1.0, l=0.0), "positive W and L"),
    (MosUnit("nmos", w=0.41, l=1.0), "W >= 0.42"),
    (MosUnit("nmos", w=1.0, l=0.145), "L >= 0.15"),
    (MosUnit("nmos", w=1.0, l=1.0, fingers=0), "fingers"),
    (MosUnit("nmos", w=1.0, l=1.0, fingers=1.5), "fingers"),
    (MosUnit("nmos", w=1.002, l=1.0), "off the 5 nm grid"),
    (MosUnit("jfet", w=1.0, l=1.0), "no device kind 'jfet'"),
])
def test_garbled_unit_stops(unit, message):
    with pytest.raises((DescriptionError, kit.KitError), match=message):
        mirror("m", "sky130", unit, [1, 1])


def test_smallest_unit_is_taken():
    mirror("m", "sky130", MosUnit("nmos", w=0.42, l=0.15), [1, 1])


@pytest.mark.parametrize("ratios", [[], [1, 0, 2], [1, -2], [1, 1.5]])
def test_garbled_ratio_list_stops(ratios):
    with pytest.raises(DescriptionError, match="ratio"):
        mirror("m", "sky130", UNIT, ratios)


def test_interleave_keeps_counts():
    order = interleave([1, 2, 2, 1])
    assert [order.count(i) for i in range(4)] == [1, 2, 2, 1]


def test_common_centroid_rows_mirror():
    first, second = common_centroid(["A", "B"], [1, 3])
    assert first[0] == first[-1] == "dummy"
    assert second[1:-1] == first[1:-1][::-1]


def test_quad_nets():
    cell = quad("q", "sky130", UNIT)
    nets = {device.name: (device.drain, device.gate, device.source) for device in cell.devices}
    assert nets == {"M1": ("A", "A", "R"), "M2": ("VDD", "A", "X"), "M3": ("B", "B", "X"), "M4": ("OUT", "B", "R")}
