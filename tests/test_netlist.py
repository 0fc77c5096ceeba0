"""Netlists of the filter's cells"""

import re
from collections import Counter

import pytest

from conftest import cells, library_cells
from geode import netlist

PORTS = {"nmirror": "IN OUT1 OUT2 OUT3 VSS", "pmirror": "IN OUT1 OUT2 VDD", "quad": "A B R X OUT VDD VSS",
         "tau_quad": "A B R X D1 D2 D3 D4 VSS", "tau_cascode": "A D1 OUT D4 B D3 VDD D2 VSS"}
UNITS = {"nmirror": {"M0": 2, "M1": 4, "M2": 4, "M3": 2, "DUMMY": 4},
         "pmirror": {"M0": 2, "M1": 2, "M2": 2, "DUMMY": 4},
         "quad": {"M1": 2, "M2": 2, "M3": 2, "M4": 2, "DUMMY": 4},
         "tau_quad": {"M1": 4, "M2": 10, "M3": 10, "M4": 4, "DUMMY": 4},
         "tau_cascode": {"MC1": 2, "MC4": 2, "MC3": 2, "MC2": 2, "DUMMY": 4}}
MODELS = {"nmirror": "sky130_fd_pr__nfet_01v8", "pmirror": "sky130_fd_pr__pfet_01v8", "quad": "sky130_fd_pr__nfet_01v8",
          "tau_quad": "sky130_fd_pr__nfet_01v8", "tau_cascode": "sky130_fd_pr__nfet_01v8_lvt"}
RAIL = {"nmirror": "VSS", "pmirror": "VDD", "quad": "VSS", "tau_quad": "VSS", "tau_cascode": "VSS"}
SIZES = {"nmirror": ("11.5", "7", 1), "pmirror": ("5", "10", 1), "quad": ("1.5", "1", 2), "tau_quad": ("2", "1", 1),
         "tau_cascode": ("5", "0.5", 2)}


@pytest.fixture(scope="module")
def texts():
    return {primitive.name: (primitive, netlist.subcircuit(primitive))
            for primitive in cells("sky130") + library_cells("sky130") if primitive.name in PORTS}


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_order(texts, name):
    _, text = texts[name]
    assert re.search(rf"^\.subckt {name} (.*)$", text, re.M)[1] == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_units_by_device(texts, name):
    _, text = texts[name]
    body = text.split(f".subckt {name} ")[1]
    found = Counter(re.match(r"X(\w+)_\d+$", line.split()[0])[1] for line in body.splitlines()[1:] if line.startswith("X"))
    assert dict(found) == UNITS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_devices_by_kind_and_size(texts, name):
    _, text = texts[name]
    w, l, fingers = SIZES[name]
    devices = re.findall(r"^XM\d+ D G S B (\S+) W=(\S+) L=(\S+) nf=1 ad=\S+ as=\S+ pd=\S+ ps=\S+$", text, re.M)
    assert devices == [(MODELS[name], w, l)] * fingers


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_multiplier(texts, name):
    _, text = texts[name]
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_dummies_on_the_rail(texts, name):
    _, text = texts[name]
    dummies = [line.split()[1:5] for line in text.splitlines() if line.startswith("XDUMMY")]
    assert dummies and all(nets == [RAIL[name]] * 4 for nets in dummies)


def test_mirror_diode(texts):
    _, text = texts["nmirror"]
    assert re.search(r"^XM0_1 IN IN VSS VSS nmirror_unit$", text, re.M)
    assert re.search(r"^XM3_1 OUT3 IN VSS VSS nmirror_unit$", text, re.M)


def test_pmos_quad_netlist():
    primitive = next(cell for cell in library_cells("sky130") if cell.name == "pquad")
    text = netlist.subcircuit(primitive)
    assert re.search(r"^XM2_1 VSS A X VDD pquad_unit$", text, re.M)
    assert re.findall(r"^XM\d+ D G S B (\S+) ", text, re.M) == ["sky130_fd_pr__pfet_01v8"] * 2
    bulks = {line.split()[4] for line in text.splitlines() if re.match(r"X(M\d|DUMMY)_\d+ ", line)}
    assert bulks == {"VDD"}


def test_filter_loop_sizes():
    loop = next(cell for cell in cells("sky130") if cell.name == "tau_quad")
    widths = {name: loop.units(name) * loop.unit.w * loop.unit.fingers for name in ("M1", "M2", "M3", "M4")}
    assert widths == {"M1": 8.0, "M2": 20.0, "M3": 20.0, "M4": 8.0}
    assert loop.unit.l == 1.0
