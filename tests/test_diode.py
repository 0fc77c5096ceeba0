"""Diode units and arrays"""

import klayout.db as db
import pytest

from geode import kit, netlist, tiler
from geode.device import DescriptionError, DiodeUnit, MosUnit
from geode.diodes import diodes
from geode.primitive import Device, Diode, Primitive, Ring, rails

UNIT = DiodeUnit("ndiode", w=6.5, l=7.0)


def test_the_netlist_gives_the_anode_first_and_the_drawn_area_and_perimeter():
    text = netlist.subcircuit(diodes("leak", "sky130", UNIT, [Diode("D", "PB")], [1]))
    # 6.5 um by 7.0 um: 45.5 um2 and 2 * (6.5 + 7.0) = 27 um
    assert "XD0 A K sky130_fd_pr__diode_pw2nd_05v5 area=45.5 perim=27\n" in text
    assert ".subckt leak_unit K A\n" in text
    assert "XD_1 PB VSS leak_unit\n" in text


def test_ratio_units_spread_along_one_row():
    cell = diodes("pair", "sky130", UNIT, [Diode("DA", "PA"), Diode("DB", "PB")], [1, 2])
    assert [list(row) for row in cell.rows] == [["DB", "DA", "DB"]]
    assert list(cell.ports) == ["PA", "PB", "VSS"]
    assert cell.terminals("DA") == ("PA", "VSS")
    assert cell.straps("DB") == {"D": "PB"}


def test_the_drawn_diffusion_under_the_marker_is_the_netlisted_diode():
    layout, top, _ = tiler.tile(diodes("leak", "sky130", UNIT, [Diode("D", "PB")], [1]))
    sky130 = kit.load("sky130")

    def region(role):
        return db.Region(top.begin_shapes_rec(layout.layer(*sky130.layer(role)))).merged()

    junction = region("diffusion") & region("diode_marker")
    area = junction.area() * layout.dbu ** 2
    perimeter = junction.perimeter() * layout.dbu
    assert area == pytest.approx(UNIT.area, abs=1e-6) and area == pytest.approx(45.5, abs=1e-6)
    assert perimeter == pytest.approx(UNIT.perimeter, abs=1e-6) and perimeter == pytest.approx(27.0, abs=1e-6)
    assert (region("diffusion") - region("diode_marker")).is_empty()
    assert (junction & region("tap")).is_empty()


@pytest.mark.parametrize("w, l, passes", [(0.29, 0.29, True), (0.285, 0.29, False), (0.29, 0.285, False)])
def test_a_unit_needs_room_for_a_contact(w, l, passes):
    # a contact of 0.17 um with 0.06 um of diffusion past it on each side
    unit = DiodeUnit("ndiode", w=w, l=l)
    if passes:
        unit.check(kit.load("sky130"))
        return
    with pytest.raises(DescriptionError, match="needs W and L >= 0.29 um"):
        unit.check(kit.load("sky130"))


@pytest.mark.parametrize("w, l", [(0, 1.0), (1.0, -1.0), (float("nan"), 1.0), ("1", 1.0), (True, 1.0)])
def test_a_garbled_size_stops(w, l):
    with pytest.raises(DescriptionError, match="positive W and L"):
        DiodeUnit("ndiode", w=w, l=l)


def test_kinds_and_members_must_agree():
    sky130 = kit.load("sky130")
    with pytest.raises(DescriptionError, match="needs a diode device kind"):
        DiodeUnit("nmos", w=1.0, l=1.0).check(sky130)
    with pytest.raises(DescriptionError, match="needs a MOS device kind"):
        MosUnit("ndiode", w=1.0, l=1.0).check(sky130)
    with pytest.raises(DescriptionError, match="is not a Diode, which a DiodeUnit holds"):
        Primitive("mixed", "sky130", UNIT, ["PB", "VSS"], [Device("M", "PB", "VSS", "VSS")], [["M"]], Ring("VSS"))
    with pytest.raises(DescriptionError, match="is not a Diode"):
        diodes("mixed", "sky130", UNIT, [Device("M", "PB", "VSS", "VSS")], [1])
    with pytest.raises(DescriptionError, match="must be a DiodeUnit"):
        diodes("mixed", "sky130", MosUnit("nmos", w=1.0, l=1.0), [Diode("D", "PB")], [1])
    with pytest.raises(DescriptionError, match="2 diodes need as many ratios"):
        diodes("short", "sky130", UNIT, [Diode("DA", "PA"), Diode("DB", "PB")], [1])
    assert rails("sky130", UNIT) == ("VSS", "VDD")


def test_a_kit_without_the_diode_kind_stops():
    with pytest.raises(kit.KitError, match="kit sg13g2 has no device kind 'ndiode'"):
        diodes("leak", "sg13g2", UNIT, [Diode("D", "PB")], [1])
