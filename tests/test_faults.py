"""Planted faults against the tree"""

import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def faults():
    """Every [[fault]] of every configuration, as (configuration, name, patch)."""
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found.append((config.name, fault["name"], ROOT / fault["patch"]))
    return found


@pytest.mark.parametrize("config, name, patch", faults(), ids=lambda value: str(getattr(value, "name", value)))
def test_each_fault_patch_applies_and_says_it_is_a_test_bug(config, name, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted faults cannot be checked")
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug:"), patch.name
    done = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(f"{config} {name}: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_applies_is_found(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a hunk against lines that are not there.\n\n--- a/geode/ring.py\n"
                     "+++ b/geode/ring.py\n@@ -1,2 +1,3 @@\n no such line\n+added\n no such line either\n")
    done = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("config", ["tau_lpf_sky130.toml", "tau_lpf_sg13g2.toml"])
def test_each_filter_configuration_plants_three_faults(config):
    assert [name for each, name, _ in faults() if each == config] == ["capacitor_unit", "nwell_ring", "substrate_ring"]
