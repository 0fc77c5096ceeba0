"""SG13G2 kit: netlisting and the refusal to tile"""

import re

import pytest

from geode import kit, netlist, tiler
from geode.build import build
from geode.caparray import caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.mirror import mirror


def test_kit_names_its_models_supply_and_signoff_kit():
    sg13g2 = kit.load("sg13g2")
    assert sg13g2.signoff == "ihp-sg13g2"
    assert sg13g2.supply == 1.2
    assert sg13g2.device("nmos")["model"] == "sg13_lv_nmos"
    assert sg13g2.device("pmos")["model"] == "sg13_lv_pmos"
    assert sg13g2.device("mim")["model"] == "cap_cmim"
    assert not sg13g2.drawn
    assert kit.load("sky130").drawn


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


def test_tiling_on_sg13g2_fails_with_a_clear_message():
    pair = mirror("pair", "sg13g2", MosUnit("nmos", w=2.0, l=1.0), [1, 1])
    with pytest.raises(tiler.NotDrawn, match="pair: kit sg13g2 has no drawing rules yet, so its cells are "
                                             "netlisted only"):
        tiler.tile(pair)


def test_build_on_sg13g2_writes_the_netlist_only(tmp_path, capsys):
    build([mirror("pair", "sg13g2", MosUnit("nmos", w=2.0, l=1.0), [1, 1])], tmp_path)
    written = [path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file()]
    assert written == ["spice/pair.spice"]
    assert re.search(r"^made pair: netlist only \(pair: kit sg13g2 has no drawing rules yet, so its cells are "
                     r"netlisted only\), \S+ s$", capsys.readouterr().out, re.M)


def test_sky130_netlist_keeps_its_own_units():
    text = netlist.subcircuit(mirror("pair", "sky130", MosUnit("nmos", w=2.0, l=1.0), [1, 1]))
    assert "XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1" in text
