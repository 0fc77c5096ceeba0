"""Output noise, distortion sweep and dynamic range"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

from conftest import write

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "tools"))

import noise  # noqa: E402
from response import ResponseError  # noqa: E402

# Run that wrote both fixtures, from the project's root. Its configuration then held the noise bench alone; the
# same bench now stands in designs/tau_lpf/characterise/sky130.toml.
RUN = ("signoff sim designs/tau_lpf/characterise/noise_sky130.toml noise --corner tt --schematic --samples 0 -j 1 "
       "--out build/characterise/noise_probe")

# Tight enough that a factor of 2 in either direction fails
HAND_TOLERANCE = 0.25

F0 = 100e3
STEP = 10e-9


def log_grid(start, stop, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)


def tone(fundamental, second, periods=10, offset=0.5e-6):
    """Time and output current of a tone at F0 with a second harmonic, on the STEP grid."""
    time = np.arange(round(periods / (F0 * STEP)) + 1) * STEP
    current = (offset + fundamental * np.sin(2 * np.pi * F0 * time)
               + second * np.sin(4 * np.pi * F0 * time + 0.3))
    return time, current


# integration

def test_flat_density_gives_density_times_bandwidth():
    frequency = log_grid(10, 100e6)
    density = np.full_like(frequency, 4e-24)
    found = noise.integrated_rms(frequency, density, 10, 1.234e6)
    hand = math.sqrt(4e-24 * (1.234e6 - 10))
    print(f"flat 4e-24 A^2/Hz from 10 Hz to 1.234 MHz: {found:.6e} A rms against {hand:.6e}")
    assert found == pytest.approx(hand, rel=1e-9, abs=0)


def test_flicker_density_gives_the_logarithm():
    frequency = log_grid(10, 100e6)
    density = 3e-20 * 1e3 / frequency
    found = noise.integrated_rms(frequency, density, 10, 1e6)
    hand = 3e-20 * 1e3 * math.log(1e6 / 10)
    print(f"1/f density through 3e-20 A^2/Hz at 1 kHz, 10 Hz to 1 MHz: {found ** 2:.6e} A^2 against {hand:.6e}")
    assert found ** 2 == pytest.approx(hand, rel=1e-3, abs=0)


def test_band_outside_the_spectrum_is_refused():
    frequency = log_grid(10, 1e6)
    density = np.full_like(frequency, 1e-24)
    with pytest.raises(ResponseError, match="outside the spectrum"):
        noise.integrated_rms(frequency, density, 10, 2e6)
    with pytest.raises(ResponseError, match="is empty"):
        noise.integrated_rms(frequency, density, 1e5, 1e4)


@pytest.mark.parametrize("frequency, density, message", [
    ([10.0], [1e-24], "two points or more"),
    ([10.0, 20.0], [1e-24, float("nan")], "not finite"),
    ([20.0, 10.0], [1e-24, 1e-24], "not positive and rising"),
    ([10.0, 20.0], [1e-24, -1e-24], "negative"),
])
def test_short_or_bad_spectra_are_refused(frequency, density, message):
    print(f"{frequency}, {density}: expecting '{message}'")
    with pytest.raises(ResponseError, match=message):
        noise.integrated_rms(frequency, density, 10, 20)


# files

def test_spectrum_file_is_read_and_garbled_lines_are_refused(tmp_path):
    frequency, density = noise.read_spectrum(CASES / "sky130_tt_schematic_noise.txt")
    assert len(frequency) == 3 and frequency[1] == 1e5

    # spoil one number
    lines = (CASES / "sky130_tt_schematic_noise.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e-24", "x-24")
    spoiled = tmp_path / "noise.txt"
    spoiled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ResponseError, match=":3: not a number"):
        noise.read_spectrum(spoiled)
    with pytest.raises(ResponseError, match="no data file"):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "holds no values"),
    ("a = 1\nb 2\n", ":2: not a line 'name = number'"),
    ("a = 1\nb = 2x\n", ":2: not a number"),
    ("a = inf\n", ":1: a value that is not finite"),
    ("a = 1\na = 2\n", ":2: a appears a second time"),
])
def test_bad_value_files_are_refused(tmp_path, text, message):
    path = tmp_path / "noise_op.txt"
    path.write_text(text)
    print(f"{text!r}: expecting '{message}'")
    with pytest.raises(ResponseError, match=message):
        noise.read_values(path)


def test_empty_vectors_of_savecurrents_are_passed_over(tmp_path):
    path = tmp_path / "noise_op.txt"
    path.write_text("@m.x1[id] = 1.5e-07\n@m.x1[ib] = (  )\n")
    assert noise.read_values(path) == {"@m.x1[id]": 1.5e-07}
    with pytest.raises(ResponseError, match="no data file"):
        noise.read_values(tmp_path / "absent.txt")


# distortion crossing

def crossing_case():
    """Amplitudes and THD rising 6 dB an octave, through -40 dB at exactly 300 nA."""
    amplitudes = np.array([10, 25, 60, 120, 250, 400, 480, 500]) * 1e-9
    return amplitudes, -40 + 20 * np.log10(amplitudes / 300e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_crossing_lies_between_the_known_amplitudes(order):
    amplitudes, distortion = crossing_case()
    if order == "falling":
        amplitudes, distortion = amplitudes[::-1], distortion[::-1]
    found = noise.crossing(amplitudes, distortion)
    print(f"{order} sweep: -40 dB at {found * 1e9:.6f} nA, placed at 300 nA between 250 and 400 nA")
    assert found == pytest.approx(300e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_first_of_two_crossings_is_taken(order):
    amplitudes = np.array([100, 200, 300, 400, 500]) * 1e-9
    distortion = np.array([-50.0, -30.0, -45.0, -35.0, -20.0])
    if order == "falling":
        amplitudes, distortion = amplitudes[::-1], distortion[::-1]
    found = noise.crossing(amplitudes, distortion)
    hand = math.exp(math.log(100e-9) + 0.5 * math.log(2))
    print(f"{order} sweep with two crossings: {found * 1e9:.3f} nA against {hand * 1e9:.3f} nA")
    assert found == pytest.approx(hand, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_value_at_an_amplitude_follows_the_log_line(order):
    amplitudes = np.array([100e-9, 200e-9, 400e-9])
    values = np.array([1e-7, 4e-7, 16e-7])
    if order == "falling":
        amplitudes, values = amplitudes[::-1], values[::-1]
    found = noise.value_at(amplitudes, values, 300e-9)
    print(f"{order}: {found:.6e} at 300 nA against {9e-7:.6e} on the square law")
    assert found == pytest.approx(9e-7, rel=1e-9, abs=0)
    with pytest.raises(ResponseError, match="outside the sweep"):
        noise.value_at(amplitudes, values, 500e-9)


def test_no_crossing_in_range_is_refused():
    amplitudes, distortion = crossing_case()
    with pytest.raises(ResponseError, match="stays under -40 dB"):
        noise.crossing(amplitudes[:5], distortion[:5] - 10)
    with pytest.raises(ResponseError, match="already"):
        noise.crossing(amplitudes, distortion + 40)


@pytest.mark.parametrize("amplitudes, distortion, message", [
    ([1e-7], [-50.0], "two points or more"),
    ([1e-7, 1e-7], [-50.0, -30.0], "appears twice"),
    ([1e-7, -2e-7], [-50.0, -30.0], "not positive"),
    ([1e-7, 2e-7], [-50.0, float("inf")], "not finite"),
])
def test_bad_sweeps_are_refused(amplitudes, distortion, message):
    with pytest.raises(ResponseError, match=message):
        noise.crossing(amplitudes, distortion)


def test_sweep_run_gives_the_crossing(tmp_path):
    amplitudes, distortion = crossing_case()
    lines = ["iin_dc = 5e-07"]
    for step, (amplitude, level) in enumerate(zip(amplitudes, distortion)):
        time, current = tone(1.1 * amplitude, 1.1 * amplitude * 10 ** (level / 20))
        write(tmp_path / f"thd_sweep_{step}.txt", {"time": time, "iout": current})
        lines.append(f"amplitude_{step} = {amplitude:.6g}")
    (tmp_path / "thd_sweep_amplitudes.txt").write_text("\n".join(lines) + "\n")

    found, fundamentals, levels = noise.sweep(tmp_path, F0)
    assert levels == pytest.approx(distortion, abs=1e-3)
    amplitude, signal = noise.sweep_figures(found, fundamentals, levels)
    print(f"synthetic run: {amplitude * 1e9:.4f} nA in, {signal * 1e9:.4f} nA rms out")
    assert amplitude == pytest.approx(300e-9, rel=1e-4, abs=0)
    assert signal == pytest.approx(1.1 * 300e-9 / math.sqrt(2), rel=1e-4, abs=0)

    # lose one step
    (tmp_path / "thd_sweep_3.txt").unlink()
    with pytest.raises(ResponseError, match="without a gap"):
        noise.sweep(tmp_path, F0)


# dynamic range

def test_dynamic_range_on_hand_numbers():
    found = noise.dynamic_range_db(200e-9, 2e-9)
    print(f"200 nA rms over 2 nA rms: {found:.3f} dB")
    assert found == pytest.approx(40.0, abs=1e-12)
    cases = [(0.0, 1e-9, "above zero"), (1e-7, float("nan"), "finite"), ("1e-7", 1e-9, "a number")]
    for signal, level, message in cases:
        with pytest.raises(ResponseError, match=message):
            noise.dynamic_range_db(signal, level)


# hand calculation

def group(currents, pattern):
    """Sum of the drain currents of the unit devices whose name matches pattern."""
    found = [abs(value) for name, value in currents.items() if re.search(pattern, name)]
    if not found:
        pytest.fail(f"no device matches {pattern} in the operating point")
    return sum(found)


def hand_terms(currents):
    """(current, gain to IOUT) of every device that sets the output noise, from the translinear loops."""
    loop = {(cell, device): group(currents, rf"\.xcell{cell}\.xloop\.xm{device}_\d+\.")
            for cell in (1, 2) for device in (1, 2, 3, 4)}
    sink = {device: group(currents, rf"\.xsinks\.xm{device}_\d+\.") for device in (1, 2, 3)}
    source = {device: group(currents, rf"\.xi0_sources\.xsources\.xm{device}_\d+\.") for device in (0, 1, 2)}
    stage = {device: group(currents, rf"\.xstage\.xm{device}_\d+\.") for device in ("d", "o")}

    # gain of each cell from its input and of each cell's I0 source into B
    first = loop[1, 4] / loop[1, 1]
    second = loop[2, 4] / loop[2, 1]
    into_b1 = (loop[1, 4] / loop[1, 3] + loop[1, 4] / loop[1, 2]) * second
    into_b2 = loop[2, 4] / loop[2, 3] + loop[2, 4] / loop[2, 2]
    return {
        "cell 1 M1": (loop[1, 1], first * second),
        "cell 1 M2": (loop[1, 2], loop[1, 4] / loop[1, 2] * second),
        "cell 1 M3": (loop[1, 3], loop[1, 4] / loop[1, 3] * second),
        "cell 1 M4": (loop[1, 4], second),
        "MD": (stage["d"], second),
        "MO": (stage["o"], second),
        "cell 2 M1": (loop[2, 1], second),
        "cell 2 M2": (loop[2, 2], loop[2, 4] / loop[2, 2]),
        "cell 2 M3": (loop[2, 3], loop[2, 4] / loop[2, 3]),
        "cell 2 M4": (loop[2, 4], 1.0),
        "sink X1": (sink[1], loop[1, 4] / loop[1, 2] * second),
        "sink X2": (sink[2], loop[2, 4] / loop[2, 2]),
        "source B1": (source[1], into_b1),
        "source B2": (source[2], into_b2),
        "sink PB": (sink[3], into_b1 + into_b2),
        "diode PB": (source[0], into_b1 + into_b2),
    }


@pytest.mark.xfail(strict=True, reason=(
    "the simulated density at 100 kHz is 1.49 times the 2qI hand figure: flicker noise is still 27 % of it, and the "
    "kit's BSIM4 channel noise (tnoimod = 1) reads 1.4 to 1.7 times 2qI g^2 on each NMOS group in weak inversion "
    "and 0.45 to 0.47 times on each PMOS group, so the shot-noise formula does not hold device by device"))
def test_output_noise_at_100khz_is_the_shot_noise_of_the_devices():
    currents = noise.read_values(CASES / "sky130_tt_schematic_op.txt")
    terms = hand_terms(currents)
    for name, (current, gain) in terms.items():
        print(f"{name}: {current * 1e9:.1f} nA, gain {gain:.3f}, "
              f"{noise.shot_density([(current, gain)]):.3e} A^2/Hz")
    hand = noise.shot_density(terms.values())
    frequency, density = noise.read_spectrum(CASES / "sky130_tt_schematic_noise.txt")
    simulated = noise.density_at(frequency, density, noise.CHECK_HZ)
    print(f"{RUN}: {simulated:.4e} A^2/Hz at 100 kHz against {hand:.4e} A^2/Hz from the formula, "
          f"ratio {simulated / hand:.3f}")
    assert simulated == pytest.approx(hand, rel=HAND_TOLERANCE, abs=0)


def test_hand_gains_follow_the_ideal_loop():
    currents = {}
    for cell in (1, 2):
        for device, value in [(1, 0.5e-6), (2, 1e-6), (3, 1e-6), (4, 0.5e-6)]:
            currents[f"@m.xdut.xcell{cell}.xloop.xm{device}_1.xm0.m[id]"] = value
    for device, value in [(1, 2e-6), (2, 2e-6), (3, 1e-6)]:
        currents[f"@m.xdut.xsinks.xm{device}_1.xm0.m[id]"] = value
    for device in (0, 1, 2):
        currents[f"@m.xdut.xi0_sources.xsources.xm{device}_1.xm0.m[id]"] = -1e-6
    for device in ("d", "o"):
        currents[f"@m.xdut.xinterstage.xstage.xm{device}_1.xm0.m[id]"] = -0.5e-6
    terms = hand_terms(currents)
    gains = {name: gain for name, (_, gain) in terms.items()}
    print(gains)
    assert gains["cell 1 M1"] == gains["cell 2 M4"] == gains["source B1"] == 1.0
    assert gains["cell 1 M2"] == gains["sink X2"] == 0.5
    assert gains["diode PB"] == 2.0

    # the expected sum: 15 uA of shot noise current at unity gain
    assert noise.shot_density(terms.values()) == pytest.approx(2 * noise.ELECTRON * 15e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("terms, message", [
    ([], "no devices"),
    ([(1e-6,)], "pair of current and gain"),
    ([(0.0, 1.0)], "current must be above zero"),
    ([(1e-6, float("nan"))], "gain must be finite"),
])
def test_bad_shot_terms_are_refused(terms, message):
    with pytest.raises(ResponseError, match=message):
        noise.shot_density(terms)
