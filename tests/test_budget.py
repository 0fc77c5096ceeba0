"""Capacitance budget of the input poles"""

import sys

import pytest

from conftest import ROOT, extract

sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"
BUDGET = ROOT / "designs" / "tau_lpf" / "study" / "budget.toml"


def test_sums_by_hand():
    # O1: 10 + 25 + 1 fF; A2: 1 + 4 fF; IIN: 10 + 20 fF
    totals = budget.net_capacitance(CASES / "small.spice")
    print({net: round(value, 3) for net, value in totals.items()})
    assert totals["o1"] == pytest.approx(36.0)
    assert totals["a2"] == pytest.approx(5.0)
    assert totals["iin"] == pytest.approx(30.0)


def test_the_hand_budget_holds_exactly_at_its_limit():
    lines, held = budget.check(budget.read_budget(CASES / "budget.toml"), budget.net_capacitance(CASES / "small.spice"))
    print("\n".join(lines))
    assert held


@pytest.mark.parametrize("net", ["O1", "A2", "IIN"])
def test_a_budget_just_under_the_sum_fails(net):
    limits = budget.read_budget(CASES / "budget.toml")
    limits[net] -= 0.1
    lines, held = budget.check(limits, budget.net_capacitance(CASES / "small.spice"))
    print("\n".join(lines))
    assert not held
    assert [line for line in lines if "OVER" in line] == [next(line for line in lines if f" {net}:" in line)]


@pytest.mark.parametrize("order", [("O1", "A2"), ("A2", "O1")])
def test_one_net_over_fails_in_either_order(order):
    totals = budget.net_capacitance(CASES / "small.spice")
    limits = {order[0]: 100.0, order[1]: 1.0}
    lines, held = budget.check(limits, totals)
    print("\n".join(lines))
    assert not held
    assert "OVER" in lines[1] and "within" in lines[0]


def test_a_net_missing_from_the_netlist_fails():
    lines, held = budget.check({"B7": 10.0}, budget.net_capacitance(CASES / "small.spice"))
    print("\n".join(lines))
    assert not held and "no capacitor" in lines[0]


@pytest.mark.parametrize("name, message", [("garbled.spice", "is not a capacitance"),
                                           ("missing.spice", "no such netlist")])
def test_a_bad_netlist_stops(name, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.net_capacitance(CASES / name)


def test_a_bad_budget_stops(tmp_path):
    (tmp_path / "empty.toml").write_text("[other]\nO1 = 1\n")
    (tmp_path / "negative.toml").write_text("[budget]\nO1 = -1\n")
    for name, message in [("empty.toml", "no \\[budget\\] table"), ("negative.toml", "positive number"),
                          ("missing.toml", "no such budget file")]:
        with pytest.raises(budget.BudgetError, match=message):
            budget.read_budget(tmp_path / name)


def test_the_command_fails_on_a_missing_file(capsys):
    assert budget.main([str(BUDGET), str(CASES / "missing.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().out


@pytest.mark.parametrize("kit, limits", [("sky130", BUDGET), ("sg13g2", BUDGET.parent / "budget_sg13g2_nets.toml")])
def test_the_extracted_filter_keeps_its_budget(kit, limits):
    built = {"tau_lpf": [f"build/{kit}/gds/tau_lpf.gds", f"build/{kit}/spice/tau_lpf.spice"]}
    netlist = extract(f"signoff/tau_lpf_{kit}.toml", ["tau_lpf"], built)["tau_lpf"]
    assert budget.main([str(limits), str(netlist)]) == 0
