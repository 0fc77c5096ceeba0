"""Leak tracking runs of the PB compensations"""

import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "leak_tracking" / "tt_125.txt"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DIODE_MODEL = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__diode_pw2nd_05v5.model.spice"
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "study"))

import leak_tracking  # noqa: E402


@pytest.mark.parametrize("damage", [None, "garbled", "missing", "negative"])
def test_reads_a_run_and_refuses_a_damaged_one(damage):
    text = CASE.read_text()
    # break one line, drop one value or turn a leak around
    if damage == "garbled":
        text = text.replace("diode = 7.264435e-10", "diode = 7.2644 35e-10")
    elif damage == "missing":
        text = text.replace("replica = 7.433023e-10\n", "")
    elif damage == "negative":
        text = text.replace("loop_x = 9.290153e-10", "loop_x = -9.290153e-10")
    if damage:
        assert text != CASE.read_text()
        with pytest.raises(ValueError):
            leak_tracking.parse(text)
        return
    values = leak_tracking.parse(text)
    assert set(values) == leak_tracking.EXPECTED
    assert values["loops"] == pytest.approx(1.829581e-9)
    assert values["diode"] == pytest.approx(7.264435e-10)


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_greatest_value_is_picked_in_either_order(values, key):
    assert leak_tracking.greatest(values) == key


@pytest.mark.parametrize("ratios, key", [({"a": 1.1, "b": 0.8}, "b"), ({"a": 0.8, "b": 1.1}, "a"),
                                         ({"a": 1.3, "b": 0.9}, "a"), ({"a": 0.9, "b": 1.3}, "b")])
def test_worst_stray_counts_both_directions(ratios, key):
    assert leak_tracking.worst(ratios) == key


@pytest.mark.parametrize("strays, name", [({"replica": 1.02, "diode": 1.5}, "replica"),
                                          ({"replica": 1.5, "diode": 1.02}, "diode"),
                                          ({"replica": 1.020, "diode": 1.021}, None)])
def test_closer_compensation_is_named_in_either_order(strays, name):
    assert leak_tracking.closer(strays) == name


@pytest.mark.parametrize("wide", ["replica", "diode"])
def test_widest_corner_spread_is_found_for_any_figure(wide):
    # spread one figure by 10 % and another by 1 % over the corners
    narrow = "diode" if wide == "replica" else "replica"
    results = {}
    for index, corner in enumerate(leak_tracking.CORNERS):
        values = {name: 1e-12 for name in leak_tracking.EXPECTED}
        if index == 0:
            values[wide] = 1.1e-12
            values[narrow] = 1.01e-12
        results[leak_tracking.label(corner, 27)] = values
    assert leak_tracking.spread(results, 27) == pytest.approx(0.1)


def test_diode_at_nominal_temperature_matches_its_saturation_current(tmp_path):
    # read the saturation currents and the nominal temperature of the model
    model = DIODE_MODEL.read_text()
    found = {name: re.findall(rf"^\+ {name} = (\S+)", model, re.M) for name in ("js", "jsw", "tref")}
    assert all(len(values) == 1 for values in found.values()), found
    js, jsw = float(found["js"][0]), float(found["jsw"][0])
    nominal = int(float(found["tref"][0]))
    assert nominal == 30

    # read the drawn geometry from the deck
    line = re.findall(r"^XD0 vss pb_diode sky130_fd_pr__diode_pw2nd_05v5 area=(\S+) perim=(\S+)$",
                      leak_tracking.DECK.read_text(), re.M)
    assert len(line) == 1
    area, perimeter = (float(value) for value in line[0])

    # run the deck once at tt and compare with the hand figure
    values, _ = leak_tracking.run(tmp_path, "tt", nominal)
    expected = js * area + jsw * perimeter
    assert values["diode"] == pytest.approx(expected, rel=0.03)
