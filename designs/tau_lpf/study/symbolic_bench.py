"""Symbolic study of one Tau Cell against .ac"""

import argparse
import json
import math
import os
import pathlib
import sys

import numpy
import sympy

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf"))
sys.path.insert(0, str(ROOT / "designs" / "tau_lpf" / "benches"))

from geode import kit as kits  # noqa: E402
from geode import symbolic  # noqa: E402

import cells  # noqa: E402
from command import BenchError, given, simulate  # noqa: E402

# Input DC of each run, as the dcin bench's ends and the cutoff benches' middle
INPUTS = {"47n": 47e-9, "0u5": 0.5e-6, "6u4": 6.4e-6}

# Held nets of the bench: R at a fixed VR and OUT at a fixed drop under VDD, in V, for each kit
BIAS = {"sky130": {"vr": 0.23, "out_drop": 0.7}, "sg13g2": {"vr": 0.22, "out_drop": 0.4}}

PORTS = ("a", "b", "r", "x", "out", "vdd", "0")
HELD = ("r", "out", "vdd", "0")
FREQUENCIES = "ac dec 100 100 1g"


def deck(kit, header, netlist, devices):
    """The bench: one Tau Cell with its four MIM units, ideal bias, an op and an .ac run at each input DC."""
    op = kit.operating_point
    unit = cells.sizes(kit.name)["cap"]
    mim = kit.device("mim")
    size = mim["sizes"].format(w=unit.w, l=unit.l)
    bias = BIAS[kit.name]
    lines = [
        "* Tau Cell alone: operating point and response at three input DC levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supply, input, I0 into B and twice I0 out of X, PTAT",
        "Vdd vdd 0 {vdd}",
        "Iin vdd a dc {iin_dc} ac 1",
        "Bsource vdd b I = {i0_1mhz} * (temper + 273.15) / 300.15",
        "Bsink x 0 I = 2 * {i0_1mhz} * (temper + 273.15) / 300.15",
        "",
        "* held nets and the output current's source",
        f"Vr r 0 {bias['vr']}",
        f"Vout out 0 {{vdd - {bias['out_drop']}}}",
        "Xcell a b r x out vdd 0 tau_cell",
        "",
        "* the capacitor: four MIM units from X to R, and the same four alone for their capacitance",
        *(f"Xcap_{i} x r {mim['model']} {size}" for i in range(1, 5)),
        "Vmim mim 0 dc 0 ac 0",
        *(f"Xalone_{i} mim 0 {mim['model']} {size}" for i in range(1, 5)),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* print the overlap parameters of each device's model",
        *(symbolic.overlap_lines(devices, op["device"], op["overlaps_per_width"]) if "overlaps_per_width" in op else []),
        "",
        "* measure the four units alone at 1 MHz",
        "alter Iin ac = 0",
        "alter Vmim ac = 1",
        "op",
        "ac lin 1 1e6 1e6",
        "let farads = abs(imag(i(Vmim))) / (2 * pi * 1e6)",
        'echo "capacitance $&farads" > capacitor.txt',
        "alter Vmim ac = 0",
        "alter Iin ac = 1",
    ]
    for tag, value in INPUTS.items():
        lines += ["", f"* run at input DC {tag}", f"alter Iin dc = {value}", "op",
                  f'echo "xcell vout $&v(out)" > op_{tag}.txt']
        lines += symbolic.control_lines(devices, op["device"], op["parameters"], f"op_{tag}.txt")
        lines += [FREQUENCIES, "let gain = db(i(Vout))", f"wrdata ac_{tag}.txt gain"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_response(path):
    """Frequencies and gain in dB of a wrdata file with a header line."""
    try:
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        data = numpy.array([[float(value) for value in row[:2]] for row in rows])
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    if len(data) < 10:
        raise BenchError(f"{path}: only {len(data)} points")
    return data[:, 0], data[:, 1]


def study(kit, run, devices, reference, wiring):
    """Per input DC: the expression's pole and DC gain against .ac, and the sensitivities."""
    op = kit.operating_point
    capacitance = symbolic.number((run / "capacitor.txt").read_text().split()[1], "capacitor.txt")
    print(f"capacitor_ff = {capacitance * 1e15:.6g}")
    named = symbolic.named(devices, reference) if not all(device.name for device in devices) else devices
    results = {}
    for tag in INPUTS:
        point = symbolic.read_operating_point(run / f"op_{tag}.txt", named, list(op["parameters"]))
        if "overlaps_per_width" in op:
            point = symbolic.read_overlaps((run / "symbolic.log").read_text(errors="replace"), named,
                                           op["overlaps_per_width"], point, "width")
        frames = {device.name: dict(zip(symbolic.TERMINALS, device.nets)) for device in reference}
        groups = [group for group in symbolic.groups(named, point, op["matrix_sign"], op["reversed_frame"], frames)
                  if group.name.upper() != "DUMMY"]
        found = symbolic.transfer(groups, [("x", "r", capacitance), *wiring], HELD, "a", "out")
        frequencies, gains = ac_response(run / f"ac_{tag}.txt")
        ac_pole, ac_gain = symbolic.cutoff(frequencies, gains), gains[0]
        expression = 20 * numpy.log10(abs(found.response(frequencies)))
        gain_expression, pole_expression = found.dc_gain_expression(), found.pole_expression()
        pole, gain = symbolic.cutoff(frequencies, expression), 20 * math.log10(abs(found.value(gain_expression)))
        pole_error, gain_error, within = symbolic.compare(pole, ac_pole, gain, ac_gain)
        dense = numpy.logspace(math.log10(ac_pole) - 1, math.log10(ac_pole) + 0.7, 400)
        pole_sensitivity = found.cutoff_sensitivities(numpy.concatenate([[frequencies[0]], dense]))
        gain_sensitivity = found.sensitivities(gain_expression)
        results[tag] = {"pole_hz": pole, "ac_pole_hz": ac_pole, "gain_db": gain, "ac_gain_db": ac_gain,
                        "pole_error_pct": 100 * pole_error, "gain_error_db": gain_error, "within": bool(within),
                        "dominant_root_hz": abs(found.dominant_pole()) / (2 * math.pi),
                        "first_order_pole_hz": found.value(pole_expression) / (2 * math.pi),
                        "sensitivities": {name: (pole_sensitivity[name], gain_sensitivity[name])
                                          for name in pole_sensitivity},
                        "values": {str(symbol): value for symbol, value in found.values.items()},
                        "capacitance_f": capacitance}
        if tag == "0u5":
            results[tag]["readable"] = readable(found, gain_expression)
        print(f"pole_hz_{tag} = {pole:.6g}")
        print(f"ac_pole_hz_{tag} = {ac_pole:.6g}")
        print(f"pole_error_pct_{tag} = {100 * pole_error:.4g}")
        print(f"gain_db_{tag} = {gain:.6g}")
        print(f"ac_gain_db_{tag} = {ac_gain:.6g}")
        print(f"gain_error_db_{tag} = {gain_error:.4g}")
    return results


def readable(found, gain_expression):
    """The DC gain and the first-order pole with the cascodes' gds and gmbs at zero, the pole with C alone."""
    cascodes = {symbol: 0 for symbol in found.values
                if str(symbol).split("_", 1)[1].startswith("MC") and not str(symbol).startswith("gm_")}
    alone = sympy.zeros(*found.capacitance.shape)
    place = found.nets.index("x")
    alone[place, place] = sympy.Symbol("C")
    pole = found.pole_expression(alone)
    return {"gain": str(sympy.factor(sympy.simplify(gain_expression.subs(cascodes)))),
            "pole": str(sympy.factor(sympy.simplify(pole.subs(cascodes))))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="kit of the configuration")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        run, header, netlist = given("SIGNOFF_DIR"), given("SIGNOFF_HEADER"), given("SIGNOFF_NETLIST")
        models = {kit.device(kind)["model"].lower() for kind in kit.devices if kit.device(kind)["family"] == "mos"}
        devices = symbolic.flatten(netlist.read_text(), "tau_cell", "xcell", PORTS, models)
        schematic = ROOT / "build" / kit.name / "spice" / "tau_cell.spice"
        reference = symbolic.flatten(schematic.read_text(), "tau_cell", "xcell", PORTS, models)
        print(f"symbolic: {len(devices)} devices in {netlist.name}, corner {os.environ.get('SIGNOFF_CORNER', '')}")
        simulate(run, deck(kit, header, netlist, devices), "symbolic")
        wiring = symbolic.capacitors(netlist.read_text(), "tau_cell", "xcell", PORTS, models)
        print(f"symbolic: {len(wiring)} wiring capacitors, {sum(value for *_, value in wiring) * 1e15:.1f} fF")
        results = study(kit, run, devices, reference, wiring)
    except (BenchError, symbolic.SymbolicError, kits.KitError, OSError) as error:
        print(f"symbolic: {error}", file=sys.stderr)
        return 2
    record = {"kit": kit.name, "corner": os.environ.get("SIGNOFF_CORNER", ""), "netlist": netlist.name,
              "extracted": "extracted" in netlist.read_text().splitlines()[0].lower(), "results": results}
    (run / "symbolic.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
