"""Pole study of the Tau Cell"""

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import figures, garble, post, write

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pole"
sys.path.insert(0, str(ROOT / "tools"))

import pole  # noqa: E402
from response import ResponseError  # noqa: E402

# The hand-solved case: 10 uS and 1 pF at x1, four units of 125 fF, I0 250 nA at 27 C run at 85 C
CONDUCTANCE = 10e-6
CAPACITANCE = 1e-12
MIM = 0.5e-12
POLE_HZ = CONDUCTANCE / (2 * math.pi * CAPACITANCE)
TEMP_C = 85.0
I0 = 250e-9 * (TEMP_C + 273.15) / 300.15
UT = 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19


def sweep():
    """The decks' sweep, 50 points a decade from 10 Hz to 100 MHz."""
    return np.logspace(1, 8, 351)


def write_good(run):
    """The four files of a single pole at x1, as the deck writes them."""
    frequency = sweep()
    omega = 2 * np.pi * frequency
    admittance = CONDUCTANCE + 1j * omega * CAPACITANCE
    write(run / "pole_x.txt", {"frequency": frequency, "gain": 20 * np.log10(np.abs(1 / admittance))})
    write(run / "pole_y.txt", {"frequency": frequency, "conductance": admittance.real,
                               "susceptance": admittance.imag})
    write(run / "pole_mim.txt", {"frequency": frequency, "susceptance": omega * MIM})
    (run / "pole_op.txt").write_text(f"i0_ua = {I0 * 1e6:.6g}\ntemp_c = {TEMP_C:g}\n")


# the hand-solved circuit

def test_hand_solved_circuit_through_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the hand-solved circuit cannot run")
    shutil.copy(CASES / "rc.sp", tmp_path / "rc.sp")
    print(f"running ngspice -b rc.sp in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed with exit {done.returncode}:\n{log}")
    for name in ["pole_x.txt", "pole_y.txt", "pole_mim.txt", "pole_op.txt"]:
        if not (tmp_path / name).is_file():
            pytest.fail(f"ngspice wrote no {name}:\n{log}")

    # check that the injection leaves the operating point of x1 where it was
    levels = dict(re.findall(r"^(x1_dc(?:_injected)?_v) = (\S+)$", log, re.MULTILINE))
    print(f"x1 before and with the injection: {levels}")
    assert set(levels) == {"x1_dc_v", "x1_dc_injected_v"}
    assert levels["x1_dc_v"] == levels["x1_dc_injected_v"]

    done = post("pole", tmp_path)
    assert done.returncode == 0
    values = figures(done)
    ratio = CONDUCTANCE * UT / I0
    print(f"hand: pole {POLE_HZ:.1f} Hz, I0 {I0 * 1e9:.3f} nA, UT {UT * 1e3:.4f} mV, gms UT/I0 {ratio:.5f}")
    assert values["gms_us"] == pytest.approx(10.0, rel=0.005)
    assert values["cx_pf"] == pytest.approx(1.0, rel=0.01)
    assert values["cmim_pf"] == pytest.approx(0.5, rel=0.01)
    assert values["pole_hz"] == pytest.approx(1.5915e6, rel=0.01)
    assert values["pole_from_gms_hz"] == pytest.approx(1.5915e6, rel=0.01)
    assert abs(values["pole_error_pct"]) <= 1.0
    assert values["cx_over_mim"] == pytest.approx(2.0, rel=0.01)
    assert values["gms_per_i0_ut"] == pytest.approx(1.0346, rel=0.005)
    assert ratio == pytest.approx(1.0346, rel=1e-4)


def control_lines(path):
    """The commands of a deck's control block, less comments and the thread setting."""
    text = path.read_text()
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines()
            if line.strip() and not line.startswith("*") and line.strip() != "set num_threads=1"]


def test_stand_in_runs_the_study_commands():
    study = control_lines(ROOT / "designs" / "tau_lpf" / "study" / "pole.sp")
    stand_in = control_lines(CASES / "rc.sp")
    print(f"{len(study)} commands in the study deck, {len(stand_in)} in the stand-in")
    assert stand_in == study


def test_hand_solved_files_without_ngspice(tmp_path):
    write_good(tmp_path)
    values = figures(post("pole", tmp_path))
    print(f"analytic single pole: {values}")
    assert values["gms_us"] == pytest.approx(10.0, rel=1e-6)
    assert values["cx_pf"] == pytest.approx(1.0, rel=1e-4)
    assert values["cmim_pf"] == pytest.approx(0.5, rel=1e-6)

    # exactly 3 dB down lies 0.24 % below the half-power point of a single pole
    assert values["pole_hz"] == pytest.approx(POLE_HZ * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert values["pole_error_pct"] == pytest.approx(100 * (1 / math.sqrt(10 ** 0.3 - 1) - 1), abs=0.1)


# the arithmetic

def test_thermal_voltage():
    assert pole.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert pole.thermal_voltage(-273.14) > 0
    for temp_c in [-273.15, -300, math.nan, math.inf]:
        print(f"{temp_c} C: expecting a refusal")
        with pytest.raises(ResponseError, match="not above absolute zero"):
            pole.thermal_voltage(temp_c)


def test_conductance_is_the_first_point():
    frequency = np.array([10.0, 100.0, 1000.0])
    assert pole.conductance(frequency, [2e-5, 3e-5, 4e-5]) == 2e-5
    assert pole.conductance(frequency, [1e-15, -1.0, -1.0]) == 1e-15
    for first in [0.0, -1e-15, -2e-5]:
        print(f"conductance {first:g} S at 10 Hz: expecting a refusal")
        with pytest.raises(ResponseError, match="not positive"):
            pole.conductance(frequency, [first, 3e-5, 4e-5])


def test_conductance_needs_the_reference_point():
    with pytest.raises(ResponseError, match="not at the reference 10 Hz"):
        pole.conductance([20.0, 200.0], [1e-5, 1e-5])


def test_capacitance_at_and_between_points():
    frequency = sweep()
    susceptance = 2 * np.pi * frequency * 1e-12
    assert pole.capacitance(frequency, susceptance, frequency[200]) == pytest.approx(1e-12, rel=1e-12)
    assert pole.capacitance(frequency, susceptance, 1.234e6) == pytest.approx(1e-12, rel=1e-12)
    assert pole.capacitance(frequency, susceptance, frequency[0]) == pytest.approx(1e-12, rel=1e-12)
    assert pole.capacitance(frequency, susceptance, frequency[-1]) == pytest.approx(1e-12, rel=1e-12)

    # halfway in log frequency between 1 pF and 2 pF reads 1.5 pF
    frequency = np.array([10.0, 100.0])
    susceptance = 2 * np.pi * frequency * np.array([1e-12, 2e-12])
    assert pole.capacitance(frequency, susceptance, math.sqrt(10 * 100)) == pytest.approx(1.5e-12, rel=1e-12)


def test_capacitance_refuses_a_swapped_sign():
    frequency = sweep()
    susceptance = -2 * np.pi * frequency * 1e-12
    with pytest.raises(ResponseError, match="not positive"):
        pole.capacitance(frequency, susceptance, 1.5e6)


@pytest.mark.parametrize("value, refused", [(1e-21, False), (0.0, True), (-1e-21, True)])
def test_capacitance_either_side_of_zero(value, refused):
    frequency = np.array([10.0, 100.0, 1000.0])
    susceptance = 2 * np.pi * frequency * np.array([1e-12, 1e-12, value])
    print(f"{value:g} F at 1000 Hz: {'refused' if refused else 'kept'}")
    if refused:
        with pytest.raises(ResponseError, match="capacitance at 1000 Hz is .* not positive"):
            pole.capacitance(frequency, susceptance, 500.0)
    else:
        assert pole.capacitance(frequency, susceptance, 1000.0) == pytest.approx(1e-21)

    # only the two points around at_hz count
    assert pole.capacitance(frequency, susceptance, 50.0) == pytest.approx(1e-12)


@pytest.mark.parametrize("at_hz, refused", [(9.99, True), (10.0, False), (1000.0, False), (1000.1, True),
                                            (math.nan, True)])
def test_capacitance_only_within_the_sweep(at_hz, refused):
    frequency = np.array([10.0, 100.0, 1000.0])
    susceptance = 2 * np.pi * frequency * 1e-12
    if refused:
        with pytest.raises(ResponseError, match="outside the sweep"):
            pole.capacitance(frequency, susceptance, at_hz)
    else:
        assert pole.capacitance(frequency, susceptance, at_hz) == pytest.approx(1e-12)


def test_pole_from_gms_and_its_error():
    assert pole.pole_from_gms(10e-6, 1e-12) == pytest.approx(1.59155e6, rel=1e-5)
    assert pole.pole_from_gms(1e-30, 1e-30) == pytest.approx(1 / (2 * math.pi))
    for gms, cx in [(0.0, 1e-12), (10e-6, 0.0), (-10e-6, 1e-12), (10e-6, -1e-12)]:
        with pytest.raises(ResponseError, match="must both be positive"):
            pole.pole_from_gms(gms, cx)

    assert pole.error_pct(1.1e6, 1.0e6) == pytest.approx(10.0)
    assert pole.error_pct(0.9e6, 1.0e6) == pytest.approx(-10.0)
    with pytest.raises(ResponseError, match="not positive"):
        pole.error_pct(1.0e6, 0.0)


def test_gms_per_i0_ut():
    # gms of 2 I0/UT reads 2, not 1 or 4
    ut = pole.thermal_voltage(TEMP_C)
    assert ut == pytest.approx(UT, rel=1e-6)
    assert pole.gms_per_i0_ut(2 * I0 / ut, I0, TEMP_C) == pytest.approx(2.0, rel=1e-12)
    assert pole.gms_per_i0_ut(1e-5, 1e-21, 27) > 0
    for i0 in [0.0, -1e-21, math.nan]:
        with pytest.raises(ResponseError, match="not positive"):
            pole.gms_per_i0_ut(1e-5, i0, 27)


@pytest.mark.parametrize("text, message", [
    ("i0_ua = 0.8\ntemp_c = 27\n", None),
    ("temp_c = 27\n", "has no value i0_ua"),
    ("i0_ua = 0.8\n", "has no value temp_c"),
    ("i0_ua = 0.8\ntemp_c = 2x7\n", "not a number"),
    ("i0_ua = inf\ntemp_c = 27\n", "not finite"),
    ("i0_ua: 0.8\ntemp_c = 27\n", "not a 'name = number' line"),
    ("", "is empty"),
])
def test_conditions(tmp_path, text, message):
    path = tmp_path / "pole_op.txt"
    path.write_text(text)
    print(f"{text!r}: expecting {message or 'I0 and the temperature'}")
    if message is None:
        assert pole.conditions(path) == pytest.approx((0.8e-6, 27.0))
    else:
        with pytest.raises(ResponseError, match=message):
            pole.conditions(path)


# damaged inputs

def rename_column(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" susceptance", " reactance").replace(" gain", " gain_db")
    path.write_text("\n".join(lines) + "\n")


def make_nan(path):
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[-1] = "nan"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def drop_i0(path):
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("i0_ua")))


def swap_sign(path):
    columns = {name: values for name, values in zip(["frequency", "susceptance"],
                                                    np.loadtxt(path, skiprows=1, unpack=True))}
    columns["susceptance"] = -columns["susceptance"]
    write(path, columns)


@pytest.mark.parametrize("target, change, message", [
    ("pole_x.txt", lambda path: path.unlink(), "no data file"),
    ("pole_y.txt", lambda path: path.unlink(), "no data file"),
    ("pole_mim.txt", lambda path: path.unlink(), "no data file"),
    ("pole_op.txt", lambda path: path.unlink(), "no operating-point file"),
    ("pole_x.txt", rename_column, "no column gain"),
    ("pole_y.txt", rename_column, "no column susceptance"),
    ("pole_mim.txt", rename_column, "no column susceptance"),
    ("pole_y.txt", garble, "not a number"),
    ("pole_mim.txt", garble, "not a number"),
    ("pole_y.txt", make_nan, "not finite"),
    ("pole_op.txt", drop_i0, "has no value i0_ua"),
    ("pole_mim.txt", swap_sign, "not positive"),
])
def test_damaged_inputs_are_refused(tmp_path, target, change, message):
    write_good(tmp_path)
    good = post("pole", tmp_path)
    assert good.returncode == 0 and len(figures(good)) == 8

    change(tmp_path / target)
    print(f"{target} damaged: expecting '{message}'")
    done = post("pole", tmp_path)
    assert done.returncode == 2
    assert message in done.stderr
    assert not figures(done)
