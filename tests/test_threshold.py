"""Low-threshold arrays"""

import klayout.db as db
import pytest

from geode import kit

SKY130 = kit.load("sky130")
LOW_THRESHOLD = {"tau_cascode", "stage_cascode"}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*SKY130.layers[name]))).merged()


def gate_misses(layout, cell, enclosure):
    """Gates that the lvtn shape does not enclose by at least enclosure nm: the edge pairs short of it, and the
    gate area outside lvtn."""
    gates = region(layout, cell, SKY130.layer_roles["diffusion"]) & region(layout, cell, SKY130.layer_roles["gate"])
    lvtn = region(layout, cell, "lvtn")
    return lvtn.enclosing_check(gates, enclosure).count() + (gates - lvtn).count()


def relayered(layout, cell, box):
    """A copy of the cell, flattened, with its lvtn replaced by one box."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    top.shapes(copy.layer(*SKY130.layers["lvtn"])).clear()
    top.shapes(copy.layer(*SKY130.layers["lvtn"])).insert(box)
    return copy, top


@pytest.mark.parametrize("name", sorted(LOW_THRESHOLD))
def test_lvtn_encloses_every_gate_by_lvtn_4b(built, name):
    _, layout, cell, _ = built[name]
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    lvtn = region(layout, cell, "lvtn")
    print(f"{name}: {gates.count()} gates under {lvtn.count()} lvtn shape")
    assert lvtn.count() == 1 and gates.count() > 0
    assert gate_misses(layout, cell, SKY130.nm("lvtn.4b")) == 0


@pytest.mark.parametrize("name", sorted(LOW_THRESHOLD))
def test_lvtn_just_short_of_lvtn_4b_is_caught(built, name):
    _, layout, cell, _ = built[name]
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    enclosure = SKY130.nm("lvtn.4b")
    for grow, misses in ((enclosure, False), (enclosure - SKY130.grid, True)):
        copy, top = relayered(layout, cell, gates.bbox().enlarged(grow, grow))
        found = gate_misses(copy, top, enclosure)
        print(f"{name}: lvtn {grow} nm past the gates, {found} misses")
        assert (found > 0) == misses


def test_lvtn_over_half_the_gates_is_caught(built):
    _, layout, cell, _ = built["tau_cascode"]
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    box = gates.bbox().enlarged(SKY130.nm("lvtn.4b"), SKY130.nm("lvtn.4b"))
    half = db.Box(box.left, box.bottom, box.center().x, box.top)
    copy, top = relayered(layout, cell, half)
    assert gate_misses(copy, top, SKY130.nm("lvtn.4b")) > 0


def test_lvtn_keeps_its_width(built):
    for name in LOW_THRESHOLD:
        _, layout, cell, _ = built[name]
        lvtn = region(layout, cell, "lvtn")
        assert lvtn.width_check(SKY130.nm("lvtn.1a")).is_empty()


def test_only_the_low_threshold_cells_carry_lvtn(built):
    own = {name: (layout, cell) for name, (_, layout, cell, _) in built.items()}
    carrying = {name for name, (layout, cell) in own.items()
                if not db.Region(cell.shapes(layout.layer(*SKY130.layers["lvtn"]))).is_empty()}
    assert carrying == LOW_THRESHOLD
