"""Output noise and dynamic range of the filter"""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from response import ResponseError, arrays, cutoff, harmonics, read, thd_db  # noqa: E402

ELECTRON = 1.602176634e-19
LOW_HZ = 10.0
CHECK_HZ = 100e3
THD_LIMIT_DB = -40.0

# Least number of amplitudes that a distortion sweep must hold
SWEEP_STEPS = 8

SWEEP_FILE = re.compile(r"thd_sweep_(0|[1-9][0-9]*)\.txt")
AMPLITUDE_NAME = re.compile(r"amplitude_(0|[1-9][0-9]*)")

# With savecurrents ngspice keeps [ib], [ig] and [is] of a MOS device empty at an operating point, and print writes
# them as "( )", so these lines are passed over and every other value must be a number
EMPTY_VECTOR = re.compile(r"\(\s*\)")


def read_spectrum(path):
    """Frequency and output noise density in A^2/Hz from the wrdata file of the noise bench."""
    path = pathlib.Path(path)
    columns = read(path, ["frequency", "onoise_spectrum"])
    frequency, density = spectrum(columns["frequency"], columns["onoise_spectrum"])
    print(f"read {path.name}: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, density


def spectrum(frequency, density):
    """Both arrays of a noise density after checking them."""
    frequency, density = arrays(frequency, density, ("frequencies", "densities"), "noise spectrum")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError("the frequencies of the noise spectrum are not positive and rising")
    if np.any(density < 0):
        index = int(np.argmin(density))
        raise ResponseError(f"the noise density is negative ({density[index]:g}) at {frequency[index]:g} Hz")
    return frequency, density


def read_values(path):
    """Values of a file of 'name = number' lines, as ngspice's print writes them, keyed by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResponseError(f"no data file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, word = (part.strip() for part in line.partition("="))
        if not equals or not name or " " in name:
            raise ResponseError(f"{path}:{number}: not a line 'name = number': '{line.strip()}'")
        if EMPTY_VECTOR.fullmatch(word):
            continue
        try:
            value = float(word)
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ResponseError(f"{path}:{number}: a value that is not finite in '{line.strip()}'")
        if name in values:
            raise ResponseError(f"{path}:{number}: {name} appears a second time")
        values[name] = value
    if not values:
        raise ResponseError(f"{path} holds no values")
    return values


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated linearly in log-frequency and log-density."""
    frequency, density = spectrum(frequency, density)
    if not (math.isfinite(at) and frequency[0] <= at <= frequency[-1]):
        raise ResponseError(f"{at:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = min(int(np.searchsorted(frequency, at, side="right")), len(frequency) - 1)
    low, high = index - 1, index
    if frequency[low] == at:
        return float(density[low])
    fraction = math.log(at / frequency[low]) / math.log(frequency[high] / frequency[low])

    # fall back to a linear blend where a density of zero has no logarithm
    if density[low] > 0 and density[high] > 0:
        return float(math.exp((1 - fraction) * math.log(density[low]) + fraction * math.log(density[high])))
    return float((1 - fraction) * density[low] + fraction * density[high])


def integrated_rms(frequency, density, low=LOW_HZ, high=None):
    """RMS of a noise density in A^2/Hz from low to high, in A.

    The trapezoid rule is applied in linear frequency between the points of the log grid, and the two ends are
    interpolated by density_at.
    """
    frequency, density = spectrum(frequency, density)
    high = frequency[-1] if high is None else high
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ResponseError(f"the band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[density_at(frequency, density, low)], density[inside],
                             [density_at(frequency, density, high)]])
    return math.sqrt(float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))


def ordered(amplitudes, values, what):
    """Amplitudes and values sorted by amplitude, the amplitudes positive and distinct."""
    amplitudes, values = arrays(amplitudes, values, ("amplitudes", what), "sweep")
    if np.any(amplitudes <= 0):
        raise ResponseError(f"an amplitude is not positive: {amplitudes}")
    order = np.argsort(amplitudes)
    amplitudes, values = amplitudes[order], values[order]
    if np.any(np.diff(amplitudes) == 0):
        raise ResponseError(f"an amplitude appears twice: {amplitudes}")
    return amplitudes, values


def crossing(amplitudes, distortion_db, level=THD_LIMIT_DB):
    """Smallest amplitude at which the distortion rises through level, in any order of the sweep.

    The two amplitudes around the crossing are interpolated linearly in log-amplitude against dB.
    """
    amplitudes, distortion_db = ordered(amplitudes, distortion_db, "distortions")
    if distortion_db[0] >= level:
        raise ResponseError(f"the distortion is already {distortion_db[0]:.2f} dB at the smallest amplitude "
                            f"{amplitudes[0]:g}, not under {level:g} dB, so no crossing lies in the sweep")
    over = np.flatnonzero(distortion_db >= level)
    if not over.size:
        raise ResponseError(f"the distortion stays under {level:g} dB up to the largest amplitude {amplitudes[-1]:g} "
                            f"(at most {distortion_db.max():.2f} dB), so no crossing lies in the sweep")

    # interpolate across the first crossing
    index = over[0]
    low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
    fraction = (level - distortion_db[index - 1]) / (distortion_db[index] - distortion_db[index - 1])
    return float(math.exp(low + fraction * (high - low)))


def value_at(amplitudes, values, at):
    """A positive quantity of the sweep at one amplitude, interpolated in log-amplitude and log-value."""
    amplitudes, values = ordered(amplitudes, values, "values")
    if np.any(values <= 0):
        raise ResponseError(f"a value is not positive: {values}")
    if not (math.isfinite(at) and amplitudes[0] <= at <= amplitudes[-1]):
        raise ResponseError(f"the amplitude {at:g} lies outside the sweep, {amplitudes[0]:g} to {amplitudes[-1]:g}")
    return float(np.exp(np.interp(math.log(at), np.log(amplitudes), np.log(values))))


def number(value, what):
    """value as a float, refused unless it is a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ResponseError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ResponseError(f"{what} must be finite, not {value!r}")
    return float(value)


def positive(value, what):
    """value as a float, refused unless it is a finite number above zero."""
    value = number(value, what)
    if value <= 0:
        raise ResponseError(f"{what} must be above zero, not {value!r}")
    return value


def dynamic_range_db(signal_rms, noise_rms):
    """Signal over noise, both rms in the same unit, in dB."""
    signal_rms, noise_rms = (positive(value, f"the {name} rms") for name, value in [("signal", signal_rms),
                                                                                   ("noise", noise_rms)])
    return 20 * math.log10(signal_rms / noise_rms)


def shot_density(terms):
    """Output density in A^2/Hz of shot noise sources, from (current in A, current gain to the output) pairs."""
    terms = list(terms)
    if not terms:
        raise ResponseError("no devices to sum")
    total = 0.0
    for term in terms:
        if not (isinstance(term, (tuple, list)) and len(term) == 2):
            raise ResponseError(f"a device must be a pair of current and gain, not {term!r}")
        current = positive(term[0], "a device's current")
        gain = number(term[1], "a device's gain")
        total += 2 * ELECTRON * current * gain ** 2
    return total


def sweep(run, f0, periods=5):
    """Input amplitudes, output fundamentals and THD in dB of every step of a thd_sweep run."""
    run = pathlib.Path(run)
    values = read_values(run / "thd_sweep_amplitudes.txt")
    amplitudes = {int(match[1]): value for name, value in values.items() if (match := AMPLITUDE_NAME.fullmatch(name))}
    files = {}
    for path in run.glob("thd_sweep_*.txt"):
        match = SWEEP_FILE.fullmatch(path.name)
        if match:
            files[int(match[1])] = path
    if sorted(files) != list(range(len(files))):
        raise ResponseError(f"the steps found are {sorted(files)}, not 0 to {len(files) - 1} without a gap")
    if sorted(amplitudes) != sorted(files):
        raise ResponseError(f"thd_sweep_amplitudes.txt names steps {sorted(amplitudes)}, the files {sorted(files)}")
    if len(files) < SWEEP_STEPS:
        raise ResponseError(f"{len(files)} amplitudes in {run}, fewer than the {SWEEP_STEPS} needed")

    # measure each step
    fundamentals, distortions = [], []
    for step in range(len(files)):
        columns = read(files[step], ["time", "iout"])
        levels = harmonics(columns["time"], columns["iout"], f0, periods)
        fundamentals.append(levels[0])
        distortions.append(thd_db(levels))
        print(f"step {step}: amplitude {amplitudes[step] * 1e9:.4g} nA, fundamental out {levels[0] * 1e9:.4g} nA, "
              f"THD {distortions[-1]:.2f} dB")
    return np.array([amplitudes[step] for step in range(len(files))]), np.array(fundamentals), np.array(distortions)


def folder(name=None):
    """A run's folder, named or else from SIGNOFF_DIR."""
    name = name or os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise ResponseError("SIGNOFF_DIR is not set and no run folder is named")
    path = pathlib.Path(name)
    if not path.is_dir():
        raise ResponseError(f"{path} is not a folder")
    return path


def noise_figures(run):
    """Cutoff, integrated output noise to it and the density at CHECK_HZ of a noise run."""
    columns = read(run / "noise_ac.txt", ["frequency", "gain"])
    fc = cutoff(columns["frequency"], columns["gain"])
    frequency, density = read_spectrum(run / "noise.txt")
    rms = integrated_rms(frequency, density, LOW_HZ, fc)
    print(f"cutoff {fc:.6g} Hz, output noise {rms * 1e9:.4g} nA rms from {LOW_HZ:g} Hz to it")
    return fc, rms, density_at(frequency, density, CHECK_HZ)


def sweep_figures(amplitudes, fundamentals, distortions):
    """Input amplitude and output signal rms at the 1 % THD crossing of a sweep."""
    amplitude = crossing(amplitudes, distortions)
    signal = value_at(amplitudes, fundamentals, amplitude) / math.sqrt(2)
    print(f"THD crosses {THD_LIMIT_DB:g} dB at {amplitude * 1e9:.4g} nA in, {signal * 1e9:.4g} nA rms out")
    return amplitude, signal


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise and distortion figures of the characterisation runs")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("noise", help="fc_hz, noise_rms_na and the density at 100 kHz from a noise run")
    distortion = commands.add_parser("thd_sweep", help="THD of each step and the amplitude at 1 %% THD")
    spread = commands.add_parser("range", help="dynamic range from a noise run and a thd_sweep run")
    spread.add_argument("noise_run")
    spread.add_argument("thd_run")
    for command in (distortion, spread):
        command.add_argument("--f0", type=float, default=100e3, help="fundamental in Hz")
        command.add_argument("--periods", type=int, default=5, help="whole periods at the end to analyse")
    args = parser.parse_args(argv)

    try:
        if args.command == "noise":
            run = folder()
            print(f"noise: reading {run}")
            fc, rms, density = noise_figures(run)
            figure("fc_hz", fc)
            figure("noise_rms_na", rms * 1e9)
            figure("noise_100khz_pa_rthz", math.sqrt(density) * 1e12)
        elif args.command == "thd_sweep":
            run = folder()
            print(f"thd_sweep: reading {run}")
            levels = sweep(run, args.f0, args.periods)
            for step, value in enumerate(levels[2]):
                figure(f"thd_db_{step}", value)
            amplitude, signal = sweep_figures(*levels)
            figure("amplitude_1pct_na", amplitude * 1e9)
            figure("signal_1pct_na_rms", signal * 1e9)
        else:
            _, rms, _ = noise_figures(folder(args.noise_run))
            _, signal = sweep_figures(*sweep(folder(args.thd_run), args.f0, args.periods))
            figure("noise_rms_na", rms * 1e9)
            figure("signal_1pct_na_rms", signal * 1e9)
            figure("dynamic_range_db", dynamic_range_db(signal, rms))
    except ResponseError as error:
        print(f"noise {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
