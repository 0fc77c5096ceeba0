"""The filter block and its netlist"""

import re

import pytest

from conftest import UNDRAWN, cells, drawn
from geode import netlist, tiler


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
