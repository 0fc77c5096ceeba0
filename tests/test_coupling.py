"""Coupling of matched outputs to the gate net"""

import pathlib
import subprocess
import sys

import pytest

import conftest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402
import drawn_coupling  # noqa: E402

CONFIG = "signoff/tau_lpf_sky130.toml"
CELLS = ["nmirror", "pmirror"]

# Drawn estimate against Magic: wide enough for the model, narrow enough to catch a factor of two
BAND = 0.35


def run_tool(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "coupling.py"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def extract():
    """Run signoff's extraction of the mirrors and return their fresh netlists."""
    return conftest.extract(CONFIG, CELLS, {cell: (f"build/sky130/gds/{cell}.gds", f"build/sky130/spice/{cell}.spice")
                                            for cell in CELLS})


# reader

def test_just_past_the_limit_fails():
    result = coupling.spread(coupling.read(CASES / "limit_fail.spice"), "IN", ["OUT1", "OUT2"])
    print(f"limit_fail: {result.couplings}, spread {100 * result.spread:.2f} %")
    assert result.spread == pytest.approx(0.102)
    assert not result.passed


def test_just_inside_the_limit_passes():
    result = coupling.spread(coupling.read(CASES / "limit_pass.spice"), "IN", ["OUT1", "OUT2"])
    print(f"limit_pass: {result.couplings}, spread {100 * result.spread:.2f} %")
    assert result.spread == pytest.approx(0.098)
    assert result.passed


@pytest.mark.parametrize("case, high, low", [("out1_larger", "OUT1", "OUT3"), ("out2_larger", "OUT2", "OUT1")])
def test_worst_pair_whichever_is_larger(case, high, low):
    result = coupling.spread(coupling.read(CASES / f"{case}.spice"), "IN", ["OUT1", "OUT2", "OUT3"])
    print(f"{case}: {result.couplings}, worst {result.worst()}, spread {100 * result.spread:.1f} %")
    assert result.worst() == (high, low)
    assert result.spread == pytest.approx(0.5)
    assert not result.passed


def test_every_capacitor_of_a_pair_adds_up():
    totals = coupling.read(CASES / "several.spice")
    print(f"several: {totals}")
    # 1.5 + 2.25 + 0.75 + 0.5 + 1 + 1 = 7.0 fF, in both net orders
    assert coupling.coupling(totals, "IN", "OUT1") == pytest.approx(7.0)
    assert coupling.coupling(totals, "OUT1", "IN") == pytest.approx(7.0)
    assert coupling.coupling(totals, "IN", "OUT2") == pytest.approx(7.0)
    assert coupling.spread(totals, "IN", ["OUT1", "OUT2"]).spread == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("no_such_file", "no extracted netlist"),
    ("garbled", "is not a capacitance"),
    ("missing_pair", "no capacitor between IN and OUT2"),
    ("not_positive", "not positive"),
    ("negative", "not positive"),
])
def test_bad_input_is_an_error(case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.spread(coupling.read(CASES / f"{case}.spice"), "IN", ["OUT1", "OUT2"])


def test_one_net_is_no_group():
    with pytest.raises(coupling.CouplingError, match="two nets"):
        coupling.spread(coupling.read(CASES / "limit_pass.spice"), "IN", ["OUT1"])


# command line

@pytest.mark.parametrize("case, code", [("limit_pass", 0), ("limit_fail", 1), ("garbled", 2), ("missing_pair", 2),
                                        ("no_such_file", 2)])
def test_command_line_exit_codes(case, code):
    done = run_tool(CASES / f"{case}.spice", "IN", "OUT1", "OUT2")
    print(f"{case}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode == code
    if code != 2:
        assert "IN_OUT1_fF = " in done.stdout and "IN_OUT2_fF = " in done.stdout
        assert "spread_pct = " in done.stdout


def test_command_line_prints_name_value_lines():
    done = run_tool(CASES / "limit_pass.spice", "IN", "OUT1", "OUT2")
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    print(values)
    assert values == {"IN_OUT1_fF": "10.98", "IN_OUT2_fF": "10.00", "spread_pct": "9.8", "tolerance_pct": "10.0"}


# the built mirrors

def test_equal_outputs_couple_equally():
    netlists = extract()
    failures = []
    for cell, path in netlists.items():
        result = coupling.spread(coupling.read(path), "IN", ["OUT1", "OUT2"])
        figures = ", ".join(f"IN-{net} {value:.2f} fF" for net, value in result.couplings.items())
        print(f"{cell}: {figures}, spread {100 * result.spread:.1f} % (limit {100 * coupling.TOLERANCE:.0f} %)")
        if not result.passed:
            failures.append(f"{cell}: {figures}, spread {100 * result.spread:.1f} %")
    assert not failures, "equal-ratio outputs couple unequally to IN: " + "; ".join(failures)


def test_estimate_needs_its_inputs(tmp_path):
    sidewall, overlap, fringe = drawn_coupling.coefficients()
    print(f"from {drawn_coupling.TECH}: sidewall {sidewall}, met2/met1 overlap {overlap['met2', 'met1']} aF/um2, "
          f"fringe {fringe['met2', 'met1']} and {fringe['met1', 'met2']} aF/um")
    with pytest.raises(drawn_coupling.EstimateError, match="no Magic tech file"):
        drawn_coupling.coefficients(tmp_path / "none.tech")
    with pytest.raises(drawn_coupling.EstimateError, match="no layout"):
        drawn_coupling.estimate(tmp_path / "none.gds", "IN", "OUT1")


def test_estimate_refuses_a_tech_file_without_values():
    with pytest.raises(drawn_coupling.EstimateError, match="gives no extraction value for li, met1, met2"):
        drawn_coupling.coefficients(ROOT / "tests/cases/tech/no_values.tech")


def test_estimate_refuses_an_unknown_net():
    layout = ROOT / "build/sky130/gds/nmirror.gds"
    if not layout.is_file():
        pytest.fail(f"{layout.relative_to(ROOT)} is missing: run make first")
    with pytest.raises(drawn_coupling.EstimateError, match="no net OUT9 .* the labelled nets are"):
        drawn_coupling.estimate(layout, "IN", "OUT9")


def test_drawn_estimate_matches_extraction():
    netlists = extract()
    extracted = coupling.coupling(coupling.read(netlists["nmirror"]), "IN", "OUT1")
    parts = drawn_coupling.estimate(ROOT / "build/sky130/gds/nmirror.gds", "IN", "OUT1")
    for name, value in parts.items():
        if value:
            print(f"  {name}: {value / 1000:.3f} fF")
    drawn = sum(parts.values()) / 1000
    print(f"nmirror IN-OUT1: drawn {drawn:.2f} fF, extracted {extracted:.2f} fF, "
          f"{100 * (drawn / extracted - 1):+.1f} %")
    assert abs(drawn / extracted - 1) <= BAND, f"drawn {drawn:.2f} fF against extracted {extracted:.2f} fF"
