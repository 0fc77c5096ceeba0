"""Net-to-net coupling"""

import argparse
import dataclasses
import pathlib
import re
import sys

TOLERANCE = 0.10

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnumFPNUM]?)")


class CouplingError(ValueError):
    pass


@dataclasses.dataclass
class Spread:
    reference: str
    couplings: dict
    spread: float
    tolerance: float

    @property
    def passed(self):
        return self.spread <= self.tolerance

    def worst(self):
        ordered = sorted(self.couplings, key=self.couplings.get)
        return ordered[-1], ordered[0]


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise CouplingError(f"'{text}' is not a capacitance")
    return float(match[1]) * SCALES[match[2].lower()]


def pair(one, other):
    return tuple(sorted((one, other)))


def read(path):
    """Total capacitance in fF between each pair of nets, keyed by the sorted pair of names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}")

    # join continuation lines
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    totals = {}
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise CouplingError(f"{where}: a capacitor needs a name, two nets and a value: '{line.strip()}'")
        _, one, other, value = words
        if one == other:
            raise CouplingError(f"{where}: a capacitor from {one} to itself")
        try:
            femto = farads(value) * 1e15
        except CouplingError as error:
            raise CouplingError(f"{where}: {error}") from None
        if not femto > 0:
            raise CouplingError(f"{where}: capacitance {value} between {one} and {other} is not positive")
        totals[pair(one, other)] = totals.get(pair(one, other), 0.0) + femto
    return totals


def coupling(totals, one, other):
    key = pair(one, other)
    if key not in totals:
        raise CouplingError(f"no capacitor between {one} and {other}")
    return totals[key]


def spread(totals, reference, group, tolerance=TOLERANCE):
    """Largest over smallest coupling of the group to the reference, less one."""
    if len(group) < 2:
        raise CouplingError(f"a spread needs two nets or more, not {list(group)}")
    values = {net: coupling(totals, reference, net) for net in group}
    return Spread(reference, values, max(values.values()) / min(values.values()) - 1, tolerance)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of a group of nets to one net in an extracted netlist")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("reference")
    parser.add_argument("group", nargs="+")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest spread allowed, as a fraction")
    args = parser.parse_args(argv)

    try:
        result = spread(read(args.netlist), args.reference, args.group, args.tolerance)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    for net, value in result.couplings.items():
        print(f"{args.reference}_{net}_fF = {value:.2f}")
    print(f"spread_pct = {100 * result.spread:.1f}")
    print(f"tolerance_pct = {100 * result.tolerance:.1f}")
    if not result.passed:
        high, low = result.worst()
        print(f"coupling: {args.reference} to {high} is {100 * result.spread:.1f} % above {args.reference} to {low}, "
              f"over the {100 * result.tolerance:.0f} % allowed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
