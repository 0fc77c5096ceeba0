"""Netlist and layout writers"""

import pathlib
import re
import subprocess
import sys
import time

import klayout.db as db
import pytest

from geode import kit, netlist, tiler
from geode.device import DescriptionError, MosUnit
from geode.kit import sky130
from geode.mirror import mirror
from geode.primitive import DUMMY

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "designs" / "tau_lpf" / "build.py"
UNIT = MosUnit("nmos", w=2.0, l=1.0, fingers=2)


def negative_unit():
    """A unit with W = -5 um, set past the unit's own check."""
    unit = MosUnit("nmos", 5.0, 1.0, 2)
    object.__setattr__(unit, "w", -5.0)
    return unit


@pytest.mark.parametrize("field, value, message", [
    ("unit", negative_unit(), "W >= 0.42"),
    ("ports", ("I N", "OUT1", "VSS"), "'I N' is not a net name"),
])
def test_writers_check_again_and_write_nothing(tmp_path, field, value, message):
    cell = mirror("m", "sky130", UNIT, [1, 2])
    object.__setattr__(cell, field, value)
    print(f"{field} changed after the check: {value!r}")
    with pytest.raises(DescriptionError, match=message):
        netlist.write(cell, tmp_path / "m.spice")
    with pytest.raises(DescriptionError, match=message):
        tiler.write(cell, tmp_path / "m.gds")
    assert not list(tmp_path.iterdir())


def test_unknown_kit_stops_the_build_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, str(BUILD), "--kit", "nokit", "--out", str(tmp_path)],
                            capture_output=True, text=True, env=environment())
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == ["build: unknown kit 'nokit'; the kits are sg13g2, sky130"]
    assert not list(tmp_path.iterdir())


def environment():
    import os
    return {**os.environ, "PYTHONPATH": str(ROOT)}


def test_two_builds_are_byte_identical(tmp_path):
    files = {}
    for run in ("first", "second"):
        out = tmp_path / run
        subprocess.run([sys.executable, str(BUILD), "--out", str(out)], check=True, env=environment())
        files[run] = {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}
        # let the clock pass a second, which is the resolution of a GDS timestamp
        time.sleep(1.1)
    assert sorted(files["first"]) == sorted(files["second"])
    assert {path.suffix for path in files["first"]} == {".spice", ".gds"}
    for path, data in files["first"].items():
        print(f"{path}: {len(data)} bytes")
        assert data == files["second"][path], path


def shapes_in_um(layout, cell):
    """Every shape below cell, flattened, in um, by layer."""
    found = {}
    for info in layout.layer_infos():
        region = db.Region(cell.begin_shapes_rec(layout.layer(info))).merged()
        if not region.is_empty():
            found[(info.layer, info.datatype)] = sorted(str(polygon.to_dtype(layout.dbu)) for polygon in region.each())
    return found


@pytest.mark.parametrize("dbu", [0.005, 0.0005])
def test_tiler_keeps_the_database_unit(dbu):
    layout = db.Layout()
    layout.dbu = dbu
    other = layout.create_cell("other")
    other.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    cell = mirror("m", "sky130", UNIT, [1, 2])
    _, top, _ = tiler.tile(cell, layout)
    assert layout.dbu == dbu
    assert other.dbbox().width() == pytest.approx(1.0)
    reference, reference_top, _ = tiler.tile(cell)
    assert shapes_in_um(layout, top) == shapes_in_um(reference, reference_top)
    print(f"dbu {dbu}: {len(shapes_in_um(layout, top))} layers equal to the 1 nm drawing")


@pytest.mark.parametrize("dbu", [0.002, 0.01])
def test_tiler_refuses_a_unit_off_the_grid(dbu):
    layout = db.Layout()
    layout.dbu = dbu
    with pytest.raises(kit.KitError, match="cannot hold the 5 nm grid"):
        tiler.tile(mirror("m", "sky130", UNIT, [1, 2]), layout)


def test_one_primitive_tiled_twice_shares_its_cells():
    layout = db.Layout()
    cell = mirror("nm", "sky130", UNIT, [1, 2])
    _, first, placement = tiler.tile(cell, layout)
    _, second, again = tiler.tile(mirror("nm", "sky130", UNIT, [1, 2]), layout)
    assert first.cell_index() == second.cell_index()
    assert sorted(c.name for c in layout.each_cell()) == ["nm", "nm_unit"]
    assert placement == again


def test_another_primitive_of_the_same_name_is_refused():
    layout = db.Layout()
    tiler.tile(mirror("nm", "sky130", UNIT, [1, 2]), layout)
    with pytest.raises(DescriptionError, match="already holds a cell 'nm'"):
        tiler.tile(mirror("nm", "sky130", UNIT, [1, 3]), layout)
    layout.create_cell("pm")
    with pytest.raises(DescriptionError, match="already holds a cell 'pm'"):
        tiler.tile(mirror("pm", "sky130", MosUnit("pmos", 2.0, 1.0, 2), [1, 1]), layout)


def test_wires_follow_the_kit_roles(monkeypatch):
    monkeypatch.setattr(sky130, "STRAP", "met2")
    monkeypatch.setattr(sky130, "DROP", "met1")
    cell = mirror("m", "sky130", UNIT, [1, 2])
    layout, top, placement = tiler.tile(cell)
    layers = cell.technology.layers

    def own(layer):
        return db.Region(top.shapes(layout.layer(*layers[layer]))).merged()

    # probe each track near its left end, inside every track's span
    for net, (y, *_) in placement.tracks.items():
        probe = db.Region(db.Box(2000 - 1, round(y * 1000) - 1, 2000 + 1, round(y * 1000) + 1))
        assert not own("met2").interacting(probe).is_empty(), net

    # a drop for each terminal of a slot but the end dummies, a line for each exit lane, and four rail pads
    ends = sum(1 for _, c, name in cell.slots() if name == DUMMY and c in (0, len(cell.rows[0]) - 1))
    lines = {(net, x) for net, x, _ in placement.exits if net != cell.rail}
    pads = [exit for exit in placement.exits if exit[0] == cell.rail]
    print(f"{len(cell.slots()) - ends} slots with drops, {len(lines)} exit lanes, {len(pads)} rail pads")
    assert own("met1").count() == 3 * (len(cell.slots()) - ends) + len(lines) + len(pads)


def test_equal_outputs_lie_symmetric_about_the_gate_track(built):
    for name, outputs in (("nmirror", ("OUT1", "OUT2")), ("pmirror", ("OUT1", "OUT2"))):
        tracks = built[name][3].tracks
        (gate,), (low,), (high,) = tracks["IN"], tracks[outputs[0]], tracks[outputs[1]]
        below, above = gate - low, high - gate
        print(f"{name}: {outputs[0]} {below:.3f} um below IN, {outputs[1]} {above:.3f} um above")
        assert below == pytest.approx(above) and below > 0
        every = [y for ys in tracks.values() for y in ys]
        assert gate - min(every) == pytest.approx(max(every) - gate), "the gate track is the channel's middle"


def readme_example():
    """The first Python example of the README, the one that writes views."""
    text = (ROOT / "README.md").read_text()
    return re.search(r"```python\n(.*?)```", text, re.S)[1]


@pytest.mark.parametrize("kit, layouts", [("sky130", ["nmirror.gds", "quad.gds"]), ("sg13g2", ["nmirror.gds", "quad.gds"])])
def test_readme_example_writes_both_views_on_either_kit(tmp_path, monkeypatch, kit, layouts):
    monkeypatch.chdir(tmp_path)
    code = readme_example().replace('"sky130"', f'"{kit}"')
    print(f"running the README example on {kit}")
    exec(compile(code, "README.md", "exec"), {})
    out = tmp_path / "build" / "example"
    assert sorted(path.name for path in (out / "spice").iterdir()) == ["nmirror.spice", "quad.spice"]
    written = sorted(path.name for path in (out / "gds").iterdir()) if (out / "gds").exists() else []
    assert written == layouts


def test_every_python_example_of_the_readme_runs_as_written(tmp_path, monkeypatch):
    # a reader pastes the examples in their order into one session, so later ones use the names of earlier ones
    monkeypatch.chdir(tmp_path)
    examples = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    names = {}
    for number, code in enumerate(examples, 1):
        print(f"running Python example {number} of {len(examples)} from the README")
        exec(compile(code, f"README.md example {number}", "exec"), names)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    print(written)
    assert "build/chain.spice" in written and "build/chain.gds" in written
