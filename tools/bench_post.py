"""Post scripts of the filter benches"""

import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from margin import margins  # noqa: E402
from pole import capacitance, conditions, conductance, error_pct, gms_per_i0_ut, pole_from_gms, thermal_voltage  # noqa: E402
from response import REFERENCE_HZ, ResponseError, cutoff, harmonics, read, reference_gain, thd_db  # noqa: E402

# Gain at 10 Hz that a tuning setting may stray from the 1 MHz setting's before its cutoff is withheld
GAIN_WINDOW_DB = 3.0

DCIN_STEPS = 8
DCIN_FILE = re.compile(r"dcin_(0|[1-9][0-9]*)\.txt")


def folder():
    """The run's folder, from SIGNOFF_DIR."""
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise ResponseError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = pathlib.Path(name)
    if not path.is_dir():
        raise ResponseError(f"SIGNOFF_DIR names {path}, which is not a folder")
    return path


def response(path):
    """Frequency and gain in dB of one AC file."""
    columns = read(path, ["frequency", "gain"])
    frequency, gain = columns["frequency"], columns["gain"]
    print(f"read {path.name}: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, gain


def figure(name, value):
    print(f"{name} = {value:.6g}")


def ac(run, args):
    frequency, gain = response(run / "ac.txt")
    figure("fc_hz", cutoff(frequency, gain))
    figure("gain_10hz_db", reference_gain(frequency, gain))


def tune(run, args):
    settings = {"ref": "1 MHz", "low": "lowest", "high": "highest"}
    curves = {key: response(run / f"tune_{key}.txt") for key in settings}
    reference = reference_gain(*curves["ref"])
    print(f"gain at {REFERENCE_HZ:g} Hz of the 1 MHz setting: {reference:.3f} dB")

    # withhold the cutoff of a setting whose loop moved its gain
    notes, found = [], {}
    for key, name in [("low", "fc_min_hz"), ("high", "fc_max_hz")]:
        offset = reference_gain(*curves[key]) - reference
        print(f"gain at {REFERENCE_HZ:g} Hz of the {settings[key]} setting: {offset:+.2f} dB from the 1 MHz setting's")
        if abs(offset) > GAIN_WINDOW_DB:
            side = "above" if offset > 0 else "below"
            notes.append(f"note: the {settings[key]} setting's gain at {REFERENCE_HZ:g} Hz is {abs(offset):.2f} dB "
                         f"{side} the 1 MHz setting's, over the {GAIN_WINDOW_DB:g} dB allowed, so no cutoff is "
                         "printed for it")
        else:
            found[name] = cutoff(*curves[key])

    # print once both settings are through
    for note in notes:
        print(note)
    for name, value in found.items():
        figure(name, value)


def dcin(run, args):
    """Spread of the gain at 10 Hz and of the cutoff over the input DC steps.

    The cutoff's spread is taken against the lowest cutoff, the conservative form, so a spread of x % means that
    the highest cutoff lies x % above the lowest.
    """
    steps = {}
    for path in run.glob("dcin_*.txt"):
        match = DCIN_FILE.fullmatch(path.name)
        if not match:
            raise ResponseError(f"{path.name} is not named dcin_<step>.txt")
        steps[int(match[1])] = path
    if sorted(steps) != list(range(len(steps))):
        raise ResponseError(f"the steps found are {sorted(steps)}, not 0 to {len(steps) - 1} without a gap")
    if len(steps) < DCIN_STEPS:
        raise ResponseError(f"{len(steps)} input DC steps in {run}, fewer than the {DCIN_STEPS} needed")

    # measure each step
    gains, cutoffs = [], []
    for step in range(len(steps)):
        frequency, gain = response(steps[step])
        gains.append(reference_gain(frequency, gain))
        cutoffs.append(cutoff(frequency, gain))
        print(f"step {step}: gain at {REFERENCE_HZ:g} Hz {gains[-1]:.3f} dB, cutoff {cutoffs[-1]:.6g} Hz")

    figure("gain_change_db", max(gains) - min(gains))
    figure("fc_change_pct", 100 * (max(cutoffs) - min(cutoffs)) / min(cutoffs))


def thd(run, args):
    path = run / "thd.txt"
    columns = read(path, ["time", "iout"])
    print(f"read {path.name}: {len(columns['time'])} samples up to {columns['time'][-1]:g} s")
    amplitudes = harmonics(columns["time"], columns["iout"], args.f0, args.periods)
    print(f"last {args.periods} periods of {args.f0:g} Hz: fundamental {amplitudes[0]:.6g}, harmonics 2 to "
          f"{len(amplitudes)} {', '.join(f'{value:.3g}' for value in amplitudes[1:])}")
    figure("thd_db", thd_db(amplitudes))


def margin(run, args):
    """Headroom margins; VDSsat by the droop criterion of tools/margin.py."""
    figures = margins(run)
    for name, value in figures:
        figure(name, value)


def pole(run, args):
    """Pole of cell 1 against gms and the capacitance at X1."""
    frequency, gain = response(run / "pole_x.txt")
    pole_hz = cutoff(frequency, gain)

    # read the admittance at X1 and the MIM units alone
    admittance = read(run / "pole_y.txt", ["frequency", "conductance", "susceptance"])
    print(f"read pole_y.txt: {len(admittance['frequency'])} points")
    gms = conductance(admittance["frequency"], admittance["conductance"])
    cx = capacitance(admittance["frequency"], admittance["susceptance"], pole_hz)
    mim = read(run / "pole_mim.txt", ["frequency", "susceptance"])
    print(f"read pole_mim.txt: {len(mim['frequency'])} points")
    cmim = capacitance(mim["frequency"], mim["susceptance"], pole_hz)

    # read I0 and the temperature of the run
    i0, temp_c = conditions(run / "pole_op.txt")
    ratio = gms_per_i0_ut(gms, i0, temp_c)
    print(f"I0 {i0 * 1e9:.2f} nA at {temp_c:g} C, UT {thermal_voltage(temp_c) * 1e3:.3f} mV")

    # print once every figure is through
    estimate = pole_from_gms(gms, cx)
    offset = error_pct(estimate, pole_hz)
    figure("pole_hz", pole_hz)
    figure("gms_us", gms * 1e6)
    figure("cx_pf", cx * 1e12)
    figure("cmim_pf", cmim * 1e12)
    figure("pole_from_gms_hz", estimate)
    figure("pole_error_pct", offset)
    figure("gms_per_i0_ut", ratio)
    figure("cx_over_mim", cx / cmim)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the filter benches from the data in $SIGNOFF_DIR")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ac", help="fc_hz and gain_10hz_db from ac.txt")
    commands.add_parser("tune", help="fc_min_hz and fc_max_hz from tune_ref.txt, tune_low.txt and tune_high.txt")
    commands.add_parser("dcin", help="gain_change_db and fc_change_pct from dcin_0.txt, dcin_1.txt and on")
    commands.add_parser("margin", help="headroom margins from margin_op.txt and the replica sweeps")
    commands.add_parser("pole", help="pole of cell 1 against gms and C_X from pole_x.txt, pole_y.txt, pole_mim.txt "
                        "and pole_op.txt")
    distortion = commands.add_parser("thd", help="thd_db from thd.txt")
    distortion.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    distortion.add_argument("--periods", type=int, default=5, help="whole periods at the end to analyse")
    args = parser.parse_args(argv)

    try:
        run = folder()
        print(f"bench_post {args.command}: reading {run}")
        {"ac": ac, "tune": tune, "dcin": dcin, "thd": thd, "margin": margin, "pole": pole}[args.command](run, args)
    except ResponseError as error:
        print(f"bench_post {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
