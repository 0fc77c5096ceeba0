"""Junction areas and perimeters in the netlists"""

import collections
import re

import pytest

from conftest import ROOT, extract
from geode import netlist
from geode.device import MosUnit, region
from geode.kit import load
from geode.mirror import mirror

# Drawn cells against Magic: one finger, two fingers with a shared drain, three fingers with a drain at an end
CELLS = {"signoff/tau_lpf_sky130.toml": {"nmirror": "build/sky130", "stage": "build/sky130"},
         "signoff/geode_sky130.toml": {"nmirror_21": "build/sky130/library"}}
TOLERANCE = 0.05


def test_regions_from_the_kit_roles():
    # sky130: 2 licon.11 + licon.1; sg13g2: 2 Cnt_f + Cnt_a
    assert region(load("sky130")) == 280
    assert region(load("sg13g2")) == 380


def test_three_fingers_by_hand():
    # regions 0.28 um by 5 um: 1.4 um2 and 10.56 um whole, 0.7 um2 and 5.28 um where two fingers share one
    fingers = MosUnit("nmos", w=5.0, l=0.5, fingers=3).junctions(load("sky130"))
    expected = [(0.7, 1.4, 5.28, 10.56), (0.7, 0.7, 5.28, 5.28), (1.4, 0.7, 10.56, 5.28)]
    found = [(f["drain_area"], f["source_area"], f["drain_perimeter"], f["source_perimeter"]) for f in fingers]
    print(f"nfet 5/0.5 x3: {found}")
    assert found == [pytest.approx(values) for values in expected]


def test_every_mos_line_carries_its_junctions():
    text = netlist.subcircuit(mirror("pair", "sky130", MosUnit("pmos", w=6.25, l=0.5, fingers=2), [1, 1]))
    lines = [line for line in text.splitlines() if re.match(r"XM\d+ ", line)]
    print("\n".join(lines))
    assert lines == ["XM0 D G S B sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06",
                     "XM1 D G S B sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06"]


def parameters(fields):
    return {key.lower(): float(value) for key, value in (field.split("=", 1) for field in fields if "=" in field)}


def device(drain, gate, source, values):
    """A device keyed by its gate and its two diffusion nets, either way round, with the values of each side."""
    sides = sorted([(drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])])
    return (gate, sides[0][0], sides[1][0]), (sides[0][1], sides[0][2], sides[1][1], sides[1][2])


def written(path, cell):
    """Every finger of the cell's netlist with its junctions; dummies left out."""
    text = path.read_text()
    unit = re.search(rf"^\.subckt {cell}_unit D G S B\n(.*?)^\.ends", text, re.M | re.S)[1]
    fingers = [parameters(line.split()) for line in unit.splitlines() if line.startswith("XM")]
    body = re.search(rf"^\.subckt {cell} .*?\n(.*?)^\.ends", text, re.M | re.S)[1]
    devices = collections.defaultdict(list)
    for line in body.splitlines():
        drain, gate, source, _ = line.split()[1:5]
        if line.startswith("XDUMMY"):
            continue
        for values in fingers:
            key, sides = device(drain, gate, source, values)
            devices[key].append(sides)
    return devices


def extracted(path):
    """Every device of Magic's netlist with its junctions, except dummies, whose rail Magic lumps."""
    devices = collections.defaultdict(list)
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        drain, gate, source = fields[1:4]
        if drain == gate == source:
            continue
        key, sides = device(drain, gate, source, parameters(fields))
        devices[key].append(sides)
    return devices


@pytest.mark.parametrize("config", sorted(CELLS))
def test_junctions_match_magic(config):
    cells = CELLS[config]
    netlists = extract(config, sorted(cells), {cell: (f"{folder}/gds/{cell}.gds", f"{folder}/spice/{cell}.spice")
                                               for cell, folder in cells.items()})
    misses = []
    for cell, folder in cells.items():
        ours, magic = written(ROOT / folder / "spice" / f"{cell}.spice", cell), extracted(netlists[cell])
        assert sorted(ours) == sorted(magic), f"{cell}: the devices differ in their nets"
        for key in sorted(ours):
            assert len(ours[key]) == len(magic[key]), f"{cell} {key}: {len(ours[key])} fingers, Magic {len(magic[key])}"
            for mine, theirs in zip(sorted(ours[key]), sorted(magic[key])):
                worst = max(abs(a / b - 1) for a, b in zip(mine, theirs))
                if worst > TOLERANCE:
                    misses.append(f"{cell} {key}: {mine} against Magic's {theirs}")
            print(f"{cell} {key}: {len(ours[key])} fingers, first {sorted(ours[key])[0]}, "
                  f"Magic {sorted(magic[key])[0]}")
    assert not misses, "; ".join(misses)
