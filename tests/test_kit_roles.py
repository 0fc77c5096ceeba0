"""Drawing code against the kits' own names"""

import ast
import pathlib

import pytest

from geode import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRAWING = ["geode/device.py", "geode/ring.py", "geode/tiler.py", "geode/blocktiler.py", "geode/captiler.py"]
KITS = [kit.load(name) for name in kit.KITS]


def kit_names():
    """Every layer and rule name of every kit, less the names that are also layer roles (tap, boundary)."""
    names = set()
    for each in KITS:
        names |= set(each.layers) | set(each.rules) | set(each.labels)
    roles = set().union(*(each.layer_roles for each in KITS))
    return names - roles


def strings(path):
    """The string constants of a source file, with their lines."""
    tree = ast.parse((ROOT / path).read_text())
    return [(node.value, node.lineno) for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and isinstance(node.value, str)]


@pytest.mark.parametrize("path", DRAWING)
def test_drawing_code_names_no_layer_or_rule_of_a_kit(path):
    found = [(value, line) for value, line in strings(path) if value in kit_names()]
    print(f"{path}: {len(strings(path))} strings, kit names among them: {found}")
    assert not found


def test_the_scan_finds_a_rule_name(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text('WIDTH = kit.nm("m1.2")\nSIDE = kit.nm("Cnt_a")\n')
    found = [value for value, _ in strings(planted) if value in kit_names()]
    assert found == ["m1.2", "Cnt_a"]


@pytest.mark.parametrize("name", sorted(kit.KITS))
def test_every_role_of_a_drawn_kit_names_a_rule_it_has(name):
    each = kit.load(name)
    for role in each.roles:
        assert each.role(role) >= 0, role
    for kind, device in each.devices.items():
        for role, rule in device.get("roles", {}).items():
            assert role in each.roles and rule in each.rules, (kind, role)
