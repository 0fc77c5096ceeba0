"""Datasheet tables of the filter"""

import argparse
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DATASHEET = ROOT / "doc" / "tau_lpf_datasheet.rst"
KITS = {"sky130": "SKY130", "sg13g2": "SG13G2"}
CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot")
BEGIN = ".. generated {name}: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json"
END = ".. end of generated {name}"
NOMINAL = "input DC 0.5 uA"


def load(folder=HERE):
    found = {}
    for kit in KITS:
        path = folder / f"results_{kit}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make characterise")
        found[kit] = json.loads(path.read_text())
    return found


def spread(values):
    """Least, typical (tt) and greatest of {corner: value}, with the corners of the ends."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise KeyError(f"no value at {', '.join(missing)}")
    least = min(CORNERS, key=lambda corner: values[corner])
    greatest = max(CORNERS, key=lambda corner: values[corner])
    return values[least], least, values["tt"], values[greatest], greatest


def number(value, digits=3):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text.replace("-", "−")


def characteristics(data):
    """Rows (parameter, condition, min, typ, max, unit, where) of one kit over its five corners."""
    response, dcin = data["response"], data["dcin"]

    def at(setting, key, scale=1.0):
        return {corner: response[corner][setting][key] * scale for corner in CORNERS}

    # conditions of the tune runs, at the nominal input DC
    ref, low, high = (f"{setting} setting, {NOMINAL}" for setting in ("1 MHz", "lowest", "highest"))
    rows = [
        ("cutoff", ref, at("ref", "fc_hz", 1e-6), "MHz", 4),
        ("gain at 10 Hz", ref, at("ref", "gain_10hz_db"), "dB", 3),
        ("cutoff", low, at("low", "fc_hz", 1e-3), "kHz", 3),
        ("gain at 10 Hz", low, at("low", "gain_10hz_db"), "dB", 3),
        ("cutoff", high, at("high", "fc_hz", 1e-6), "MHz", 3),
        ("gain at 10 Hz", high, at("high", "gain_10hz_db"), "dB", 3),
        ("attenuation at 10 times the cutoff", low, at("low", "attenuation_10fc_db"), "dB", 3),
        ("attenuation at 10 times the cutoff", ref, at("ref", "attenuation_10fc_db"), "dB", 3),
        ("attenuation at 10 times the cutoff", high, at("high", "attenuation_10fc_db"), "dB", 3),
        ("highest gain from 3 to 100 MHz, against 10 Hz", ref, at("ref", "stopband_peak_db"), "dB", 3),
        ("highest gain from 3 to 100 MHz, against 10 Hz", high, at("high", "stopband_peak_db"), "dB", 3),
        ("gain change over the input DC", "47 nA to 6.4 uA, 1 MHz setting",
         {corner: max(dcin[corner]["gain_10hz_db"]) - min(dcin[corner]["gain_10hz_db"]) for corner in CORNERS}, "dB", 3),
        ("least cutoff over the input DC", "47 nA to 6.4 uA, 1 MHz setting",
         {corner: min(dcin[corner]["fc_hz"]) * 1e-6 for corner in CORNERS}, "MHz", 3),
        ("greatest cutoff over the input DC", "47 nA to 6.4 uA, 1 MHz setting",
         {corner: max(dcin[corner]["fc_hz"]) * 1e-6 for corner in CORNERS}, "MHz", 3),
        ("supply current", "input DC 47 nA, 1 MHz setting",
         {corner: dcin[corner]["idd_ua"][0] for corner in CORNERS}, "uA", 3),
        ("supply current", "input DC 6.4 uA, 1 MHz setting",
         {corner: dcin[corner]["idd_ua"][-1] for corner in CORNERS}, "uA", 3),
    ]
    table = []
    for name, condition, values, unit, digits in rows:
        least, where_least, typical, greatest, where_greatest = spread(values)
        table.append((name, condition, number(least, digits), number(typical, digits), number(greatest, digits), unit,
                      f"{where_least}, {where_greatest}"))
    return table


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def blocks(results):
    """Every generated block of the datasheet, {name: text}."""
    found = {}
    for kit, data in results.items():
        found[f"characteristics {kit}"] = list_table(
            f"{KITS[kit]}, extracted filter, the five corners (run of commit {data['commit']})",
            ("parameter", "condition", "min", "typ", "max", "unit", "corners of min, max"), characteristics(data),
            (24, 22, 8, 8, 8, 6, 18))
        mismatch = data["mismatch"]
        fc, gain = mismatch["fc"], mismatch["gain"]
        found[f"mismatch {kit}"] = list_table(
            f"{KITS[kit]}, {fc['count']} mismatch samples at tt, 1 MHz setting (run of commit {data['commit']})",
            ("figure", "mean", "sigma", "least (sample)", "greatest (sample)"), [
                ("cutoff (MHz)", number(fc["mean"] * 1e-6, 4), f"{number(fc['sigma'] * 1e-3, 3)} kHz "
                 f"({number(100 * fc['sigma'] / fc['mean'], 3)} %)", f"{number(fc['least'] * 1e-6, 4)} "
                 f"({fc['least_sample']})", f"{number(fc['greatest'] * 1e-6, 4)} ({fc['greatest_sample']})"),
                ("gain at 10 Hz (dB)", number(gain["mean"], 3), number(gain["sigma"], 3),
                 f"{number(gain['least'], 3)} ({gain['least_sample']})",
                 f"{number(gain['greatest'], 3)} ({gain['greatest_sample']})")])
        tt = data["sweep"]["tt"]
        found[f"tuning {kit}"] = list_table(
            f"{KITS[kit]} at tt, {NOMINAL} (run of commit {data['commit']})",
            ("I0 at 27 °C (nA)", "cutoff (kHz)", "proportional law (kHz)", "gain at 10 Hz (dB)", "supply (uA)"),
            [(number(current * 1e9, 3), number(fc * 1e-3, 4), number(law * 1e-3, 4), number(gain, 3), number(idd, 3))
             for current, fc, law, gain, idd in zip(tt["i0_a"], tt["fc_hz"], tt["law"]["law_hz"], tt["gain_10hz_db"],
                                                     tt["idd_ua"])])
    noise = {kit: data["noise"] for kit, data in results.items()}
    found["noise"] = list_table(
        f"Noise and distortion at tt, 1 MHz setting, {NOMINAL} (runs of commit "
        f"{', '.join(sorted({data['commit'] for data in results.values()}))})",
        ("figure", *KITS.values()), [
            ("output noise, 10 Hz to the cutoff (nA rms)", *(number(noise[kit]["noise_rms_a"] * 1e9, 3) for kit in KITS)),
            ("output noise density at 100 kHz (pA/√Hz)",
             *(number(noise[kit]["density_100khz_a2_per_hz"] ** 0.5 * 1e12, 3) for kit in KITS)),
            ("input amplitude at 1 % THD, 100 kHz (nA)", *(number(noise[kit]["amplitude_1pct_a"] * 1e9, 4) for kit in KITS)),
            ("output signal at 1 % THD (nA rms)", *(number(noise[kit]["signal_1pct_rms_a"] * 1e9, 4) for kit in KITS)),
            ("dynamic range at 1 % THD (dB)", *(number(noise[kit]["dynamic_range_db"], 3) for kit in KITS))])
    return {name: "\n".join(lines) for name, lines in found.items()}


def written(text, name):
    """The block of that name in text with its two marks, or None."""
    found = re.search(re.escape(BEGIN.format(name=name)) + r"\n.*?\n" + re.escape(END.format(name=name)), text, re.S)
    return found[0] if found else None


def framed(name, block):
    return f"{BEGIN.format(name=name)}\n\n{block}\n\n{END.format(name=name)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="replace the generated tables of the datasheet")
    args = parser.parse_args()
    try:
        generated = blocks(load())
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    text = DATASHEET.read_text()
    for name, block in generated.items():
        if not args.write:
            print(framed(name, block) + "\n")
            continue
        old = written(text, name)
        if old is None:
            print(f"datasheet: {DATASHEET} has no mark for the block '{name}'", file=sys.stderr)
            return 2
        text = text.replace(old, framed(name, block))
        print(f"datasheet: wrote the block '{name}'")
    if args.write:
        DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
