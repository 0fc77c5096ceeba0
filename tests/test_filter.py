"""The filter block and its netlist"""

import pathlib
import re
import sys

import pytest

from conftest import UNDRAWN, cells, drawn
from geode import netlist, tiler

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def text():
    top = next(cell for cell in cells("sky130") if cell.name == "tau_lpf")
    return netlist.subcircuit(top)


def test_pins_of_the_plan(text):
    assert re.search(r"^\.subckt tau_lpf (.*)$", text, re.M)[1] == "VDD VSS IIN IOUT IBIAS IREF"


def test_every_subcircuit_once(text):
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    assert {"tau_quad", "tau_cascode", "tau_caps", "nmirror", "pmirror", "stage", "stage_cascode", "tau_cell",
            "regulator", "tau_lpf"} <= set(names)


def test_no_multiplier_and_no_ideal_element(text):
    assert not re.search(r"\bm\s*=", text, re.I)
    elements = {line.split()[0][0].upper() for line in text.splitlines() if line and line[0] not in "*."}
    assert elements == {"X"}


def test_both_cells_share_one_description(text):
    assert re.search(r"^Xcell1 IIN B1 R X1 O1 VDD VSS tau_cell$", text, re.M)
    assert re.search(r"^Xcell2 A2 B2 R X2 IOUT VDD VSS tau_cell$", text, re.M)


def test_capacitors_four_units_a_cell_with_dummies_on_r(text):
    body = text.split(".subckt tau_caps X1 X2 R")[1].split(".ends")[0]
    units = [line.split()[1:3] for line in body.splitlines() if line.startswith("X")]
    assert units.count(["X1", "R"]) == 4 and units.count(["X2", "R"]) == 4
    assert units.count(["R", "R"]) == 16
    assert re.search(r"^XC0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=15\.5 L=15\.5$", text, re.M)


def test_sinks_take_two_i0_a_cell(text):
    assert re.search(r"^Xsinks IBIAS X1 X2 PB VSS nmirror$", text, re.M)
    sinks = next(cell for cell in cells("sky130") if cell.name == "nmirror")
    assert [sinks.units(name) for name in ("M0", "M1", "M2", "M3")] == [2, 4, 4, 2]


def test_undrawn_cells_are_exactly_those_listed():
    refused = set()
    for cell in cells("sky130"):
        try:
            tiler.tile(cell)
        except tiler.NotDrawn:
            refused.add(cell.name)
    assert refused == UNDRAWN
    assert not UNDRAWN & {cell.name for cell in drawn()}


def test_design_note_size_tables_follow_the_description():
    sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
    import sizes
    text = sizes.README.read_text()
    for kit in ("sky130", "sg13g2"):
        print(f"{kit}: {len(sizes.rows(kit))} rows")
        assert sizes.written(text, kit) == sizes.table(kit), f"the {kit} size table of the design note is stale"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_design_note_floorplan_follows_the_description(kit):
    sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
    import floorplan
    lines, width, height, _ = floorplan.bands(kit)
    for band, holds, size, area, used in lines:
        print(f"{band}: {holds}, {size:.2f} um, {area:.0f} um2")
    assert floorplan.written(floorplan.README.read_text(), kit) == floorplan.table(kit), \
        f"the {kit} floorplan table of the design note is stale"

    # bands stack to the block's height, and every cell lies in its row
    assert sum(size for _, _, size, _, _ in lines) == pytest.approx(height, abs=0.01)
    assert sum(used for *_, used in lines) < width * height


def test_size_table_counts_slots_and_fingers():
    sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
    import sizes
    shunt = [row for row in sizes.rows("sg13g2") if row[0] == "shunt" and row[1] == "MS"]
    # two slots of 10/0.5 um with 8 fingers each
    assert shunt == [("shunt", "MS", "sg13_hv_nmos", "160/0.5", "10/0.5 × 8 fingers", 2)]


BENCHES = ROOT / "designs" / "tau_lpf" / "benches"
DECKS = ["ac.sp", "tune.sp", "dcin.sp", "op.sp", "thd.sp", "margin.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_every_bench_drives_iout_into_a_diode_on_its_own_supply(deck):
    text = (BENCHES / deck).read_text()
    lines = [line for line in text.splitlines() if line and line[0] not in "*."]
    print("\n".join(line for line in lines if "load" in line or "iout" in line))
    assert "Vload vload 0 {vdd}" in lines
    assert "Xload load vload out_load" in lines
    assert "Vout load iout 0" in lines
    # no ideal source may hold IOUT
    assert not [line for line in lines if line[0] in "VE" and "iout" in line.split()[1:3] and line != "Vout load iout 0"]


@pytest.mark.parametrize("kit, model, size", [("sky130", "sky130_fd_pr__pfet_01v8", "W=6.25 L=0.5"),
                                              ("sg13g2", "sg13_lv_pmos", "w=6.25u l=1u")])
def test_load_is_four_interstage_units_of_the_kit(kit, model, size):
    text = (BENCHES / f"{kit}.sp").read_text()
    body = re.search(r"^\.subckt out_load d s\n(.*?)^\.ends", text, re.M | re.S)[1]
    devices = [line.split() for line in body.splitlines() if line.startswith("X")]
    print(f"{kit}: {len(devices)} fingers of {model} {size}")
    assert len(devices) == 2 * 4
    assert all(fields[1:6] == ["d", "d", "s", "s", model] and " ".join(fields[6:8]) == size for fields in devices)
    unit = sizes_of(kit)["stage"]
    assert (unit.w, unit.l, unit.fingers) == (6.25, 0.5 if kit == "sky130" else 1.0, 2)


def sizes_of(kit):
    sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
    import cells as filter_cells
    return filter_cells.sizes(kit)
