"""Characterisation runs of the filter"""

import argparse
import json
import pathlib
import re
import subprocess
import sys
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import noise  # noqa: E402
from characterisation import (ResponseError, figures, indexed, printed, proportional_law, response,  # noqa: E402
                              run_folders, statistics)

KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot")
SETTINGS = {"ref": "i0_1mhz", "low": "i0_low", "high": "i0_high"}
INPUT_STEPS = 9
THD_F0 = 100e3
THD_PERIODS = 5
SWEEP_STEPS = 21
SAMPLES = 300
WORKERS = 2
DIGITS = 6


def configuration(kit):
    return HERE / f"{kit}.toml"


def settings(kit):
    """The I0 settings in A at 27 C, from the kit's settings file."""
    return parse_settings((ROOT / "designs" / "tau_lpf" / "benches" / f"{kit}.sp").read_text(), kit)


def parse_settings(text, kit):
    """The I0 settings in A of a settings file that gives each once in nA or uA."""
    found = {}
    for name in SETTINGS.values():
        match = re.findall(rf"^\.param {name} = ([0-9.]+)([nu])$", text, re.M)
        if len(match) != 1:
            raise ResponseError(f"the {kit} settings give {len(match)} readable lines '.param {name} = <number>n|u'")
        value, prefix = match[0]
        found[name] = float(value) * {"n": 1e-9, "u": 1e-6}[prefix]
    return found


def corners(kit):
    """Each corner of the kit's limits as {name: {process, vdd, temp}}."""
    limits = tomllib.loads((ROOT / "signoff" / f"tau_lpf_{kit}.limits.toml").read_text())
    found = {corner["name"]: {key: corner[key] for key in ("process", "vdd", "temp")} for corner in limits["corner"]}
    if tuple(found) != CORNERS:
        raise ResponseError(f"the {kit} limits name the corners {', '.join(found)}, not {', '.join(CORNERS)}")
    return found


def simulate(kit, bench, corner_list, out, samples=0):
    """Run one bench with signoff sim on the extracted filter; returns the seconds it took."""
    command = ["signoff", "sim", str(configuration(kit).relative_to(ROOT)), bench, "--corner", ",".join(corner_list),
               "--samples", str(samples), "-j", str(WORKERS), "--out", str(out)]
    print(f"characterise: {kit} {bench} at {', '.join(corner_list)}"
          f"{f' with {samples} samples' if samples else ''}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    judged(bench, done.returncode, done.stdout, f"{kit}, see {out / 'sim.log'}")
    print(f"characterise: {kit} {bench} took {seconds:.0f} s", flush=True)
    return seconds


def judged(bench, code, output, where):
    """Stop on a signoff sim run that failed or did not finish.

    A row that misses at a corner outside its own list makes the run exit 1 as well, so exit 1 passes where the
    run finished and no simulation failed.
    """
    lines = output.splitlines()
    failed = [line for line in lines if re.match(rf"^{re.escape(bench)} \S+: ngspice", line)]
    finished = any(line.startswith("Not a sign-off.") for line in lines)
    if code not in (0, 1) or failed or not finished:
        reason = failed[0] if failed else f"exit {code}" if code not in (0, 1) else "the run did not finish"
        raise ResponseError(f"signoff sim of {bench} failed ({reason}), {where}")


def rounded(value):
    """A float, a list or a dict of them with DIGITS significant digits, so that the results file stays small."""
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def runs(out, bench, expected):
    """The run folders of a bench by corner, holding exactly the corners expected."""
    found = run_folders(out / "spec" / bench)
    names = sorted(corner for corner, _ in found)
    if names != sorted(expected):
        raise ResponseError(f"{bench} ran at {', '.join(names)}, not at {', '.join(expected)}")
    return {corner: folder for (corner, _), folder in found.items()}


def gather_ac(out):
    return {corner: figures(*response(folder / "ac.txt")) for corner, folder in runs(out, "ac", CORNERS).items()}


def gather_tune(out):
    """The three settings' figures at every corner, and their curves at tt for the Bode plot."""
    found, curves = {}, {}
    for corner, folder in runs(out, "tune", CORNERS).items():
        found[corner] = {}
        for key in SETTINGS:
            frequency, gain = response(folder / f"tune_{key}.txt")
            found[corner][key] = figures(frequency, gain)
            if corner == "tt":
                curves[key] = {"frequency_hz": frequency.tolist(), "gain_db": gain.tolist()}
    return found, curves


def gather_dcin(out, supply_out):
    """Gain, cutoff and supply at the nine input steps of every corner."""
    supplies = runs(supply_out, "supply", CORNERS)
    found = {}
    for corner, folder in runs(out, "dcin", CORNERS).items():
        steps = [figures(*response(folder / f"dcin_{step}.txt")) for step in range(INPUT_STEPS)]
        values = printed(supplies[corner] / "run.log")
        found[corner] = {"input_a": indexed(values, "supply_in", INPUT_STEPS),
                         "gain_10hz_db": [step["gain_10hz_db"] for step in steps],
                         "fc_hz": [step["fc_hz"] for step in steps],
                         "idd_ua": indexed(values, "supply_idd_ua", INPUT_STEPS),
                         "idd_with_output_ua": indexed(values, "supply_idd_with_output_ua", INPUT_STEPS)}
    return found


def gather_sweep(out, chosen, reference):
    """Cutoff, gain and supply at every I0 step of the chosen corners, with the law through the 1 MHz setting."""
    found = {}
    for corner, folder in runs(out, "sweep", chosen).items():
        values = printed(folder / "run.log")
        currents = indexed(values, "sweep_i0", SWEEP_STEPS)
        steps = [figures(*response(folder / f"sweep_{step}.txt")) for step in range(SWEEP_STEPS)]
        cutoffs = [step["fc_hz"] for step in steps]
        # put the 1 MHz setting among the points, read from the tune bench's reference curve
        found[corner] = {"i0_a": currents, "fc_hz": cutoffs, "gain_10hz_db": [step["gain_10hz_db"] for step in steps],
                         "idd_ua": indexed(values, "sweep_idd_ua", SWEEP_STEPS)}
        reference_fc = reference[corner]
        law = proportional_law([*currents, reference_fc[0]], [*cutoffs, reference_fc[1]], reference_fc[0])
        found[corner]["law"] = {"slope_hz_per_a": law["slope_hz_per_a"], "law_hz": law["law_hz"][:-1],
                                "deviation_pct": law["deviation_pct"][:-1]}
    return found


def gather_mc(out):
    """The cutoff and the gain at 10 Hz of every mismatch sample at tt."""
    found = run_folders(out / "spec" / "ac")
    # signoff runs the nominal tt beside the samples
    samples = sorted(sample for corner, sample in found if corner == "tt" and sample)
    if samples != list(range(1, SAMPLES + 1)) or set(found) - {("tt", sample) for sample in range(SAMPLES + 1)}:
        raise ResponseError(f"the mismatch run holds {len(samples)} samples at tt and {len(found)} runs in all, "
                            f"not samples 1 to {SAMPLES} at tt")
    values = [figures(*response(found[("tt", sample)] / "ac.txt")) for sample in samples]
    cutoffs = [value["fc_hz"] for value in values]
    gains = [value["gain_10hz_db"] for value in values]
    return {"fc_hz": cutoffs, "gain_10hz_db": gains, "fc": statistics(cutoffs), "gain": statistics(gains)}


def gather_noise(noise_out, thd_out):
    """Output noise to the cutoff, its spectrum, THD against amplitude and the dynamic range at 1 % THD, at tt."""
    run = runs(noise_out, "noise", ["tt"])["tt"]
    fc, rms, density = noise.noise_figures(run)
    frequency, spectrum = noise.read_spectrum(run / "noise.txt")
    amplitudes, fundamentals, distortions = noise.sweep(runs(thd_out, "thd_sweep", ["tt"])["tt"], THD_F0, THD_PERIODS)
    amplitude, signal = noise.sweep_figures(amplitudes, fundamentals, distortions)
    return {"fc_hz": fc, "noise_rms_a": rms, "density_100khz_a2_per_hz": density,
            "spectrum": {"frequency_hz": frequency.tolist(), "density_a2_per_hz": spectrum.tolist()},
            "thd": {"f0_hz": THD_F0, "amplitude_a": amplitudes.tolist(), "fundamental_a": fundamentals.tolist(),
                    "thd_db": distortions.tolist()},
            "amplitude_1pct_a": amplitude, "signal_1pct_rms_a": signal,
            "dynamic_range_db": noise.dynamic_range_db(signal, rms)}


def extremes(ac):
    """The corners of the least and the greatest cutoff at the 1 MHz setting."""
    ordered = sorted((values["fc_hz"], corner) for corner, values in ac.items() if corner != "tt")
    return [ordered[0][1], ordered[-1][1]]


def characterise(kit, out, samples):
    """Run every bench of one kit and return its results."""
    seconds = {}
    for bench in ("ac", "tune", "dcin", "supply"):
        seconds[bench] = simulate(kit, bench, CORNERS, out / bench)
    ac = gather_ac(out / "ac")
    response_figures, curves = gather_tune(out / "tune")
    chosen = ["tt", *extremes(ac)]
    seconds["sweep"] = simulate(kit, "sweep", chosen, out / "sweep")
    seconds["mismatch"] = simulate(kit, "ac", ["tt"], out / "mismatch", samples)
    seconds["noise"] = simulate(kit, "noise", ["tt"], out / "noise")
    seconds["thd_sweep"] = simulate(kit, "thd_sweep", ["tt"], out / "thd_sweep")

    # gather the figures
    i0 = settings(kit)
    reference = {corner: (i0["i0_1mhz"], response_figures[corner]["ref"]["fc_hz"]) for corner in chosen}
    return {"kit": kit, "corners": corners(kit), "settings_a": i0, "seconds": seconds, "ac": ac,
            "response": response_figures, "bode_tt": curves, "dcin": gather_dcin(out / "dcin", out / "supply"),
            "sweep": gather_sweep(out / "sweep", chosen, reference), "mismatch": gather_mc(out / "mismatch"),
            "noise": gather_noise(out / "noise", out / "thd_sweep")}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if done.returncode != 0:
        raise ResponseError("git cannot name the commit")
    return done.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", choices=KITS, action="append", help="kit to run (default: both)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "characterise",
                        help="folder for the runs (default: build/characterise)")
    args = parser.parse_args()

    for kit in args.kit or KITS:
        start = time.monotonic()
        try:
            results = characterise(kit, args.out / kit, SAMPLES)
        except (ResponseError, OSError, KeyError) as error:
            sys.exit(f"characterise: {kit}: {error}")
        results["commit"] = commit()
        results["generated"] = ("Written by designs/tau_lpf/characterise/characterise.py from signoff sim runs on the "
                                "extracted filter; run make characterise, do not edit")
        path = HERE / f"results_{kit}.json"
        path.write_text(json.dumps(rounded(results), indent=1) + "\n")
        print(f"characterise: {kit} done in {time.monotonic() - start:.0f} s, wrote {path.relative_to(ROOT)}",
              flush=True)


if __name__ == "__main__":
    main()
