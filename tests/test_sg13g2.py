"""SG13G2 kit: netlisting, drawing and the thick-oxide marker"""

import json
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from geode import kit, netlist, tiler
from geode.build import build
from geode.caparray import caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.mirror import mirror

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rings  # noqa: E402
from conftest import cells, library_cells  # noqa: E402

SG13G2 = kit.load("sg13g2")
PURPOSES = {"prBoundary": "boundary"}


def klayout_tech():
    """The kit's KLayout folder under PDK_ROOT, or a test failure where it is missing."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not os.environ.get("PDK_ROOT") or not folder.is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2/libs.tech/klayout, so the kit file cannot be compared")
    return folder


def table_value(value):
    """A value of the PCell tech table in um: a number, or text such as '0.30u'."""
    if isinstance(value, str):
        return float(value.rstrip("u"))
    return float(value)


# rules that only the DRC deck's table names: the recommended space beside wide TopMetal2
DECK_ONLY = {"TM2_bR", "TM2_bR_w", "TM2_bR_cr"}


def test_rules_are_the_values_of_the_kits_tech_table():
    table = json.loads((klayout_tech() / "python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())["techParams"]
    missing = [name for name in SG13G2.rules if name not in table]
    assert set(missing) == DECK_ONLY, f"rules that the tech table does not name: {missing}"
    for name, value in SG13G2.rules.items():
        if name in table:
            print(f"{name}: {value} against {table[name]}")
            assert table_value(table[name]) == pytest.approx(value, abs=1e-9), name


def test_rules_are_the_values_of_the_kits_drc_deck():
    deck = json.loads((klayout_tech() / "tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    # the least thick-oxide widths are the PCells' own, and the deck does not check the Metal2 end enclosure
    apart = {"nmosHV_minW", "pmosHV_minW", "Mn_c1"}
    held = [name for name in SG13G2.rules if name in deck]
    print(f"{len(held)} of {len(SG13G2.rules)} rules are in the deck's table")
    assert set(SG13G2.rules) - set(held) == apart
    for name in held:
        assert table_value(deck[name]) == pytest.approx(SG13G2.rules[name], abs=1e-9), name


def test_every_role_names_a_rule_of_the_kit():
    for role in SG13G2.roles:
        SG13G2.role(role)
    for kind in ("nmos_hv", "pmos_hv"):
        assert SG13G2.rule_of("well_tap_enclosure", kind) == "NW_e1"
    assert SG13G2.rule_of("well_tap_enclosure", "pmos") == "NW_e"


def test_layers_are_the_kits_layer_properties():
    tree = ElementTree.parse(klayout_tech() / "tech/sg13g2.lyp")
    found = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+(@\d+)?", source):
            found[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    for name, pair in SG13G2.layers.items():
        assert found[f"{name}.{PURPOSES.get(name, 'drawing')}"] == pair, name
    for metal in SG13G2.labels:
        assert found[f"{metal}.text"] == SG13G2.labels[metal]
        assert found[f"{metal}.pin"] == SG13G2.pins[metal]


def test_kit_names_its_models_supply_and_signoff_kit():
    sg13g2 = kit.load("sg13g2")
    assert sg13g2.signoff == "ihp-sg13g2"
    assert sg13g2.supply == 1.2
    assert sg13g2.device("nmos")["model"] == "sg13_lv_nmos"
    assert sg13g2.device("pmos")["model"] == "sg13_lv_pmos"
    assert sg13g2.device("mim")["model"] == "cap_cmim"
    assert sg13g2.draws("mos") and sg13g2.draws("mim")
    assert kit.load("sky130").draws("mos") and kit.load("sky130").draws("mim")


def test_mos_unit_is_written_in_metres_with_ng():
    text = netlist.subcircuit(mirror("pair", "sg13g2", MosUnit("pmos", w=5.0, l=10.0, fingers=2), [1, 1]))
    lines = [line for line in text.splitlines() if re.match(r"XM\d+ ", line)]
    # regions of 0.38 um (2 Cnt_f + Cnt_a); the drain between the two fingers is shared
    junctions = "ad=0.95p as=1.9p pd=5.38u ps=10.76u"
    assert lines == [f"XM0 D G S B sg13_lv_pmos w=5u l=10u ng=1 {junctions}",
                     f"XM1 D G S B sg13_lv_pmos w=5u l=10u ng=1 {junctions}"]


def test_thick_oxide_unit_and_its_least_length():
    text = netlist.subcircuit(mirror("sink", "sg13g2", MosUnit("nmos_hv", w=10.0, l=2.0), [1, 2]))
    assert "XM0 D G S B sg13_hv_nmos w=10u l=2u ng=1 ad=3.8p as=3.8p pd=20.76u ps=20.76u" in text
    with pytest.raises(DescriptionError, match="sg13_hv_nmos needs W >= 0.3 and L >= 0.45"):
        netlist.subcircuit(mirror("sink", "sg13g2", MosUnit("nmos_hv", w=10.0, l=0.44), [1, 1]))
    netlist.subcircuit(mirror("sink", "sg13g2", MosUnit("nmos_hv", w=10.0, l=0.45), [1, 1]))


def test_mim_unit_line_and_area_just_past_the_largest():
    array = caparray("caps", "sg13g2", MimUnit(w=18.25, l=18.25), [("C1", "X1", "R", 4)], "R")
    assert "XC0 TOP BOTTOM cap_cmim w=18.25u l=18.25u" in netlist.subcircuit(array)
    caparray("caps", "sg13g2", MimUnit(w=75.0, l=75.0), [("C1", "X1", "R", 4)], "R").check()
    with pytest.raises(DescriptionError, match="cap_cmim needs an area of at most 5625 um2"):
        caparray("caps", "sg13g2", MimUnit(w=75.005, l=75.0), [("C1", "X1", "R", 4)], "R").check()


def test_sky130_netlist_keeps_its_own_units():
    text = netlist.subcircuit(mirror("pair", "sky130", MosUnit("nmos", w=2.0, l=1.0), [1, 1]))
    assert "XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1" in text


# drawing

def drawn_cells():
    """Every SG13G2 cell of the filter and the library that the tiler draws, by name."""
    found = {}
    for cell in cells("sg13g2") + library_cells("sg13g2"):
        if cell.name not in ("tau_caps", "tau_lpf"):
            found.setdefault(cell.name, cell)
    return found


DRAWN = drawn_cells()
THICK = {"nmos_hv", "pmos_hv"}


def primitives():
    return {name: cell for name, cell in DRAWN.items() if hasattr(cell, "unit")}


@pytest.fixture(scope="module")
def sg13g2_built():
    """Every drawn SG13G2 cell, tiled in memory: {name: (layout, cell, placement)}."""
    return {name: tiler.tile(cell) for name, cell in DRAWN.items()}


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*SG13G2.layers[name]))).merged()


def marker_faults(layout, cell, shapes=1):
    """What is wrong with the thick-oxide markers of a cell: their count, gates and diffusions inside that they do
    not enclose by TGO_c and TGO_a, diffusions that an edge crosses, and diffusions and gates outside nearer than
    TGO_b and TGO_d."""
    k = SG13G2.role_nm
    marker, active = flat(layout, cell, "ThickGateOx"), flat(layout, cell, "Activ")
    gates = active & flat(layout, cell, "GatPoly")
    faults = []
    if shapes is not None and marker.count() != shapes:
        faults.append(f"{marker.count()} marker shapes")
    if not (gates.inside(marker).sized(k("oxide_gate_enclosure")) - marker).is_empty():
        faults.append("a gate without its TGO_c enclosure")
    if not (active.inside(marker).sized(k("oxide_enclosure")) - marker).is_empty():
        faults.append("a diffusion without its TGO_a enclosure")
    crossed = active.interacting(marker) - active.inside(marker)
    if not crossed.is_empty():
        faults.append(f"{crossed.count()} diffusions crossed by the marker's edge")
    outside = active.outside(marker)
    if not marker.separation_check(outside, k("oxide_space")).is_empty():
        faults.append("a diffusion outside the marker nearer than TGO_b")
    if not marker.separation_check(gates.outside(marker), k("oxide_gate_space")).is_empty():
        faults.append("a thin gate nearer than TGO_d")
    return faults


@pytest.mark.parametrize("name", sorted(primitives()))
def test_thick_oxide_marker_covers_every_thick_gate_and_crosses_no_device(sg13g2_built, name):
    layout, cell, _ = sg13g2_built[name]
    kind = DRAWN[name].unit.kind
    marker = flat(layout, cell, "ThickGateOx")
    print(f"{name}: {kind}, {marker.count()} marker shapes")
    if kind in THICK:
        assert marker_faults(layout, cell) == []
    else:
        assert marker.is_empty()


@pytest.mark.parametrize("name", sorted(set(DRAWN) - set(primitives())))
def test_blocks_keep_thin_devices_clear_of_the_thick_markers(sg13g2_built, name):
    layout, cell, _ = sg13g2_built[name]
    faults = marker_faults(layout, cell, shapes=None)
    print(f"{name}: {flat(layout, cell, 'ThickGateOx').count()} marker shapes, faults {faults}")
    assert faults == []


def test_a_marker_one_grid_step_short_or_across_the_ring_is_found():
    layout, cell, _ = tiler.tile(mirror("hv", "sg13g2", MosUnit("nmos_hv", w=0.3, l=0.45), [1, 1]))
    index = layout.layer(*SG13G2.layers["ThickGateOx"])
    box = next(cell.shapes(index).each()).bbox()
    grid = SG13G2.grid

    # shrink the marker by one grid step, then pull its edge across the ring
    cell.shapes(index).clear()
    cell.shapes(index).insert(box.enlarged(-grid, -grid))
    short = marker_faults(layout, cell)
    print(f"one grid step short: {short}")
    assert "a diffusion without its TGO_a enclosure" in short
    cell.shapes(index).clear()
    side = 2 * (SG13G2.role_nm("oxide_enclosure") + SG13G2.role_nm("tap_enclosure"))
    cell.shapes(index).insert(db.Box(box.left + side, box.bottom, box.right, box.top))
    across = marker_faults(layout, cell)
    print(f"edge across the ring: {across}")
    assert any("crossed by the marker's edge" in fault for fault in across)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_metal2_keeps_its_space_and_least_area(sg13g2_built, name):
    layout, cell, _ = sg13g2_built[name]
    metal = flat(layout, cell, SG13G2.drop)
    space = metal.space_check(SG13G2.role_nm("drop_space"))
    least = round(SG13G2.role("drop_area") * 1e6)
    small = metal.with_area(0, least, False)
    print(f"{name}: {metal.count()} Metal2 shapes, {space.count()} too close, {small.count()} too small")
    assert space.is_empty() and small.is_empty()


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_every_port_is_pinned_on_metal2_and_the_boundary_is_the_outline(sg13g2_built, name):
    layout, cell, placement = sg13g2_built[name]
    texts = {shape.text_string for shape in cell.shapes(layout.layer(*SG13G2.labels[SG13G2.drop])).each()}
    assert texts == set(DRAWN[name].ports)
    boundary = flat(layout, cell, "prBoundary").bbox()
    assert tuple(value / 1000 for value in (boundary.left, boundary.bottom, boundary.right, boundary.top)) == \
        pytest.approx(placement.box)


def test_the_unit_draws_a_contact_across_w():
    with pytest.raises(DescriptionError, match="sg13_lv_nmos needs W >= 0.3 um, not W=0.295"):
        MosUnit("nmos", w=0.295, l=0.13).check(SG13G2)
    MosUnit("nmos", w=0.3, l=0.13).check(SG13G2)


# rings

def write(tmp_path, name, layout, cell):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind, line", [("nmos", "12 NMOS diffusions in 1 closed p-tap ring"),
                                        ("pmos_hv", "12 PMOS diffusions in 1 closed n-tap ring")])
def test_ring_check_passes_a_tiled_cell(tmp_path, kind, line):
    layout, cell, _ = tiler.tile(mirror("pair", "sg13g2", MosUnit(kind, w=1.0, l=0.5), [2, 2]))
    lines = rings.check(SG13G2, [("pair", write(tmp_path, "pair", layout, cell))])
    print(lines)
    assert lines == [f"pair: {line}"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_check_refuses_an_opened_ring(tmp_path, kind):
    layout, cell, _ = tiler.tile(mirror("pair", "sg13g2", MosUnit(kind, w=1.0, l=0.5), [2, 2]))
    cell.flatten(True)
    index = layout.layer(*SG13G2.layers["Activ"])
    active = db.Region(cell.shapes(index))
    box = active.bbox()

    # cut the ring's bottom side one grid step wide in the middle
    middle = box.center().x
    step = round(SG13G2.grid / 1000 / layout.dbu)
    cut = db.Box(middle, box.bottom - step, middle + step, box.bottom + 100 * step)
    cell.shapes(index).clear()
    cell.shapes(index).insert(active - db.Region(cut))
    path = write(tmp_path, "opened", layout, cell)
    with pytest.raises(rings.RingError, match="the tap ring around it is open") as caught:
        rings.check(SG13G2, [("opened", path)])
    print(caught.value)


def test_ring_check_refuses_an_nmos_under_psd(tmp_path):
    layout, cell, _ = tiler.tile(mirror("pair", "sg13g2", MosUnit("nmos", w=1.0, l=0.5), [2, 2]))
    placed = db.Region(cell.begin_shapes_rec(layout.layer(*SG13G2.layers["GatPoly"]))).bbox()
    cell.shapes(layout.layer(*SG13G2.layers["pSD"])).insert(placed.enlarged(-placed.width() // 3, 0))
    with pytest.raises(rings.RingError, match="NMOS diffusion at .* lies partly under the p implant"):
        rings.check(SG13G2, [("implanted", write(tmp_path, "implanted", layout, cell))])


# MIM arrays

def test_a_mim_array_of_three_top_nets_is_refused_with_a_clear_message():
    caps = caparray("caps", "sg13g2", MimUnit(w=16.5, l=16.5), [("A", "X", "R", 4), ("B", "Y", "R", 4),
                                                                  ("C", "Z", "R", 4)], "R")
    with pytest.raises(tiler.NotDrawn, match="caps: the tiler routes at most two top nets"):
        tiler.tile(caps)


def test_build_on_sg13g2_writes_a_refused_array_as_a_netlist_only(tmp_path, capsys):
    pair = mirror("pair", "sg13g2", MosUnit("nmos", w=2.0, l=1.0), [1, 1])
    caps = caparray("caps", "sg13g2", MimUnit(w=16.5, l=16.5), [("A", "X", "R", 4), ("B", "Y", "R", 4),
                                                                  ("C", "Z", "R", 4)], "R")
    build([pair, caps], tmp_path)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["gds/pair.gds", "spice/caps.spice", "spice/pair.spice"]
    assert re.search(r"^made caps: netlist only \(caps: the tiler routes at most two top nets", capsys.readouterr().out,
                     re.M)


@pytest.fixture(scope="module")
def caps_drawn():
    layout, cell, placement = tiler.tile(DRAWN_CAPS)
    return layout, cell, placement


DRAWN_CAPS = caparray("caps", "sg13g2", MimUnit(w=16.5, l=16.5), [("C1", "X1", "R", 4), ("C2", "X2", "R", 4)], "R",
                      edge=2.0)


def test_mim_array_plates_and_cuts_keep_the_mim_rules(caps_drawn):
    layout, cell, _ = caps_drawn
    k = SG13G2.role_nm
    plates, bottom = flat(layout, cell, "MIM"), flat(layout, cell, "Metal5")
    cuts = flat(layout, cell, "TopVia1")
    over = cuts & plates
    print(f"{plates.count()} plates, {over.count()} cuts on them, {cuts.count() - over.count()} on Metal5")
    assert plates.count() == 24
    assert (plates.sized(k("mim_bottom_enclosure")) - bottom).is_empty(), "Metal5 encloses every plate by Mim_c"
    assert plates.space_check(k("mim_space")).is_empty()
    assert (over.sized(k("mim_cut_enclosure")) - plates).is_empty(), "every plate encloses its cuts by Mim_d"
    assert (cuts - plates).separation_check(plates, k("mim_to_cut")).is_empty()
    assert cuts.interacting(plates).count() == (cuts & plates).count(), "no cut lies across a plate's edge"
    assert (cuts.sized(k("top_metal_cut_enclosure")) - flat(layout, cell, "TopMetal1")).is_empty()


def test_mim_array_exits_reach_metal2_through_the_via_stack(caps_drawn):
    layout, cell, placement = caps_drawn
    texts = {shape.text_string for shape in cell.shapes(layout.layer(*SG13G2.labels["Metal2"])).each()}
    assert texts == {"X1", "X2", "R"}
    stack = [flat(layout, cell, name) for name in ("Via4", "Via3", "Via2")]
    print(f"stacks: {[layer.count() for layer in stack]}")
    assert stack[0].count() == stack[1].count() == stack[2].count() == 4
    assert (stack[0] ^ stack[2]).is_empty(), "each stack's cuts lie one over the other"
    for pad in ("Metal4", "Metal3"):
        assert flat(layout, cell, pad).with_area(0, round(SG13G2.role("stack_metal_area") * 1e6), False).is_empty()
