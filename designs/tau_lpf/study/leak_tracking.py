"""Leak tracking of the PB compensations on SKY130"""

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
DECK = HERE / "leak_tracking_sky130.sp"
REPORT = HERE / "leak_tracking_sky130.md"
OUT = ROOT / "build" / "study" / "leak_tracking"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

TITLE = "Junction leakage of the Tau Cell loops and of the PB compensations at"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [27, 85, 125]
RUNS = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
REFERENCE = ("tt", 125)
HOT = [85, 125]
COLD = [27]
WORKERS = 2

COMPENSATIONS = ["replica", "diode"]
EXPECTED = {"loop_x", "loop_d3", "loops", "replica_extracted"} | set(COMPENSATIONS)

# Strays within 1 % of each other are called alike, so the page does not
# rank the two compensations on a difference far below the models' accuracy.
ALIKE = 0.01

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
        # A junction under reverse bias draws current into the node, so a
        # figure of zero or below means a wrong connection, not a small leak.
        if value <= 0:
            raise ValueError(f"{name} = {value:g} is not a leak into the node")
        values[name] = value

    # check the names against the deck's
    missing, extra = sorted(EXPECTED - set(values)), sorted(set(values) - EXPECTED)
    if missing:
        raise ValueError(f"{len(missing)} values are missing, first {missing[0]}")
    if extra:
        raise ValueError(f"unexpected values, first {extra[0]}")
    return values


def variant(deck, corner, temperature):
    """The committed deck with the kit path, the corner section and the temperature replaced."""
    # replace the title
    lines = deck.splitlines()
    if lines[0] != f"{TITLE} tt, 27 C":
        raise ValueError("the deck's title line is not the expected one")
    lines[0] = f"{TITLE} {corner}, {temperature} C"

    # replace the corner section and the temperature
    libraries, temperatures = 0, 0
    for index, line in enumerate(lines):
        if line == "* load the kit models at tt":
            lines[index] = f"* load the kit models at {corner}"
        elif line == ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt":
            lines[index] = f".lib {LIBRARY} {corner}"
            libraries += 1
        elif line.startswith(".temp "):
            lines[index] = f".temp {temperature}"
            temperatures += 1
    if libraries != 1 or temperatures != 1:
        raise ValueError(f"the deck holds {libraries} corner sections and {temperatures} temperatures, not 1 and 1")
    return "\n".join(lines) + "\n"


def label(corner, temperature):
    """The name of a run and of its folder."""
    return f"{corner}_{temperature}"


def run(out, corner, temperature):
    """Run one corner and temperature in its own folder and return its figures and run time."""
    # write the folder's init and deck
    folder = out / label(corner, temperature)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    (folder / "deck.sp").write_text(variant(DECK.read_text(), corner, temperature))

    # run ngspice and keep its output
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(result.stdout)
    (folder / "run.err").write_text(result.stderr)

    # refuse a failed or incomplete run
    name = label(corner, temperature)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice ended with code {result.returncode}, see {folder / 'run.err'}")
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if errors:
        raise RuntimeError(f"{name}: ngspice reported {errors[0].strip()!r}")
    try:
        values = parse(result.stdout)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}, see {folder / 'run.log'}") from error
    return values, seconds


def normalised(results):
    """Each compensation's ratio to the loops' leakage, over its ratio at the reference run."""
    reference = results[label(*REFERENCE)]
    table = {}
    for pair in RUNS:
        values = results[label(*pair)]
        table[pair] = {name: (values[name] / values["loops"]) / (reference[name] / reference["loops"])
                       for name in COMPENSATIONS}
    return table


def stray(ratio):
    """How far a normalised ratio lies from 1, as a factor of at least 1."""
    return max(ratio, 1 / ratio)


def greatest(values):
    """The key of the greatest value."""
    return max(values, key=values.get)


def worst(ratios):
    """The key of the ratio that lies furthest from 1, in either direction."""
    return greatest({key: stray(ratio) for key, ratio in ratios.items()})


def closer(strays):
    """The compensation with the smaller stray, or None when the two lie within ALIKE of each other."""
    first, second = sorted(strays, key=lambda name: strays[name])
    if strays[second] / strays[first] - 1 < ALIKE:
        return None
    return first


def amps(value):
    """A current with an SI prefix and three significant digits."""
    for scale, prefix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}A"
    return f"{value:.3g} A"


def percent(ratio):
    """A normalised ratio as a signed deviation in percent, with two significant digits below 1 %."""
    deviation = (ratio - 1) * 100
    text = f"{deviation:+.2g} %" if abs(deviation) < 1 else f"{deviation:+.1f} %"
    return text.replace("-", "−")


def heading_of(corner, temperature):
    """A corner and temperature as the page writes them."""
    return f"{corner} {temperature} °C"


def place(values, pair):
    """Where a figure lies, {(corner, temperature): value}, naming the corner only when the corners differ."""
    same = [corner for corner in CORNERS if math.isclose(values[(corner, pair[1])], values[pair], rel_tol=1e-4)]
    if len(same) == len(CORNERS):
        return f"{pair[1]} °C and every corner"
    return heading_of(*pair)


def spread(results, temperature):
    """The greatest spread of any figure over the corners at one temperature, relative to its smallest value."""
    widths = {}
    for name in sorted(EXPECTED):
        values = [results[label(corner, temperature)][name] for corner in CORNERS]
        widths[name] = max(values) / min(values) - 1
    return widths[greatest(widths)]


def verdict(results, table, temperatures, span):
    """One sentence on which compensation strays less over the corners at the given temperatures."""
    reference = results[label(*REFERENCE)]
    runs = [pair for pair in RUNS if pair[1] in temperatures]
    strays, parts = {}, []
    for name in COMPENSATIONS:
        pair = worst({run: table[run][name] for run in runs})
        strays[name] = stray(table[pair][name])

        # give the stray also as a current, against a compensation that tracked exactly
        values = results[label(*pair)]
        excess = values[name] - values["loops"] * reference[name] / reference["loops"]
        ratios = {run: table[run][name] for run in RUNS}
        parts.append(f"the {name} by at most {percent(table[pair][name])} at {place(ratios, pair)} "
                     f"({amps(excess).replace('-', '−')})")
    sentence = f"{span}, {parts[0]} and {parts[1]}"
    better = closer(strays)
    if better is None:
        return sentence + ", so the two track alike there."
    return sentence + f", so the {better} tracks the loops better there."


def report(results, seconds, total, command):
    """The study's page from the figures of every run."""
    table = normalised(results)
    reference = results[label(*REFERENCE)]
    slowest = greatest({pair: seconds[label(*pair)] for pair in RUNS})
    lines = [f"<!-- Generated by leak_tracking.py with `{command}` from the repository root. "
             "Edit the deck or the script, not this page. -->",
             "# Leak tracking of the PB compensation on SKY130", ""]

    # describe the design
    lines += [
        "At high temperature the junctions of the loop devices leak out of the nodes X and D3 of each Tau Cell. "
        "The PMOS I0 sources are compensated by a leak drawn out of PB, which must follow the loops' leakage over "
        "temperature and process. Two compensations are compared on this page. The leakage replica is 16 "
        "nfet_01v8 units of 2/1 um with drain and source on PB and gate and bulk on VSS. The junction diode is one "
        "sky130_fd_pr__diode_pw2nd_05v5 drawn 6.5 by 7.0 um (area 45.5 um², perimeter 27 um) with its anode on VSS "
        "and its cathode on PB. The diode model follows a different temperature law from the BSIM4 junction of "
        "the nfet, and its perimeter current rises faster with temperature than its area current.", ""]
    lines += [
        "The loops' leakage is the junction current of both cells: on X the sources of 20 loop units of 2/1 um "
        "(as = 0.56 um², ps = 4.56 um) a cell, and on D3 the drains of 10 such units (ad = 0.56 um², pd = 4.56 um) "
        "and the sources of 4 nfet_01v8_lvt cascode units of 5/0.5 um (as = 1.4 um², ps = 10.56 um) a cell.", ""]

    # describe the runs
    lines += [
        "## How the figures are made", "",
        "The deck `leak_tracking_sky130.sp` holds the three groups at tt and 27 °C with X at 0.4 V, D3 at 0.8 V "
        "and PB at 1.2 V, and every gate and bulk at 0 V. Each group is read by its own 0 V sense source, so a "
        "figure is the junction current alone. The far terminal of a loop device that meets X or D3 with one "
        "region only is held at the node voltage from a separate source, so no channel current flows. The deck "
        "sets gmin to 1e-24 S, because ngspice places gmin across every junction and the default of 1e-12 S "
        "would add about 1.3 pA a junction.", "",
        f"The script `leak_tracking.py` writes one copy of the deck for each of the {len(RUNS)} corners and "
        f"temperatures, with the corner section of the kit's `sky130.lib.spice` and the temperature replaced, and "
        f"runs each with ngspice in its own folder under `build/study/leak_tracking/`, two at a time with one "
        f"thread each and the kit's spinit settings. The {len(RUNS)} runs took {total:.1f} s in all, the longest "
        f"{seconds[label(*slowest)]:.1f} s ({heading_of(*slowest)}), and every run ended with code 0 and printed "
        f"every figure. You can repeat them with the command in the first line of this page's source.", ""]

    # tabulate the currents and the normalised ratios
    replica_ratio = reference["replica"] / reference["loops"]
    diode_ratio = reference["diode"] / reference["loops"]
    lines += [
        "## Leakage at every corner and temperature", "",
        f"At {heading_of(*REFERENCE)} the replica draws {replica_ratio:.3f} times the loops' leakage and the diode "
        f"{diode_ratio:.3f} times. As Magic's \"c\" netlist writes the replica, with the whole n-diffusion of PB "
        f"on one finger's source and every drain kept as well, it draws "
        f"{reference['replica_extracted'] / reference['loops']:.3f} times the loops' leakage, "
        f"{reference['replica_extracted'] / reference['replica']:.2f} times its drawn figure. Magic writes the diode "
        f"with its drawn area and perimeter. The last two columns give each ratio over its own value at "
        f"{heading_of(*REFERENCE)}, so 1.000 means that the compensation has followed the loops exactly.", "",
        "| corner | temperature (°C) | loops, X | loops, D3 | loops, total | replica | diode "
        "| replica / loops, normalised | diode / loops, normalised |",
        "|---|---|---|---|---|---|---|---|---|"]
    for pair in RUNS:
        values = results[label(*pair)]
        lines.append(f"| {pair[0]} | {pair[1]} | {amps(values['loop_x'])} | {amps(values['loop_d3'])} | "
                     f"{amps(values['loops'])} | {amps(values['replica'])} | {amps(values['diode'])} | "
                     f"{table[pair]['replica']:.3f} | {table[pair]['diode']:.3f} |")
    lines.append("")

    # state what the figures say
    loops = {pair: results[label(*pair)]["loops"] for pair in RUNS}
    largest = greatest(loops)
    lines += ["## What the runs say", ""]
    widest = max(spread(results, temperature) for temperature in TEMPERATURES)
    sentences = [
        verdict(results, table, HOT, "Over the five corners at 85 and 125 °C the normalised ratio strays"),
        verdict(results, table, COLD, "At 27 °C the ratio strays"),
        "The current in parentheses is the difference from a compensation that tracked the loops exactly.",
        f"The loops leak at most {amps(loops[largest])}, at {place(loops, largest)}.",
        f"The process corners move no figure by more than {widest * 100:.2g} % at any one temperature.",
    ]
    # name the cause only when the figures show it
    if widest < 1e-3:
        sentences[-1] = sentences[-1][:-1] + (", because the saturation currents of both junction models "
                                              "do not depend on the corner.")
    lines += [" ".join(sentences), ""]

    # state what was left out
    lines += [
        "## What was not run", "",
        "Only the corners tt, ss, ff, sf and fs were run, not ll, hh, hl, lh or the Monte Carlo and mismatch "
        "sections, and no temperature below 27 °C. The areas and perimeters are the schematic's, but for the "
        "replica as Magic writes it, whose lines are copied from an extraction of the replica's layout, and the "
        "diode's are those of its drawn 6.5 by 7.0 um. Each node "
        "was held at one voltage, while in the filter X and D3 move with the input and PB with the I0 setting. "
        "The gates sat at 0 V and not at their operating voltage, which leaves out any change of the "
        "gate-induced leakage. The PMOS I0 sources and every other device on PB were not placed, and no cell, "
        "filter or bench of the project was simulated.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder for the run folders")
    parser.add_argument("--report", type=pathlib.Path, default=REPORT, help="page to write")
    args = parser.parse_args()
    command = " ".join(["python3", "designs/tau_lpf/study/leak_tracking.py"] + sys.argv[1:])

    # run every corner and temperature, two at a time
    print(f"leak_tracking: {len(RUNS)} runs into {args.out}, {WORKERS} at a time", flush=True)
    results, seconds = {}, {}
    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    futures = {pool.submit(run, args.out, *pair): label(*pair) for pair in RUNS}
    try:
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name], seconds[name] = future.result()
            print(f"leak_tracking: {name} done in {seconds[name]:.1f} s ({len(results)}/{len(RUNS)})", flush=True)
    except (RuntimeError, ValueError, OSError) as error:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"leak_tracking: failed, {error}")
    pool.shutdown()
    total = time.monotonic() - start

    # keep the figures and write the page
    (args.out / "results.json").write_text(json.dumps({"seconds": seconds, "results": results}, indent=1, sort_keys=True))
    args.report.write_text(report(results, seconds, total, command))
    print(f"leak_tracking: wrote {args.report} in {total:.1f} s", flush=True)


if __name__ == "__main__":
    main()
