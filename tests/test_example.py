"""The example configuration of the README"""

import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "examples" / "mirror"


def test_the_example_builds_its_views(tmp_path):
    done = subprocess.run([sys.executable, str(EXAMPLE / "build.py"), "--kit", "sky130", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout)
    assert done.returncode == 0
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file()) == \
        ["gds/my_mirror.gds", "spice/my_mirror.spice"]


def test_the_example_configuration_has_a_row_a_bench_and_three_corners():
    config = tomllib.loads((EXAMPLE / "mirror.toml").read_text())
    benches = {bench["name"] for bench in config["bench"]}
    assert all(row["figure"].split(".")[0] in benches for row in config["spec"])
    assert [corner["name"] for corner in config["corner"]][0] == "tt" and len(config["corner"]) == 3


def test_make_test_signs_the_example_off():
    makefile = (ROOT / "Makefile").read_text()
    assert "examples/mirror/mirror.toml" in makefile and "examples/mirror/build.py" in makefile
