"""Layouts of a sign-off configuration"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from layouts import ConfigError, layouts  # noqa: E402
from conftest import library_cells  # noqa: E402

FILTER_CELLS = ["tau_quad", "nmirror", "pmirror", "stage", "refmirror", "refsource", "follower_gate", "follower",
                "shunt", "tau_cascode", "stage_cascode", "tau_caps", "leak_diode", "tau_cell", "regulator",
                "interstage", "i0_sources", "tau_lpf"]
LIBRARY_CELLS = ["quad", "pquad", "nmirror_min", "nmirror_21", "pmirror_wide", "nmirror_big", "pone_row", "mirror_chain"]


def read(path):
    kit, cells = layouts(path)
    print(f"{path}: kit {kit.name}, {len(cells)} cells")
    for name, layout in cells:
        print(f"  {name}: {layout}")
    return kit, cells


def refused(tmp_path, text, match):
    """Write a configuration and expect layouts() to refuse it with a ConfigError."""
    path = tmp_path / "own.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match=match) as error:
        layouts(path)
    print(f"refused: {error.value}")


# real configurations

def test_tau_lpf_sky130():
    kit, cells = read(ROOT / "signoff/tau_lpf_sky130.toml")
    assert kit.name == "sky130"
    assert cells == [(name, ROOT / f"build/sky130/gds/{name}.gds") for name in FILTER_CELLS]


def test_tau_lpf_sg13g2():
    kit, cells = read(ROOT / "signoff/tau_lpf_sg13g2.toml")
    assert kit.name == "sg13g2"
    drawn = ["tau_quad", "tau_cascode", "nmirror", "pmirror", "stage", "refmirror", "refsource", "follower_gate",
             "follower", "shunt", "tau_cell", "regulator", "tau_caps", "tau_lpf"]
    assert cells == [(name, ROOT / f"build/sg13g2/gds/{name}.gds") for name in drawn]


def test_geode_sky130_fills_the_template():
    kit, cells = read(ROOT / "signoff/geode_sky130.toml")
    assert kit.name == "sky130"
    assert cells == [(name, ROOT / f"build/sky130/library/gds/{name}.gds") for name in LIBRARY_CELLS]


def test_geode_sg13g2_lists_every_library_cell_of_its_kit():
    kit, cells = read(ROOT / "signoff/geode_sg13g2.toml")
    assert kit.name == "sg13g2"
    names = [cell.name for cell in library_cells("sg13g2")]
    assert cells == [(name, ROOT / f"build/sg13g2/library/gds/{name}.gds") for name in names]


def test_relative_path_from_the_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    kit, cells = read("signoff/tau_lpf_sg13g2.toml")
    assert kit.name == "sg13g2"


# own configurations

def test_listed_cell_replaces_a_library_cell(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('kit = "sky130"\n\n[library]\ncells = ["quad", "pquad"]\nlayout = "gds/{cell}.gds"\n\n'
                    '[[cell]]\nname = "pquad"\nlayout = ""\n\n[[cell]]\nname = "extra"\n')
    _, cells = read(path)
    assert cells == [("quad", ROOT / "gds/quad.gds"), ("pquad", None), ("extra", ROOT / "gds/extra.gds")]


def test_include_gives_the_kit(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('include = "signoff/tau_lpf_sky130.limits.toml"\n\n[[cell]]\nname = "one"\nlayout = "one.gds"\n')
    kit, cells = read(path)
    assert kit.name == "sky130"
    assert cells == [("one", ROOT / "one.gds")]


# configurations that are refused

def test_missing_configuration(tmp_path):
    with pytest.raises(ConfigError, match="cannot be read") as error:
        layouts(tmp_path / "absent.toml")
    print(f"refused: {error.value}")


def test_garbled_toml(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n[[cell]\nname = "one"\n', "not TOML")


def test_unknown_kit(tmp_path):
    refused(tmp_path, 'kit = "nokit"\n\n[[cell]]\nname = "one"\nlayout = "one.gds"\n', "'nokit' is none of")


def test_no_kit(tmp_path):
    refused(tmp_path, '[[cell]]\nname = "one"\nlayout = "one.gds"\n', "kit None is none of")


def test_cell_without_a_name(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n\n[[cell]]\nlayout = "one.gds"\n', "has no name")


def test_no_cell(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n', "no cell is listed")


def test_missing_include(tmp_path):
    refused(tmp_path, 'include = "signoff/absent.toml"\n\n[[cell]]\nname = "one"\n', "cannot be read")


def test_kit_given_again_in_an_include(tmp_path):
    refused(tmp_path, 'kit = "sky130"\ninclude = "signoff/tau_lpf_sky130.limits.toml"\n\n[[cell]]\nname = "one"\n',
            "kit is given again")


def test_cell_table_instead_of_array(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n\n[cell]\nname = "one"\nlayout = "one.gds"\n', "cell")


def test_library_cells_as_a_string(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n\n[library]\ncells = "quad"\nlayout = "gds/{cell}.gds"\n', "list of names")


def test_cell_listed_twice(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n\n[[cell]]\nname = "one"\nlayout = "a.gds"\n\n[[cell]]\nname = "one"\n'
                      'layout = "b.gds"\n', "listed twice")


def test_configuration_that_includes_itself(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text(f'include = "{path}"\nkit = "sky130"\n')
    with pytest.raises(ConfigError, match="includes itself"):
        layouts(path)


def test_include_that_is_no_path(tmp_path):
    refused(tmp_path, 'include = 3\nkit = "sky130"\n\n[[cell]]\nname = "one"\nlayout = "a.gds"\n',
            "include must be a path")


def test_layout_with_another_field(tmp_path):
    refused(tmp_path, 'kit = "sky130"\n\n[[cell]]\nname = "one"\nlayout = "gds/{name}.gds"\n', "takes no field but")
