"""Zero-gate current of SG13G2 devices"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = HERE / "offstate_sg13g2.sp"
REPORT = HERE / "offstate_sg13g2.md"
OUT = ROOT / "build" / "study" / "offstate"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]

TYPES = ["lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos"]
SIZES = [(10, 10), (4, 4), (10, 1)]
DEVICES = [f"{kind}_w{w}_l{l}" for kind in TYPES for w, l in SIZES]
CORNERS = ["tt", "ff", "ss"]
TEMPERATURES = [27, -40, 125]
RUNS = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
WORST = ("ff", 125)
WORKERS = 2

# name the figures of each device
# The deck prints the current at a drive of -0.1, 0 and +0.1 V with 0.6 V on the drain,
# then the current at zero drive and the drive for the top current with 0.2 V.
FIGURES = ["minus", "zero", "plus", "zero_low", "drive"]
EXPECTED = {"target"} | {f"{figure}_{device}" for figure in FIGURES for device in DEVICES}

# set the leak level from the filter's lowest I0 on SG13G2
# A device that carries the lowest setting, PTAT from 27 C to 125 C, may leak a tenth of it.
SETTINGS = ROOT / "designs" / "tau_lpf" / "benches" / "sg13g2.sp"


def lowest_i0(text):
    """The lowest I0 setting in A, from a settings file that gives it in nA."""
    found = re.findall(r"^\.param i0_low = (\d+(?:\.\d+)?)n$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the settings give {len(found)} readable lines '.param i0_low = <number>n', not one")
    return float(found[0]) * 1e-9


LOWEST_I0 = lowest_i0(SETTINGS.read_text())
LOWEST_I0_HOT = LOWEST_I0 * 398.15 / 300.15
LEAK_LIMIT = LOWEST_I0_HOT / 10

LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?\d+\.\d+e[-+]\d+)$")


def parse(text):
    """The figures printed between the deck's markers, {name: value}; any doubt raises ValueError."""
    # find the two markers
    lines = text.splitlines()
    for marker in ("results begin", "results end"):
        if lines.count(marker) != 1:
            raise ValueError(f"the output holds {lines.count(marker)} lines '{marker}', not one")
    begin, end = lines.index("results begin"), lines.index("results end")
    if end < begin:
        raise ValueError("'results end' comes before 'results begin'")
    # read every line between them
    values = {}
    for line in lines[begin + 1:end]:
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"cannot read the line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise ValueError(f"{name} is printed twice")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
        values[name] = value
    # check the names against the deck's
    missing, extra = sorted(EXPECTED - set(values)), sorted(set(values) - EXPECTED)
    if missing:
        raise ValueError(f"{len(missing)} values are missing, first {missing[0]}")
    if extra:
        raise ValueError(f"unexpected values, first {extra[0]}")
    return values


def variant(deck, corner, temperature):
    """The committed deck with the kit paths, the corner section and the temperature replaced."""
    # replace the title
    lines = deck.splitlines()
    title = f"Zero-gate current of single SG13G2 MOS devices at {corner}, {temperature} C"
    if not lines[0].startswith("Zero-gate current of single SG13G2 MOS devices at tt, 27 C"):
        raise ValueError("the deck's title line is not the expected one")
    lines[0] = title
    # replace the corner sections and the temperature
    libraries, temperatures = 0, 0
    for index, line in enumerate(lines):
        if line == "* load the kit models at tt":
            lines[index] = f"* load the kit models at {corner}"
        library = re.match(r"^\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/(cornerMOS[lh]v\.lib) mos_tt$", line)
        if library:
            lines[index] = f".lib {MODELS / library.group(1)} mos_{corner}"
            libraries += 1
        elif line.startswith(".temp "):
            lines[index] = f".temp {temperature}"
            temperatures += 1
    if libraries != 2 or temperatures != 1:
        raise ValueError(f"the deck holds {libraries} corner sections and {temperatures} temperatures, not 2 and 1")
    return "\n".join(lines) + "\n"


def label(corner, temperature):
    """The name of a run and of its folder."""
    return f"{corner}_{temperature}"


def run(out, corner, temperature):
    """Run one corner and temperature in its own folder and return its figures and run time."""
    # write the folder's init and deck
    folder = out / label(corner, temperature)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(variant(DECK.read_text(), corner, temperature))
    # run ngspice and keep its output
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(result.stdout)
    (folder / "run.err").write_text(result.stderr)
    # refuse a failed or incomplete run
    if result.returncode != 0:
        raise RuntimeError(f"{label(corner, temperature)}: ngspice ended with code {result.returncode}, see {folder / 'run.err'}")
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if errors:
        raise RuntimeError(f"{label(corner, temperature)}: ngspice reported {errors[0].strip()!r}")
    try:
        values = parse(result.stdout)
    except ValueError as error:
        raise RuntimeError(f"{label(corner, temperature)}: {error}, see {folder / 'run.log'}") from error
    return values, seconds


def amps(value):
    """A current with an SI prefix and three significant digits."""
    if value == 0:
        return "0 A"
    for scale, prefix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}A"
    return f"{value:.3g} A"


def number(value):
    """A plain number with three significant digits, without an exponent sign."""
    text = f"{value:.3g}"
    return re.sub(r"e\+?(-?)0*(\d+)", r"e\1\2", text)


def size(device):
    """W and L of a device name in um."""
    w, l = re.search(r"_w(\d+)_l(\d+)$", device).groups()
    return int(w), int(l)


def kind(device):
    """The device type of a device name."""
    return re.sub(r"_w\d+_l\d+$", "", device)


def square(value, device):
    """A current scaled to one square of the device."""
    w, l = size(device)
    return value * l / w


def heading_of(corner, temperature):
    """A corner and temperature as a column heading."""
    return f"{corner} {temperature} °C".replace("-", "−")


def report(results, seconds, total, command):
    """The study's page from the figures of every run."""
    worst = results[label(*WORST)]
    target = worst["target"]
    order = [(corner, temperature) for corner in CORNERS for temperature in sorted(TEMPERATURES)]
    lines = [f"<!-- Generated by offstate.py with `{command}` from the repository root. Edit the deck or the script, not this page. -->",
             "# Zero-gate current of SG13G2 MOS devices", ""]
    lines += [
        "This page gives the drain current of single devices of the IHP SG13G2 kit with the gate at the source "
        "potential, which this page calls the zero-gate current. It covers sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos "
        "and sg13_hv_pmos at W/L of 10/10, 4/4 and 10/1 um, at the corners tt, ff and ss of the kit's MOS corner "
        "libraries and at −40, 27 and 125 °C. Each NMOS has its source and bulk at 0 V and each PMOS has them at a "
        "1.2 V supply. The gate drive is VGS for an NMOS and VSG for a PMOS, so a positive drive turns either one on. "
        "The drain sits 0.6 V from the source unless a table says 0.2 V. The figure is the current in the drain "
        "terminal, so it also holds the model's drain junction, GIDL and gate-to-drain tunnelling currents. A current "
        "per square is the current times L/W.", ""]
    slowest = max(RUNS, key=lambda pair: seconds[label(*pair)])
    lines += [
        f"The deck `offstate_sg13g2.sp` holds all twelve devices at tt and 27 °C. The script `offstate.py` writes one "
        f"copy of it for each of the {len(RUNS)} corners and temperatures, with the corner section and the temperature "
        f"replaced, and runs each with ngspice in its own folder under `build/study/offstate/`, two at a time with one "
        f"thread each and the kit's PSP models loaded through OSDI from {PDK_ROOT}. The {len(RUNS)} runs took "
        f"{total:.1f} s in all, the longest {seconds[label(*slowest)]:.1f} s ({heading_of(*slowest)}), and every run ended with code 0 "
        f"and printed every figure.", ""]

    # tabulate the zero-gate current at every corner, per square and raw
    lines += corner_table(results, order, "Zero-gate current per square at 0.6 V",
                          "Each value is the drain current at zero drive and 0.6 V on the drain, times L/W.", True)
    lines += corner_table(results, order, "Zero-gate current of each device at 0.6 V",
                          "These are the same runs without the scaling to one square.", False)

    # tabulate the drive steps at ff and 125 C against the leak limit
    lines += [f"## Gate drive steps at {heading_of(*WORST)}", "",
              f"The lowest I0 of the filter on SG13G2 is {amps(LOWEST_I0)} at 27 °C, which is {amps(LOWEST_I0_HOT)} at 125 °C when it is "
              f"scaled PTAT. A device that carries it should leak less than a tenth of that, {amps(LEAK_LIMIT)}. "
              f"The last column compares the raw zero-gate current at 0.6 V with that level.", ""]
    lines += ["| device | W/L (um) | drive −0.1 V | drive 0 | drive +0.1 V | drive 0 per square | below "
              f"{amps(LEAK_LIMIT)} |", "|---|---|---|---|---|---|---|"]
    below = []
    for device in DEVICES:
        w, l = size(device)
        zero = worst[f"zero_{device}"]
        verdict = "yes" if zero < LEAK_LIMIT else "no"
        if zero < LEAK_LIMIT:
            below.append(device)
        lines.append(f"| sg13_{kind(device)} | {w}/{l} | {amps(worst[f'minus_{device}'])} | {amps(zero)} | "
                     f"{amps(worst[f'plus_{device}'])} | {amps(square(zero, device))} | {verdict} |")
    lines.append("")

    # tabulate the top current against the zero-gate current at 0.2 V
    lines += [f"## Top current against zero-gate current at {heading_of(*WORST)}", "",
              f"The highest I0 of the filter is 2.6 uA at 27 °C, {amps(target / 2)} at 125 °C. The top current is "
              f"twice that, {amps(target)}, in a 10/10 device with 0.2 V on its drain. The table gives the drive "
              f"that carries it, the current at zero drive with the same drain voltage, and the ratio of the two "
              f"currents.", ""]
    lines += ["| device | W/L (um) | zero-gate current at 0.2 V | drive for the top current (V) | top to zero-gate ratio |",
              "|---|---|---|---|---|"]
    for name in TYPES:
        device = f"{name}_w10_l10"
        zero = worst[f"zero_low_{device}"]
        lines.append(f"| sg13_{name} | 10/10 | {amps(zero)} | {worst[f'drive_{device}']:.3f} | {number(target / zero)} |")
    lines.append("")

    # state what the figures say
    lines += ["## What the runs say", ""]
    sentences = []
    for name in TYPES:
        fitting = [f"{size(device)[0]}/{size(device)[1]}" for device in below if kind(device) == name]
        if len(fitting) == len(SIZES):
            sentences.append(f"The sg13_{name} stays below {amps(LEAK_LIMIT)} at every size that was run.")
        elif fitting:
            sentences.append(f"The sg13_{name} stays below {amps(LEAK_LIMIT)} only at {' and '.join(fitting)}.")
        else:
            largest = max((device for device in DEVICES if kind(device) == name), key=lambda device: worst[f"zero_{device}"])
            sentences.append(f"The sg13_{name} leaks more than {amps(LEAK_LIMIT)} at every size, up to "
                             f"{amps(worst[f'zero_{largest}'])} at {size(largest)[0]}/{size(largest)[1]}, which is "
                             f"{number(worst[f'zero_{largest}'] / LOWEST_I0_HOT)} times the lowest I0 at 125 °C.")
    rescued = [device for device in DEVICES if device not in below and worst[f"minus_{device}"] < LEAK_LIMIT]
    if rescued:
        names = " and ".join(f"sg13_{kind(device)} at {size(device)[0]}/{size(device)[1]}" for device in rescued)
        sentences.append(f"Of the devices above that level, a drive of −0.1 V brings only {names} below it.")
    else:
        sentences.append("Of the devices above that level, a drive of −0.1 V brings none below it.")
    lowest_ratio = min(TYPES, key=lambda name: target / worst[f"zero_low_{name}_w10_l10"])
    sentences.append(f"The smallest top to zero-gate ratio at 10/10 is "
                     f"{number(target / worst[f'zero_low_{lowest_ratio}_w10_l10'])}, for sg13_{lowest_ratio}.")
    sentences[0] = f"At {heading_of(*WORST)} with 0.6 V on the drain, t{sentences[0][1:]}"
    lines += [" ".join(sentences), ""]

    # state what was left out
    lines += ["## What was not run", "",
              "Only the corners tt, ff and ss were run, not sf, fs or the statistical and mismatch sections. Every "
              "device has one finger and the drain and source areas that the kit's subcircuit computes from W, so no "
              "layout and no extraction enter the figures. No drain voltage other than 0.6 V and 0.2 V was run, and "
              "the source and bulk currents were not read apart from the drain current. No cell, no filter and no "
              "bench of the project was simulated.", ""]
    return "\n".join(lines)



def corner_table(results, order, title, note, per_square):
    """One table of the zero-gate current of every device at every corner and temperature."""
    lines = [f"## {title}", "", note, ""]
    lines += ["| device | W/L (um) | " + " | ".join(heading_of(*pair) for pair in order) + " |",
              "|---|---|" + "---|" * len(order)]
    for device in DEVICES:
        w, l = size(device)
        values = [results[label(*pair)][f"zero_{device}"] for pair in order]
        cells = [amps(square(value, device) if per_square else value) for value in values]
        lines.append(f"| sg13_{kind(device)} | {w}/{l} | " + " | ".join(cells) + " |")
    return lines + [""]

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder for the run folders")
    parser.add_argument("--report", type=pathlib.Path, default=REPORT, help="page to write")
    args = parser.parse_args()
    command = " ".join(["python3", "designs/tau_lpf/study/offstate.py"] + sys.argv[1:])

    # run every corner and temperature, two at a time
    print(f"offstate: {len(RUNS)} runs into {args.out}, {WORKERS} at a time", flush=True)
    results, seconds = {}, {}
    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    futures = {pool.submit(run, args.out, *pair): label(*pair) for pair in RUNS}
    try:
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name], seconds[name] = future.result()
            print(f"offstate: {name} done in {seconds[name]:.1f} s ({len(results)}/{len(RUNS)})", flush=True)
    except (RuntimeError, ValueError, OSError) as error:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"offstate: failed, {error}")
    pool.shutdown()
    total = time.monotonic() - start

    # keep the figures and write the page
    (args.out / "results.json").write_text(json.dumps({"seconds": seconds, "results": results}, indent=1, sort_keys=True))
    args.report.write_text(report(results, seconds, total, command))
    print(f"offstate: wrote {args.report} in {total:.1f} s", flush=True)


if __name__ == "__main__":
    main()
