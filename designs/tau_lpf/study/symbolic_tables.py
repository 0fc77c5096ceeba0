"""Tables of the symbolic study"""

import argparse
import json
import pathlib
import sys

import sympy

# Runs of make symbolic: folder under the output, kit, netlist and corners
RUNS = [("sky130_schematic", "SKY130", "schematic", ("tt", "fast_cold")),
        ("sky130_extracted", "SKY130", "extracted", ("tt", "fast_cold")),
        ("sg13g2_schematic", "SG13G2", "schematic", ("tt", "slow_hot")),
        ("sg13g2_extracted", "SG13G2", "extracted", ("tt", "slow_hot"))]
INPUTS = {"47n": "47 nA", "0u5": "0.5 uA", "6u4": "6.4 uA"}
DEVICES = ("M1", "M2", "M3", "M4", "MC1", "MC2", "MC3", "MC4")


class TableError(Exception):
    pass


def load(folder, corner):
    path = folder / "spec" / "symbolic" / corner / "symbolic.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    missing = [tag for tag in INPUTS if tag not in record.get("results", {})]
    if missing:
        raise TableError(f"{path}: no result at input DC {', '.join(missing)}")
    return record


def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    line = "  ".join("=" * width for width in widths)
    text = [line, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), line]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*text, line])


def comparison(records):
    rows = []
    for (_, kit, netlist, corner), record in records.items():
        for tag, label in INPUTS.items():
            result = record["results"][tag]
            rows.append((kit, netlist, corner, label, f"{result['pole_hz'] / 1e6:.4f}",
                         f"{result['ac_pole_hz'] / 1e6:.4f}", f"{result['pole_error_pct']:+.2f}",
                         f"{result['gain_db']:.4f}", f"{result['ac_gain_db']:.4f}",
                         f"{result['gain_error_db']:+.5f}", "yes" if result["within"] else "NO"))
    return table(("kit", "netlist", "corner", "input DC", "pole, expression (MHz)", "pole, .ac (MHz)",
                  "error (%)", "gain, expression (dB)", "gain, .ac (dB)", "error (dB)", "within"), rows)


def sensitivities(record):
    result = record["results"]["0u5"]["sensitivities"]
    rows = []
    for device in DEVICES:
        keys = [f"{kind}_{device}" for kind in ("gm", "gmbs", "gds")]
        if keys[0] not in result:
            continue
        pole = [f"{result[key][0]:+.3f}" if key in result else "" for key in keys]
        gain = [f"{result[key][1]:+.3f}" if key in result else "" for key in keys]
        rows.append((device, *pole, *gain))
    return table(("device", "pole: gm", "pole: gmbs", "pole: gds", "gain: gm", "gain: gmbs", "gain: gds"), rows)


def expressions(record):
    readable = record["results"]["0u5"]["readable"]
    lines = []
    for key, name in (("gain", r"H(0)"), ("pole", r"\omega_p")):
        expression = sympy.sympify(readable[key])
        lines += [".. math::", "", f"   {name} = {sympy.latex(expression)}", ""]
    return "\n".join(lines)


def write(folder, output):
    records = {}
    for name, kit, netlist, corners in RUNS:
        for corner in corners:
            records[(name, kit, netlist, corner)] = load(folder / name, corner)
    first = {kit: record for (name, kit, netlist, corner), record in records.items()
             if netlist == "schematic" and corner == "tt"}
    parts = [".. Written by designs/tau_lpf/study/symbolic_tables.py from the runs of make symbolic; do not edit.",
             "", "Comparison with .ac", "-------------------", "", comparison(records), ""]
    for kit, record in first.items():
        parts += [f"{kit} expressions, tt, 0.5 uA", "-" * len(f"{kit} expressions, tt, 0.5 uA"), "",
                  expressions(record),
                  f"{kit} sensitivities, tt, 0.5 uA", "-" * len(f"{kit} sensitivities, tt, 0.5 uA"), "",
                  sensitivities(record), ""]
    output.write_text("\n".join(parts))
    failed = sum(not result["within"] for record in records.values() for result in record["results"].values())
    print(f"symbolic_tables: wrote {output} from {len(records)} runs, {failed} comparisons out of bounds")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the output folder of make symbolic's runs")
    parser.add_argument("output", type=pathlib.Path, help="the reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        write(args.folder, args.output)
    except TableError as error:
        print(f"symbolic_tables: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
