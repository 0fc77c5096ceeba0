"""Kits and descriptions"""

import dataclasses
import math

import pytest

from geode import kit
from geode.centroid import centroid
from geode.device import DescriptionError, MosUnit
from geode.mirror import mirror
from geode.primitive import DUMMY, Device, Primitive, Ring, common_centroid, interleave
from geode.quad import quad

UNIT = MosUnit("nmos", w=2.0, l=1.0, fingers=2)


def test_known_kit_loads():
    sky130 = kit.load("sky130")
    assert sky130.layers["diff"] == (65, 20)
    assert sky130.nm("licon.1") == 170


@pytest.mark.parametrize("name", sorted(kit.KITS))
def test_every_role_of_a_kit_names_its_own_rule_or_layer(name):
    loaded = kit.load(name)
    assert set(loaded.roles.values()) <= set(loaded.rules)
    assert set(loaded.layer_roles.values()) <= set(loaded.layers)
    assert set(loaded.under_mim) <= set(loaded.layers)
    for role in loaded.roles:
        assert loaded.role_nm(role) == loaded.nm(loaded.roles[role])


def test_unknown_roles_stop():
    sky130 = kit.load("sky130")
    with pytest.raises(kit.KitError, match="names no rule for the role 'nothing'"):
        sky130.role_nm("nothing")
    with pytest.raises(kit.KitError, match="names no layer for the role 'nothing'"):
        sky130.layer("nothing")
    with pytest.raises(kit.KitError, match="sg13g2 names no layer for the role 'local'"):
        kit.load("sg13g2").layer("local")


def test_a_layer_role_on_a_missing_layer_stops(monkeypatch):
    sky130 = kit.load("sky130")
    monkeypatch.setitem(sky130.layer_roles, "tap", "nolayer")
    with pytest.raises(kit.KitError, match="gives the role 'tap' the layer 'nolayer', which it does not have"):
        sky130.layer("tap")


def test_capm_11_takes_the_larger_of_the_two_decks():
    # the KLayout deck asks 0.5 um and Magic's rules 1.34 um
    assert kit.load("sky130").rules["capm.11"] == max(0.5, 1.34)


def test_unknown_kit_names_the_kits():
    with pytest.raises(kit.KitError, match=r"unknown kit 'nokit'; the kits are sg13g2, sky130"):
        kit.load("nokit")


def test_unknown_kit_in_a_description():
    with pytest.raises(kit.KitError, match="nokit"):
        mirror("m", "nokit", UNIT, [1, 1])


@pytest.mark.parametrize("sizes, message", [
    ({"w": -1.0, "l": 1.0}, "positive W"),
    ({"w": 1.0, "l": 0.0}, "positive W and L"),
    ({"w": 0.41, "l": 1.0}, "W >= 0.42"),
    ({"w": 1.0, "l": 0.145}, "L >= 0.15"),
    ({"w": 1.0, "l": 1.0, "fingers": 0}, "fingers"),
    ({"w": 1.0, "l": 1.0, "fingers": 1.5}, "fingers"),
    ({"w": 1.002, "l": 1.0}, "off the 5 nm grid"),
])
def test_garbled_unit_stops(sizes, message):
    with pytest.raises(DescriptionError, match=message):
        mirror("m", "sky130", MosUnit("nmos", **sizes), [1, 1])


def test_unknown_device_kind_stops():
    with pytest.raises(kit.KitError, match="no device kind 'jfet'"):
        mirror("m", "sky130", MosUnit("jfet", w=1.0, l=1.0), [1, 1])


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


def test_reference_in_lower_case_before_the_rail():
    with pytest.raises(DescriptionError, match="'vss' and 'VSS' differ only in case"):
        mirror("m", "sky130", UNIT, [1, 1], reference="vss")


def test_port_in_lower_case_after_its_upper_case():
    with pytest.raises(DescriptionError, match="'OUT' and 'out' differ only in case"):
        Primitive("m", "sky130", UNIT, ["IN", "OUT", "out", "VSS"],
                  [Device("M0", "IN", "IN", "VSS"), Device("M1", "OUT", "IN", "VSS"), Device("M2", "out", "IN", "VSS")],
                  [[DUMMY, "M0", "M1", "M2", DUMMY]], Ring("VSS"))


@pytest.mark.parametrize("names", [("M1", "m1"), ("m1", "M1"), ("Dummy", "M1")])
def test_device_names_that_differ_only_in_case(names):
    first, second = names
    with pytest.raises(DescriptionError, match="differ only in case"):
        Primitive("m", "sky130", UNIT, ["IN", "OUT", "VSS"],
                  [Device(first, "IN", "IN", "VSS"), Device(second, "OUT", "IN", "VSS")],
                  [[DUMMY, first, second, DUMMY]], Ring("VSS"))


@pytest.mark.parametrize("arguments, message", [
    (("nmos", "2", 1.0), r"W='2'"),
    (("nmos", 2.0, None), r"L=None"),
    (("nmos", math.inf, 1.0), r"W=inf"),
    (("nmos", 2.0, math.nan), r"L=nan"),
    (("nmos", True, 1.0), r"W=True"),
    (("nmos", 2.0, 1.0, True), r"fingers .* not True"),
    (("nmos", 2.0, 1.0, "2"), r"fingers .* not '2'"),
    ((None, 2.0, 1.0), r"kind .* not None"),
])
def test_bad_unit_values_stop_with_the_value(arguments, message):
    with pytest.raises(DescriptionError, match=message):
        MosUnit(*arguments)


@pytest.mark.parametrize("ratios, message", [
    (None, "not None"), ([1, True], "not True"), ("12", "not '12'"), ([2], "at least one output"),
])
def test_bad_ratio_values_stop_with_the_value(ratios, message):
    with pytest.raises(DescriptionError, match=message):
        mirror("m", "sky130", UNIT, ratios)


@pytest.mark.parametrize("name", [None, 3, "1m", "m m"])
def test_bad_cell_names_stop(name):
    with pytest.raises(DescriptionError, match="not a cell name"):
        mirror(name, "sky130", UNIT, [1, 1])


def test_a_unit_that_is_no_unit_stops():
    with pytest.raises(DescriptionError, match="must be a MosUnit"):
        mirror("m", "sky130", (2.0, 1.0), [1, 1])


def test_description_is_frozen():
    cell = mirror("m", "sky130", UNIT, [1, 2])
    with pytest.raises(dataclasses.FrozenInstanceError):
        cell.unit = MosUnit("nmos", 5.0, 1.0, 2)
    with pytest.raises(TypeError):
        cell.ports[0] = "I N"
    with pytest.raises(TypeError):
        cell.rows[0][1] = "M1"
    assert isinstance(cell.devices, tuple)


def test_pmos_quad_sits_on_vdd():
    cell = quad("qp", "sky130", MosUnit("pmos", 2.0, 0.5, 2))
    assert cell.rail == "VDD"
    assert cell.device("M2").drain == "VSS"
    assert {cell.terminals(name)[3] for _, _, name in cell.slots()} == {"VDD"}


def test_mirror_tracks_pair_equal_outputs_about_the_gate():
    assert mirror("m", "sky130", UNIT, [1, 2, 2, 1]).channel() == ["OUT3", "OUT1", "IN", "OUT2", "VSS"]
    assert mirror("m", "sky130", UNIT, [1, 1, 1]).channel() == ["VSS", "OUT1", "IN", "OUT2", "VSS"]
    assert mirror("m", "sky130", UNIT, [2, 1, 3, 1, 3]).channel() == ["VSS", "OUT2", "OUT1", "IN", "OUT3", "OUT4",
                                                                       "VSS"]
    assert mirror("m", "sky130", UNIT, [1, 1]).channel() == ["OUT1", "IN", "VSS"]


def test_tracks_must_name_the_channel_nets():
    cell = mirror("m", "sky130", UNIT, [1, 1])
    with pytest.raises(DescriptionError, match="tracks"):
        dataclasses.replace(cell, tracks=("IN", "VSS"))
    with pytest.raises(DescriptionError, match="tracks"):
        dataclasses.replace(cell, tracks=("IN", "OUT1", "OUT1", "VSS"))
    with pytest.raises(DescriptionError, match="tracks"):
        dataclasses.replace(cell, tracks=("IN", "OUT1"))
    assert dataclasses.replace(cell, tracks=("VSS", "OUT1", "IN", "VSS")).channel() == ["VSS", "OUT1", "IN", "VSS"]


def test_centroid_of_two_devices_has_its_ports_and_rail():
    devices = [Device("MA", "DA", "G", "S"), Device("MB", "DB", "G", "S")]
    cell = centroid("pair", "sky130", MosUnit("pmos", 2.0, 0.5, 2), devices, [1, 2])
    print(f"ports {cell.ports}, rows {cell.rows}")
    assert cell.ports == ("DA", "G", "S", "DB", "VDD")
    assert cell.rail == "VDD"
    assert cell.rows == ((DUMMY, "MB", "MA", "MB", DUMMY), (DUMMY, "MB", "MA", "MB", DUMMY))
    assert {cell.terminals(name)[3] for _, _, name in cell.slots()} == {"VDD"}


@pytest.mark.parametrize("devices, counts, message", [
    ([], [], "non-empty list"),
    ([Device("MA", "DA", "G", "S")], [1, 2], "1 devices need as many ratios"),
    ([("MA", "DA", "G", "S")], [1], "is not a Device"),
])
def test_garbled_centroid_stops(devices, counts, message):
    with pytest.raises(DescriptionError, match=message):
        centroid("pair", "sky130", UNIT, devices, counts)
