"""Characterisation figures"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import characterisation as figures  # noqa: E402
from response import ResponseError  # noqa: E402

POLE = 1.554e6
FREQUENCY = np.logspace(1, 8, 351)


def two_poles(frequency=FREQUENCY, pole=POLE, gain_db=-2.0):
    """Two equal real poles: -20 log10(1 + (f/fp)^2) dB under a flat gain."""
    return frequency, gain_db - 20 * np.log10(1 + (frequency / pole) ** 2)


def test_attenuation_at_ten_times_the_cutoff_of_two_equal_poles():
    # the cutoff is fp * sqrt(sqrt(2) - 1), and at ten times it the loss is 20 log10(1 + 100 (sqrt(2) - 1))
    fc = POLE * math.sqrt(math.sqrt(2) - 1)
    hand = 20 * math.log10(1 + 100 * (math.sqrt(2) - 1))
    assert figures.cutoff(*two_poles()) == pytest.approx(fc, rel=5e-3)
    assert hand == pytest.approx(32.55, abs=0.01)
    assert figures.attenuation(*two_poles()) == pytest.approx(hand, abs=0.05)


def test_stopband_peak_of_a_falling_response_is_at_its_low_end():
    frequency, gain = two_poles()
    hand = -20 * math.log10(1 + (3e6 / POLE) ** 2)
    assert figures.stopband_peak(frequency, gain) == pytest.approx(hand, abs=0.05)


@pytest.mark.parametrize("bump_hz", [5e6, 50e6])
def test_stopband_peak_finds_a_bump_at_either_end(bump_hz):
    frequency, gain = two_poles()
    gain = gain + 60 * np.exp(-((np.log(frequency / bump_hz)) / 0.05) ** 2)
    expected = float(np.max(gain[(frequency >= 3e6) & (frequency <= 100e6)]) - gain[0])
    assert figures.stopband_peak(frequency, gain) == pytest.approx(expected, abs=1e-9)
    assert expected > figures.stopband_peak(*two_poles()) + 10


def test_a_sweep_that_stops_short_fails():
    frequency, gain = two_poles(np.logspace(1, 7, 301))
    with pytest.raises(ResponseError, match="does not cover"):
        figures.stopband_peak(frequency, gain)
    with pytest.raises(ResponseError, match="outside the sweep"):
        figures.gain_at(frequency, gain, 2e7)


@pytest.mark.parametrize("order", [1, -1])
def test_statistics_on_hand_values_in_either_order(order):
    values = [10.0, 12.0, 11.0, 13.0][::order]
    found = figures.statistics(values)
    # sample sigma of 10, 11, 12, 13 is sqrt(5/3)
    assert found["mean"] == pytest.approx(11.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert found["least"] == 10.0 and values[found["least_sample"] - 1] == 10.0
    assert found["greatest"] == 13.0 and values[found["greatest_sample"] - 1] == 13.0


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], []])
def test_statistics_refuse_too_few_or_garbled_samples(values):
    with pytest.raises(ResponseError):
        figures.statistics(values)


def test_proportional_law_through_the_reference():
    found = figures.proportional_law([1e-9, 2e-9, 4e-9], [10.0, 20.0, 44.0], 2e-9)
    assert found["slope_hz_per_a"] == pytest.approx(1e10)
    assert found["law_hz"] == pytest.approx([10.0, 20.0, 40.0])
    assert found["deviation_pct"] == pytest.approx([0.0, 0.0, 10.0])


@pytest.mark.parametrize("currents, cutoffs, reference", [
    ([1e-9, 2e-9], [10.0, 20.0], 3e-9), ([2e-9, 2e-9], [10.0, 20.0], 2e-9), ([-1e-9, 2e-9], [10.0, 20.0], 2e-9),
    ([1e-9, 2e-9], [10.0], 2e-9)])
def test_proportional_law_refuses_a_bad_sweep(currents, cutoffs, reference):
    with pytest.raises(ResponseError):
        figures.proportional_law(currents, cutoffs, reference)


def test_printed_figures_and_their_faults(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nsweep_i0_0 = 3e-09\nsweep_i0_1 = 4.2642e-09\nnote: other text = here\n")
    values = figures.printed(log)
    assert values == {"sweep_i0_0": 3e-9, "sweep_i0_1": 4.2642e-9}
    assert figures.indexed(values, "sweep_i0", 2) == [3e-9, 4.2642e-9]
    with pytest.raises(ResponseError, match="sweep_i0_2"):
        figures.indexed(values, "sweep_i0", 3)
    log.write_text("sweep_i0_0 = 3e-09\nsweep_i0_0 = 4e-09\n")
    with pytest.raises(ResponseError, match="printed twice"):
        figures.printed(log)
    log.write_text("sweep_i0_0 = 3e-O9\n")
    with pytest.raises(ResponseError, match="not a number"):
        figures.printed(log)
    with pytest.raises(ResponseError, match="no run log"):
        figures.printed(tmp_path / "missing.log")


def test_run_folders_by_corner_and_sample(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2", "slow_hot"):
        (tmp_path / name).mkdir()
    found = figures.run_folders(tmp_path)
    assert sorted(found) == [("slow_hot", 0), ("tt", 1), ("tt", 2)]
    (tmp_path / "tt_sample_0").mkdir()
    with pytest.raises(ResponseError, match="not named"):
        figures.run_folders(tmp_path)
    with pytest.raises(ResponseError, match="no bench folder"):
        figures.run_folders(tmp_path / "missing")
