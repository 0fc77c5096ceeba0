"""SG13G2 attempts: size variants of the filter through signoff sim"""

import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))

import cells  # noqa: E402
from geode import netlist  # noqa: E402
from geode.device import MimUnit, MosUnit  # noqa: E402

CONFIG = ROOT / "signoff" / "tau_lpf_sg13g2.toml"
SETTINGS = ROOT / "designs" / "tau_lpf" / "benches" / "sg13g2.sp"
TITLE = ("<!-- written by designs/tau_lpf/study/attempts.py --table from the runs of attempts.py -->\n"
         "# SG13G2 size variants at five corners\n\n")
FIRST = "kit_first"
CORNERS = ["tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
# First guess of the 1 MHz setting, and the highest setting against it
START_I0 = 600e-9
HIGH = 4
NONE = "no line 'name = number' was printed"
OFFSET = re.compile(r"^note: the (lowest|highest) setting's gain at 10 Hz is ([0-9.]+) dB (above|below) ")


def unit(entry):
    """A unit from its variant entry: [kind, w, l, fingers], [w, l] for the capacitor, or None for no cascode."""
    if entry is None:
        return None
    if len(entry) == 2:
        return MimUnit(w=entry[0], l=entry[1])
    kind, w, l, fingers = entry
    return MosUnit(kind, w=w, l=l, fingers=fingers)


def sizes(variants, name):
    """The variant's units: the first variant's, with the variant's own in their place."""
    entries = {**variants[FIRST]["sizes"], **variants[name].get("sizes", {})}
    # no SG13G2 variant had a leakage compensation at PB
    return {**{role: unit(entry) for role, entry in entries.items()}, "leak": None}


def build(variants, name, folder, trimmed=None):
    """Write the variant's netlist, settings and configuration; return the configuration."""
    units = sizes(variants, name)
    cells.sizes = lambda kit: units
    netlist.write(cells.tau_lpf("sg13g2"), folder / "tau_lpf.spice")

    # override the kit's settings with the first variant's, then the variant's own
    values = {**variants[FIRST].get("settings", {}), **variants[name].get("settings", {})}
    if trimmed:
        values.update(i0_1mhz=f"{trimmed:.4g}", i0_high=f"{trimmed * HIGH:.4g}")
    settings = SETTINGS.read_text() + "".join(f".param {key} = {value}\n" for key, value in values.items())
    (folder / "settings.sp").write_text(settings)
    text = CONFIG.read_text()
    text = text.replace('"build/sg13g2/spice/tau_lpf.spice"', f'"{folder / "tau_lpf.spice"}"')
    text = text.replace('"designs/tau_lpf/benches/sg13g2.sp"', f'"{folder / "settings.sp"}"')
    text = text.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    config = folder / "config.toml"
    config.write_text(text)
    return config


def run(config, benches, corners, folder):
    """The figures that signoff sim prints, by corner and bench."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--schematic",
               "--samples", "0", "-j", "2", "--out", str(folder / "sim")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return parse(result.stdout + result.stderr, benches, corners, folder / "sim" / "spec")


def parse(output, benches, corners, spec):
    """The figures of signoff sim's output, with the offsets that the post scripts noted under spec."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        bench, corner, text = match.groups()
        found = figures.setdefault(corner, {})
        found.update(offsets(spec / bench / corner / "post.log", bench))

        # record a bench that printed nothing
        if text == NONE:
            found[f"{bench}.none"] = None
            continue
        for pair in text.split(", "):
            figure = PAIR.match(pair)
            if not figure:
                raise SystemExit(f"attempts: cannot read {pair!r} in: {line}")
            found[f"{bench}.{figure.group(1)}"] = float(figure.group(2))
    missing = [(bench, corner) for bench in benches for corner in corners
               if not any(key.startswith(bench + ".") for key in figures.get(corner, {}))]
    if missing:
        raise SystemExit(f"attempts: signoff sim printed no figures for {missing}:\n{output[-3000:]}")
    return figures


def offsets(log, bench):
    """The gain offsets of the tuning settings that printed no cutoff, from the post script's notes."""
    found = {}
    for line in log.read_text().splitlines() if log.exists() else []:
        match = OFFSET.match(line)
        if match:
            setting, value, sense = match.groups()
            found[f"{bench}.{setting}_offset_db"] = float(value) if sense == "above" else -float(value)
    return found


def table(variants):
    """The recorded results of every variant that has them, as a Markdown table."""
    lines = ["| variant | change | I0 for 1 MHz | corner | fc, MHz | gain change, dB | tune low, kHz | tune high, MHz "
             "| supply, uA |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, variant in variants.items():
        path = ROOT / "build" / "study" / "sg13g2" / name / "results.json"
        if not path.exists():
            continue
        recorded = json.loads(path.read_text())
        for corner in CORNERS:
            figures = recorded["corners"].get(corner, {})
            lines.append(f"| {name} | {variant['about']} | {recorded['i0_1mhz']} | {corner} | "
                         f"{cell(figures, 'ac.fc_hz', 1e-6)} | {cell(figures, 'dcin.gain_change_db')} | "
                         f"{cell(figures, 'tune.fc_min_hz', 1e-3, 'tune.lowest_offset_db')} | "
                         f"{cell(figures, 'tune.fc_max_hz', 1e-6, 'tune.highest_offset_db')} | "
                         f"{cell(figures, 'op.idd_ua')} |")
    return "\n".join(lines) + "\n"


def cell(figures, key, scale=1.0, offset=None):
    """One figure for the table; a missing cutoff gives the gain offset that stopped it."""
    if key in figures:
        return f"{figures[key] * scale:.3g}"
    if offset and offset in figures:
        return f"none, gain {figures[offset]:+.1f} dB"
    if offset and any(name.startswith(key.split(".")[0] + ".") for name in figures):
        return "none"
    return "not run"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", nargs="?")
    parser.add_argument("--table", action="store_true", help="write the table of every recorded variant")
    parser.add_argument("--benches", default="ac,dcin,tune,op")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--trim", action="store_true", help="set I0 for 1 MHz at tt first")
    args = parser.parse_args()
    variants = json.loads((HERE / "sg13g2_variants.json").read_text())
    if args.table:
        (HERE / "sg13g2_attempts.md").write_text(TITLE + table(variants))
        print(f"attempts: wrote {HERE / 'sg13g2_attempts.md'}")
        return
    if args.variant not in variants:
        parser.error(f"no variant {args.variant!r} in sg13g2_variants.json")
    folder = ROOT / "build" / "study" / "sg13g2" / args.variant
    folder.mkdir(parents=True, exist_ok=True)
    config = build(variants, args.variant, folder)

    # trim the 1 MHz setting at tt in three steps, scaling I0 by the cutoff's error
    if args.trim:
        i0 = START_I0
        for _ in range(3):
            fc = run(config, ["ac"], ["tt"], folder)["tt"]["ac.fc_hz"]
            i0 *= 1e6 / fc
            config = build(variants, args.variant, folder, i0)
            print(f"attempts: {args.variant} cutoff {fc:.4g} Hz, I0 for 1 MHz now {i0 * 1e9:.1f} nA", flush=True)

    # run every bench at every corner
    print(f"attempts: {args.variant} on {args.benches} at {args.corners}", flush=True)
    results = run(config, args.benches.split(","), args.corners.split(","), folder)
    for corner, figures in results.items():
        print(f"{args.variant} {corner}: " + ", ".join(f"{key}={value:.4g}" if value is not None else f"{key}"
                                                      for key, value in figures.items()))
    settings = dict(re.findall(r"^\.param (\w+) = (\S+)$", (folder / "settings.sp").read_text(), re.M))
    recorded = {"i0_1mhz": settings["i0_1mhz"], "i0_high": settings["i0_high"], "corners": results}
    (folder / "results.json").write_text(json.dumps(recorded, indent=1))


if __name__ == "__main__":
    main()
