"""Tables of the symbolic study"""

import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "study"))

import symbolic_tables  # noqa: E402


def record(within=True):
    results = {}
    for tag in symbolic_tables.INPUTS:
        results[tag] = {"pole_hz": 2.0e6, "ac_pole_hz": 2.01e6, "pole_error_pct": -0.5, "gain_db": 0.1,
                        "ac_gain_db": 0.1, "gain_error_db": 1e-5, "within": within,
                        "sensitivities": {"gm_M2": [0.87, 0.17], "gmbs_M2": [0.16, -0.17], "gds_M2": [-0.03, 0.0]},
                        "readable": {"gain": "gm_M4/gm_M1", "pole": "gm_M2/C"}}
    return {"kit": "sky130", "corner": "tt", "results": results}


def folder(tmp_path, skip=None, within=True):
    for name, _, _, corners in symbolic_tables.RUNS:
        for corner in corners:
            if (name, corner) == skip:
                continue
            path = tmp_path / name / "spec" / "symbolic" / corner
            path.mkdir(parents=True)
            (path / "symbolic.json").write_text(json.dumps(record(within)))
    return tmp_path


def test_tables_of_every_run(tmp_path):
    output = tmp_path / "results.rst"
    assert symbolic_tables.write(folder(tmp_path / "runs"), output) == 0
    text = output.read_text()
    print(text[:600])
    rows = [line for line in text.splitlines() if line.split()[1:2] in (["schematic"], ["extracted"])]
    assert len(rows) == 3 * sum(len(corners) for *_, corners in symbolic_tables.RUNS)
    assert "2.0000" in rows[0] and "2.0100" in rows[0] and "-0.50" in rows[0] and rows[0].endswith("yes")
    assert r"\frac{gm_{M4}}{gm_{M1}}" in text
    assert "M2      +0.870    +0.160      -0.030" in text


def test_a_comparison_out_of_bounds_is_counted_and_shown(tmp_path):
    output = tmp_path / "results.rst"
    count = symbolic_tables.write(folder(tmp_path / "runs", within=False), output)
    print(f"{count} comparisons out of bounds")
    assert count == 3 * sum(len(corners) for *_, corners in symbolic_tables.RUNS)
    assert " NO" in output.read_text()


def test_a_missing_run_fails(tmp_path, capsys):
    runs = folder(tmp_path / "runs", skip=("sg13g2_schematic", "slow_hot"))
    assert symbolic_tables.main([str(runs), str(tmp_path / "results.rst")]) == 2
    assert "slow_hot/symbolic.json" in capsys.readouterr().err


def test_a_run_lacking_an_input_fails(tmp_path):
    runs = folder(tmp_path / "runs")
    path = runs / "sky130_extracted" / "spec" / "symbolic" / "tt" / "symbolic.json"
    data = json.loads(path.read_text())
    del data["results"]["6u4"]
    path.write_text(json.dumps(data))
    with pytest.raises(symbolic_tables.TableError, match="no result at input DC 6u4"):
        symbolic_tables.write(runs, tmp_path / "results.rst")
