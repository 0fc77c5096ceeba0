"""Schematic exploration of the Tau Cell low-pass on SKY130"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NLVT, PLVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
MODELS = {"n": NMOS, "p": PMOS, "nlvt": NLVT, "plvt": PLVT}

# Corners of the specification
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom", "typical", "typical"),
    "slow_hot": ("ss", 1.62, 125, "high", "high", "high", "high"),
    "fast_cold": ("ff", 1.98, -40, "low", "low", "low", "low"),
    "slow_cold": ("ss", 1.62, -40, "high", "high", "high", "high"),
    "fast_hot": ("ff", 1.62, 125, "low", "low", "low", "low"),
}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INPUTS = [47e-9, 100e-9, 200e-9, 400e-9, 800e-9, 1.6e-6, 3.2e-6, 5e-6, 6.4e-6]

# First sizes: W, L in um, model key
BASE = {
    "m14": (8, 1, "n"), "m23": (20, 1, "n"),
    "cas_a": None, "cas_b": None,
    "sink": (10, 10), "source": (10, 10),
    "stage": (25, 0.5), "stage_cas": None,
    "cap": 15.5, "units": 4,
    "iref": 1e-6, "fvf": {"gate": (1, 8), "follower": (10, 1), "shunt": (20, 0.5), "source": (10, 5)},
    "load": 0.9, "i0_low": 3e-9, "i0_high": 2.0e-6,
}


def header(corner):
    process, vdd, temp, res, cap, rc_res, rc_cap = CORNERS[corner]
    lines = [f"* Tau Cell low-pass exploration at {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rc_res}__cap_{rc_cap}.spice", f"rescap/res_{rc_res}__cap_{rc_cap}__lin.spice"]
    lines += [f".include {PDK / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return lines


def mos(name, d, g, s, b, w, l, key):
    return f"X{name} {d} {g} {s} {b} {MODELS[key]} W={w} L={l} nf=1"


def cell(v, k, out):
    """One Tau Cell k with its loop, cascodes, capacitor, sink and source."""
    w14, l14, key = v["m14"]
    w23, l23, _ = v["m23"]
    lines = []
    d1, d2, d3, d4 = (f"a{k}", "vdd", f"b{k}", out)
    if v["cas_a"]:
        w, l, ck = v["cas_a"]
        d1, d4 = f"n1_{k}", f"n4_{k}"
        lines += [mos(f"mc1_{k}", f"a{k}", f"a{k}", d1, "0", w, l, ck), mos(f"mc4_{k}", out, f"a{k}", d4, "0", w, l, ck)]
    if v["cas_b"]:
        w, l, ck = v["cas_b"]
        d2, d3 = f"n2_{k}", f"n3_{k}"
        gate = v.get("cas_b_gate", f"b{k}")
        if v.get("cas_b_stack"):
            # diode stacked over B, so the M2 drain sits at B
            d2, d3 = f"n2_{k}", f"b{k}"
            lines += [mos(f"mc3_{k}", f"bt{k}", f"bt{k}", f"b{k}", "0", w, l, ck),
                      mos(f"mc2_{k}", "vdd", f"bt{k}", d2, "0", w, l, ck)]
        else:
            lines += [mos(f"mc3_{k}", f"b{k}", f"b{k}", d3, "0", w, l, ck), mos(f"mc2_{k}", "vdd", f"b{k}", d2, "0", w, l, ck)]
    lines += [mos(f"m1_{k}", d1, f"a{k}", "r", "0", w14, l14, key), mos(f"m2_{k}", d2, f"a{k}", f"x{k}", "0", w23, l23, key),
              mos(f"m3_{k}", d3, f"b{k}", f"x{k}", "0", w23, l23, key), mos(f"m4_{k}", d4, f"b{k}", "r", "0", w14, l14, key)]
    side = v["cap"]
    lines += [f"XC{k}_{u} x{k} r sky130_fd_pr__cap_mim_m3_1 W={side} L={side}" for u in range(v["units"])]
    ws, ls = v["sink"]
    lines += [mos(f"sink{k}_{u}", f"x{k}", "bn", "0", "0", ws, ls, "n") for u in range(2)]
    wp, lp = v["source"]
    top = f"bt{k}" if v["cas_b"] and v.get("cas_b_stack") else f"b{k}"
    lines.append(mos(f"source{k}", top, "bp", "vdd", "vdd", wp, lp, "p"))
    return lines


def filter_netlist(v):
    """The filter as one subcircuit: pins VDD VSS IIN IOUT IBIAS IREF."""
    lines = [".subckt tau_lpf vdd vss a1 iout ibias iref"]
    lines += cell(v, 1, "o1")

    # interstage mirror
    w, l = v["stage"]
    if v["stage_cas"]:
        wc, lc, key = v["stage_cas"]
        lines += [mos("mpd", "p1", "o1", "vdd", "vdd", w, l, "p"), mos("mpcd", "o1", "o1", "p1", "vdd", wc, lc, key),
                  mos("mpo", "p2", "o1", "vdd", "vdd", w, l, "p"), mos("mpco", "a2", "o1", "p2", "vdd", wc, lc, key)]
    else:
        lines += [mos("mpd", "o1", "o1", "vdd", "vdd", w, l, "p"), mos("mpo", "a2", "o1", "vdd", "vdd", w, l, "p")]
    lines += cell(v, 2, "iout")

    # bias mirrors from IBIAS
    ws, ls = v["sink"]
    wp, lp = v["source"]
    lines += [mos("bn_d", "ibias", "ibias", "0", "0", ws, ls, "n"), mos("bn_o", "bpd", "ibias", "0", "0", ws, ls, "n"),
              mos("bp_d", "bpd", "bpd", "vdd", "vdd", wp, lp, "p")]
    lines = [line.replace(" bn ", " ibias ").replace(" bp ", " bpd ") for line in lines]
    lines.append(f"Vr_probe r rr 0")

    # regulator at R from IREF
    f = v["fvf"]
    lines += [mos("rn_d", "iref", "iref", "0", "0", *f["source"], "n"),
              mos("rn_o", "pref", "iref", "0", "0", *f["source"], "n"),
              mos("rp_d", "pref", "pref", "vdd", "vdd", *f["source"], "p"),
              mos("rp_g", "g", "pref", "vdd", "vdd", *f["source"], "p"),
              mos("rp_f", "f", "pref", "vdd", "vdd", *f["source"], "p"),
              mos("fg", "g", "g", "0", "0", *f["gate"], "n"),
              mos("ff", "f", "g", "rr", "0", *f["follower"], "n"),
              mos("fs", "rr", "f", "0", "0", *f["shunt"], "n")]
    lines = [re.sub(r" 0(?= )", " vss", line) for line in lines]
    lines.append(".ends tau_lpf")
    return lines


def deck(v, corner, i0):
    """One corner: cutoff, gain over input, tuning ends, supply, operating points."""
    process, vdd, temp, *_ = CORNERS[corner]
    ptat = (temp + 273.15) / 300.15
    lines = header(corner) + filter_netlist(v)
    lines += [f".param i0={i0 * ptat:.6e} i0low={v['i0_low'] * ptat:.6e} i0high={v['i0_high'] * ptat:.6e}",
              "Vdd vdd 0 {vdd}", "Iin vdd in dc 0.5u ac 1", "Vin in iin_pin 0",
              "Ibias vdd ibias dc {i0}", f"Iref vdd iref dc {v['iref']}",
              f"Vload load 0 {v['load'] * vdd / 1.8 if v['load'] < 0 else v['load']}", "Vout iout_pin load 0",
              "Xdut vdd 0 iin_pin iout_pin ibias iref tau_lpf",
              ".control", "set num_threads=1", "option gmin=1e-15",
                            "op", "ac dec 40 10 100meg", "let g = db(i(Vout))", "let g10 = g[0]", "let gn = g - g10",
              "meas ac fc when gn=-3 fall=1", "echo \"AC g10=$&g10 fc=$&fc\""]
    for k, iin in enumerate(INPUTS):
        lines += [f"alter Iin dc={iin}", "op",
                  f"echo \"OP iin={iin} vr=$&v(xdut.r) a1=$&v(iin_pin) b1=$&v(xdut.b1) x1=$&v(xdut.x1) o1=$&v(xdut.o1) "
                  f"a2=$&v(xdut.a2) b2=$&v(xdut.b2) x2=$&v(xdut.x2) idd=$&i(Vdd)\"",
                  "ac dec 10 10 100meg", "let g = db(i(Vout))", "let g10 = g[0]", "let gn = g - g10",
                  "meas ac fc when gn=-3 fall=1", f"echo \"GAIN iin={iin} g10=$&g10 fc=$&fc\""]
    lines += ["alter Iin dc=0.5u"]
    for name, value in (("low", "{i0low}"), ("high", "{i0high}")):
        lines += [f"alter Ibias dc={value}", "op",
                  f"echo \"TOP {name} vr=$&v(xdut.r) x1=$&v(xdut.x1) b1=$&v(xdut.b1) a1=$&v(iin_pin)\"",
                  "ac dec 40 10 100meg", "let g = db(i(Vout))", "let g10 = g[0]", "let gn = g - g10",
                  "meas ac fc when gn=-3 fall=1", f"echo \"TUNE {name} g10=$&g10 fc=$&fc\""]
    lines += ["alter Ibias dc={i0high}", "alter Iin dc=6.4u", "op",
              "echo \"SUPPLY idd=$&i(Vdd) load=$&i(Vout)\"", ".endc", ".end"]
    return "\n".join(lines).replace("{i0low}", f"{v['i0_low'] * ptat:.6e}").replace(
        "{i0high}", f"{v['i0_high'] * ptat:.6e}").replace("{vdd}", str(vdd)) + "\n"


def run(v, corner, i0, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.sp"
    path.write_text(deck(v, corner, i0))
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{corner}.out").write_text(result.stdout + result.stderr)
    return parse(result.stdout)


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def parse(text):
    out = {"gain": {}, "fcin": {}, "op": {}, "tune": {}}
    for line in text.splitlines():
        fields = dict(item.split("=", 1) for item in line.split()[1:] if "=" in item)
        if line.startswith("AC "):
            out["fc"] = number(fields["fc"])
            out["g10"] = number(fields["g10"])
        elif line.startswith("GAIN "):
            out["gain"][fields["iin"]] = number(fields["g10"])
            out["fcin"][fields["iin"]] = number(fields["fc"])
        elif line.startswith("OP "):
            out["op"][fields["iin"]] = {key: number(value) for key, value in fields.items()}
        elif line.startswith("TUNE "):
            out["tune"][line.split()[1]] = (number(fields["g10"]), number(fields["fc"]))
        elif line.startswith("SUPPLY "):
            out["supply_ua"] = -number(fields["idd"]) * 1e6

    # refuse a run that left out a figure or printed one that is not a number
    values = [out.get("fc"), out.get("g10"), out.get("supply_ua"), *out["gain"].values(), *out["fcin"].values(),
              *(value for pair in out["tune"].values() for value in pair)]
    if len(out["gain"]) != len(INPUTS) or set(out["tune"]) != {"low", "high"} or \
            not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ValueError("the run printed an incomplete or unreadable set of figures")
    return out


def summary(name, results):
    rows = []
    for corner, r in results.items():
        gains = list(r["gain"].values())
        fcs = [f for f in r["fcin"].values() if not math.isnan(f)]
        low, high = r["tune"].get("low", (math.nan,) * 2), r["tune"].get("high", (math.nan,) * 2)
        rows.append(f"{name:>14} {corner:>9} fc={r.get('fc', math.nan) / 1e6:6.3f}MHz "
                    f"dgain={max(gains) - min(gains):5.2f}dB dfc={100 * (max(fcs) - min(fcs)) / min(fcs):5.1f}% "
                    f"low={low[1] / 1e3:7.2f}kHz({low[0] - r['g10']:+.2f}) high={high[1] / 1e6:5.2f}MHz "
                    f"supply={r.get('supply_ua', math.nan):5.1f}uA")
    return "\n".join(rows)


def trim(v, folder):
    """I0 for 1.00 MHz at tt, from two runs (fc is close to proportional to I0)."""
    i0 = 0.75e-6
    for _ in range(3):
        fc = run(v, "tt", i0, folder)["fc"]
        i0 *= 1e6 / fc
        if abs(fc - 1e6) < 3e3:
            break
    return i0


def table(out):
    """One line a variant and corner from every results.json under out."""
    lines = ["# variant corner I0_nA fc_MHz gain_change_dB fc_change_pct fc_low_kHz fc_high_MHz supply_uA",
             "# written by explore.py --table from the results of its runs"]
    for path in sorted(pathlib.Path(out).glob("*/results.json")):
        data = json.loads(path.read_text())
        for corner, r in data["results"].items():
            gains, fcs = list(r["gain"].values()), list(r["fcin"].values())
            lines.append(f"{path.parent.name} {corner} {data['i0'] * 1e9:.1f} {r['fc'] / 1e6:.3f} "
                         f"{max(gains) - min(gains):.2f} {100 * (max(fcs) - min(fcs)) / min(fcs):.1f} "
                         f"{r['tune']['low'][1] / 1e3:.2f} {r['tune']['high'][1] / 1e6:.2f} {r['supply_ua']:.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="?", help="JSON file of variants, each a dict of changes to BASE")
    parser.add_argument("--table", action="store_true", help="print the results found under --out and stop")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", default="/tmp/tau_explore")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    if args.table:
        print(table(args.out), end="")
        return 0
    variants = json.loads(pathlib.Path(args.variants).read_text())
    for name in args.names or variants:
        v = {**BASE, **variants[name]}
        folder = pathlib.Path(args.out) / name
        i0 = trim(v, folder)
        print(f"{name}: I0 = {i0 * 1e9:.1f} nA for 1 MHz at tt", flush=True)
        corners = args.corners.split(",")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(corners, pool.map(lambda c: run(v, c, i0, folder), corners)))
        (folder / "results.json").write_text(json.dumps({"i0": i0, "results": results}, indent=1))
        print(summary(name, results), flush=True)


if __name__ == "__main__":
    sys.exit(main())
