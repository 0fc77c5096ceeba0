"""Parser and table of the sizing study's exploration runs"""

import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "explore" / "L2_tt.txt"
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "study"))

import explore  # noqa: E402


def test_reads_a_real_run():
    result = explore.parse(CASE.read_text())
    gains = list(result["gain"].values())
    print(f"fc {result['fc']:.0f} Hz, gain change {max(gains) - min(gains):.2f} dB")
    assert result["fc"] == pytest.approx(1.00003e6)
    assert len(gains) == 9
    assert max(gains) - min(gains) == pytest.approx(1.01, abs=0.005)


@pytest.mark.parametrize("damage", ["no_ac", "failed_measure", "short_sweep", "no_tune"])
def test_refuses_a_damaged_run(damage):
    lines = CASE.read_text().splitlines()
    if damage == "no_ac":
        lines = [line for line in lines if not line.startswith("AC ")]
    elif damage == "failed_measure":
        lines = [line.replace("fc=716818", "fc=") for line in lines]
    elif damage == "short_sweep":
        lines = [line for line in lines if not line.startswith("GAIN iin=6.4e-06")]
    elif damage == "no_tune":
        lines = [line for line in lines if not line.startswith("TUNE low")]
    with pytest.raises(ValueError):
        explore.parse("\n".join(lines))


def test_table_line_from_results(tmp_path):
    result = explore.parse(CASE.read_text())
    (tmp_path / "L2").mkdir()
    (tmp_path / "L2" / "results.json").write_text(json.dumps({"i0": 744.9e-9, "results": {"tt": result}}))
    line = explore.table(tmp_path).splitlines()[-1]
    print(line)
    assert line.startswith("L2 tt 744.9 1.000 1.01 ")
