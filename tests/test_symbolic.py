"""Symbolic small-signal analysis"""

import math
import pathlib

import numpy
import pytest
import sympy

from geode import kit as kits
from geode import symbolic
from geode.symbolic import Device, Group, SymbolicError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "symbolic"
NFET = "sky130_fd_pr__nfet_01v8"
FREQUENCIES = numpy.logspace(2, 9, 701)


def group(name, d, g, s, b, gm=0.0, gds=0.0, gmbs=0.0, matrix=None, drain_junction=0.0, source_junction=0.0):
    """A group with its nets and sums, every matrix term zero unless given."""
    terms = {(row, column): 0.0 for row in "gdsb" for column in "gdsb"} | (matrix or {})
    return Group(name, {"d": d, "g": g, "s": s, "b": b},
                 {"gm": gm, "gds": gds, "gmbs": gmbs, "drain_junction": drain_junction,
                  "source_junction": source_junction, "matrix": terms})


def unit(path, nets, name, model="nfet", **given):
    """A device and its operating point, every value zero unless given."""
    values = {key: 0.0 for key in (*symbolic.CONDUCTANCES, *symbolic.JUNCTIONS, *symbolic.MATRIX, "vds")} | given
    return Device(path, nets, model, name), values


def grouped(units, sign=1, reversed_frame=False, frames=None):
    devices = [device for device, _ in units]
    return symbolic.groups(devices, {device.path: values for device, values in units}, sign, reversed_frame, frames)


def on_nets(found):
    """A group's charge matrix keyed by nets rather than terminals."""
    return {(found.nets[row], found.nets[column]): value for (row, column), value in found.values["matrix"].items()}


def near(found, expected, relative):
    return abs(found - expected) <= relative * abs(expected)


# hand-solved circuits

def test_rc_pole_gain_and_sensitivities():
    gm0, gm1, capacitance = 10e-6, 30e-6, 1e-12
    found = symbolic.transfer([group("M0", "a", "a", "0", "0", gm=gm0), group("M1", "out", "a", "0", "0", gm=gm1)],
                              [("a", "0", capacitance)], {"0", "out"}, "a", "out")
    gain = found.value(found.dc_gain_expression())
    print(f"rc: dc gain {gain:.9g}, hand gm1/gm0 = {gm1 / gm0:.9g}")
    assert near(gain, gm1 / gm0, 1e-12)
    assert near(found.response([1.0])[0].real, gm1 / gm0, 1e-9)

    pole = found.dominant_pole()
    print(f"rc: dominant pole {pole:.9g} rad/s, hand -gm0/C = {-gm0 / capacitance:.9g}")
    assert pole.imag == 0 and near(pole.real, -gm0 / capacitance, 1e-9)
    first = found.value(found.pole_expression())
    print(f"rc: first-order pole {first:.9g} rad/s")
    assert near(first, gm0 / capacitance, 1e-9)

    corner = symbolic.cutoff(FREQUENCIES, 20 * numpy.log10(abs(found.response(FREQUENCIES))))
    print(f"rc: -3 dB at {corner:.6g} Hz, hand gm0/(2 pi C) = {gm0 / (2 * math.pi * capacitance):.6g} Hz")
    assert near(corner, gm0 / (2 * math.pi * capacitance), 0.005)

    gm_0, gds_0, gm_1 = sympy.symbols("gm_M0 gds_M0 gm_M1")
    expression = found.dc_gain_expression()
    print(f"rc: dc gain expression {expression}")
    assert sympy.simplify(expression - gm_1 / (gm_0 + gds_0)) == 0
    assert sympy.simplify(expression.subs(gds_0, 0) - gm_1 / gm_0) == 0

    gain_sensitivity = found.sensitivities(expression)
    # refine the sweep around the corner as the bench does, so that interpolation errs well under 1 %
    dense = numpy.logspace(math.log10(corner) - 1, math.log10(corner) + 0.7, 400)
    corner_sensitivity = found.cutoff_sensitivities(numpy.concatenate([FREQUENCIES[:1], dense]))
    print(f"rc: gain sensitivities {gain_sensitivity}\nrc: cutoff sensitivities {corner_sensitivity}")
    assert abs(gain_sensitivity["gm_M1"] - 1) < 1e-6 and abs(gain_sensitivity["gm_M0"] + 1) < 1e-6
    assert abs(corner_sensitivity["gm_M0"] - 1) < 0.01 and abs(corner_sensitivity["gm_M1"]) < 1e-3


def test_common_source_with_gds():
    # derive: gd va = Iin, gm1 va + (gl + gds1) vx = 0, Iout = go vx, so H = -go gm1 / (gd (gl + gds1))
    gd, gm1, gds1, gl, go = 10e-6, 20e-6, 1e-6, 5e-6, 8e-6
    hand = -go * gm1 / (gd * (gl + gds1))
    found = symbolic.transfer([group("MD", "a", "a", "0", "0", gm=gd),
                               group("M1", "x", "a", "0", "0", gm=gm1, gds=gds1),
                               group("ML", "x", "x", "0", "0", gm=gl),
                               group("MO", "out", "x", "0", "0", gm=go, gds=3e-6)],
                              [("a", "0", 1e-12)], {"0", "out"}, "a", "out")
    numerator, denominator = found.polynomials()
    gain = found.value(found.dc_gain_expression())
    print(f"cs: dc gain {gain:.9g}, from the polynomials {numerator[-1] / denominator[-1]:.9g}, hand {hand:.9g}")
    assert near(gain, hand, 1e-9) and near(numerator[-1] / denominator[-1], hand, 1e-9)

    gm_d, gds_d, gm_1, gds_1, gm_l, gds_l, gm_o = sympy.symbols("gm_MD gds_MD gm_M1 gds_M1 gm_ML gds_ML gm_MO")
    expression = found.dc_gain_expression()
    print(f"cs: dc gain expression {expression}")
    assert sympy.simplify(expression + gm_o * gm_1 / ((gm_d + gds_d) * (gm_l + gds_l + gds_1))) == 0


def test_degenerated_stage_with_gmbs():
    # derive: i1 = gm1 (va - vs) - gmbs1 vs = gs vs, so i1 = gm1 gs va / (gs + gm1 + gmbs1), vx = -i1 / gl
    gd, gm1, gmbs1, gs, gl, go = 10e-6, 20e-6, 4e-6, 16e-6, 5e-6, 8e-6
    hand = -go * gm1 * gs / (gd * gl * (gs + gm1 + gmbs1))
    found = symbolic.transfer([group("MD", "a", "a", "0", "0", gm=gd),
                               group("M1", "x", "a", "y", "0", gm=gm1, gmbs=gmbs1),
                               group("MS", "y", "y", "0", "0", gm=gs),
                               group("ML", "x", "x", "0", "0", gm=gl),
                               group("MO", "out", "x", "0", "0", gm=go)],
                              [], {"0", "out"}, "a", "out")
    gain = found.value(found.dc_gain_expression())
    print(f"degenerated: dc gain {gain:.9g}, hand {hand:.9g}")
    assert near(gain, hand, 1e-9)


def test_charge_matrix_stamps_like_a_capacitor():
    gm, capacitance = 10e-6, 1e-12
    around = [group("MD", "a", "a", "0", "0", gm=gm), group("MO", "out", "a", "0", "0", gm=gm)]
    plain = symbolic.transfer(around, [("a", "0", capacitance)], {"0", "out"}, "a", "out")
    charge = group("MC", "0", "a", "0", "0", matrix={("g", "g"): capacitance, ("g", "s"): -capacitance})
    device = symbolic.transfer([*around, charge], [], {"0", "out"}, "a", "out")
    print(f"charge: plain {plain.polynomials()}, as a device {device.polynomials()}")
    assert numpy.allclose(numpy.concatenate(device.polynomials()), numpy.concatenate(plain.polynomials()),
                          rtol=1e-12, atol=0)

    # couple two free nets through the gate and source of a device, against a plain capacitor
    around = [group("MD", "a", "a", "0", "0", gm=gm), group("ML", "x", "x", "0", "0", gm=2 * gm),
              group("MO", "out", "x", "0", "0", gm=gm)]
    plain = symbolic.transfer(around, [("a", "x", capacitance)], {"0", "out"}, "a", "out")
    terms = {("g", "g"): capacitance, ("g", "s"): -capacitance, ("s", "g"): -capacitance, ("s", "s"): capacitance}
    device = symbolic.transfer([*around, group("MC", "0", "a", "x", "0", matrix=terms)], [], {"0", "out"}, "a",
                               "out")
    index = {net: i for i, net in enumerate(device.nets)}
    print(f"charge: C[a, x] = {device.capacitance[index['a'], index['x']]}")
    assert float(device.capacitance[index["a"], index["x"]]) == -capacitance
    assert numpy.allclose(numpy.concatenate(device.polynomials()), numpy.concatenate(plain.polynomials()),
                          rtol=1e-12, atol=0)


# groups

def test_groups_sum_units_and_refuse_other_nets():
    units = [unit("x.xm2_1.xm0", ("x", "a", "r", "0"), "M2", gm=1e-6, gds=1e-8, drain_junction=1e-15, cgd=-2e-16),
             unit("x.xm2_2.xm0", ("x", "a", "r", "0"), "M2", gm=2e-6, gds=3e-8, drain_junction=2e-15, cgd=-1e-16)]
    found, = grouped(units)
    print(f"groups: M2 sums to {found.values}")
    assert found.nets == {"d": "x", "g": "a", "s": "r", "b": "0"}
    assert near(found.values["gm"], 3e-6, 1e-12) and near(found.values["gds"], 4e-8, 1e-12)
    assert near(found.values["drain_junction"], 3e-15, 1e-12)
    assert near(found.values["matrix"][("g", "d")], -3e-16, 1e-12)

    units.append(unit("x.xm2_3.xm0", ("x", "a", "b", "0"), "M2", gm=1e-6))
    with pytest.raises(SymbolicError, match="x.xm2_3.xm0 is on nets") as error:
        grouped(units)
    print(f"groups: a unit on other nets: {error.value}")


def test_groups_reversed_device_swaps_nets_and_junctions():
    nets = ("x", "a", "r", "0")
    given = {"gm": 1e-6, "drain_junction": 1e-15, "source_junction": 3e-15, "gate_source_overlap": 2e-15}
    found, = grouped([unit("x.xm1.xm0", nets, "M1", vds=-0.1, **given)], reversed_frame=True)
    print(f"reversed: nets {found.nets}, junctions {found.values['drain_junction']}, "
          f"{found.values['source_junction']}")
    assert found.nets == {"d": "r", "g": "a", "s": "x", "b": "0"}
    assert found.values["drain_junction"] == 3e-15 and found.values["source_junction"] == 1e-15
    assert on_nets(found)[("a", "r")] == -2e-15 and on_nets(found)[("a", "x")] == 0.0

    for vds, reversed_frame in ((0.1, True), (-0.1, False)):
        found, = grouped([unit("x.xm1.xm0", nets, "M1", vds=vds, **given)], reversed_frame=reversed_frame)
        print(f"reversed: vds {vds}, reversed frame {reversed_frame}: nets {found.nets}")
        assert found.nets == {"d": "x", "g": "a", "s": "r", "b": "0"} and found.values["drain_junction"] == 1e-15


@pytest.mark.parametrize("order", ["forward first", "exchanged first"])
def test_groups_take_a_unit_named_the_other_way_round_into_its_reference_frame(order):
    # PSP reports the same values, junctions too, for a unit whichever way the extraction names its terminals
    given = {"gm": 1e-6, "gds": 1e-8, "gmbs": 2e-7, "vds": 0.35, "cgs": 3e-15, "cgd": 1e-15,
             "drain_junction": 1e-15, "source_junction": 3e-15}
    forward = unit("x.x3", ("d2", "a", "x", "0"), "M2", **given)
    backward = unit("x.x11", ("x", "a", "d2", "0"), "M2", **given)
    units = [forward, backward] if order == "forward first" else [backward, forward]
    frames = {"M2": {"d": "d2", "g": "a", "s": "x", "b": "0"}}
    found, = grouped(units, reversed_frame=False, frames=frames)
    print(f"named the other way, {order}: nets {found.nets}, gm {found.values['gm']:.4g}, "
          f"junctions {found.values['drain_junction']:.4g} {found.values['source_junction']:.4g}")

    # twice the forward unit
    assert found.nets == frames["M2"]
    assert near(found.values["gm"], 2e-6, 1e-12) and near(found.values["gds"], 2e-8, 1e-12)
    assert near(found.values["drain_junction"], 2e-15, 1e-12) and near(found.values["source_junction"], 6e-15, 1e-12)
    assert near(on_nets(found)[("a", "x")], 6e-15, 1e-12) and near(on_nets(found)[("a", "d2")], 2e-15, 1e-12)


def test_groups_without_frames_follow_the_first_unit_and_refuse_other_nets():
    forward = unit("x.x3", ("d2", "a", "x", "0"), "M2", gm=1e-6)
    backward = unit("x.x11", ("x", "a", "d2", "0"), "M2", gm=1e-6)
    found, = grouped([backward, forward], reversed_frame=False)
    print(f"no frames: nets {found.nets}")
    assert found.nets == {"d": "x", "g": "a", "s": "d2", "b": "0"}
    other = unit("x.x12", ("x", "d2", "a", "0"), "M2", gm=1e-6)
    with pytest.raises(SymbolicError, match="x.x12 is on nets"):
        grouped([forward, other], reversed_frame=False)


def test_groups_reversed_device_keeps_the_reported_matrix_frame():
    # report: in the reversed frame the drain is the physical source r
    found, = grouped([unit("x.xm1.xm0", ("x", "a", "r", "0"), "M1", vds=-0.1, cgd=-1e-15, cgs=-4e-15)],
                     reversed_frame=True)
    print(f"reversed matrix: dQg/dV(r) {on_nets(found)[('a', 'r')]}, dQg/dV(x) {on_nets(found)[('a', 'x')]}")
    assert on_nets(found)[("a", "r")] == -1e-15 and on_nets(found)[("a", "x")] == -4e-15


def test_groups_pmos_in_normal_mode_keeps_its_nets():
    found, = grouped([unit("x.xm5.xm0", ("x", "a", "vdd", "vdd"), "M5", model="pfet", vds=0.3)], reversed_frame=True)
    print(f"pmos: nets {found.nets}")
    assert found.nets == {"d": "x", "g": "a", "s": "vdd", "b": "vdd"}


def test_groups_sign_and_overlaps():
    given = {"cgg": 3e-15, "cgd": 1e-15, "cdg": 5e-16, "cdd": 2e-15}
    found, = grouped([unit("x.xm1.xm0", ("x", "a", "r", "0"), "M1", **given)], sign=-1)
    matrix = found.values["matrix"]
    print(f"sign: gg {matrix[('g', 'g')]}, gd {matrix[('g', 'd')]}, dg {matrix[('d', 'g')]}, dd {matrix[('d', 'd')]}")
    assert matrix[("g", "g")] == 3e-15 and matrix[("d", "d")] == 2e-15
    assert matrix[("g", "d")] == -1e-15 and matrix[("d", "g")] == -5e-16

    found, = grouped([unit("x.xm1.xm0", ("x", "a", "r", "0"), "M1", gate_source_overlap=2e-15,
                           gate_drain_overlap=7e-16)])
    matrix = found.values["matrix"]
    print(f"overlaps: {({key: value for key, value in matrix.items() if value})}")
    assert matrix[("g", "g")] == pytest.approx(2.7e-15, rel=1e-12)
    assert matrix[("s", "s")] == 2e-15 and matrix[("g", "s")] == -2e-15 and matrix[("s", "g")] == -2e-15
    assert matrix[("d", "d")] == 7e-16 and matrix[("g", "d")] == -7e-16 and matrix[("d", "g")] == -7e-16
    assert matrix[("b", "b")] == 0.0


# readers

OP_DEVICES = [Device("xcell.xm1.xm0", ("a", "a", "0", "0"), NFET, "M1"),
              Device("xcell.xm2.xm0", ("out", "a", "0", "0"), NFET, "M2")]


def test_read_operating_point():
    found = symbolic.read_operating_point(CASES / "op_good.txt", OP_DEVICES, ["gm", "gds"])
    print(f"op: {found}")
    assert found["xcell.xm1.xm0"] == {"gm": 1.5e-5, "gds": 2e-7}
    assert near(found["xcell.xm2.xm0"]["gm"], 3e-6, 1e-12) and found["xcell.xm2.xm0"]["gds"] == -1.25e-8
    assert found["xcell"]["vout"] == 1.1

    for name, message in (("op_missing.txt", "op_missing.txt: No such file"),
                          ("op_garbled.txt", r"op_garbled.txt:2: a line must be 'device key value'"),
                          ("op_not_number.txt", r"op_not_number.txt:3: '3x-06' is not a number"),
                          ("op_lacking.txt", "op_lacking.txt: xcell.xm2.xm0 lacks gds")):
        with pytest.raises(SymbolicError, match=message) as error:
            symbolic.read_operating_point(CASES / name, OP_DEVICES, ["gm", "gds"])
        print(f"op: {name}: {error.value}")

    stranger = Device("xcell.xm9.xm0", ("a", "a", "0", "0"), NFET, "M9")
    with pytest.raises(SymbolicError, match="no operating point of xcell.xm9.xm0") as error:
        symbolic.read_operating_point(CASES / "op_good.txt", [*OP_DEVICES, stranger], ["gm"])
    print(f"op: a device not in the file: {error.value}")


def test_read_overlaps():
    log = (CASES / "overlaps.txt").read_text()
    per_width = {"gate_source_overlap": ("cgso", "cf"), "gate_drain_overlap": ("cgdo", "cf")}
    point = {"xcell.xm1.xm0": {"width": 2e-6}, "xcell.xm2.xm0": {"width": 5e-6}}
    found = symbolic.read_overlaps(log, OP_DEVICES, per_width, point, "width")
    print(f"overlaps: {found}")
    assert found["xcell.xm1.xm0"]["gate_source_overlap"] == pytest.approx((2.4e-10 + 1.2e-11) * 2e-6, rel=1e-12)
    assert found["xcell.xm1.xm0"]["gate_drain_overlap"] == pytest.approx((2.5e-10 + 1.2e-11) * 2e-6, rel=1e-12)
    assert found["xcell.xm2.xm0"]["gate_source_overlap"] == pytest.approx((2e-10 + 1e-11) * 5e-6, rel=1e-12)
    assert found["xcell.xm2.xm0"]["gate_drain_overlap"] == pytest.approx((3e-10 + 1e-11) * 5e-6, rel=1e-12)

    stranger = Device("xcell.xm9.xm0", ("a", "a", "0", "0"), NFET, "M9")
    with pytest.raises(SymbolicError, match="no overlap parameters of xcell.xm9.xm0") as error:
        symbolic.read_overlaps(log, [stranger], per_width, {"xcell.xm9.xm0": {"width": 1e-6}}, "width")
    print(f"overlaps: a device missing from the log: {error.value}")
    with pytest.raises(SymbolicError, match="gives xcell.xm1.xm0 no cgbo") as error:
        symbolic.read_overlaps(log, OP_DEVICES[:1], {"gate_bulk_overlap": ("cgbo",)}, point, "width")
    print(f"overlaps: a missing parameter: {error.value}")


# netlists

PORTS = ("a", "out", "0")
MODELS = {NFET}


def test_flatten_names_units_and_maps_ports():
    text = (CASES / "cell.spice").read_text()
    found = symbolic.flatten(text, "tiny_cell", "xcell", PORTS, MODELS)
    for device in found:
        print(f"flatten: {device.path} {device.name} {device.nets}")
    assert [(device.path, device.name, device.nets) for device in found] == [
        ("xcell.xloop.xm1_1.xm0", "M1", ("a", "a", "xcell.mid", "0")),
        ("xcell.xloop.xm2_1.xm0", "M2", ("out", "a", "xcell.mid", "0")),
        ("xcell.xloop.xm2_2.xm0", "M2", ("out", "a", "xcell.mid", "0")),
        ("xcell.xmc1_1.xm0", "MC1", ("xcell.mid", "a", "0", "0"))]
    assert all(device.model == NFET for device in found)
    assert symbolic.capacitors(text, "tiny_cell", "xcell", PORTS, MODELS) == []


def test_extracted_netlist_capacitors_and_names():
    reference = symbolic.flatten((CASES / "cell.spice").read_text(), "tiny_cell", "xcell", PORTS, MODELS)
    text = (CASES / "extracted.spice").read_text()
    devices = symbolic.flatten(text, "tiny_cell", "xcell", PORTS, MODELS)
    print(f"extracted: {[(device.path, device.name) for device in devices]}")
    assert [device.path for device in devices] == ["xcell.x0", "xcell.x1", "xcell.x2", "xcell.x3"]
    assert not any(device.name for device in devices)

    wiring = symbolic.capacitors(text, "tiny_cell", "xcell", PORTS, MODELS)
    print(f"extracted: capacitors {wiring}")
    assert wiring == [("a", "out", 1.5e-15), ("xcell.mid", "0", pytest.approx(0.8e-15, rel=1e-12))]

    named = symbolic.named(devices, reference)
    print(f"extracted: named {[(device.path, device.name) for device in named]}")
    assert [device.name for device in named] == ["M1", "M2", "M2", "MC1"]
    assert [device.nets for device in named] == [device.nets for device in devices]

    stranger = Device("xcell.x9", ("out", "a", "0", "0"), NFET, "")
    with pytest.raises(SymbolicError, match="xcell.x9 on nets out a 0 0 matches no device") as error:
        symbolic.named([stranger], reference)
    print(f"extracted: an unmatched device: {error.value}")


def test_flatten_refuses_broken_netlists():
    text = (CASES / "broken.spice").read_text()
    for top, nets, message in (("short_ports", PORTS, "xcell.xm1_1: tiny_unit has 4 ports, not 3"),
                               ("unknown", PORTS, "xcell.xm1_1: no subcircuit or device model missing_unit"),
                               ("absent", PORTS, "the netlist has no subcircuit absent"),
                               ("short_ports", ("a", "out"), "short_ports has 3 ports, not 2")):
        with pytest.raises(SymbolicError, match=message) as error:
            symbolic.flatten(text, top, "xcell", nets, MODELS)
        print(f"broken: {top}: {error.value}")


# comparison and cutoff

def test_compare_bounds():
    for pole, within in ((1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)):
        pole_error, _, found = symbolic.compare(pole, 1.0, 0.0, 0.0)
        print(f"compare: pole ratio {pole}: error {pole_error:.6f}, within {found}")
        assert found is within
    for gain, within in ((0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)):
        _, gain_error, found = symbolic.compare(1.0, 1.0, gain - 20.0, -20.0)
        print(f"compare: gain error {gain_error:.6f} dB, within {found}")
        assert found is within
    for poles in ((0.0, 1.0), (1.0, -1.0)):
        with pytest.raises(SymbolicError, match="a pole must be positive") as error:
            symbolic.compare(*poles, 0.0, 0.0)
        print(f"compare: poles {poles}: {error.value}")


def test_cutoff_refuses_a_flat_response():
    with pytest.raises(SymbolicError, match="never falls 3 dB") as error:
        symbolic.cutoff(FREQUENCIES, -2.9 * numpy.linspace(0, 1, len(FREQUENCIES)))
    print(f"cutoff: a response that falls 2.9 dB: {error.value}")


# control lines

def test_control_and_overlap_lines():
    form = kits.load("sky130").operating_point["device"]
    print(f"lines: sky130 device format {form}")
    assert form == "m.{path}.m{model}"
    device = Device("xcell.xloop.xm2_1.xm0", ("out", "a", "xcell.mid", "0"), NFET, "M2")
    lines = symbolic.control_lines([device], form, {"gm": "gm", "drain_junction": "capbd"}, "op_0u5.txt")
    print("lines:\n" + "\n".join(lines))
    assert lines == [
        'echo "xcell.xloop.xm2_1.xm0 gm $&@m.xcell.xloop.xm2_1.xm0.msky130_fd_pr__nfet_01v8[gm]" >> op_0u5.txt',
        'echo "xcell.xloop.xm2_1.xm0 drain_junction '
        '$&@m.xcell.xloop.xm2_1.xm0.msky130_fd_pr__nfet_01v8[capbd]" >> op_0u5.txt']
    lines = symbolic.overlap_lines([device], form, {"gate_source_overlap": ("cgso", "cf"),
                                                    "gate_drain_overlap": ("cgdo", "cf")})
    print("lines:\n" + "\n".join(lines))
    assert lines == ['echo "overlaps of xcell.xloop.xm2_1.xm0"',
                     "showmod m.xcell.xloop.xm2_1.xm0.msky130_fd_pr__nfet_01v8 : cf cgdo cgso"]
