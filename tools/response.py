"""Low-pass response figures"""

import math
import pathlib

import numpy as np

REFERENCE_HZ = 10.0
REFERENCE_TOLERANCE = 0.01
DROP_DB = 3.0
HARMONICS = 9

# Steps of a transient's time grid must agree to this fraction of the step
STEP_TOLERANCE = 1e-6

# Allow each printed time half a unit of its last digit, because wrdata prints nine significant digits and the steps
# of a long record scatter by more than STEP_TOLERANCE
PRINT_RESOLUTION = 5e-9


class ResponseError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file by name, as float arrays keyed by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResponseError(f"no data file {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ResponseError(f"{path} is empty")

    # read the header of vector names
    header = lines[0].split()
    try:
        float(header[0])
    except (ValueError, IndexError):
        pass
    else:
        raise ResponseError(f"{path}:1: no header of vector names (the deck must set wr_vecnames)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ResponseError(f"{path}:1: {', '.join(repeated)} appears more than once in the header, as it does for a "
                            "complex vector or without wr_singlescale")
    missing = [name for name in names if name not in header]
    if missing:
        raise ResponseError(f"{path}: no column {', '.join(missing)} (the header holds {', '.join(header)})")

    # read the rows of numbers
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ResponseError(f"{path}:{number}: {len(words)} values under {len(header)} names: '{line.strip()}'")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path}:{number}: a value that is not finite in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise ResponseError(f"{path} holds a header and no data")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


COUNTS = {2: "two", 3: "three"}


def arrays(first, second, names, what, least=2, unit="points"):
    """Two 1-D float arrays of equal length, at least least points, every value finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or len(first) != len(second):
        raise ResponseError(f"{np.size(first)} {names[0]} against {np.size(second)} {names[1]}")
    if len(first) < least:
        raise ResponseError(f"a {what} needs {COUNTS.get(least, least)} {unit} or more, not {len(first)}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ResponseError(f"the {what} holds a value that is not finite")
    return first, second


def checked(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """Both arrays of an AC response after checking them, its first point being the reference frequency."""
    frequency, gain_db = arrays(frequency, gain_db, ("frequencies", "gains"), "response")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError("the frequencies are not positive and rising")
    if abs(frequency[0] / reference_hz - 1) > REFERENCE_TOLERANCE:
        raise ResponseError(f"the response starts at {frequency[0]:g} Hz, not at the reference {reference_hz:g} Hz")
    return frequency, gain_db


def reference_gain(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """Gain in dB at the reference frequency, which is the first point."""
    return float(checked(frequency, gain_db, reference_hz)[1][0])


def cutoff(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """Frequency where a low-pass first falls 3 dB below its gain at the reference, the first point.

    The two points around the crossing are interpolated linearly in log-frequency.
    """
    frequency, gain_db = checked(frequency, gain_db, reference_hz)
    target = gain_db[0] - DROP_DB
    below = np.flatnonzero(gain_db <= target)
    if not below.size:
        raise ResponseError(f"the gain never falls {DROP_DB:g} dB below its {gain_db[0]:.3f} dB at "
                            f"{frequency[0]:g} Hz up to {frequency[-1]:g} Hz")

    # interpolate across the first crossing
    index = below[0]
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return float(np.exp(low + fraction * (high - low)))


def window(time, signal, f0, periods):
    """The last whole periods of a uniformly sampled signal, less the final sample, with the step."""
    time, signal = arrays(time, signal, ("times", "samples"), "transient", unit="samples")
    if not (math.isfinite(f0) and f0 > 0):
        raise ResponseError(f"the fundamental must be a positive frequency, not {f0}")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ResponseError(f"the number of periods must be a whole number of one or more, not {periods}")

    # check that the grid is uniform
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise ResponseError("the times do not rise")
    allowed = STEP_TOLERANCE * step + PRINT_RESOLUTION * (np.abs(time[:-1]) + np.abs(time[1:]))
    worst = int(np.argmax(np.abs(steps - step) - allowed))
    if abs(steps[worst] - step) > allowed[worst]:
        raise ResponseError(f"the time grid is not uniform: the step at {time[worst]:g} s is {steps[worst]:g} s "
                            f"against {step:g} s on average (the deck must use linearize or a fixed step)")

    # take whole periods from the end
    count = periods / (f0 * step)
    samples = round(count)
    if abs(count - samples) > 1e-3:
        raise ResponseError(f"{periods} periods of {f0:g} Hz are {count:.3f} steps of {step:g} s, not a whole number")
    if samples > len(time) - 1:
        raise ResponseError(f"{periods} periods of {f0:g} Hz need {samples * step:g} s, but the transient spans "
                            f"{time[-1] - time[0]:g} s")
    return signal[-samples - 1:-1], step


def harmonics(time, signal, f0, periods=5, count=HARMONICS):
    """Amplitudes of harmonics 1 to count over the last periods, by a DFT at exactly those frequencies."""
    samples, _ = window(time, signal, f0, periods)
    level = np.max(np.abs(samples))
    samples = samples - samples.mean()
    if not np.max(np.abs(samples)) > 1e-12 * level:
        raise ResponseError(f"the signal is constant over the last {periods} periods, so it has no fundamental")
    index = np.arange(len(samples))
    amplitudes = []
    for order in range(1, count + 1):
        phase = 2 * np.pi * order * periods * index / len(samples)
        amplitudes.append(2 / len(samples) * abs(np.sum(samples * np.exp(-1j * phase))))
    return np.array(amplitudes)


def thd_db(amplitudes):
    """Harmonics 2 and up against the fundamental, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or not np.all(np.isfinite(amplitudes)):
        raise ResponseError(f"no usable harmonics in {amplitudes}")
    fundamental = amplitudes[0]
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if not fundamental > 1e-9 * max(distortion, np.finfo(float).tiny):
        raise ResponseError(f"the fundamental has no amplitude ({fundamental:g} against {distortion:g} in the "
                            "harmonics)")
    if distortion == 0:
        raise ResponseError("harmonics 2 and up are exactly zero, so the distortion has no value in dB")
    return 20 * math.log10(distortion / fundamental)
