"""Characterisation runner"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "characterise"))
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402
from response import ResponseError  # noqa: E402

FINISHED = "ac tt: fc_hz=1e6\nrow fc_typical, missed: 840249 Hz at slow_cold\nNot a sign-off. Extracted netlists\n"


@pytest.mark.parametrize("code", [0, 1])
def test_a_finished_run_passes_even_where_a_row_missed(code):
    characterise.judged("ac", code, FINISHED, "case")


@pytest.mark.parametrize("code, output, reason", [
    (2, FINISHED, "exit 2"),
    (1, "ac tt: ngspice: Error: no such vector\n" + FINISHED, "ngspice"),
    (0, "ac tt: fc_hz=1e6\n", "did not finish"),
    (1, "", "did not finish")])
def test_a_failed_or_unfinished_run_stops(code, output, reason):
    with pytest.raises(ResponseError, match=reason):
        characterise.judged("ac", code, output, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_corners_in_either_order(order):
    values = {"slow_hot": 0.985e6, "fast_cold": 0.975e6, "slow_cold": 0.840e6, "fast_hot": 1.158e6}
    ac = {"tt": {"fc_hz": 5e6}, **{corner: {"fc_hz": fc} for corner, fc in list(values.items())[::order]}}
    # tt never counts as an extreme, even with the greatest cutoff
    assert characterise.extremes(ac) == ["slow_cold", "fast_hot"]


def test_settings_are_read_in_na_and_ua():
    text = ".param i0_1mhz = 871n\n.param i0_low = 4n\n.param i0_high = 3.85u\n"
    assert characterise.parse_settings(text, "case") == pytest.approx(
        {"i0_1mhz": 871e-9, "i0_low": 4e-9, "i0_high": 3.85e-6}, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    ".param i0_1mhz = 871n\n.param i0_low = 4n\n",
    ".param i0_1mhz = 871n\n.param i0_low = 4n\n.param i0_high = 3.85e-6\n",
    ".param i0_1mhz = 871n\n.param i0_low = 4n\n.param i0_low = 3n\n.param i0_high = 3.85u\n"])
def test_missing_garbled_or_repeated_settings_stop(text):
    with pytest.raises(ResponseError):
        characterise.parse_settings(text, "case")


def write_samples(folder, samples, nominal=True):
    frequency = np.logspace(1, 8, 71)
    gain = -20 * np.log10(1 + (frequency / 1.5e6) ** 2)
    names = [f"tt_sample_{sample}" for sample in samples] + (["tt"] if nominal else [])
    for name in names:
        run = folder / "spec" / "ac" / name
        run.mkdir(parents=True)
        (run / "ac.txt").write_text("frequency gain\n" + "".join(f"{f:.9e} {g:.9e}\n" for f, g in zip(frequency, gain)))


def test_mismatch_runs_hold_every_sample(tmp_path):
    write_samples(tmp_path, range(1, characterise.SAMPLES + 1))
    found = characterise.gather_mc(tmp_path)
    assert found["fc"]["count"] == characterise.SAMPLES
    assert found["fc"]["sigma"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("samples", [range(1, characterise.SAMPLES), range(2, characterise.SAMPLES + 2)])
def test_mismatch_runs_short_of_a_sample_stop(tmp_path, samples):
    write_samples(tmp_path, samples)
    with pytest.raises(ResponseError, match="samples"):
        characterise.gather_mc(tmp_path)
