"""Layout picture"""

import struct
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import render  # noqa: E402


def size(path):
    """Width and height of a PNG from its header."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_picture_of_a_built_cell(built, tmp_path):
    from geode import tiler
    _, layout, _, _ = built["tau_cell"]
    tiler.save(layout, tmp_path / "tau_cell.gds")
    assert render.main([str(tmp_path / "tau_cell.gds"), str(tmp_path / "tau_cell.png"), "--width", "320",
                        "--height", "240"]) == 0
    assert size(tmp_path / "tau_cell.png") == (320, 240)


def test_committed_pictures_are_the_readme_sizes():
    assert size(ROOT / "doc" / "tau_cell.png") == (1400, 520)
    assert size(ROOT / "designs" / "tau_lpf" / "tau_lpf.png") == (1400, 920)


def test_missing_or_garbled_layout_fails(tmp_path, capsys):
    assert render.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 2
    (tmp_path / "bad.gds").write_bytes(b"\x00\x01garbage" * 20)
    assert render.main([str(tmp_path / "bad.gds"), str(tmp_path / "bad.png")]) == 2
    assert render.main([str(tmp_path / "bad.gds"), str(tmp_path / "bad.png"), "--kit", "nokit"]) == 2
    printed = capsys.readouterr().err
    print(printed)
    assert "no such GDS file" in printed and "cannot be read as GDS" in printed and "unknown kit 'nokit'" in printed
    assert not list(tmp_path.glob("*.png"))
