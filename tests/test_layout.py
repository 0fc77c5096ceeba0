"""Layouts of the filter's cells"""

import klayout.db as db
import pytest

from geode import kit, tiler
from geode.device import MosUnit
from geode.mirror import mirror
from geode.primitive import DUMMY

SKY130 = kit.load("sky130")
NAMES = ["nmirror", "pmirror", "quad", "pquad", "nmirror_min", "nmirror_21", "pmirror_wide", "nmirror_big", "pone_row"]


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*SKY130.layers[layer]))).merged()


def labels(cell, layout, metal):
    """Every label on a metal as (text, point)."""
    return [(shape.text.string, shape.text.trans.disp)
            for shape in cell.shapes(layout.layer(*SKY130.labels[metal])).each() if shape.is_text()]


@pytest.mark.parametrize("name", NAMES)
def test_every_port_leaves_on_the_drop_metal_at_an_edge(built, name):
    primitive, layout, cell, placement = built[name]
    found = labels(cell, layout, SKY130.drop)
    assert sorted({text for text, _ in found}) == sorted(primitive.ports)
    assert not labels(cell, layout, SKY130.strap)
    metal = flat(layout, cell, SKY130.drop)
    left, bottom, right, top = (round(value * 1000) for value in placement.box)
    half = (SKY130.nm("via.1a") + 2 * SKY130.nm("via.5a")) // 2
    for text, point in found:
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, text
        assert point.y in (bottom + half, top - half), f"{text} is labelled off the edge at {point}"
        assert left < point.x < right
    edges = {(net, edge) for net, _, edge in placement.exits}
    print(f"{name}: {sorted(edges)}")
    assert all((net, edge) in edges for net in primitive.ports for edge in ("top", "bottom"))


@pytest.mark.parametrize("name", NAMES)
def test_boundary_is_the_outline(built, name):
    _, layout, cell, placement = built[name]
    boundary = flat(layout, cell, SKY130.layer_roles["boundary"])
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(*(round(value * 1000) for value in placement.box))
    assert cell.bbox() == boundary.bbox()


@pytest.mark.parametrize("name", NAMES)
def test_instances_where_the_placement_says(built, name):
    primitive, layout, cell, placement = built[name]
    unit = primitive.unit.layout(SKY130)
    x0, y0 = unit.centre()
    drawn = set()
    for instance in cell.each_inst():
        trans = instance.trans
        centre = trans * db.Point(x0, y0)
        drawn.add((round(centre.x / 1000, 3), round(centre.y / 1000, 3)))
    placed = {(round(x, 3), round(y, 3)) for _, _, _, x, y in placement.slots}
    assert len(drawn) == len(placement.slots) == len(primitive.slots())
    assert drawn == placed


def centroid_spread(placement, devices):
    centres = [placement.centroid(device) for device in devices]
    xs, ys = [x for x, _ in centres], [y for _, y in centres]
    return max(xs) - min(xs), max(ys) - min(ys)


@pytest.mark.parametrize("ratios", [[1, 2, 2, 1], [1, 3], [3, 1], [1, 1, 2], [2, 1, 1], [1, 4, 2], [2, 4, 1]])
def test_common_centroid(ratios):
    unit = MosUnit("nmos", w=2.0, l=1.0, fingers=2)
    primitive = mirror("m", "sky130", unit, ratios)
    _, _, placement = tiler.tile(primitive)
    pitch = unit.layout(SKY130).pitch / 1000
    dx, dy = centroid_spread(placement, [device.name for device in primitive.devices])
    print(f"ratios {ratios}: centroids within {dx:.3f} um in x and {dy:.3f} um in y, pitch {pitch:.3f} um")
    assert dx <= pitch / 2 and dy <= pitch / 2


@pytest.mark.parametrize("name", NAMES)
def test_cells_in_common_centroid(built, name):
    primitive, _, _, placement = built[name]
    pitch = primitive.unit.layout(SKY130).pitch / 1000
    dx, dy = centroid_spread(placement, [device.name for device in primitive.devices])
    assert dx <= pitch / 2 and dy <= pitch / 2


@pytest.mark.parametrize("name", NAMES)
def test_dummies_close_each_row(built, name):
    primitive = built[name][0]
    assert all(row[0] == row[-1] == DUMMY for row in primitive.rows)


@pytest.mark.parametrize("name", NAMES)
def test_ring_closed_around_every_diffusion(built, name):
    _, layout, cell, _ = built[name]
    tap, diff = flat(layout, cell, "tap"), flat(layout, cell, "diff")
    assert tap.count() == 1, "the ring is one piece"
    ring = next(iter(tap.each()))
    assert ring.holes() >= 1, "the ring is closed"
    # a tap strip across the channel splits the inside in two
    assert ring.holes() == (2 if name == "nmirror_big" else 1)
    inside = db.Region([db.Polygon(list(ring.each_point_hole(i))) for i in range(ring.holes())])
    assert not diff.is_empty()
    assert (diff - inside).is_empty(), "every diffusion lies inside the ring"


@pytest.mark.parametrize("name, well", [("nmirror", False), ("pmirror", True), ("quad", False), ("pquad", True)])
def test_well_around_pmos(built, name, well):
    _, layout, cell, _ = built[name]
    nwell, diff, tap = flat(layout, cell, "nwell"), flat(layout, cell, "diff"), flat(layout, cell, "tap")
    if well:
        assert (diff - nwell).is_empty() and (tap - nwell).is_empty()
    else:
        assert nwell.is_empty()


@pytest.mark.parametrize("name, implant", [("nmirror", "psdm"), ("pmirror", "nsdm"), ("quad", "psdm"), ("pquad", "nsdm")])
def test_ring_implant_is_the_bulk_type(built, name, implant):
    _, layout, cell, _ = built[name]
    tap = flat(layout, cell, "tap")
    assert (tap - flat(layout, cell, implant)).is_empty()
    other = "nsdm" if implant == "psdm" else "psdm"
    assert (tap & flat(layout, cell, other)).is_empty()


def test_one_row_primitive():
    from geode.primitive import Device, Primitive, Ring
    unit = MosUnit("pmos", w=2.0, l=0.5, fingers=2)
    primitive = Primitive("single", "sky130", unit, ["D", "G", "VDD"], [Device("M", "D", "G", "VDD")],
                          [[DUMMY, "M", "M", DUMMY]], Ring("VDD"))
    layout, cell, placement = tiler.tile(primitive)
    assert sorted({text for text, _ in labels(cell, layout, SKY130.drop)}) == ["D", "G", "VDD"]
    tap, diff = flat(layout, cell, "tap"), flat(layout, cell, "diff")
    ring = next(iter(tap.each()))
    assert tap.count() == 1 and ring.holes() == 1
    assert (diff - db.Region(db.Polygon(list(ring.each_point_hole(0))))).is_empty()
    assert len(placement.centres("M")) == 2
