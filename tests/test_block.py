"""Blocks of primitives"""

import dataclasses
import pathlib
import re

import pytest

from geode import netlist, tiler
from geode.block import Block, Instance
from geode.build import build
from geode.caparray import caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.mirror import mirror
from geode.quad import quad

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "block"
SINK = mirror("nsink", "sky130", MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 1])
SOURCE = mirror("psource", "sky130", MosUnit("pmos", w=2.0, l=1.0, fingers=2), [1, 1])


def sink(name="N", **nets):
    return Instance(name, SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS", **nets})


def source(name="P", cell=SOURCE, **nets):
    return Instance(name, cell, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD", **nets})


def chain(**fields):
    """The sink's output is the source's reference, as in tests/cases/block/chain.spice."""
    described = dict(name="chain", kit="sky130", ports=["IN", "OUT", "VDD", "VSS"], instances=[sink(), source()],
                     floorplan=[["N", "P"]], title="NMOS sink into a PMOS source")
    return Block(**{**described, **fields})


def test_two_instance_block_netlists_to_the_expected_lines():
    text = netlist.subcircuit(chain())
    expected = (CASES / "chain.spice").read_text()
    print(text.split("\n\n")[-1])
    assert text == "\n".join([netlist.subcircuit(SINK), netlist.subcircuit(SOURCE), expected])


def test_nets_are_kept_frozen_in_port_order():
    instance = Instance("N", SINK, {"VSS": "VSS", "OUT1": "MID", "IN": "IN"})
    assert instance.nets == (("IN", "IN"), ("OUT1", "MID"), ("VSS", "VSS"))
    assert dataclasses.replace(instance) == instance
    with pytest.raises(dataclasses.FrozenInstanceError):
        instance.nets = {}


def test_port_joined_to_no_net():
    with pytest.raises(DescriptionError, match="port VSS of nsink is joined to no net"):
        Instance("N", SINK, {"IN": "IN", "OUT1": "MID"})


def test_unknown_port_key():
    with pytest.raises(DescriptionError, match="nsink has no port 'OUT2'"):
        sink(OUT2="MID")


def test_net_of_one_port():
    with pytest.raises(DescriptionError, match="net MID reaches only N.OUT1, and it is not a port"):
        chain(instances=[sink(), source(IN="MID2")])


def test_block_port_that_no_instance_reaches():
    with pytest.raises(DescriptionError, match="port SPARE reaches no instance"):
        chain(ports=["IN", "OUT", "VDD", "VSS", "SPARE"])


@pytest.mark.parametrize("depth", ["flat", "nested"])
def test_two_cells_of_one_name_with_different_descriptions(depth):
    other = mirror("psource", "sky130", MosUnit("pmos", w=2.0, l=1.0, fingers=2), [1, 1, 1])
    wrong = source("Q", cell=other, OUT2="OUT")
    if depth == "nested":
        inner = chain(name="inner", instances=[sink(), wrong], floorplan=[["N", "Q"]])
        wrong = Instance("I", inner, {"IN": "IN", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS"})
    with pytest.raises(DescriptionError, match="two cells named psource have different descriptions"):
        chain(instances=[sink(), source(), wrong], floorplan=[["N", "P", wrong.name]])


def test_case_only_clash_of_instance_names():
    with pytest.raises(DescriptionError, match="instance names 'N' and 'n' differ only in case"):
        chain(instances=[sink(), source(), sink("n")], floorplan=[["N", "P", "n"]])


def test_case_only_clash_of_net_names():
    with pytest.raises(DescriptionError, match="nets 'MID' and 'mid' differ only in case"):
        chain(instances=[sink(), source(IN="mid")])


def test_case_only_clash_of_cell_names():
    upper = mirror("NSINK", "sky130", MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 1])
    with pytest.raises(DescriptionError, match="cell names 'nsink' and 'NSINK' differ only in case"):
        chain(instances=[sink(), source(), Instance("U", upper, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"})],
              floorplan=[["N", "P", "U"]])


def test_bad_instance_name():
    with pytest.raises(DescriptionError, match="'1N' is not an instance name"):
        sink("1N")


def test_cell_of_another_kit():
    other = dataclasses.replace(SOURCE)
    object.__setattr__(other, "kit", "nokit")
    print("psource set to kit nokit after its own check")
    with pytest.raises(DescriptionError, match="cell psource is of kit 'nokit', not of the block's kit sky130"):
        chain(instances=[sink(), source(cell=other)])


@pytest.mark.parametrize("floorplan, message", [
    ([["N"]], "the floorplan leaves out P"),
    ([["N", "P"], ["P"]], "the floorplan places P 2 times"),
    ([["N", "P", "Q"]], "the floorplan names 'Q', which is not an instance"),
])
def test_floorplan_missing_or_repeating_an_instance(floorplan, message):
    with pytest.raises(DescriptionError, match=message):
        chain(floorplan=floorplan)


def test_each_primitive_once_and_no_multiplier():
    inner = chain()
    ports = {"IN": "IN", "VDD": "VDD", "VSS": "VSS"}
    top = Block("top", "sky130", ["IN", "OUT", "VDD", "VSS"],
                [Instance("A", inner, {**ports, "OUT": "MID"}),
                 Instance("B", inner, {**ports, "IN": "MID", "OUT": "OUT"}),
                 Instance("S", SINK, {"IN": "IN", "OUT1": "OUT", "VSS": "VSS"})],
                [["A", "B"], ["S"]])
    text = netlist.subcircuit(top)
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(f"subcircuits in order: {' '.join(subcircuits)}")
    assert subcircuits == ["nsink_unit", "nsink", "psource_unit", "psource", "chain", "top"]
    assert [cell.name for cell in top.cells()] == ["nsink", "psource", "chain"]
    assert not re.search(r"\bm\s*=", text, re.I)


def test_build_writes_the_cells_below_a_block(tmp_path, capsys):
    build([chain()], tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["gds/chain.gds", "gds/nsink.gds", "gds/psource.gds", "spice/chain.spice",
                       "spice/nsink.spice", "spice/psource.spice"]
    assert re.search(r"^made chain: 2 instances, \S+ x \S+ um, \S+ s$", printed, re.M)


def test_build_refuses_two_cells_of_one_name(tmp_path):
    other = mirror("nsink", "sky130", MosUnit("nmos", w=4.0, l=1.0, fingers=2), [1, 1])
    with pytest.raises(DescriptionError, match="two cells named nsink have different descriptions"):
        build([chain(), other], tmp_path)
    assert not list(tmp_path.iterdir())


def test_block_of_a_quad_and_a_capacitor_array():
    loop = quad("quad", "sky130", MosUnit("nmos", w=1.5, l=1.0, fingers=2))
    cap = caparray("cap", "sky130", MimUnit(5.0, 5.0), [("C", "X", "R", 4)], "R")
    tau = Block("tau", "sky130", ["A", "B", "R", "X", "OUT", "VDD", "VSS"],
                [Instance("Q", loop, {port: port for port in loop.ports}), Instance("C", cap, {"X": "X", "R": "R"})],
                [["Q", "C"]])
    text = netlist.subcircuit(tau)
    print(text.split("\n\n")[-1])
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["quad_unit", "quad", "cap_unit", "cap", "tau"]
    assert re.search(r"^XQ A B R X OUT VDD VSS quad$", text, re.M)
    assert re.search(r"^XC X R cap$", text, re.M)
