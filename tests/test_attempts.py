"""SG13G2 study runner: reading signoff sim, the table and the chosen variant"""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "study"))

import attempts  # noqa: E402

CASE = ROOT / "tests" / "cases" / "attempts"
OUTPUT = (CASE / "sim_output.txt").read_text()


def test_figures_and_offsets_of_a_recorded_run():
    figures = attempts.parse(OUTPUT, ["ac", "tune"], ["tt", "fast_hot", "slow_hot"], CASE / "spec")
    assert figures["tt"] == {"ac.fc_hz": 9.9944e5, "ac.gain_10hz_db": 0.80964, "tune.fc_min_hz": 4912.0,
                             "tune.fc_max_hz": 2.717e6}
    assert figures["fast_hot"]["tune.none"] is None
    assert figures["fast_hot"]["tune.lowest_offset_db"] == 17.66
    assert figures["fast_hot"]["tune.highest_offset_db"] == -4.50
    assert figures["slow_hot"] == {"ac.fc_hz": 9.3362e5, "ac.gain_10hz_db": 0.14253, "tune.fc_min_hz": 3581.1,
                                   "tune.highest_offset_db": -3.29}


def test_table_names_the_offset_that_stopped_a_cutoff():
    figures = attempts.parse(OUTPUT, ["ac", "tune"], ["tt", "fast_hot", "slow_hot"], CASE / "spec")
    assert attempts.cell(figures["fast_hot"], "tune.fc_min_hz", 1e-3, "tune.lowest_offset_db") == "none, gain +17.7 dB"
    assert attempts.cell(figures["slow_hot"], "tune.fc_max_hz", 1e-6, "tune.highest_offset_db") == "none, gain -3.3 dB"
    assert attempts.cell(figures["slow_hot"], "tune.fc_min_hz", 1e-3, "tune.lowest_offset_db") == "3.58"
    assert attempts.cell(figures["tt"], "dcin.gain_change_db") == "not run"


@pytest.mark.parametrize("damage", ["garbled_value", "missing_corner", "missing_bench"])
def test_damaged_output_fails(damage):
    output, corners, benches = OUTPUT, ["tt", "fast_hot"], ["ac", "tune"]
    if damage == "garbled_value":
        output = output.replace("fc_hz=9.9944e+05", "fc_hz=about 1 MHz")
    elif damage == "missing_corner":
        corners = ["tt", "fast_cold"]
    elif damage == "missing_bench":
        benches = ["ac", "tune", "dcin"]
    with pytest.raises(SystemExit):
        attempts.parse(output, benches, corners, CASE / "spec")


def test_layout_variant_is_the_sg13g2_design():
    sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
    import cells
    variants = json.loads((ROOT / "designs" / "tau_lpf" / "study" / "sg13g2_variants.json").read_text())
    assert attempts.sizes(variants, "layout") == cells.SIZES["sg13g2"]
    settings = (ROOT / "designs" / "tau_lpf" / "benches" / "sg13g2.sp").read_text()
    for key, value in {**variants["kit_first"]["settings"], **variants["layout"]["settings"]}.items():
        # the recorded runs held IOUT at a level; the benches now drive a diode load instead
        if key == "out_level":
            assert ".param out_level" not in settings
            continue
        assert f".param {key} = {value}\n" in settings
