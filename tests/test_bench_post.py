"""Post scripts of the filter benches"""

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
CASES = ROOT / "tests" / "cases" / "wrdata"
sys.path.insert(0, str(ROOT / "tools"))

import response  # noqa: E402
from response import ResponseError  # noqa: E402

# Half-power point of two equal real poles, from (1 + x^2)^2 = 2
EQUAL_POLES = math.sqrt(math.sqrt(2) - 1)

# Exactly 3 dB down, which lies 0.19 % below the half-power point
EQUAL_POLES_3DB = math.sqrt(10 ** 0.15 - 1)

F0 = 100e3
STEP = 10e-9


def two_pole(pole_hz, gain_db=0.0, start=10.0, stop=10e6, per_decade=50):
    """Frequencies and gain in dB of two equal real poles."""
    points = round(per_decade * math.log10(stop / start)) + 1
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return frequency, gain_db - 20 * np.log10(1 + (frequency / pole_hz) ** 2)


def write_ac(path, pole_hz, gain_db=0.0):
    frequency, gain = two_pole(pole_hz, gain_db)
    write(path, {"frequency": frequency, "gain": gain})


def tone(amplitudes, periods=7, offset=0.3):
    """Time and samples of a periodic signal at F0 with the given harmonic amplitudes, on the STEP grid."""
    time = np.arange(round(periods / (F0 * STEP)) + 1) * STEP
    signal = np.full_like(time, offset)
    for order, amplitude in enumerate(amplitudes, 1):
        signal += amplitude * np.sin(2 * np.pi * order * F0 * time + 0.4 * order)
    return time, signal


def hand_thd_db(amplitudes):
    return 20 * math.log10(math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0])


def ngspice(deck, folder, *outputs):
    """Run a deck in batch mode in folder and return its log, failing on any error or a missing output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the comparison cannot run")
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice -b on {deck.splitlines()[0]}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed with exit {done.returncode}:\n{log}")
    for name in outputs:
        if not (folder / name).is_file():
            pytest.fail(f"ngspice wrote no {name}:\n{log}")
    return log


# wrdata format

def test_committed_case_is_what_ngspice_writes(tmp_path):
    written = sorted(path.name for path in CASES.glob("*.txt"))
    ngspice((CASES / "probe.sp").read_text(), tmp_path, *written)
    for name in written:
        print(f"{name}: {len((CASES / name).read_text().splitlines())} lines")
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"ngspice now writes {name} differently"


def test_columns_are_read_by_name():
    first = (CASES / "ac.txt").read_text().splitlines()[0]
    print(f"header: '{first}'")
    assert first.split() == ["frequency", "gain", "phase"]

    columns = response.read(CASES / "ac.txt", ["phase", "frequency", "gain"])
    assert len(columns["frequency"]) == 51
    assert columns["frequency"][0] == 10.0 and columns["frequency"][-1] == 1e6
    assert columns["gain"][0] == pytest.approx(-60.0, abs=1e-3)
    assert columns["phase"][-1] == pytest.approx(-math.pi, abs=0.1)

    transient = response.read(CASES / "tran.txt", ["iout", "time"])
    print(f"tran.txt: {len(transient['time'])} samples, last at {transient['time'][-1]:g} s")
    assert np.allclose(np.diff(transient["time"]), 1e-6)


def test_committed_response_gives_the_hand_cutoff():
    columns = response.read(CASES / "ac.txt", ["frequency", "gain"])
    found = response.cutoff(columns["frequency"], columns["gain"])
    hand = 5e3 * EQUAL_POLES
    print(f"ac.txt, 10 points a decade: cutoff {found:.1f} Hz against {hand:.1f} Hz from the closed form")
    assert found == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("complex", "i\\(vload\\) appears more than once"),
    ("unscaled", "frequency appears more than once"),
    ("unnamed", "no header of vector names"),
])
def test_other_wrdata_forms_are_refused(case, message):
    print(f"{case}.txt: {(CASES / f'{case}.txt').read_text().splitlines()[0]}")
    with pytest.raises(ResponseError, match=message):
        response.read(CASES / f"{case}.txt", ["frequency", "gain"])


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    (" frequency gain\n", "a header and no data"),
    (" frequency gain\n 1.0e+01 -6.0e+01\n 2.0e+01\n", ":3: 1 values under 2 names"),
    (" frequency gain\n 1.0e+01 -6.0e+01\n 2.0e+01 -6.O1e+01\n", ":3: not a number"),
    (" frequency gain\n 1.0e+01 nan\n", ":2: a value that is not finite"),
    (" frequency phase\n 1.0e+01 0.0\n", "no column gain \\(the header holds frequency, phase\\)"),
])
def test_bad_files_are_refused(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    print(f"{text!r}: expecting '{message}'")
    with pytest.raises(ResponseError, match=message):
        response.read(path, ["frequency", "gain"])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ResponseError, match="no data file"):
        response.read(tmp_path / "ac.txt", ["frequency", "gain"])


# cutoff

def test_cutoff_of_two_equal_poles():
    frequency, gain = two_pole(5e3, gain_db=12.0)
    found = response.cutoff(frequency, gain)
    print(f"poles at 5 kHz: cutoff {found:.1f} Hz, half-power point {5e3 * EQUAL_POLES:.1f} Hz, "
          f"3 dB point {5e3 * EQUAL_POLES_3DB:.1f} Hz")
    assert found == pytest.approx(5e3 * EQUAL_POLES, rel=0.005)
    assert found == pytest.approx(5e3 * EQUAL_POLES_3DB, rel=1e-3)


def test_reference_inside_the_band_reads_wrong():
    # Poles at 15.5 kHz, the lowest setting of DR1: 3 dB down already at 10 kHz
    pole = 15.5e3
    frequency, gain = two_pole(pole)
    right = response.cutoff(frequency, gain)
    inside = frequency >= 9.99e3
    wrong = response.cutoff(frequency[inside], gain[inside], reference_hz=10e3)
    print(f"poles at 15.5 kHz: cutoff {right:.0f} Hz against 10 Hz, {wrong:.0f} Hz against 10 kHz")
    assert right == pytest.approx(pole * EQUAL_POLES, rel=0.005)
    assert right < 10e3
    assert wrong > 1.4 * right

    # the reference is the first point, so a response that starts inside the band is refused
    with pytest.raises(ResponseError, match="starts at 10000 Hz, not at the reference 10 Hz"):
        response.cutoff(frequency[inside], gain[inside])


@pytest.mark.parametrize("change, message", [
    ("nan", "not finite"),
    ("falling_frequency", "not positive and rising"),
    ("repeated_frequency", "not positive and rising"),
    ("unequal", "against"),
    ("one_point", "two points or more"),
    ("never_falls", "never falls 3 dB"),
    ("starts_high", "not at the reference 10 Hz"),
])
def test_cutoff_refuses_bad_data(change, message):
    frequency, gain = two_pole(5e3)
    if change == "nan":
        gain[40] = np.nan
    elif change == "falling_frequency":
        frequency[[30, 31]] = frequency[[31, 30]]
    elif change == "repeated_frequency":
        frequency[31] = frequency[30]
    elif change == "unequal":
        gain = gain[:-1]
    elif change == "one_point":
        frequency, gain = frequency[:1], gain[:1]
    elif change == "never_falls":
        frequency, gain = frequency[:120], gain[:120]
    elif change == "starts_high":
        frequency, gain = frequency[1:], gain[1:]
    print(f"{change}: expecting '{message}'")
    with pytest.raises(ResponseError, match=message):
        response.cutoff(frequency, gain)


def test_cutoff_against_ngspice(tmp_path):
    pole = 4e3
    capacitance = 1 / (2 * math.pi * 10e3 * pole)
    deck = f"""two buffered RC poles
vin in 0 dc 0 ac 1
r1 in n1 10k
c1 n1 0 {capacitance:.6e}
e1 b1 0 n1 0 1
r2 b1 n2 10k
c2 n2 0 {capacitance:.6e}
e2 b2 0 n2 0 1
rout b2 load 1k
vload load 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 10meg
let gain = db(i(vload))
wrdata ac.txt gain
.endc
.end
"""
    ngspice(deck, tmp_path, "ac.txt")
    done = post("ac", tmp_path)
    assert done.returncode == 0
    values = figures(done)
    hand = pole * EQUAL_POLES
    print(f"ngspice: cutoff {values['fc_hz']:.1f} Hz against {hand:.1f} Hz from the closed form")
    assert values["fc_hz"] == pytest.approx(hand, rel=0.01)
    assert values["gain_10hz_db"] == pytest.approx(-60.0, abs=0.01)


# ac

def test_ac_prints_cutoff_and_gain(tmp_path):
    write_ac(tmp_path / "ac.txt", 1.554e6, gain_db=-3.5)
    values = figures(post("ac", tmp_path))
    assert set(values) == {"fc_hz", "gain_10hz_db"}
    assert values["fc_hz"] == pytest.approx(1.554e6 * EQUAL_POLES, rel=0.005)
    assert values["gain_10hz_db"] == pytest.approx(-3.5, abs=1e-6)


# tune

def write_tune(run, low_offset_db, high_offset_db):
    write_ac(run / "tune_ref.txt", 1.554e6, gain_db=-2.0)
    write_ac(run / "tune_low.txt", 9e3, gain_db=-2.0 + low_offset_db)
    write_ac(run / "tune_high.txt", 4e6, gain_db=-2.0 + high_offset_db)


@pytest.mark.parametrize("offset", [2.9, -2.9])
def test_tune_prints_settings_within_3db(tmp_path, offset):
    write_tune(tmp_path, offset, offset)
    done = post("tune", tmp_path)
    assert done.returncode == 0
    values = figures(done)
    assert set(values) == {"fc_min_hz", "fc_max_hz"}
    assert values["fc_min_hz"] == pytest.approx(9e3 * EQUAL_POLES, rel=0.005)
    assert values["fc_max_hz"] == pytest.approx(4e6 * EQUAL_POLES, rel=0.005)
    assert "note:" not in done.stdout


def test_tune_prints_each_settings_gain_offset(tmp_path):
    # the curves are flat below their poles, so the offsets are the gains given
    write_tune(tmp_path, 0.5, -1.25)
    done = post("tune", tmp_path)
    assert done.returncode == 0
    assert "gain at 10 Hz of the lowest setting: +0.50 dB from the 1 MHz setting's" in done.stdout
    assert "gain at 10 Hz of the highest setting: -1.25 dB from the 1 MHz setting's" in done.stdout


@pytest.mark.parametrize("offset, side", [(3.1, "above"), (-3.1, "below")])
def test_tune_withholds_settings_past_3db(tmp_path, offset, side):
    # one setting past the window at a time, the other inside it
    write_tune(tmp_path, offset, 0.0)
    done = post("tune", tmp_path)
    assert done.returncode == 0
    assert set(figures(done)) == {"fc_max_hz"}
    assert f"note: the lowest setting's gain at 10 Hz is 3.10 dB {side}" in done.stdout

    write_tune(tmp_path, 0.0, offset)
    done = post("tune", tmp_path)
    assert done.returncode == 0
    assert set(figures(done)) == {"fc_min_hz"}
    assert f"note: the highest setting's gain at 10 Hz is 3.10 dB {side}" in done.stdout


# dcin

DCIN_GAINS = [2.0, 0.4, -0.5, 1.0, 0.2, -0.1, 0.7, 0.3]
DCIN_POLES = [1.3e6, 1.0e6, 1.1e6, 0.9e6, 1.05e6, 1.2e6, 1.0e6, 0.95e6]


def write_dcin(run, gains, poles):
    for step, (gain, pole) in enumerate(zip(gains, poles)):
        write_ac(run / f"dcin_{step}.txt", pole, gain)


@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_dcin_spreads(tmp_path, order):
    gains, poles = DCIN_GAINS, DCIN_POLES
    if order == "largest_last":
        gains, poles = gains[::-1], poles[::-1]
    write_dcin(tmp_path, gains, poles)
    done = post("dcin", tmp_path)
    assert done.returncode == 0
    values = figures(done)
    print(f"{order}: {values}")
    assert set(values) == {"gain_change_db", "fc_change_pct"}
    assert values["gain_change_db"] == pytest.approx(2.5, abs=1e-6)
    # against the lowest cutoff: 100 * (1.3 - 0.9) / 0.9
    assert values["fc_change_pct"] == pytest.approx(44.444, abs=0.05)


def test_dcin_needs_eight_steps(tmp_path):
    write_dcin(tmp_path, DCIN_GAINS[:7], DCIN_POLES[:7])
    done = post("dcin", tmp_path)
    assert done.returncode != 0
    assert "7 input DC steps" in done.stderr and "fewer than the 8 needed" in done.stderr
    assert not figures(done)


@pytest.mark.parametrize("rename, message", [("dcin_8.txt", "not 0 to 7 without a gap"),
                                             ("dcin_03.txt", "is not named dcin_<step>.txt")])
def test_dcin_refuses_a_gap_or_odd_name(tmp_path, rename, message):
    write_dcin(tmp_path, DCIN_GAINS, DCIN_POLES)
    (tmp_path / "dcin_3.txt").rename(tmp_path / rename)
    done = post("dcin", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done)


# thd

def write_thd(run, time, signal):
    write(run / "thd.txt", {"time": time, "iout": signal})


def test_thd_of_known_harmonics(tmp_path):
    amplitudes = [1.0, 0.01, 0.003]
    write_thd(tmp_path, *tone(amplitudes))
    values = figures(post("thd", tmp_path, "--f0", "100e3"))
    hand = hand_thd_db(amplitudes)
    print(f"A1 1, A2 0.01, A3 0.003: {values['thd_db']:.3f} dB against {hand:.3f} dB from the closed form")
    assert values["thd_db"] == pytest.approx(hand, abs=0.05)


@pytest.mark.parametrize("target", [-39.9, -40.1])
def test_thd_either_side_of_the_limit(tmp_path, target):
    second = 10 ** (target / 20)
    amplitudes = [2e-6, 2e-6 * second * 0.8, 2e-6 * second * 0.6]
    write_thd(tmp_path, *tone(amplitudes))
    found = figures(post("thd", tmp_path, "--f0", "100e3"))["thd_db"]
    print(f"target {target} dB: read {found:.3f} dB")
    assert found == pytest.approx(target, abs=0.01)
    assert (found <= -40) == (target <= -40)


def test_thd_takes_the_last_periods_only(tmp_path):
    # Clip the first two of seven periods hard, so any sample taken from them shows
    amplitudes = [1.0, 0.01]
    time, signal = tone(amplitudes)
    start = time < 2 / F0
    signal[start] = np.clip(signal[start], -0.2, 0.2)
    write_thd(tmp_path, time, signal)

    last = figures(post("thd", tmp_path, "--f0", "100e3", "--periods", "5"))["thd_db"]
    whole = figures(post("thd", tmp_path, "--f0", "100e3", "--periods", "7"))["thd_db"]
    print(f"last 5 periods {last:.3f} dB, all 7 {whole:.3f} dB, hand {hand_thd_db(amplitudes):.3f} dB")
    assert last == pytest.approx(hand_thd_db(amplitudes), abs=0.01)
    assert whole > last + 6


@pytest.mark.parametrize("change, periods, message", [
    ("short", 5, "5 periods of 100000 Hz need 5e-05 s, but the transient spans 4e-05 s"),
    ("nan", 5, "not finite"),
    ("flat", 5, "constant over the last 5 periods"),
    ("no_fundamental", 5, "the fundamental has no amplitude"),
    ("uneven", 5, "the time grid is not uniform"),
    ("fraction", 5, "not a whole number"),
    ("zero_periods", 0, "whole number of one or more"),
])
def test_thd_refuses_bad_transients(tmp_path, change, periods, message):
    time, signal = tone([1.0, 0.01])
    if change == "short":
        time, signal = tone([1.0, 0.01], periods=4)
    elif change == "nan":
        signal[-100] = np.nan
    elif change == "flat":
        signal[:] = 0.25
    elif change == "no_fundamental":
        time, signal = tone([0.0, 0.01, 0.003])
    elif change == "uneven":
        time[-300:] += 1e-3 * STEP
    elif change == "fraction":
        time, signal = time[:-1] * (1000.5 / 1000), signal[:-1]
    print(f"{change}: expecting '{message}'")
    with pytest.raises(ResponseError, match=message):
        response.thd_db(response.harmonics(time, signal, F0, periods))


def test_thd_grid_allows_the_printed_rounding(tmp_path):
    # A step of 1/3 ns, which nine printed digits cannot hold, at 1000 steps a period of 300 kHz
    f0 = 300e3
    time = np.arange(5 * 1000 + 1) / (1000 * f0)
    signal = np.sin(2 * np.pi * f0 * time) + 0.01 * np.sin(4 * np.pi * f0 * time)
    write_thd(tmp_path, time, signal)

    printed = response.read(tmp_path / "thd.txt", ["time"])["time"]
    steps = np.diff(printed)
    spread = np.max(np.abs(steps / steps.mean() - 1))
    print(f"printed steps spread by {spread:.2e} of the step")
    assert spread > response.STEP_TOLERANCE

    done = post("thd", tmp_path, "--f0", "300e3")
    assert done.returncode == 0
    assert figures(done)["thd_db"] == pytest.approx(-40.0, abs=0.01)


def test_thd_against_ngspice_fourier(tmp_path):
    # y = x + 0.05 x^2 + 0.02 x^3: A1 1.015, A2 0.025, A3 0.005 (in mA)
    deck = """polynomial distortion
vin in 0 sin(0 1 100k)
bout 0 out i = 1e-3 * (v(in) + 0.05 * v(in) * v(in) + 0.02 * v(in) * v(in) * v(in))
rout out load 1k
vload load 0 0
.control
set num_threads=1
set nfreqs=10
set wr_singlescale
set wr_vecnames
tran 10n 50u
fourier 100k i(vload)
linearize i(vload)
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
"""
    log = ngspice(deck, tmp_path, "thd.txt")
    theirs = fourier_thd_db(log)
    ours = figures(post("thd", tmp_path, "--f0", "100e3", "--periods", "5"))["thd_db"]
    hand = hand_thd_db([1.015, 0.025, 0.005])
    print(f"thd: script {ours:.3f} dB, ngspice fourier {theirs:.3f} dB, hand {hand:.3f} dB")
    assert ours == pytest.approx(theirs, abs=0.5)
    assert ours == pytest.approx(hand, abs=0.05)


def test_ngspice_fourier_sums_harmonics_2_to_9(tmp_path):
    # Put 1 % at the second harmonic and 10 % at the ninth: the sum of both is 10.05 %, the second alone 1 %
    deck = """ninth harmonic
v1 a 0 sin(0 1 100k)
v2 b a sin(0 0.01 200k)
v9 c b sin(0 0.1 900k)
rout c load 1k
vload load 0 0
.control
set num_threads=1
set nfreqs=10
set wr_singlescale
set wr_vecnames
tran 10n 50u
fourier 100k i(vload)
linearize i(vload)
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
"""
    log = ngspice(deck, tmp_path, "thd.txt")
    theirs = fourier_thd_db(log)
    ours = figures(post("thd", tmp_path, "--f0", "100e3"))["thd_db"]
    hand = 20 * math.log10(math.hypot(0.01, 0.1))
    print(f"ninth harmonic: script {ours:.3f} dB, ngspice fourier {theirs:.3f} dB, hand {hand:.3f} dB")
    assert theirs == pytest.approx(hand, abs=0.05)
    assert ours == pytest.approx(hand, abs=0.05)


def fourier_thd_db(log):
    """The THD that ngspice's fourier printed, in dB, after checking that it used harmonics 0 to 9."""
    match = re.search(r"Fourier analysis for i\(vload\):\s*No\. Harmonics: (\d+), THD: ([0-9.eE+-]+) %", log)
    if not match:
        pytest.fail(f"no Fourier analysis of i(vload) in the ngspice log:\n{log}")
    assert int(match[1]) == 10
    return 20 * math.log10(float(match[2]) / 100)


# command line

def test_tune_prints_no_cutoff_for_a_setting_that_never_falls(tmp_path):
    write_tune(tmp_path, 0.0, 0.0)
    write_ac(tmp_path / "tune_high.txt", 40e6, gain_db=-2.0)
    done = post("tune", tmp_path)
    assert done.returncode != 0
    assert "never falls 3 dB" in done.stderr
    assert not figures(done)


def test_signoff_dir_must_be_set(tmp_path):
    done = post("ac", None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    done = post("ac", tmp_path / "nowhere")
    assert done.returncode != 0
    assert "not a folder" in done.stderr


def write_good(command, run):
    """Good data for a subcommand, and its extra arguments."""
    if command == "ac":
        write_ac(run / "ac.txt", 1.554e6)
    elif command == "tune":
        write_tune(run, 0.0, 0.0)
    elif command == "dcin":
        write_dcin(run, DCIN_GAINS, DCIN_POLES)
    elif command == "thd":
        write_thd(run, *tone([1.0, 0.01]))
        return ["--f0", "100e3"]
    return []


def rename_column(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" gain", " gain_db").replace(" iout", " vout")
    path.write_text("\n".join(lines) + "\n")


FAULTS = {
    "missing": (lambda path: path.unlink(), "no data file"),
    "garbled": (garble, "not a number"),
    "no_column": (rename_column, "no column"),
    "empty": (lambda path: path.write_text(""), "is empty"),
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("command, target", [("ac", "ac.txt"), ("tune", "tune_ref.txt"), ("tune", "tune_high.txt"),
                                             ("dcin", "dcin_7.txt"), ("thd", "thd.txt")])
def test_every_subcommand_fails_on_bad_data(tmp_path, command, target, fault):
    extra = write_good(command, tmp_path)
    good = post(command, tmp_path, *extra)
    assert good.returncode == 0 and figures(good)

    change, message = FAULTS[fault]
    change(tmp_path / target)
    done = post(command, tmp_path, *extra)
    if command == "dcin" and fault == "missing":
        message = "fewer than the 8 needed"
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done)


def test_figure_names_match_the_specification(tmp_path):
    limits = (ROOT / "signoff" / "tau_lpf_sky130.limits.toml").read_text()
    wanted = set(re.findall(r'figure = "((?:ac|tune|dcin|thd)\.\w+)"', limits))
    printed = set()
    for command in ["ac", "tune", "dcin", "thd"]:
        run = tmp_path / command
        run.mkdir()
        printed |= {f"{command}.{name}" for name in figures(post(command, run, *write_good(command, run)))}
    print(f"rows read {sorted(wanted)}, the scripts print {sorted(printed)}")
    assert wanted and wanted <= printed
