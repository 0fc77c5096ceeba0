"""Source and drain straps of the MOS unit"""

import klayout.db as db
import pytest

from geode import kit
from geode.device import MosUnit

SKY130 = kit.load("sky130")

UNITS = [
    ("nmos", 0.42, 0.15, 1),
    ("pmos", 0.42, 4.0, 2),
    ("nmos", 3.0, 0.15, 2),
    ("pmos", 3.0, 4.0, 2),
    ("nmos", 3.0, 0.5, 1),
    ("nmos", 1.5, 1.0, 2),
    ("pmos", 20.0, 1.0, 3),
    ("nmos", 20.0, 4.0, 3),
]


def drawn(kind, w, l, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = MosUnit(kind, w, l, fingers).layout(SKY130)
    cell = unit.draw(layout, "u")
    return unit, layout, {name: flat(layout, cell, name) for name in ("licon", "li", "mcon", "met1")}


def flat(layout, cell, name):
    # copy the shapes out, as a region on the iterator reads them only when asked
    region = db.Region()
    region.insert(cell.begin_shapes_rec(layout.layer(*SKY130.layers[name])))
    return region


def strap_box(unit, terminal):
    low, high = unit.source_y if terminal == "S" else unit.drain_y
    return db.Box(0, low, unit.pitch, high)


def strap_faults(unit, shapes):
    """What is wrong with the straps of every source and drain column; empty when nothing is."""
    k = SKY130.nm
    half, pitch = k("licon.1") // 2, k("ct.1") + k("ct.2")
    met1 = shapes["met1"].merged()
    faults = []
    for x, is_source in unit.regions_x():
        own, other = ("S", "D") if is_source else ("D", "S")
        name = f"{'source' if is_source else 'drain'} at x={x}"
        band = db.Region(db.Box(x - half, 0, x + half, unit.width))
        contacts = shapes["licon"] & band
        if contacts.is_empty():
            faults.append(f"{name}: no contacts")
            continue
        column = contacts.bbox()

        # cover the whole contact column
        bare = db.Region(column) - met1
        if not bare.is_empty():
            faults.append(f"{name}: {bare.area() / 1e6:.4f} um2 of the contact column has no met1 over it")

        # one piece with its own strap only
        pieces = met1.interacting(db.Region(column))
        if pieces.count() != 1:
            faults.append(f"{name}: the column's met1 is {pieces.count()} pieces")
        if pieces.interacting(db.Region(strap_box(unit, own))).is_empty():
            faults.append(f"{name}: the column's met1 does not reach the {own} strap")
        if not pieces.interacting(db.Region(strap_box(unit, other))).is_empty():
            faults.append(f"{name}: the column's met1 touches the {other} strap")

        # mcons at the kit's pitch along the column
        reach = db.Region(db.Box(x - half, unit.source_y[0], x + half, unit.drain_y[1]))
        mcons = sorted((shapes["mcon"] & reach).each(),
                       key=lambda polygon: polygon.bbox().bottom)
        boxes = [polygon.bbox() for polygon in mcons]
        steps = {b.bottom - a.bottom for a, b in zip(boxes, boxes[1:])}
        if steps - {pitch}:
            faults.append(f"{name}: mcons stepped {sorted(steps)} nm, not {pitch}")
        if not boxes or boxes[0].bottom > column.bottom + k("ct.2") or boxes[-1].top < column.top - k("ct.2"):
            faults.append(f"{name}: mcons do not span the contacts {column.bottom}..{column.top}")
        for mcon in boxes:
            if not (db.Region(mcon) - pieces).is_empty() or not (db.Region(mcon) - shapes["li"]).is_empty():
                faults.append(f"{name}: mcon at y={mcon.bottom} is not under the column's li and met1")
    return faults


@pytest.mark.parametrize("kind, w, l, fingers", UNITS)
def test_every_column_strapped(kind, w, l, fingers):
    unit, _, shapes = drawn(kind, w, l, fingers)
    faults = strap_faults(unit, shapes)
    columns = len(unit.regions_x())
    mcons = shapes["mcon"].count()
    print(f"{kind} W={w} L={l} x{fingers}: {columns} columns, {mcons} mcons, {len(faults)} faults")
    for fault in faults:
        print(f"  {fault}")
    assert not faults


def cut(unit, shapes, x):
    """The same drawing with a band of met1 taken out across one column, halfway up the diffusion."""
    k = SKY130.nm
    gap = db.Region(db.Box(x - k("licon.1"), unit.width // 2 - k("m1.2"), x + k("licon.1"), unit.width // 2))
    return dict(shapes, met1=shapes["met1"] - gap)


def bridge(unit, shapes, x):
    """The same drawing with one column's met1 carried on into the other strap."""
    k = SKY130.nm
    reach = db.Region(db.Box(x - k("ct.1") // 2, unit.source_y[0], x + k("ct.1") // 2, unit.drain_y[1]))
    return dict(shapes, met1=shapes["met1"] + reach)


def li_stripes(unit):
    """Each column reached through one li stripe and one mcon at its strap, and met1 only in the straps."""
    k = SKY130.nm
    half, pitch, contact = k("licon.1") // 2, k("licon.1") + k("licon.2"), k("licon.1")
    rows = max(1, (unit.width - 2 * k("licon.5c") - contact) // pitch + 1)
    y0 = SKY130.snap((unit.width - (rows - 1) * pitch - contact) // 2)
    shapes = {name: db.Region() for name in ("licon", "li", "mcon", "met1")}
    for x, is_source in unit.regions_x():
        for j in range(rows):
            shapes["licon"].insert(db.Box(x - half, y0 + j * pitch, x + half, y0 + j * pitch + contact))
        middle = unit.strap_y("S" if is_source else "D")
        shapes["li"].insert(db.Box(x - half, min(middle, 0) - half, x + half, max(middle, unit.width) + half))
        shapes["mcon"].insert(db.Box(x - half, middle - half, x + half, middle + half))
    for terminal in "SD":
        shapes["met1"].insert(strap_box(unit, terminal))
    return shapes


@pytest.mark.parametrize("kind, w, l, fingers", [("nmos", 0.42, 0.15, 1), ("nmos", 3.0, 4.0, 2),
                                                 ("pmos", 20.0, 1.0, 3)])
def test_bad_straps_are_caught(kind, w, l, fingers):
    unit, _, shapes = drawn(kind, w, l, fingers)
    regions = unit.regions_x()
    source = next(x for x, is_source in regions if is_source)
    drain = next(x for x, is_source in regions if not is_source)
    for case, bad, expect in (("met1 cut across a drain column", cut(unit, shapes, drain), "has no met1"),
                              ("source column run into the drain strap", bridge(unit, shapes, source),
                               "touches the D strap"),
                              ("li stripes to one mcon each", li_stripes(unit), "has no met1")):
        faults = strap_faults(unit, bad)
        print(f"{kind} W={w} L={l} x{fingers}, {case}: {len(faults)} faults, first: {faults[:1]}")
        assert any(expect in fault for fault in faults), case
