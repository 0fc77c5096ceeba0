"""Capacitance budget of the input poles"""

import argparse
import pathlib
import re
import sys
import tomllib

# SPICE scale suffixes that an extracted capacitor may carry
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[fF]?", re.IGNORECASE)


class BudgetError(ValueError):
    pass


def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise BudgetError(f"{where}: {text!r} is not a capacitance")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def read_budget(path):
    """{net: budget in fF} from the [budget] table of a TOML file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such budget file")
    try:
        table = tomllib.loads(path.read_text()).get("budget")
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None
    if not isinstance(table, dict) or not table:
        raise BudgetError(f"{path}: no [budget] table of nets")
    for net, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise BudgetError(f"{path}: the budget of {net} must be a positive number of fF, not {value!r}")
    return {net: float(value) for net, value in table.items()}


def net_capacitance(path):
    """{net in lower case: sum of every capacitor on it in fF}, from the C lines of a netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such netlist")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BudgetError(f"{path}:{number}: a capacitor needs two nets and a value: {line!r}")
        value = farads(fields[3], f"{path}:{number}") * 1e15
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise BudgetError(f"{path}: no capacitor lines, so it is no extracted netlist")
    return totals


def check(budget, totals):
    """Lines of the report and whether every net keeps its budget. A net with no capacitor fails."""
    lines, held = [], True
    for net, limit in budget.items():
        found = totals.get(net.lower())
        if found is None:
            lines.append(f"budget: {net}: no capacitor on this net in the netlist")
            held = False
            continue
        verdict = "within" if found <= limit else "OVER"
        held = held and found <= limit
        lines.append(f"budget: {net}: {found:.1f} fF, {verdict} its {limit:.1f} fF")
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", help="TOML file with a [budget] table in fF")
    parser.add_argument("netlist", help="extracted netlist")
    args = parser.parse_args(argv)
    try:
        lines, held = check(read_budget(args.budget), net_capacitance(args.netlist))
    except BudgetError as error:
        print(f"budget: {error}")
        return 1
    print("\n".join(lines))
    print("budget: every net within its budget" if held else "budget: a net is over its budget")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
