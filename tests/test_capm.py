"""capm.10 check"""

import pathlib
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from geode import kit as kits
from geode import tiler

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import capm  # noqa: E402
import layouts  # noqa: E402

KIT = kits.load("sky130")
SKY130_CONFIGS = ["signoff/tau_lpf_sky130.toml", "signoff/geode_sky130.toml"]


def draw(path, shapes, name=None):
    """A GDS of one top cell with boxes given as (layer name, (left, bottom, right, top) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name or path.stem)
    for layer, box in shapes:
        cell.shapes(layout.layer(*KIT.layers[layer])).insert(db.DBox(*box))
    tiler.save(layout, path)
    return path


def run(capsys, *args):
    """Run the check as the command line does; returns the exit code and what it printed."""
    code = capm.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    print(f"capm.py {' '.join(map(str, args))}: exit {code}\n{out}{err}")
    return code, out, err


# single cells

def test_capm_over_met1_fails(tmp_path, capsys):
    path = draw(tmp_path / "over_line.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (2, -1, 4, 1))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 1
    assert "capm.10: over_line: capm over met1 at (2.00, 0.00)-(4.00, 0.50) um\n" in out


def test_lowest_left_overlap_is_named_first(tmp_path, capsys):
    path = draw(tmp_path / "two_plates.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (6, -1, 8, 1)),
                                               ("capm", (2, -1, 4, 1))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 1
    assert "capm.10: two_plates: capm over met1 at (2.00, 0.00)-(4.00, 0.50) um, and 1 more" in out


def test_capm_beside_met1_passes(tmp_path, capsys):
    path = draw(tmp_path / "beside_line.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (2, 1, 4, 3))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 0
    assert "capm.10: beside_line: 1 capm shape, none over nwell, diff, tap, poly, li or met1" in out


def test_capm_one_grid_step_over_diff_fails(tmp_path, capsys):
    path = draw(tmp_path / "step.gds", [("diff", (0, 0, 2, 2)), ("capm", (1.995, 0, 4, 2))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 1
    assert "capm over diff at (1.995, 0.00)-(2.00, 2.00) um" in out


def test_capm_abutting_diff_passes(tmp_path, capsys):
    path = draw(tmp_path / "abut.gds", [("diff", (0, 0, 2, 2)), ("capm", (2, 0, 4, 2))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 0
    assert "abut: 1 capm shape, none over" in out


@pytest.mark.parametrize("layer", ["nwell", "tap", "poly", "li"])
def test_capm_over_layer_fails(tmp_path, capsys, layer):
    path = draw(tmp_path / f"over_{layer}.gds", [(layer, (0, 0, 2, 2)), ("capm", (1, 1, 3, 3))])
    code, out, _ = run(capsys, "--kit", "sky130", path)
    assert code == 1
    assert f"capm.10: over_{layer}: capm over {layer} at (1.00, 1.00)-(2.00, 2.00) um" in out


def test_capm_of_a_subcell_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    top, plate = layout.create_cell("nested"), layout.create_cell("plate")
    plate.shapes(layout.layer(*KIT.layers["capm"])).insert(db.DBox(0, 0, 2, 2))
    top.shapes(layout.layer(*KIT.layers["met1"])).insert(db.DBox(0, 0, 10, 0.5))
    top.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(db.DVector(3, -1))))
    tiler.save(layout, tmp_path / "nested.gds")
    code, out, _ = run(capsys, "--kit", "sky130", tmp_path / "nested.gds")
    assert code == 1
    assert "capm over met1 at (3.00, 0.00)-(5.00, 0.50) um" in out


# several cells

@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_bad_cell_fails_in_either_order(tmp_path, capsys, order):
    cells = {"good": draw(tmp_path / "good.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (2, 1, 4, 3))]),
             "bad": draw(tmp_path / "bad.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (2, -1, 4, 1))])}
    code, out, _ = run(capsys, "--kit", "sky130", *[cells[name] for name in order])
    assert code == 1
    assert "capm.10: bad: capm over met1" in out
    assert "capm.10: good: 1 capm shape, none over" in out
    assert "capm.10: FAIL in bad" in out


def test_configuration_with_an_undrawn_cell(tmp_path, capsys):
    bad = draw(tmp_path / "bad.gds", [("poly", (0, 0, 2, 2)), ("capm", (1, 1, 3, 3))])
    config = tmp_path / "own.toml"
    config.write_text(f'kit = "sky130"\n\n[[cell]]\nname = "filter"\nlayout = ""\n\n'
                      f'[[cell]]\nname = "bad"\nlayout = "{bad}"\n')
    code, out, _ = run(capsys, config)
    assert code == 1
    assert f'capm.10: filter: not drawn (layout = "" in {config})' in out
    assert "capm.10: bad: capm over poly" in out


# checks that cannot run

def test_missing_gds_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--kit", "sky130", tmp_path / "absent.gds")
    assert code == 2
    assert "no such GDS file" in err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(10).randbytes(4000))
    code, _, err = run(capsys, "--kit", "sky130", path)
    assert code == 2
    assert "cannot be read as GDS" in err


def test_truncated_gds_fails(tmp_path, capsys):
    path = draw(tmp_path / "cut.gds", [("met1", (0, 0, 10, 0.5)), ("capm", (2, -1, 4, 1))])
    path.write_bytes(path.read_bytes()[:100])
    code, _, err = run(capsys, "--kit", "sky130", path)
    assert code == 2
    assert "cannot be read as GDS" in err


def test_gds_without_a_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    tiler.save(db.Layout(), path)
    code, _, err = run(capsys, "--kit", "sky130", path)
    assert code == 2
    assert "needs exactly one top cell, has 0" in err


def test_gds_with_two_top_cells_fails(tmp_path, capsys):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*KIT.layers["met1"])).insert(db.DBox(0, 0, 1, 1))
    tiler.save(layout, tmp_path / "two.gds")
    code, _, err = run(capsys, "--kit", "sky130", tmp_path / "two.gds")
    assert code == 2
    assert "has 2 (one, two)" in err


def test_missing_configuration_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "absent.toml")
    assert code == 2
    assert "cannot be read" in err


def test_sg13g2_kit_fails(tmp_path, capsys):
    path = draw(tmp_path / "any.gds", [("met1", (0, 0, 1, 1))])
    code, _, err = run(capsys, "--kit", "sg13g2", path)
    assert code == 2
    assert "kit sg13g2 has no capm.10 layer list" in err
    with pytest.raises(capm.CapmError, match="no capm.10 layer list"):
        capm.check(kits.load("sg13g2"), [("any", path)])


def test_sg13g2_configuration_fails_from_the_command_line():
    print("python3 tools/capm.py signoff/tau_lpf_sg13g2.toml")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "capm.py"), "signoff/tau_lpf_sg13g2.toml"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode == 2
    assert "kit sg13g2 has no capm.10 layer list" in done.stderr


def test_unknown_kit_fails(tmp_path, capsys):
    path = draw(tmp_path / "any.gds", [("met1", (0, 0, 1, 1))])
    code, _, err = run(capsys, "--kit", "nokit", path)
    assert code == 2
    assert "unknown kit 'nokit'" in err


# built cells

def test_built_cells_pass(tmp_path, built):
    # every drawn cell of the sky130 configurations must be among the built ones
    listed = {name for config in SKY130_CONFIGS for name, path in layouts.layouts(ROOT / config)[1] if path}
    print(f"cells with a layout in {', '.join(SKY130_CONFIGS)}: {', '.join(sorted(listed))}")
    assert listed <= set(built), f"not built: {', '.join(sorted(listed - set(built)))}"

    cells = []
    for name, (_, layout, _, _) in built.items():
        tiler.save(layout, tmp_path / f"{name}.gds")
        cells.append((name, tmp_path / f"{name}.gds"))
    lines = []
    failed = capm.check(KIT, cells, report=lines.append)
    print("\n".join(lines))
    assert failed == []
    assert len(lines) == len(cells)
    for line, (name, _) in zip(lines, cells):
        passed = rf"capm\.10: {name}: (no capm|\d+ capm shapes?, none over .*)"
        assert re.fullmatch(passed, line), line
