"""MIM unit and capacitor array"""

import math
import re
from collections import Counter

import pytest

from geode import kit, netlist, tiler
from geode.build import build
from geode.caparray import CapArray, Capacitor, caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.centroid import centroid
from geode.mirror import mirror
from geode.primitive import DUMMY, Device, Primitive, Ring, rails
from geode.quad import quad

SKY130 = kit.load("sky130")
UNIT = MimUnit(5.0, 5.0)
CAPS = [("C1", "X1", "R", 4), ("C2", "X2", "R", 4)]


@pytest.fixture(scope="module")
def filter_array():
    return caparray("cap", "sky130", UNIT, CAPS, "R")


@pytest.fixture(scope="module")
def instances(filter_array):
    body = netlist.subcircuit(filter_array).split(".subckt cap ")[1]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("X")]


def test_ports_are_the_tops_then_the_bottom(filter_array):
    assert filter_array.ports == ("X1", "X2", "R")


def test_grid_is_abba_over_baab_in_a_ring_of_dummies(filter_array):
    for row in filter_array.rows:
        print(" ".join(f"{slot:5}" for slot in row))
    assert len(filter_array.rows) == 4 and {len(row) for row in filter_array.rows} == {6}
    assert filter_array.rows[1] == (DUMMY, "C1", "C2", "C2", "C1", DUMMY)
    assert filter_array.rows[2] == (DUMMY, "C2", "C1", "C1", "C2", DUMMY)
    assert set(filter_array.rows[0]) == set(filter_array.rows[3]) == {DUMMY}


def test_netlist_has_a_unit_subcircuit_of_one_mim_device(filter_array):
    text = netlist.subcircuit(filter_array)
    unit = re.search(r"^\.subckt cap_unit TOP BOTTOM\n(.*?)\n\.ends$", text, re.M | re.S)[1]
    assert unit.splitlines() == ["XC0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=5 L=5"]
    assert re.search(r"^\.subckt cap X1 X2 R$", text, re.M)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_netlist_has_24_instances(instances):
    assert len(instances) == 24
    assert all(line[-1] == "cap_unit" for line in instances)


def test_netlist_has_4_units_of_each_capacitor(instances):
    kinds = Counter(re.match(r"X(\w+)_\d+$", line[0])[1] for line in instances)
    print(dict(kinds))
    assert kinds == {"C1": 4, "C2": 4, "DUMMY": 16}
    plates = {line[0]: line[1:3] for line in instances}
    assert all(plates[f"XC1_{i}"] == ["X1", "R"] and plates[f"XC2_{i}"] == ["X2", "R"] for i in range(1, 5))


def test_dummies_have_both_plates_on_r(instances):
    dummies = [line[1:3] for line in instances if line[0].startswith("XDUMMY_")]
    assert len(dummies) == 16 and all(nets == ["R", "R"] for nets in dummies)


def test_every_centroid_at_the_array_centre(filter_array):
    for capacitor in filter_array.capacitors:
        print(f"{capacitor.name}: centroid {filter_array.centroid(capacitor.name)}, centre {filter_array.centre()}")
        assert filter_array.centroid(capacitor.name) == filter_array.centre()


@pytest.mark.parametrize("counts", [[1], [1, 2], [2, 2], [1, 3], [3, 5], [1, 1, 1], [6, 6], [8, 4], [5, 5, 2]])
def test_other_counts_stay_within_half_a_slot(counts):
    caps = [(f"C{i}", f"T{i}", "B", count) for i, count in enumerate(counts)]
    array = caparray("cap", "sky130", UNIT, caps, "B")
    middle = array.centre()
    for name, *_, count in caps:
        row, column = array.centroid(name)
        assert array.units(name) == count
        assert abs(row - middle[0]) <= 0.5 and abs(column - middle[1]) <= 0.5, name
    print(f"counts {counts}: {len(array.rows)} x {len(array.rows[0])} slots")


def test_grid_off_centre_is_refused():
    rows = [[DUMMY] * 6, [DUMMY, "C1", "C1", "C2", "C2", DUMMY], [DUMMY, "C1", "C1", "C2", "C2", DUMMY], [DUMMY] * 6]
    with pytest.raises(DescriptionError, match="centroid of C1 .* more than half a slot from the centre"):
        CapArray("cap", "sky130", UNIT, ["X1", "X2", "R"],
                 [Capacitor("C1", "X1", "R"), Capacitor("C2", "X2", "R")], rows, "R")


def test_unit_inside_the_dummy_ring_is_refused():
    rows = [[DUMMY] * 3, [DUMMY, "C1", DUMMY], [DUMMY, DUMMY, "C1"]]
    with pytest.raises(DescriptionError, match="every slot on the edge of the grid must be a dummy"):
        CapArray("cap", "sky130", UNIT, ["X1", "R"], [Capacitor("C1", "X1", "R")], rows, "R")


@pytest.mark.parametrize("caps, message", [
    ([("C1", "X1", "R", 0)], "whole number of at least 1, not 0"),
    ([("C1", "X1", "R", 1.5)], "whole number of at least 1, not 1.5"),
    ([("C1", "X1", "R", True)], "whole number of at least 1, not True"),
    ([("C1", "X1", "R")], "each capacitor is"),
    ([], "non-empty list"),
    ([("1C", "X1", "R", 4)], "'1C' is not a capacitor name"),
    ([("C1", "X1", "R", 4), ("c1", "X2", "R", 4)], "'C1' and 'c1' differ only in case"),
    ([("C1", "X1", "R", 4), ("C2", "x1", "R", 4)], "'X1' and 'x1' differ only in case"),
    ([("C1", "R", "R", 4)], "C1 has both plates on R"),
])
def test_garbled_array_stops(caps, message):
    with pytest.raises(DescriptionError, match=message):
        caparray("cap", "sky130", UNIT, caps, "R")


@pytest.mark.parametrize("caps", [
    [("C1", "X1", "R", 4), ("C2", "X1", "R", 4)],
    [("C2", "X1", "R", 4), ("C1", "X1", "R", 4)],
    [("C1", "X1", "R", 4), ("C3", "X3", "R", 2), ("C2", "X1", "R", 4)],
])
def test_two_capacitors_on_one_top_net_stop(caps):
    with pytest.raises(DescriptionError, match=r"both have their top plate on X1\b") as refused:
        caparray("cap", "sky130", UNIT, caps, "R")
    message = str(refused.value)
    print(message)
    assert re.search(r"\bC1\b", message) and re.search(r"\bC2\b", message) and not re.search(r"\bC3\b", message)


@pytest.mark.parametrize("first, second", [("C1", "C2"), ("C2", "C1")])
def test_array_made_directly_with_two_capacitors_on_one_top_net_stops(first, second):
    rows = [[DUMMY] * 6, [DUMMY, first, second, second, first, DUMMY], [DUMMY, second, first, first, second, DUMMY],
            [DUMMY] * 6]
    with pytest.raises(DescriptionError, match=rf"cap: {first} and {second} both have their top plate on X1\b"):
        CapArray("cap", "sky130", UNIT, ["X1", "R"], [Capacitor(first, "X1", "R"), Capacitor(second, "X1", "R")],
                 rows, "R")


def test_one_top_net_each_passes():
    array = caparray("cap", "sky130", UNIT, [("C1", "X1", "R", 4), ("C2", "X2", "R", 4), ("C3", "X3", "R", 2)], "R")
    assert array.ports == ("X1", "X2", "X3", "R")


def test_build_writes_both_views_of_an_array(tmp_path, capsys, filter_array):
    build([filter_array], tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["gds/cap.gds", "spice/cap.spice"]
    assert re.search(r"^made cap: 24 slots, ", printed, re.M)


def test_mim_unit_at_the_capm_width_passes():
    least = SKY130.rules["capm.1"]
    MimUnit(least, least).check(SKY130)
    caparray("cap", "sky130", MimUnit(least, least), CAPS, "R")


@pytest.mark.parametrize("side", ["w", "l"])
def test_mim_unit_just_below_the_capm_width_fails(side):
    least = SKY130.rules["capm.1"]
    below = least - SKY130.grid / 1000
    sizes = {"w": least, "l": least, side: below}
    print(f"{side} = {below} um against capm.1 = {least} um")
    with pytest.raises(DescriptionError, match=rf"needs W >= {least} and L >= {least}"):
        MimUnit(**sizes).check(SKY130)
    with pytest.raises(DescriptionError, match=rf"needs W >= {least}"):
        caparray("cap", "sky130", MimUnit(**sizes), CAPS, "R")


@pytest.mark.parametrize("w, l, message", [
    (True, 5.0, "W=True"),
    (5.0, math.nan, "L=nan"),
    (-5.0, 5.0, "W=-5.0"),
    (5.0, 0.0, "L=0.0"),
    (math.inf, 5.0, "W=inf"),
    ("5", 5.0, "W='5'"),
])
def test_garbled_mim_unit_stops(w, l, message):
    with pytest.raises(DescriptionError, match=message):
        MimUnit(w, l)


def test_mim_unit_off_the_grid_stops():
    with pytest.raises(DescriptionError, match="W=5.002 um is off the 5 nm grid"):
        MimUnit(5.002, 5.0).check(SKY130)


# message for a MIM kind given as a MOS unit
MIM_AS_MOS = (r"'mim' of kit {kit} is a MIM capacitor, not a MOS device kind\. A MIM unit is described with "
              r"MimUnit\(w, l\) and used in a capacitor array \(geode\.caparray\.caparray\)$")


@pytest.mark.parametrize("name", sorted(kit.KITS))
def test_mim_is_no_mos_unit(name):
    unit = MosUnit("mim", w=2.0, l=2.0)
    with pytest.raises(DescriptionError, match=MIM_AS_MOS.format(kit=name)):
        unit.check(kit.load(name))
    with pytest.raises(DescriptionError, match=MIM_AS_MOS.format(kit=name)):
        Primitive("m", name, unit, ["D", "VSS"], [Device("M", "D", "D", "VSS")], [[DUMMY, "M", DUMMY]], Ring("VSS"))


@pytest.mark.parametrize("name", sorted(kit.KITS))
@pytest.mark.parametrize("make", [
    lambda name, unit: mirror("m", name, unit, [1, 1]),
    lambda name, unit: quad("q", name, unit),
    lambda name, unit: centroid("c", name, unit, [Device("M", "D", "G", "VSS")], [1]),
], ids=["mirror", "quad", "centroid"])
def test_mim_unit_in_a_mos_builder_points_to_the_capacitor_array(name, make):
    with pytest.raises(DescriptionError, match=MIM_AS_MOS.format(kit=name)) as refused:
        make(name, MosUnit("mim", w=2.0, l=2.0))
    print(refused.value)


def test_other_device_family_has_no_bulk_rail(monkeypatch):
    sky130 = kit.load("sky130")
    monkeypatch.setitem(sky130.devices, "npn", {"family": "bjt", "model": "sky130_fd_pr__npn_05v5"})
    monkeypatch.setattr(kit, "load", lambda name: sky130)
    with pytest.raises(DescriptionError, match=r"^no bulk rail is known for device kind 'npn'$"):
        rails("sky130", MosUnit("npn", w=2.0, l=2.0))
    with pytest.raises(DescriptionError, match="a MOS unit needs a MOS device kind, and 'npn' of kit sky130 is not one"):
        MosUnit("npn", w=2.0, l=2.0).check(sky130)


def test_mim_device_in_the_kit():
    device = SKY130.device("mim")
    assert device["model"] == "sky130_fd_pr__cap_mim_m3_1" and device["prefix"] == "X"
    assert device["wmin"] == device["lmin"] == SKY130.rules["capm.1"]
    assert SKY130.layers[device["plate"]] == (89, 44)
