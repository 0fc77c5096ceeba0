"""Tap strips inside arrays that the ring alone does not reach"""

import math
import pathlib
import sys

import klayout.db as db
import pytest

from geode import kit, ring, tiler
from geode.device import DescriptionError, MosUnit
from geode.kit import sky130
from geode.kit import sg13g2
from geode.mirror import mirror

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rings  # noqa: E402

SKY130 = kit.load("sky130")


def cell(name="pair", kit_name="sky130", unit=MosUnit("nmos", w=3.0, l=1.0, fingers=2)):
    return mirror(name, kit_name, unit, [1, 1])




def strips(layout, top, tech):
    """Tap shapes of the cell that lie inside its ring."""
    taps = db.Region(top.shapes(layout.layer(*tech.layer("tap")))).merged()
    return [polygon for polygon in taps.each() if polygon.holes() > 1]


def farthest_of(primitive):
    tech = primitive.technology
    unit = primitive.unit.layout(tech)
    nets = primitive.channel()
    space = tech.role_nm("strap_space")
    channel_top = unit.height + 2 * unit.margin + space + len(nets) * unit.strap + (len(nets) - 1) * space
    channel_top = tech.grid * -(-channel_top // tech.grid)
    height = channel_top + (unit.height if len(primitive.rows) > 1 else 0)
    inner = db.Box(0, 0, len(primitive.rows[0]) * unit.pitch, height).enlarged(tech.nm(ring.GAP), tech.nm(ring.GAP))
    boxes = tiler.slots_diffusions(primitive, unit, channel_top)
    return tiler.farthest(boxes, ring.contacts(tech, inner))


def test_a_diffusion_just_inside_the_reach_gets_no_strip_and_just_past_gets_one(monkeypatch):
    distance = farthest_of(cell())
    print(f"farthest diffusion point {distance / 1000:.4f} um from the ring's contacts")

    # the kit's reach on the grid at that distance, then one grid step short of it
    grid = SKY130.grid
    inside = grid * math.ceil(distance / grid)
    monkeypatch.setitem(sky130.RULES, "lu.2", inside / 1000)
    layout, top, plain = tiler.tile(cell("inside"))
    assert strips(layout, top, kit.load("sky130")) == []
    monkeypatch.setitem(sky130.RULES, "lu.2", (inside - grid) / 1000)
    layout, top, placed = tiler.tile(cell("past"))
    found = strips(layout, top, kit.load("sky130"))
    print(f"tap pieces with two holes: {len(found)}")
    assert len(found) == 1

    # the strip moves no slot, so each device keeps its centroid
    assert placed.slots == plain.slots and placed.box == plain.box


def test_the_big_library_mirror_is_reached_with_its_strip():
    primitive = next(c for c in __import__("conftest").library_cells("sky130") if c.name == "nmirror_big")
    layout, top, _ = tiler.tile(primitive)
    assert len(strips(layout, top, SKY130)) == 1
    before = farthest_of(primitive)
    print(f"nmirror_big: {before / 1000:.2f} um from the ring alone, the reach is {SKY130.role('tap_reach'):g} um")
    assert before > SKY130.role_nm("tap_reach")


def test_the_ring_check_takes_a_ring_with_a_strip(tmp_path):
    primitive = next(c for c in __import__("conftest").library_cells("sky130") if c.name == "nmirror_big")
    layout, top, _ = tiler.tile(primitive)
    path = tmp_path / "big.gds"
    tiler.save(layout, path)
    assert rings.check(SKY130, [("nmirror_big", path)]) == ["nmirror_big: 8 NMOS diffusions in 1 closed p-tap ring"]


def test_a_kit_without_local_interconnect_refuses_a_strip(monkeypatch):
    distance = farthest_of(cell("far", "sg13g2", MosUnit("nmos", w=3.0, l=1.0, fingers=2)))
    monkeypatch.setitem(sg13g2.RULES, "LU_b", (5 * math.ceil(distance / 5) - 5) / 1000)
    with pytest.raises(DescriptionError, match="no local interconnect, so a tap strip would cross"):
        tiler.tile(cell("far", "sg13g2", MosUnit("nmos", w=3.0, l=1.0, fingers=2)))


def test_farthest_takes_the_worse_of_two_diffusions_in_either_order():
    near, far = db.Box(0, 0, 1000, 1000), db.Box(10000, 0, 11000, 1000)
    ties = [(0, -500)]
    forward, backward = tiler.farthest([near, far], ties), tiler.farthest([far, near], ties)
    # the far box's far corner lies hypot(11000, 1500) from the tie; the bound adds half a grid diagonal at most
    corner = math.hypot(11000, 1500)
    print(f"either order: {forward:.1f} and {backward:.1f} nm, the far corner {corner:.1f} nm")
    assert forward == backward
    assert corner <= forward <= corner + math.hypot(tiler.STEP, tiler.STEP) / 2
