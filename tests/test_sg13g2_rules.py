"""SG13G2 rule script: LU.b and the space beside wide metal"""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import sg13g2_rules  # noqa: E402
import sg13g2_rules_cases as cases  # noqa: E402

METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def lines(path):
    found, held = sg13g2_rules.check(path)
    for line in found:
        print(f"  {line}")
    return found, held


def line(found, rule):
    return next(text for text in found if f" {rule}:" in text)


# LU.b

@pytest.mark.parametrize("far, held", [(20000, True), (20010, False)])
def test_latchup_just_inside_and_just_past(tmp_path, far, held):
    found, ok = lines(cases.latchup(tmp_path / "case.gds", far))
    assert ok is held
    assert f"farthest N+ point {far / 1000:.3f} um" in line(found, "LU.b")


@pytest.mark.parametrize("corner, held", [((12000, 16000), True), ((12005, 16005), False)])
def test_latchup_distance_at_a_corner_is_worked_by_hand(tmp_path, corner, held):
    # the far corner lies dx and dy from the tie's corner, at hypot(dx, dy)
    expected = math.hypot(*corner)
    found, ok = lines(cases.latchup(tmp_path / "case.gds", None, diagonal=corner))
    reported = float(line(found, "LU.b").split("farthest N+ point ")[1].split()[0]) * 1000
    print(f"from the geometry {expected:.1f} nm, reported {reported:.0f} nm")
    assert abs(reported - expected) <= 5
    assert ok is held


@pytest.mark.parametrize("gap, held", [(40000, True), (40010, False)])
def test_latchup_farthest_point_between_two_ties(tmp_path, gap, held):
    # the middle of the strip lies gap / 2 from either tie
    found, ok = lines(cases.between(tmp_path / "case.gds", gap))
    reported = float(line(found, "LU.b").split("farthest N+ point ")[1].split()[0]) * 1000
    print(f"from the geometry {gap / 2:.1f} nm, reported {reported:.0f} nm")
    assert abs(reported - gap / 2) <= 5
    assert ok is held


@pytest.mark.parametrize("far_first", [True, False])
def test_latchup_takes_the_farther_diffusion_in_either_order(tmp_path, far_first):
    found, ok = lines(cases.two_diffusions(tmp_path / "case.gds", far_first))
    assert ok and "farthest N+ point 12.000 um" in line(found, "LU.b")


def test_latchup_without_any_tie_fails(tmp_path):
    path = cases.write(tmp_path / "case.gds", "bare", {"Activ": [(0, 0, 2000, 1000)]})
    found, ok = lines(path)
    assert not ok and "no substrate tie" in line(found, "LU.b")


def test_latchup_without_n_plus_is_not_subject(tmp_path):
    path = cases.write(tmp_path / "case.gds", "tie", {"Activ": [(0, 0, 1000, 1000)], "pSD": [(-100, -100, 1100, 1100)]})
    found, ok = lines(path)
    assert ok and "no shape is subject" in line(found, "LU.b")


# space beside wide metal

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, held", [(220, True), (215, False)])
def test_metal1_beside_a_wide_line_in_either_order(tmp_path, space, held, wide_first):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", "Metal1", 305, space, 2000, wide_first=wide_first))
    assert ok is held
    assert ("VIOLATION" in line(found, "M1.e")) is not held


@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("space, held", [(240, True), (235, False)])
def test_upper_metals_beside_a_wide_line(tmp_path, metal, space, held):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", metal, 395, space, 2000))
    assert ok is held
    assert ("VIOLATION" in line(found, f"M{metal[-1]}.e")) is not held


@pytest.mark.parametrize("wider_first", [True, False])
def test_wide_space_takes_the_lesser_space_in_either_order(tmp_path, wider_first):
    found, ok = lines(cases.two_spaces(tmp_path / "case.gds", wider_first))
    assert ok and "least space 0.230 um" in line(found, "M1.e")


def test_a_line_of_exactly_the_width_is_not_wide(tmp_path):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", "Metal1", 300, 215, 2000))
    assert ok and "no shape is subject" in line(found, "M1.e")


@pytest.mark.parametrize("run, held", [(1000, True), (1005, False)])
def test_a_run_of_exactly_one_um_is_not_subject(tmp_path, run, held):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", "Metal1", 305, 215, run))
    assert ok is held


@pytest.mark.parametrize("metal, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, held", [(600, True), (595, False)])
def test_past_ten_um_of_width_and_run(tmp_path, metal, rule, space, held):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", metal, 10005, space, 10005))
    assert ok is held
    assert ("VIOLATION" in line(found, rule)) is not held


@pytest.mark.parametrize("space, held", [(5000, True), (4995, False)])
def test_topmetal2_beside_a_wide_line(tmp_path, space, held):
    found, ok = lines(cases.wide_beside(tmp_path / "case.gds", "TopMetal2", 5005, space, 50005, narrow=2000))
    assert ok is held
    assert ("VIOLATION" in line(found, "TM2.bR")) is not held


# the command

def command(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "sg13g2_rules.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_exit_codes(tmp_path):
    good = cases.latchup(tmp_path / "good.gds", 20000)
    bad = cases.latchup(tmp_path / "bad.gds", 20010)
    assert command(good).returncode == 0
    done = command(good, bad)
    assert done.returncode == 1 and "VIOLATION" in done.stdout
    assert command(bad, good).returncode == 1


def test_missing_garbled_and_empty_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    empty = cases.write(tmp_path / "empty.gds", "empty", {})
    for path in (tmp_path / "missing.gds", garbled, empty):
        done = command(path)
        print(f"{path.name}: {done.returncode} {done.stderr.strip()}")
        assert done.returncode == 2


def test_every_sg13g2_layout_of_the_filter_and_library_holds():
    paths = sorted((ROOT / "build" / "sg13g2").glob("**/gds/*.gds"))
    if len(paths) < 20:
        pytest.fail("the SG13G2 layouts are missing: run make first")
    done = command(*paths)
    print(done.stdout[-3000:])
    assert done.returncode == 0
