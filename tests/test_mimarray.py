"""Drawn MIM capacitor array"""

import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, cells, extract
from geode import kit, netlist, tiler
from geode import kit as kit_module
from geode.caparray import CapArray, Capacitor, caparray
from geode.device import DescriptionError, MimUnit
from geode.primitive import DUMMY

SKY130 = kit.load("sky130")
DEVICE = SKY130.device("mim")
NETS = ("X1", "X2", "R")

# Bounds of the extracted capacitors: X1 against X2, and each against the kit's model plus Magic's wiring
MATCH = 0.01
MODEL = 0.03


def tau_caps(kit_name="sky130", cells_of=cells):
    return next(cell for cell in cells_of(kit_name) if cell.name == "tau_caps")


@pytest.fixture(scope="module")
def array():
    return tau_caps()


@pytest.fixture(scope="module")
def drawn(array):
    layout, top, placement = tiler.tile(array)
    return layout, top, placement


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*SKY130.layers[name]))).merged()


def um(value):
    return round(value * 1000)


def pins(layout, cell):
    """Every port label on the drop metal as {text: point in dbu}."""
    found = {}
    for shape in cell.shapes(layout.layer(*SKY130.labels[SKY130.drop])).each():
        found[shape.text.string] = shape.text.trans.disp
    return found


def net(layout, cell, start):
    """The drawn shapes of the net whose drop-metal label lies at start, grown through every cut to a fixed point.

    A cut of the top metal over capm ties the top metal to the top plate only, and one beside capm ties it to the
    bottom metal, as the extraction reads them.
    """
    layers = {name: region(layout, cell, DEVICE[key] if key in DEVICE else name)
              for name, key in (("met2", "met2"), ("via2", "lower_cut"), ("met3", "bottom"), ("via3", "cut"),
                                ("met4", "top"), ("capm", "plate"))}
    plate_cuts = layers["via3"] & layers["capm"]
    metal_cuts = layers["via3"] - layers["capm"]
    found = {name: db.Region() for name in layers}
    found["met2"] = layers["met2"].interacting(db.Region(db.Box(start, start).enlarged(1, 1)))
    while True:
        before = sum(region.count() for region in found.values())
        found["via2"] = layers["via2"].interacting(found["met2"])
        found["met3"] = layers["met3"].interacting(found["via2"]) + layers["met3"].interacting(
            metal_cuts.interacting(found["met4"]))
        found["met4"] = layers["met4"].interacting(metal_cuts.interacting(found["met3"])) + layers["met4"].interacting(
            plate_cuts.interacting(found["capm"]))
        found["capm"] = layers["capm"].interacting(plate_cuts.interacting(found["met4"]))
        found["met2"] = found["met2"] + layers["met2"].interacting(found["via2"])
        found = {name: shapes.merged() for name, shapes in found.items()}
        if sum(region.count() for region in found.values()) == before:
            return found


# slots

def test_every_slot_is_drawn_where_the_description_puts_it(array, drawn):
    layout, top, placement = drawn
    capm = region(layout, top, DEVICE["plate"])
    print(f"{capm.count()} capm shapes for {len(array.slots())} slots")
    assert capm.count() == len(array.slots())
    for r, c, name, x, y in placement.slots:
        unit = array.slot_unit(r, c)
        box = db.Box(um(x - unit.w / 2), um(y - unit.l / 2), um(x + unit.w / 2), um(y + unit.l / 2))
        assert name == array.rows[r][c]
        assert capm.interacting(db.Region(box)).count() == 1
        assert (capm & db.Region(box)).area() == box.area(), f"slot {r},{c} is not drawn {unit.describe()}"


def test_edge_dummies_are_strips_and_the_units_whole(array):
    rows, columns = len(array.rows), len(array.rows[0])
    for r, c, name in array.slots():
        unit = array.slot_unit(r, c)
        on_edge = r in (0, rows - 1) or c in (0, columns - 1)
        assert (unit == array.unit) == (not on_edge)
        if on_edge:
            assert array.edge in (unit.w, unit.l) and name == DUMMY


def test_every_unit_sees_a_capm_edge_at_the_capm_space_on_each_side(array, drawn):
    layout, top, placement = drawn
    capm = region(layout, top, DEVICE["plate"])
    space = SKY130.nm("capm.2a")
    for r, c, name, x, y in placement.slots:
        if name == DUMMY:
            continue
        frame = db.Box(um(x - array.unit.w / 2), um(y - array.unit.l / 2), um(x + array.unit.w / 2),
                       um(y + array.unit.l / 2))
        for grow in (space - SKY130.grid, space):
            ring = db.Region(frame.enlarged(grow, grow)) - db.Region(frame)
            others = (capm - db.Region(frame)) & ring
            if grow < space:
                assert others.is_empty(), f"a capm shape lies nearer than capm.2a to slot {r},{c}"
        touched = (capm - db.Region(frame)).interacting(db.Region(frame.enlarged(space, space)))
        assert touched.count() == 8, f"slot {r},{c} has {touched.count()} neighbours, not 8"


def test_top_metal_over_a_unit_is_only_its_patch_and_drop(array, drawn):
    layout, top, placement = drawn
    met4, capm = region(layout, top, DEVICE["top"]), region(layout, top, DEVICE["plate"])
    for r, c, name, x, y in placement.slots:
        if name == DUMMY:
            continue
        unit = capm.interacting(db.Region(db.Box(um(x), um(y), um(x), um(y)).enlarged(1, 1)))
        share = (met4 & unit).area() / unit.area()
        print(f"slot {r},{c} ({name}): met4 over {share:.2%} of the unit")
        assert share < 0.01


# wiring

def test_x1_and_x2_each_reach_their_four_units_on_equal_metal(array, drawn):
    layout, top, _ = drawn
    labels = pins(layout, top)
    assert sorted(labels) == sorted(NETS)
    shapes = {name: net(layout, top, labels[name]) for name in NETS}
    for name in ("X1", "X2"):
        capacitor = next(cap for cap in array.capacitors if cap.top == name)
        found = shapes[name]
        print(f"{name}: {found['capm'].count()} units, met4 {found['met4'].area() / 1e6:.3f} um2, "
              f"met3 {found['met3'].area() / 1e6:.3f} um2")
        assert found["capm"].count() == array.units(capacitor.name)
        assert (found["capm"] & shapes["R"]["capm"]).is_empty()
    for layer in ("met4", "met3", "met2", "via3", "via2"):
        assert shapes["X1"][layer].area() == shapes["X2"][layer].area(), f"{layer} of X1 and X2 differ"


def test_every_dummy_top_plate_is_tied_to_the_bottom_plate(array, drawn):
    layout, top, _ = drawn
    shapes = net(layout, top, pins(layout, top)["R"])
    dummies = sum(1 for *_, name in array.slots() if name == DUMMY)
    print(f"R reaches {shapes['capm'].count()} dummy top plates of {dummies}")
    assert shapes["capm"].count() == dummies
    assert (shapes["met3"] & region(layout, top, DEVICE["plate"])).area() == region(layout, top, DEVICE["plate"]).area()


def test_lanes_keep_the_unrelated_metal_space_from_capm(drawn):
    layout, top, _ = drawn
    met3, capm = region(layout, top, DEVICE["bottom"]), region(layout, top, DEVICE["plate"])
    lanes = met3.not_interacting(capm)
    space = SKY130.role_nm("mim_to_metal")
    assert lanes.count() == 2
    assert lanes.separation_check(capm, space).is_empty()
    assert not lanes.separation_check(capm, space + SKY130.grid).is_empty(), "no lane lies at the least space"


def test_ports_leave_on_the_drop_metal_at_both_edges(drawn):
    layout, top, placement = drawn
    left, bottom, right, up = (um(value) for value in placement.box)
    labels = pins(layout, top)
    met2 = region(layout, top, "met2")
    half = SKY130.role_nm("lower_cut") // 2 + SKY130.role_nm("drop_lower_cut_enclosure")
    for net in NETS:
        for edge, y in (("bottom", bottom), ("top", up)):
            x = um(placement.exit(net, edge))
            print(f"{net} leaves at x = {x / 1000:.3f} um on the {edge} edge")
            touching = met2.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            assert touching.count() == 1, f"{net} has no met2 at its {edge} exit"
        assert labels[net] == db.Vector(um(placement.exit(net, "bottom")), bottom + half)

    # side lines at the left and right, R in the middle
    assert placement.exit("X1", "top") < placement.exit("R", "top") < placement.exit("X2", "top")
    assert um(placement.exit("X1", "top")) - left == right - um(placement.exit("X2", "top"))
    assert abs(um(placement.exit("R", "top")) - (left + right) / 2) < 1000


def test_exits_of_different_nets_never_touch(drawn):
    layout, top, placement = drawn
    met2 = region(layout, top, "met2")
    for net in NETS:
        x = um(placement.exit(net, "bottom"))
        mine = met2.interacting(db.Region(db.Box(x - 1, um(placement.box[1]) - 1, x + 1, um(placement.box[1]) + 1)))
        for other in NETS:
            if other != net:
                y = um(placement.box[3])
                theirs = db.Box(um(placement.exit(other, "top")) - 1, y - 1, um(placement.exit(other, "top")) + 1, y + 1)
                assert mine.interacting(db.Region(theirs)).is_empty(), f"{net} and {other} share met2"


def test_area_of_the_array(drawn):
    _, top, placement = drawn
    left, bottom, right, up = placement.box
    print(f"tau_caps: {right - left:.2f} x {up - bottom:.2f} um = {(right - left) * (up - bottom):.0f} um2")
    assert (right - left) * (up - bottom) < 3300


# descriptions the tiler refuses

def test_three_top_nets_are_refused():
    array = caparray("three", "sky130", MimUnit(5.0, 5.0), [("C1", "X1", "R", 4), ("C2", "X2", "R", 4),
                                                            ("C3", "X3", "R", 4)], "R", edge=2.0)
    with pytest.raises(tiler.NotDrawn, match="three: the tiler routes at most two top nets"):
        tiler.tile(array)


def test_a_bottom_plate_off_the_dummy_net_is_refused():
    array = caparray("split", "sky130", MimUnit(5.0, 5.0), [("C1", "X1", "R", 4), ("C2", "X2", "S", 4)], "R")
    with pytest.raises(tiler.NotDrawn, match="split: every bottom plate must be on the dummy net R"):
        tiler.tile(array)


def test_more_rows_are_refused():
    rows = [[DUMMY] * 4, [DUMMY, "C", "C", DUMMY], [DUMMY, "C", "C", DUMMY], [DUMMY, "C", "C", DUMMY],
            [DUMMY] * 4]
    array = CapArray("tall", "sky130", MimUnit(5.0, 5.0), ["X", "R"], [Capacitor("C", "X", "R")], rows, "R")
    with pytest.raises(tiler.NotDrawn, match="tall: the tiler draws two rows of units inside one ring of dummies, "
                                             "not 3"):
        tiler.tile(array)


@pytest.mark.parametrize("edge, message", [
    (SKY130.rules["capm.1"] - SKY130.grid / 1000, "needs W >= 1.0"),
    (5.005, "wider than the unit"),
    ("2", "must be a number"),
    (2.002, "off the 5 nm grid"),
])
def test_bad_edge_dummies_stop(edge, message):
    with pytest.raises(DescriptionError, match=message):
        caparray("cap", "sky130", MimUnit(5.0, 5.0), [("C1", "X1", "R", 4)], "R", edge=edge)


def test_edge_dummies_at_the_capm_width_pass():
    caparray("cap", "sky130", MimUnit(5.0, 5.0), [("C1", "X1", "R", 4)], "R", edge=SKY130.rules["capm.1"])


def test_netlist_writes_the_edge_dummies_at_their_drawn_size(array):
    text = netlist.subcircuit(array)
    sizes = re.findall(r"^XDUMMY_\d+ R R sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$", text, re.M)
    print(sorted(set(sizes)))
    assert len(sizes) == 16
    assert sorted(set(sizes)) == [("15.5", "2"), ("2", "15.5"), ("2", "2")]


# the planted capacitor fault

def patched_cells(tmp_path):
    """The filter's cells with the capacitor_unit fault applied to a copy of the description."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the fault cannot be applied")
    copy = tmp_path / "designs" / "tau_lpf"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "tau_lpf" / "cells.py", copy / "cells.py")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "capacitor_unit.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    spec = importlib.util.spec_from_file_location("faulted_cells", copy / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cells


def test_faulted_array_keeps_every_other_slot_where_it_was(tmp_path, array, drawn):
    faulted = tau_caps(cells_of=patched_cells(tmp_path))
    changed = [(r, c) for r, c, name in array.slots() if faulted.rows[r][c] != name]
    print(f"changed slots: {changed}")
    assert changed == [(1, 1)] and array.rows[1][1] == "C1" and faulted.rows[1][1] == DUMMY
    assert faulted.units("C1") == array.units("C1") - 1 and faulted.units("C2") == array.units("C2")

    layout, top, placement = tiler.tile(faulted)
    assert placement.slots == [slot if slot[:2] != (1, 1) else (*slot[:2], DUMMY, *slot[3:])
                               for slot in drawn[2].slots]
    before, after = region(*drawn[:2], DEVICE["plate"]), region(layout, top, DEVICE["plate"])
    assert (before ^ after).is_empty(), "the faulted array's capm differs"
    shapes = {name: net(layout, top, pins(layout, top)[name]) for name in NETS}
    assert [shapes[name]["capm"].count() for name in NETS] == [3, 4, 17]


# the extracted array

def kit_parameter(path, name):
    text = path.read_text()
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)(u?)", text)
    if found is None:
        pytest.fail(f"{path} gives no {name}")
    return float(found[1]) * (1e-6 if found[2] else 1)


def model_unit(unit):
    """A unit's capacitance from the kit's typical model: area and perimeter terms of the drawn size, in F."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice"
    area = kit_parameter(models / "r+c/res_typical__cap_typical__lin.spice", "camimc")
    perimeter = kit_parameter(models / "r+c/res_typical__cap_typical__lin.spice", "cpmimc")
    grow = (kit_parameter(models / "sky130_fd_pr__model__r+c.model.spice", "m3_dw")
            + kit_parameter(models / "r+c/res_typical__cap_typical.spice", "tol_m3")) * 1e6
    w, l = unit.w + grow, unit.l + grow
    return area * w * l + perimeter * 2 * (w + l)


def wiring(text, name):
    """The sum of Magic's capacitors at a net, in F."""
    total = 0.0
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("C") and name in parts[1:3]:
            total += float(parts[3])
    return total


DECK = """Extracted tau_caps, each top plate driven alone
.lib "{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "{netlist}"
Xone X1a 0 0 tau_caps
Xtwo 0 X2b 0 tau_caps
Vone X1a 0 dc 0 ac 1
Vtwo X2b 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
print imag(i(vone)) imag(i(vtwo))
.endc
.end
"""


def test_extracted_capacitors_match_each_other_and_the_model(array, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the extracted array cannot be simulated")
    netlists = extract("signoff/tau_lpf_sky130.toml", ["tau_caps"],
                       {"tau_caps": ("build/sky130/gds/tau_caps.gds", "build/sky130/spice/tau_caps.spice")})
    text = netlists["tau_caps"].read_text()

    # simulate each top plate against everything else held at ground
    deck = tmp_path / "caps.sp"
    deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], netlist=netlists["tau_caps"]))
    print(f"running ngspice -b {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^imag\(i\((vone|vtwo)\)\) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or sorted(found) != ["vone", "vtwo"]:
        pytest.fail(f"ngspice gave no currents (exit {done.returncode}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    simulated = {name: abs(float(found[source])) / (2 * math.pi * 1e6) for name, source in (("X1", "vone"),
                                                                                          ("X2", "vtwo"))}

    # compare with the model's units plus Magic's wiring
    for name in ("X1", "X2"):
        capacitor = next(cap for cap in array.capacitors if cap.top == name)
        closed = array.units(capacitor.name) * model_unit(array.unit) + wiring(text, name)
        print(f"{name}: simulated {simulated[name] * 1e15:.2f} fF, model and wiring {closed * 1e15:.2f} fF "
              f"({wiring(text, name) * 1e15:.2f} fF of wiring)")
        assert abs(simulated[name] / closed - 1) < MODEL
    assert abs(simulated["X1"] / simulated["X2"] - 1) < MATCH


# the array in the extracted filter

FILTER_DECK = """Extracted tau_lpf, capacitance from {top} to R with every other net at ground
{models}
{body}
Vtop top 0 dc 0 ac 1
Vsense sense 0 dc 0
.control
set num_threads=1
ac lin 1 1e6 1e6
print imag(i(vsense))
.endc
.end
"""


# Each kit's typical capacitor models for the filter deck
MODELS = {"sky130": '.lib "{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice" tt',
          "sg13g2": '.lib "{pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ'}


def model_unit_sg13g2(unit):
    """A cap_cmim unit from the kit's typical model: area and perimeter terms of the drawn size, in F."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    area = kit_parameter(models / "cornerCAP.lib", "cap_carea")
    perimeter = float(re.search(r"CJSW=([-+0-9.eE]+)", (models / "capacitors_mod.lib").read_text())[1])
    return area * unit.w * unit.l + perimeter * 2 * (unit.w + unit.l)


def to_r(text, top, model="cap_mim"):
    """The capacitors of an extracted netlist, top driven, R sensed, every other net grounded."""
    def node(net):
        return {top: "top", "r": "sense"}.get(net.lower(), "0")

    body = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("C"):
            body.append(f"{parts[0]} {node(parts[1])} {node(parts[2])} {parts[3]}")
        elif parts and parts[0].upper().startswith("X") and model in parts:
            body.append(" ".join([parts[0], node(parts[1]), node(parts[2]), *parts[3:]]))
    if not any(" top " in f" {line} " for line in body):
        pytest.fail(f"the extracted filter has no capacitor at {top}")
    return "\n".join(body)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_filter_holds_x1_and_x2_to_r_alike(tmp_path, kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the extracted filter cannot be simulated")
    netlist = extract(f"signoff/tau_lpf_{kit}.toml", ["tau_lpf"],
                      {"tau_lpf": (f"build/{kit}/gds/tau_lpf.gds", f"build/{kit}/spice/tau_lpf.spice")})["tau_lpf"]
    text = netlist.read_text()
    array = tau_caps(kit)
    model = kit_module.load(kit).device("mim")["model"]

    # simulate each capacitor node against R alone
    found = {}
    for top in ("x1", "x2"):
        deck = tmp_path / f"{top}.sp"
        deck.write_text(FILTER_DECK.format(top=top, models=MODELS[kit].format(pdk=os.environ["PDK_ROOT"]),
                                           body=to_r(text, top, model)))
        print(f"running ngspice -b {deck}")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                              timeout=300)
        current = re.search(r"^imag\(i\(vsense\)\) = (\S+)$", done.stdout, re.M)
        if done.returncode != 0 or current is None:
            pytest.fail(f"ngspice gave no current (exit {done.returncode}):\n{done.stdout[-2000:]}")
        found[top] = abs(float(current[1])) / (2 * math.pi * 1e6)
        coupling = sum(float(line.split()[3]) for line in text.splitlines()
                       if line.startswith("C") and {part.lower() for part in line.split()[1:3]} == {top, "r"})
        print(f"{kit} {top.upper()} to R: {found[top] * 1e15:.2f} fF, of which {coupling * 1e15:.2f} fF of wiring")

    # the array alone gives four model units a side
    unit = model_unit(array.unit) if kit == "sky130" else model_unit_sg13g2(array.unit)
    print(f"{kit}: four model units {4 * unit * 1e15:.2f} fF")
    assert found["x1"] == pytest.approx(4 * unit, rel=MODEL)
    assert abs(found["x1"] / found["x2"] - 1) < MATCH
