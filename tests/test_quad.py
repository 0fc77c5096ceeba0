"""Quad ratio counts and drains"""

import pathlib
import re
from collections import Counter

import klayout.db as db
import pytest

from geode import netlist, tiler
from geode.device import DescriptionError, MosUnit
from geode.primitive import DUMMY, Device, Primitive, Ring
from geode.quad import quad

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "quad"
UNIT = MosUnit("nmos", w=1.5, l=1.0, fingers=2)


def test_default_quad_description_is_unchanged():
    cell = quad("quad", "sky130", UNIT)
    devices = [Device("M1", "A", "A", "R"), Device("M2", "VDD", "A", "X"), Device("M3", "B", "B", "X"),
               Device("M4", "OUT", "B", "R")]
    rows = [[DUMMY, "M1", "M2", "M3", "M4", DUMMY], [DUMMY, "M4", "M3", "M2", "M1", DUMMY]]
    assert cell == Primitive("quad", "sky130", UNIT, ["A", "B", "R", "X", "OUT", "VDD", "VSS"], devices, rows,
                             Ring("VSS"), "NMOS Tau Cell translinear quad")
    assert quad("quad", "sky130", UNIT, counts=[1, 1, 1, 1], drains={}) == cell


def test_default_quad_netlist_is_unchanged():
    assert netlist.subcircuit(quad("quad", "sky130", UNIT)) == (CASES / "quad.spice").read_text()


def test_default_quad_shapes_are_unchanged():
    layout, cell, _ = tiler.tile(quad("quad", "sky130", UNIT))
    found = []
    for info in layout.layer_infos():
        region = db.Region(cell.begin_shapes_rec(layout.layer(info))).merged()
        found += [f"{info.layer}/{info.datatype} {polygon.to_dtype(layout.dbu)}" for polygon in region.each()]
    expected = [line for line in (CASES / "quad.shapes").read_text().splitlines() if not line.startswith("#")]
    print(f"{len(found)} merged shapes against {len(expected)} recorded")
    assert sorted(found) == sorted(expected)


def test_quad_counts_set_the_slots():
    cell = quad("q", "sky130", UNIT, counts=[2, 5, 5, 2])
    slots = {name: cell.units(name) for name in ("M1", "M2", "M3", "M4")}
    print(f"slots of M1 to M4: {slots}, title {cell.title!r}")
    assert slots == {"M1": 4, "M2": 10, "M3": 10, "M4": 4}
    assert cell.title == "NMOS Tau Cell translinear quad 2:5:5:2"


def test_quad_with_counts_netlists_its_slots():
    text = netlist.subcircuit(quad("q", "sky130", UNIT, counts=[2, 5, 5, 2], drains={"M4": "Y"}))
    body = text.split(".subckt q ")[1].splitlines()[1:]
    found = Counter(re.match(r"X(\w+)_\d+ ", line)[1] for line in body if line.startswith("X"))
    print(dict(found))
    assert found == {"M1": 4, "M2": 10, "M3": 10, "M4": 4, "DUMMY": 4}
    assert re.search(r"^\.subckt q A B R X Y VDD VSS$", text, re.M)
    assert re.search(r"^XM4_1 Y B R VSS q_unit$", text, re.M)


def test_quad_drains_take_their_own_nets():
    cell = quad("q", "sky130", UNIT, drains={"M2": "D2", "M4": "Y", "M1": "D1"})
    drains = {device.name: device.drain for device in cell.devices}
    assert drains == {"M1": "D1", "M2": "D2", "M3": "B", "M4": "Y"}
    assert cell.ports == ("A", "B", "R", "X", "D1", "D2", "Y", "VSS")
    assert cell.device("M1").gate == "A"


def test_quad_with_counts_and_drains_is_tiled():
    cell = quad("q", "sky130", UNIT, counts=[2, 5, 5, 2], drains={"M2": "D2"})
    _, _, placement = tiler.tile(cell)
    left, bottom, right, top = placement.box
    print(f"{len(placement.slots)} slots, {right - left:.2f} x {top - bottom:.2f} um")
    assert len(placement.slots) == 32
    assert set(placement.tracks) == set(cell.ports)


@pytest.mark.parametrize("arguments, message", [
    ({"counts": [1, 1, 1]}, "a ratio for each of M1 to M4"),
    ({"counts": [1, 0, 1, 1]}, "ratio"),
    ({"drains": {"M5": "D"}}, "no device 'M5'"),
    ({"drains": [("M1", "D")]}, "must map devices"),
    ({"drains": {"M2": "out"}}, "'OUT' and 'out' differ only in case"),
])
def test_garbled_quad_counts_or_drains_stop(arguments, message):
    with pytest.raises(DescriptionError, match=message):
        quad("q", "sky130", UNIT, **arguments)
