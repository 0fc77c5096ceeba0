"""Progress lines of make test"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def configurations():
    """The CONFIGS list of the Makefile, in order."""
    found = re.search(r"^CONFIGS = ((?:.*\\\n)*.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile has no CONFIGS list"
    return found.group(1).replace("\\\n", " ").split()


@pytest.fixture
def run(tmp_path):
    """A function that runs make test on a copy of the Makefile, where every command is a stand-in that prints its
    arguments, and returns the exit status and the output lines."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    tree, tools = tmp_path / "tree", tmp_path / "bin"
    tree.mkdir()
    tools.mkdir()
    shutil.copy2(ROOT / "Makefile", tree / "Makefile")

    # write the stand-ins for Python and signoff
    python = tools / "python"
    python.write_text('#!/bin/sh\necho "python $*"\n')
    signoff = tools / "signoff"
    signoff.write_text('#!/bin/sh\necho "signoff $*"\n[ "$2" != "$FAIL_ON" ]\n')
    for stand_in in (python, signoff):
        stand_in.chmod(0o755)

    def make(fail_on=""):
        environment = {name: value for name, value in os.environ.items()
                       if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        environment.update(PATH=f"{tools}{os.pathsep}{environment['PATH']}", FAIL_ON=fail_on)
        done = subprocess.run(["make", "-C", str(tree), "--no-print-directory", "test", f"PYTHON={python}"],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment,
                              timeout=120)
        print(f"make test exited with {done.returncode}:\n{done.stdout.strip()}")
        return done.returncode, done.stdout.splitlines(), python

    return make


def test_every_long_step_is_announced_before_it_starts(run):
    status, lines, python = run()
    assert status == 0
    configs = configurations()
    assert "examples/mirror/mirror.toml" in configs and len(configs) >= 5

    # unit tests and own checks
    start = lines.index(f"make: unit tests start ({python} -m pytest)")
    assert lines[start + 1:start + 3] == [f"{python} -m pytest", "python -m pytest"]
    start = lines.index("make: own layout checks start (tools/rings.py, tools/capm.py, tools/sg13g2_rules.py)")
    assert lines[start + 1].startswith(f"{python} tools/rings.py")

    # each configuration in turn: announced, run, timed
    runs = [line for line in lines if "signoff" in line and "rings.py" not in line and "capm.py" not in line]
    assert len(runs) == 3 * len(configs)
    for index, config in enumerate(configs):
        announced, ran, took = runs[3 * index:3 * index + 3]
        assert announced == f"make: signoff run {config} starts"
        assert ran == f"signoff run {config}"
        assert re.fullmatch(rf"make: signoff run {re.escape(config)} took \d+ s", took)


def test_failed_signoff_run_stops_make_before_the_next_configuration(run):
    configs = configurations()
    status, lines, _ = run(fail_on=configs[1])
    assert status != 0
    assert f"make: signoff run {configs[0]} starts" in lines and f"signoff run {configs[1]}" in lines
    assert not any(line.startswith(f"make: signoff run {configs[1]} took") for line in lines)
    assert f"make: signoff run {configs[2]} starts" not in lines
