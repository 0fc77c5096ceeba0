"""Characterisation figures of the filter"""

import math
import pathlib
import re

import numpy as np

from response import ResponseError, arrays, checked, cutoff, read, reference_gain

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RUN = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_sample_(?P<sample>[1-9][0-9]*))?$")


def printed(path):
    """The 'name = number' lines of a run's log, {name: value}; a repeated name or a value that is no finite
    number raises ResponseError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResponseError(f"no run log {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ResponseError(f"{path}:{number}: {name} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise ResponseError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ResponseError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    return values


def indexed(values, prefix, count):
    """The values prefix_0 to prefix_(count - 1) as a list, every one present."""
    missing = [f"{prefix}_{index}" for index in range(count) if f"{prefix}_{index}" not in values]
    if missing:
        raise ResponseError(f"{len(missing)} of {count} values {prefix}_N are missing, first {missing[0]}")
    return [values[f"{prefix}_{index}"] for index in range(count)]


def response(path):
    """Frequency and gain in dB of one AC file."""
    columns = read(path, ["frequency", "gain"])
    return checked(columns["frequency"], columns["gain"])


def figures(frequency, gain_db):
    """Gain at 10 Hz, cutoff, attenuation at ten times the cutoff and the highest stopband gain of a response."""
    return {"gain_10hz_db": reference_gain(frequency, gain_db), "fc_hz": cutoff(frequency, gain_db),
            "attenuation_10fc_db": attenuation(frequency, gain_db),
            "stopband_peak_db": stopband_peak(frequency, gain_db)}


def gain_at(frequency, gain_db, at):
    """Gain in dB at a frequency inside the sweep, linear in log-frequency between the two points around it."""
    frequency, gain_db = checked(frequency, gain_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise ResponseError(f"{at:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), gain_db))


def attenuation(frequency, gain_db, factor=10.0):
    """How far in dB the gain at factor times the cutoff lies below the gain at 10 Hz."""
    return reference_gain(frequency, gain_db) - gain_at(frequency, gain_db, factor * cutoff(frequency, gain_db))


def stopband_peak(frequency, gain_db, low=3e6, high=100e6):
    """The highest gain from low to high Hz, against the gain at 10 Hz, in dB."""
    frequency, gain_db = checked(frequency, gain_db)
    if frequency[0] > low or frequency[-1] < high * (1 - 1e-9):
        raise ResponseError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                            f"{low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high * (1 + 1e-9))
    ends = [gain_at(frequency, gain_db, low), gain_at(frequency, gain_db, high * (1 - 1e-9))]
    return float(max([*gain_db[inside], *ends]) - gain_db[0])


def statistics(values):
    """Mean, sample sigma, least and greatest of a set of samples, with the sample number (from 1) of each end."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ResponseError(f"a spread needs at least two samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ResponseError("a sample is not finite")
    least, greatest = int(np.argmin(values)), int(np.argmax(values))
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "count": len(values),
            "least": float(values[least]), "least_sample": least + 1,
            "greatest": float(values[greatest]), "greatest_sample": greatest + 1}


def proportional_law(currents, cutoffs, reference):
    """The cutoff that a law proportional to I0 through the setting of current reference gives at each current,
    and each measured cutoff's deviation from it in percent."""
    currents, cutoffs = arrays(currents, cutoffs, ("currents", "cutoffs"), "the sweep")
    if np.any(currents <= 0) or np.any(cutoffs <= 0):
        raise ResponseError("every current and cutoff of the sweep must be positive")
    matches = np.flatnonzero(np.isclose(currents, reference, rtol=1e-6, atol=0))
    if len(matches) != 1:
        raise ResponseError(f"the sweep holds {len(matches)} settings at the reference {reference:g} A, not one")
    slope = cutoffs[matches[0]] / reference
    law = slope * currents
    return {"slope_hz_per_a": float(slope), "law_hz": law.tolist(),
            "deviation_pct": ((cutoffs / law - 1) * 100).tolist()}


def run_folders(bench_folder):
    """The run folders of a bench under signoff sim's output, {(corner, sample or 0): folder}."""
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise ResponseError(f"no bench folder {bench_folder}")
    found = {}
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        match = RUN.fullmatch(folder.name)
        if not match or "_sample_" in match["corner"]:
            raise ResponseError(f"{folder} is not named CORNER or CORNER_sample_N")
        found[(match["corner"], int(match["sample"] or 0))] = folder
    if not found:
        raise ResponseError(f"{bench_folder} holds no run")
    return found
