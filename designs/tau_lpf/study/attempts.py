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
CORNERS = ["tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")


def unit(entry):
    """A unit from its variant entry: [kind, w, l, fingers], or [w, l] for the capacitor."""
    if len(entry) == 2:
        return MimUnit(w=entry[0], l=entry[1])
    kind, w, l, fingers = entry
    return MosUnit(kind, w=w, l=l, fingers=fingers)


def build(name, variant, folder):
    """Write the variant's netlist, settings and configuration; return the configuration."""
    sizes = dict(cells.SIZES["sg13g2"])
    sizes.update({role: unit(entry) for role, entry in variant.get("sizes", {}).items()})
    cells.sizes = lambda kit: sizes
    netlist.write(cells.tau_lpf("sg13g2"), folder / "tau_lpf.spice")

    # override the settings after the kit's own
    settings = SETTINGS.read_text() + "".join(f".param {key} = {value}\n"
                                             for key, value in variant.get("settings", {}).items())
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
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in benches and match.group(2) in corners:
            for pair in match.group(3).split(", "):
                key, value = pair.split("=")
                figures.setdefault(match.group(2), {})[f"{match.group(1)}.{key}"] = float(value)
    missing = [(bench, corner) for bench in benches for corner in corners
               if not any(key.startswith(bench + ".") for key in figures.get(corner, {}))]
    if missing:
        raise SystemExit(f"attempts: signoff sim printed no figures for {missing}:\n{result.stdout[-3000:]}"
                         f"{result.stderr[-2000:]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant")
    parser.add_argument("--benches", default="ac,dcin,tune")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    variants = json.loads((HERE / "sg13g2_variants.json").read_text())
    variant = variants[args.variant]
    folder = ROOT / "build" / "study" / "sg13g2" / args.variant
    folder.mkdir(parents=True, exist_ok=True)
    config = build(args.variant, variant, folder)

    # run every bench at every corner
    print(f"attempts: {args.variant} on {args.benches} at {args.corners}", flush=True)
    results = run(config, args.benches.split(","), args.corners.split(","), folder)
    for corner, figures in results.items():
        print(f"{args.variant} {corner}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()))
    (folder / "results.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
