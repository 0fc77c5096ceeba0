"""Command benches"""

import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "benches"))

import command  # noqa: E402

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "b = $&v(b)" > b.txt
.endc
.end
"""


@pytest.fixture
def start_up(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_a_missing_variable_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(command.BenchError, match="SIGNOFF_DIR is not set"):
        command.given("SIGNOFF_DIR")


def test_a_good_deck_runs_on_one_thread(start_up):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    log = command.simulate(start_up, GOOD, "divider")
    print(log.read_text()[-300:])
    assert float((start_up / "b.txt").read_text().split("=")[1]) == pytest.approx(0.5, rel=1e-9)
    init = (start_up / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1" and "set num_threads=4" not in init and "set ngbehavior=hsa" in init


@pytest.mark.parametrize("line", ["X1 a b nosuch", "R3 b 0 {undefined_value}"], ids=["subckt", "parameter"])
def test_a_deck_with_an_error_stops(start_up, line):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(command.BenchError, match="ngspice exited") as error:
        command.simulate(start_up, GOOD.replace("R2 b 0 1k", f"R2 b 0 1k\n{line}"), "broken")
    print(error.value)


def test_a_missing_start_up_file_stops(start_up, monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(command.BenchError, match="no start-up file"):
        command.simulate(start_up, GOOD, "divider")


def test_the_error_pattern_reads_ngspice_lines():
    for line in ["Error: unknown subckt: x1 a b nosuch", "Unable to open file", "could not find a valid modelname",
                 "doAnalyses: TRAN:  Timestep too small", "ERROR: no such vector gain"]:
        assert command.FAILED.search(line), line
    for line in ["Note: Compatibility modes selected: hs a", "No. of Data Rows : 1"]:
        assert not command.FAILED.search(line), line
