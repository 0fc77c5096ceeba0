"""Headroom margins of the filter: droop VDSsat, the budget lines and the bench's unit replicas"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "designs" / "tau_lpf" / "benches"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(BENCHES))

import margin  # noqa: E402
import margin_deck  # noqa: E402
from response import ResponseError  # noqa: E402

UT = 0.0259
LAMBDA = 0.1

KITS = ("sky130", "sg13g2")

# Unit subcircuit of the filter's netlist that each replica copies, by kit where the kits differ
COPIES = {"quad_replica": "tau_quad_unit", "cascode_replica": "tau_cascode_unit", "sink_replica": "nmirror_unit",
          "source_replica": "pmirror_unit", "stage_replica": "stage_unit",
          "stage_cascode_replica": {"sky130": "stage_cascode_unit", "sg13g2": "stage_unit"}}

# Weak inversion: the current reaches 95 % of its saturation line at UT ln 20
HAND_VDSAT = UT * math.log(20)

SWEPT = ["in_high.m4_1", "in_high.mc4_1", "in_high.m4_2", "in_high.mc4_2", "in_high.mpo", "in_high.mpco",
         "in_high.src_1", "in_high.src_2", "in_low.sink_1", "in_low.sink_2", "i0_low.m2_1", "i0_low.m2_2",
         "i0_mid.m2_1", "i0_mid.m2_2", "i0_top.m2_1", "i0_top.m2_2", "i0_top.mc2_1", "i0_top.sink_1",
         "i0_top.sink_2"]


def weak(step=0.001, current=1e-6, sign=1.0):
    vds = np.arange(0, 0.6 + step / 2, step)
    return sign * vds, sign * current * (1 - np.exp(-vds / UT)) * (1 + LAMBDA * vds)


def write_sweep(path, vds, current):
    lines = [" v-sweep         id             "]
    lines += [f"{v: .8e} {i: .8e} " for v, i in zip(vds, current)]
    path.write_text("\n".join(lines) + "\n")


def operating_point():
    values = {"vdd": 1.62, "stage_cascoded": 1}
    for condition in ("in_high", "in_low", "i0_low", "i0_mid", "i0_top"):
        values.update({f"{condition}.vr": 0.2, f"{condition}.a2": 0.9, f"{condition}.b1": 0.8,
                       f"{condition}.b2": 0.81, f"{condition}.x1": 0.15, f"{condition}.x2": 0.16,
                       f"{condition}.o1": 0.5, f"{condition}.d3_1": 0.25, f"{condition}.d3_2": 0.26})
    for name in SWEPT:
        values[f"{name}.vds"] = 0.12
    return values


@pytest.fixture
def run(tmp_path):
    """A run folder as the margin deck leaves it, every replica the same weak-inversion device."""
    values = operating_point()
    (tmp_path / "margin_op.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    for name in SWEPT:
        condition, device = name.split(".")
        sign = -1.0 if device in ("mpo", "mpco", "src_1", "src_2") else 1.0
        write_sweep(tmp_path / f"margin_{condition}_{device}.txt", *weak(0.02, sign=sign))
    return tmp_path


def test_vdsat_against_the_hand_value():
    print(f"closed form {HAND_VDSAT * 1e3:.2f} mV")
    assert margin.vdsat(*weak(0.001)) == pytest.approx(HAND_VDSAT, abs=1e-4)


def test_vdsat_at_the_bench_step_within_a_millivolt():
    assert margin.vdsat(*weak(0.02)) == pytest.approx(HAND_VDSAT, abs=1e-3)


def test_vdsat_of_a_pmos_sweep_reads_as_nmos():
    assert margin.vdsat(*weak(0.001, sign=-1.0)) == pytest.approx(margin.vdsat(*weak(0.001)), abs=1e-9)


def test_vdsat_ignores_the_slope_of_saturation():
    vds, current = weak(0.001)
    steep = current * (1 + 0.5 * vds) / (1 + LAMBDA * vds)
    assert margin.vdsat(vds, steep) == pytest.approx(HAND_VDSAT, abs=1e-4)


def test_vdsat_grows_with_thermal_voltage():
    vds = np.arange(0, 0.601, 0.001)
    hot = 1e-6 * (1 - np.exp(-vds / (2 * UT)))
    assert margin.vdsat(vds, hot) == pytest.approx(2 * HAND_VDSAT, abs=1.5e-3)


@pytest.mark.parametrize("case", ["nan", "falling", "short", "no_current", "never_saturates", "lengths"])
def test_vdsat_refuses_garbled_sweeps(case):
    vds, current = weak(0.01)
    if case == "nan":
        current[5] = math.nan
    elif case == "falling":
        vds = vds[::-1]
    elif case == "short":
        vds, current = vds[:40], current[:40]
    elif case == "no_current":
        current = np.zeros_like(current)
    elif case == "never_saturates":
        current = 1e-6 * vds / 0.6
    elif case == "lengths":
        current = current[:-1]
    with pytest.raises(ResponseError):
        margin.vdsat(vds, current)


def test_margins_against_hand_sums(run):
    figures = dict(margin.margins(run))
    vdsat = margin.vdsat(*weak(0.02))
    assert figures["stage_sum_margin_v"] == pytest.approx(0.5 - 0.2 - 2 * vdsat - 0.1, abs=1e-7)
    assert figures["node_a2_margin_v"] == pytest.approx(1.62 - 0.9 - 2 * vdsat - 0.1, abs=1e-7)
    assert figures["node_b2_margin_v"] == pytest.approx(1.62 - 0.81 - vdsat - 0.1, abs=1e-7)
    assert figures["sink1_in_low_margin_v"] == pytest.approx(0.15 - vdsat, abs=1e-7)
    assert figures["sink2_i0_top_margin_v"] == pytest.approx(0.16 - vdsat, abs=1e-7)
    assert figures["m2_1_i0_low_margin_v"] == pytest.approx(0.12 - vdsat, abs=1e-7)
    assert figures["m3_2_vds_i0_low_v"] == pytest.approx(0.26 - 0.16, abs=1e-7)
    assert figures["vr_in_high_v"] == 0.2


def test_margin_that_goes_negative_is_printed_negative(run):
    path = run / "margin_op.txt"
    path.write_text(path.read_text().replace("in_high.o1 = 0.5", "in_high.o1 = 0.4"))
    assert dict(margin.margins(run))["stage_sum_margin_v"] < 0


def test_plain_interstage_counts_its_output_alone(run):
    path = run / "margin_op.txt"
    path.write_text(path.read_text().replace("stage_cascoded = 1", "stage_cascoded = 0"))
    (run / "margin_in_high_mpco.txt").unlink()
    figures = dict(margin.margins(run))
    vdsat = margin.vdsat(*weak(0.02))
    assert figures["node_a2_margin_v"] == pytest.approx(1.62 - 0.9 - vdsat - 0.1, abs=1e-7)
    assert "mpco_margin_v" not in figures and len(figures) == 27


@pytest.mark.parametrize("damage", ["missing_value", "garbled_line", "missing_sweep", "empty_op", "no_stage_kind",
                                    "stage_kind_not_0_or_1", "cascoded_without_its_sweep"])
def test_margins_refuse_damaged_runs(run, damage):
    path = run / "margin_op.txt"
    if damage == "missing_value":
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "in_high.a2" not in line))
    elif damage == "garbled_line":
        path.write_text(path.read_text() + "in_low.vr = about 0.2\n")
    elif damage == "missing_sweep":
        (run / "margin_in_low_sink_2.txt").unlink()
    elif damage == "empty_op":
        path.write_text("")
    elif damage == "no_stage_kind":
        path.write_text(path.read_text().replace("stage_cascoded = 1\n", ""))
    elif damage == "stage_kind_not_0_or_1":
        path.write_text(path.read_text().replace("stage_cascoded = 1", "stage_cascoded = 0.5"))
    elif damage == "cascoded_without_its_sweep":
        (run / "margin_in_high_mpco.txt").unlink()
    with pytest.raises(ResponseError):
        margin.margins(run)


def test_command_prints_every_figure(run):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_post.py"), "margin"], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(run)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert len(names) == len(set(names)) == 28
    assert "stage_sum_margin_v" in names and "sink1_i0_top_margin_v" in names


def test_command_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_post.py"), "margin"], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "margin_op.txt" in result.stderr


def test_margin_deck_and_replicas_are_their_generator_output():
    print("comparing margin.sp with the generator")
    assert (BENCHES / "margin.sp").read_text() == margin_deck.deck()
    for kit in KITS:
        print(f"comparing replicas_{kit}.sp with the generator")
        assert (BENCHES / f"replicas_{kit}.sp").read_text() == margin_deck.replicas(kit)


def subcircuits(text):
    """Every subcircuit of a netlist as {name: (ports, device lines)}; a name written twice fails."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I):
        assert name.lower() not in found, f"subcircuit {name} is written twice"
        found[name.lower()] = (ports.split(), [line for line in body.splitlines() if not line.startswith("*")])
    return found


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    """The filter's schematic netlist of each kit, as the build writes it into a fresh folder."""
    out = tmp_path_factory.mktemp("margin_build")
    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    texts = {}
    for kit in KITS:
        print(f"building the {kit} cells into {out / kit}")
        done = subprocess.run([sys.executable, str(ROOT / "designs" / "tau_lpf" / "build.py"), "--kit", kit,
                               "--out", str(out / kit)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                              env={**os.environ, "PYTHONPATH": path})
        if done.returncode != 0:
            pytest.fail(f"build.py --kit {kit} exited with {done.returncode}:\n{done.stdout}\n{done.stderr}")
        netlist = out / kit / "spice" / "tau_lpf.spice"
        if not netlist.is_file():
            pytest.fail(f"build.py --kit {kit} wrote no {netlist}")
        texts[kit] = netlist.read_text()
    return texts


@pytest.mark.parametrize("kit", KITS)
def test_replicas_copy_the_built_units(schematics, kit):
    path = BENCHES / f"replicas_{kit}.sp"
    text = path.read_text()
    assert text.startswith("*") and "margin_deck.py" in text.splitlines()[0]
    replicas = subcircuits(text)
    units = subcircuits(schematics[kit])
    assert set(replicas) == set(COPIES)
    for replica, copied in COPIES.items():
        unit = copied if isinstance(copied, str) else copied[kit]
        print(f"{kit}: {replica} against {unit}")
        assert unit in units, f"the built netlist has no {unit}"
        assert units[unit][0] == ["D", "G", "S", "B"] and units[unit][1]
        assert replicas[replica] == (["d", "g", "s", "b"], units[unit][1])


def test_deck_sweeps_only_the_replicas():
    instances = [line.split() for line in (BENCHES / "margin.sp").read_text().splitlines() if line.startswith("X")]
    swept = {fields[-1] for fields in instances if fields[0].startswith("Xrep_")}
    print(f"the deck sweeps {sorted(swept)}")
    assert swept == set(COPIES)
    assert {fields[-1] for fields in instances if not fields[0].startswith("Xrep_")} == {"tau_lpf", "out_load"}


def damaged(text, unit, damage):
    """The netlist with one unit subcircuit missing, written twice, emptied or garbled."""
    block = re.search(rf"^\.subckt {unit} [^\n]*\n.*?^\.ends\n", text, re.M | re.S)[0]
    header, *body, end = block.splitlines(keepends=True)
    spoiled = {
        "missing": "",
        "repeated": block + block,
        "empty": header + end,
        "pins": header.replace(" D G S B", " D G S") + "".join(body) + end,
        "device_line": header + body[0].replace(" D G S B ", " D S G B ") + "".join(body[1:]) + end,
        "no_sizes": header + " ".join(body[0].split()[:6]) + "\n" + "".join(body[1:]) + end,
    }[damage]
    return text.replace(block, spoiled)


@pytest.mark.parametrize("kit, unit", [("sky130", "tau_quad_unit"), ("sky130", "stage_cascode_unit"),
                                       ("sg13g2", "stage_unit")])
@pytest.mark.parametrize("damage", ["missing", "repeated", "empty", "pins", "device_line", "no_sizes"])
def test_generator_refuses_a_damaged_unit(schematics, kit, unit, damage):
    text = damaged(schematics[kit], unit, damage)
    assert text != schematics[kit]
    assert margin_deck.replicas(kit, schematics[kit]) == margin_deck.replicas(kit)
    with pytest.raises(margin_deck.ReplicaError, match=unit) as refusal:
        margin_deck.replicas(kit, text)
    print(f"{kit}, {unit} {damage}: {refusal.value}")
