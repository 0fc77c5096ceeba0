"""SKY130 views against their digests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import view_digests  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_sky130_netlists_and_layouts_are_byte_identical_to_the_digests(tmp_path):
    print("building the SKY130 filter and library")
    view_digests.build(tmp_path)
    built = view_digests.digests(tmp_path)
    held = view_digests.read(CASES / "sky130_views.sha256")
    assert [line.split()[1] for line in built] == [line.split()[1] for line in held]
    changed = [line.split()[1] for line, other in zip(built, held) if line != other]
    assert not changed, f"changed views: {', '.join(changed)}"


def test_a_changed_byte_is_found(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "a.spice").write_text("* a\n")
    first = view_digests.digests(tmp_path)
    (tmp_path / "spice" / "a.spice").write_text("* b\n")
    assert view_digests.digests(tmp_path) != first


def test_an_empty_build_and_a_garbled_digest_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        view_digests.digests(tmp_path)
    garbled = tmp_path / "garbled.sha256"
    garbled.write_text("# header\nnot-a-digest  sky130/gds/a.gds\n")
    with pytest.raises(ValueError, match="not a digest line"):
        view_digests.read(garbled)
    with pytest.raises(FileNotFoundError):
        view_digests.read(tmp_path / "missing.sha256")
