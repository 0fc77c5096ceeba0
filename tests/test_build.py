"""Build into a shared folder"""

import re

import pytest

from geode.block import Block, Instance
from geode.build import build
from geode.caparray import caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.mirror import mirror

SINK = mirror("nsink", "sky130", MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 1])
SOURCE = mirror("psource", "sky130", MosUnit("pmos", w=2.0, l=1.0, fingers=2), [1, 1])
CHAIN = Block("chain", "sky130", ["IN", "OUT", "VDD", "VSS"],
              [Instance("N", SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
               Instance("P", SOURCE, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"})],
              [["N", "P"]])

# one array name, drawn with two top nets and netlisted only with three
DRAWN_CAPS = caparray("caps", "sky130", MimUnit(5.0, 5.0), [("A", "X", "R", 4), ("B", "Y", "R", 4)], "R")
UNDRAWN_CAPS = caparray("caps", "sky130", MimUnit(5.0, 5.0), [("A", "X", "R", 4), ("B", "Y", "R", 4),
                                                             ("C", "Z", "R", 4)], "R")


def files(folder):
    """Every file under folder as {relative path: bytes}."""
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


@pytest.fixture
def other(tmp_path):
    """A folder that already holds both views of a cell of another build, and its files."""
    for view, text in (("spice", ".subckt other A B\n.ends other\n"), ("gds", "layout of another build")):
        (tmp_path / view).mkdir()
        (tmp_path / view / f"other.{view}").write_text(text)
    return files(tmp_path)


def test_build_keeps_the_views_of_another_cell(tmp_path, capsys, other):
    build([CHAIN], tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    written = files(tmp_path)
    assert sorted(written) == ["gds/chain.gds", "gds/nsink.gds", "gds/other.gds", "gds/psource.gds",
                               "spice/chain.spice", "spice/nsink.spice", "spice/other.spice", "spice/psource.spice"]
    assert all(written[path] == other[path] for path in other), "a view of another cell was changed"
    assert re.search(r"^kept 2 views of cells that this build does not own: gds/other\.gds, spice/other\.spice$",
                     printed, re.M)


def test_build_replaces_the_views_of_a_cell_below_a_block(tmp_path, capsys, other):
    for view in ("spice", "gds"):
        (tmp_path / view / f"nsink.{view}").write_text("left by an older build")
    build([CHAIN], tmp_path)
    print(capsys.readouterr().out)
    written = files(tmp_path)
    assert written["spice/nsink.spice"].startswith(b"* ") and b".subckt nsink " in written["spice/nsink.spice"]
    assert written["gds/nsink.gds"] != b"left by an older build"


def test_cell_that_loses_its_layout_loses_its_old_gds(tmp_path, capsys, other):
    build([DRAWN_CAPS], tmp_path)
    assert (tmp_path / "gds" / "caps.gds").is_file()
    build([UNDRAWN_CAPS], tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    written = files(tmp_path)
    assert sorted(written) == ["gds/other.gds", "spice/caps.spice", "spice/other.spice"]
    assert b"XC_1 Z R caps_unit" in written["spice/caps.spice"]
    assert all(written[path] == other[path] for path in other), "a view of another cell was changed"
    assert re.search(r"^made caps: netlist only \(caps: the tiler routes at most two top nets", printed, re.M)


def test_block_dropped_from_a_build_keeps_its_views(tmp_path, capsys):
    build([CHAIN], tmp_path)
    before = files(tmp_path)
    build([SINK], tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    after = files(tmp_path)
    assert sorted(after) == sorted(before)
    assert all(after[path] == before[path] for path in before if "nsink" not in path)
    assert re.search(r"^kept 4 views of cells that this build does not own: gds/chain\.gds, gds/psource\.gds, "
                     r"spice/chain\.spice, spice/psource\.spice$", printed, re.M)


def test_failed_build_leaves_every_view_as_it_was(tmp_path, other):
    build([CHAIN], tmp_path)
    before = files(tmp_path)
    renamed = mirror("nsink", "sky130", MosUnit("nmos", w=4.0, l=1.0, fingers=2), [1, 1])
    with pytest.raises(DescriptionError, match="two cells named nsink have different descriptions"):
        build([CHAIN, renamed], tmp_path)
    assert files(tmp_path) == before
