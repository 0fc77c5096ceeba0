"""Drawn junctions of an extracted netlist"""

import argparse
import dataclasses
import pathlib
import re
import sys

# Magic gives a net that holds a MOS with drain and source on it the whole net's diffusion of that polarity as the
# source area of one such device and zero to the other sources, yet gives every drain its own area, so the drains count
# twice. Zeroing them would fix the sum but not the leakage: BSIM4 takes each terminal's gate edge off its perimeter,
# and drops a terminal whose area and perimeter are both zero. So each such device gets its drain's junction at its
# source, as the drawn fingers have.

# Relative difference under which two sums of junctions are one
TOLERANCE = 1e-3

MOS = re.compile(r"(?i)(?:^|_)([np])(?:fet|mos)(?:_|$)")
SIZE = re.compile(r"(?i)(?<!\S)(ad|pd|as|ps)=(\S*)")
NUMBER = re.compile(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?")
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class JunctionError(Exception):
    pass


@dataclasses.dataclass
class Device:
    index: int
    scope: str
    drain: str
    source: str
    polarity: str
    sizes: dict


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def devices(lines, name):
    """Every MOS line with its subcircuit, nets in lower case, polarity and junction sizes."""
    found, scope = [], ""
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            scope = words[1]
        elif first == ".ends":
            scope = ""
        if first[0] not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        polarity = MOS.search(nodes[-1]) if nodes else None
        if not polarity:
            continue

        # read the four sizes, every one of them
        place = f"{name}, line {index + 1}"
        if len(nodes) != 5:
            raise JunctionError(f"{place}: {words[0]} has {len(nodes) - 1} nets, not drain, gate, source and bulk")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise JunctionError(f"{place}: {words[0]} goes on over a continuation line, which is not read")
        given = {key.lower(): value for key, value in SIZE.findall(line)}
        try:
            sizes = {key: number(given[key]) for key in ("ad", "pd", "as", "ps")}
        except (KeyError, ValueError):
            raise JunctionError(f"{place}: cannot read ad, pd, as and ps of {line.strip()!r}") from None
        found.append(Device(index, scope, nodes[0].lower(), nodes[2].lower(), polarity[1].lower(), sizes))
    return found


def correct(text, name="netlist"):
    """The text with each lump shared out, and each changed net's (area, perimeter) before and after.

    A lump sits on a subcircuit's net that holds a MOS with drain and source on it, taken per polarity, where the
    sources of those devices add up to more than their drains.
    """
    lines = text.splitlines(keepends=True)
    found = devices(lines, name)
    nets = dict.fromkeys((device.scope, device.drain, device.polarity) for device in found
                         if device.drain == device.source)
    changes, shorted = {}, []
    for scope, net, polarity in nets:
        mine = [device for device in found if (device.scope, device.polarity) == (scope, polarity)]
        ends = [device for device in mine if device.drain == device.source == net]
        before = [sum(device.sizes[kind + side] for device in mine for side, node in (("d", device.drain),
                  ("s", device.source)) if node == net) for kind in "ap"]
        lump = [sum(device.sizes[kind + "s"] for device in ends) for kind in "ap"]
        after = [total - part + sum(device.sizes[kind + "d"] for device in ends)
                 for total, part, kind in zip(before, lump, "ap")]
        if near(after, before):
            continue

        # refuse fingers whose drains do not add up to the lump
        if not near(after, lump):
            raise JunctionError(f"{name}: the junctions on {net} come to area {after[0]:.6g} and perimeter "
                                f"{after[1]:.6g} once shared out, not to the lump's {lump[0]:.6g} and {lump[1]:.6g}")
        changes[scope, net, polarity] = (before, after)
        shorted += ends

    for device in shorted:
        lines[device.index] = mirrored(lines[device.index])
    return "".join(lines), changes


def near(values, others):
    return all(abs(value - other) <= TOLERANCE * max(abs(value), abs(other)) for value, other in zip(values, others))


def mirrored(line):
    """The line with its drain's area and perimeter written at its source."""
    given = {key.lower(): value for key, value in SIZE.findall(line)}
    copy = {"as": given["ad"], "ps": given["pd"]}
    return SIZE.sub(lambda match: f"{match[1]}={copy[match[1].lower()]}" if match[1].lower() in copy else match[0],
                    line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy an extracted netlist with the lump of each net that holds a MOS "
                                     "with drain and source on it shared out to those devices, as drawn")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--expect", action="append", default=[], metavar="NET",
                        help="fail unless this net changes (in any subcircuit, in any case); may be repeated")
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise JunctionError(f"no netlist at {args.netlist}")
        text, changes = correct(args.netlist.read_bytes().decode(errors="surrogateescape"), str(args.netlist))
        print(f"drawn_junctions: {args.netlist}: {len(changes)} lumped nets shared out")
        for (scope, net, polarity), (before, after) in changes.items():
            print(f"  {net} in {scope or 'the top level'}, {polarity} diffusion: area {before[0]:.6g} to "
                  f"{after[0]:.6g}, perimeter {before[1]:.6g} to {after[1]:.6g}")

        # check the expected nets before writing anything
        changed = {net for _, net, _ in changes}
        missing = [net for net in args.expect if net.lower() not in changed]
        if missing:
            raise JunctionError(f"{args.netlist}: nothing was changed on {', '.join(missing)}; the changed nets are "
                                f"{', '.join(sorted(changed)) or 'none'}")
    except JunctionError as error:
        print(f"drawn_junctions: {error}", file=sys.stderr)
        return 2

    args.output.write_bytes(text.encode(errors="surrogateescape"))
    print(f"drawn_junctions: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
