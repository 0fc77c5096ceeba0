"""Coupling from drawn geometry"""

import argparse
import math
import os
import pathlib
import sys

import klayout.db as db

from geode import kit as kits

KIT = kits.load("sky130")
TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"

# Conductors bottom to top, by the type names of Magic's extract section
STACK = ["sd", "poly", "li", "met1", "met2"]
TYPES = {"allactivenonfet": "sd", "*poly": "poly", "allpolynonres": "poly", "allli": "li", "allm1": "met1",
         "allm2": "met2"}
CONTACTS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
            ("met1", "via1"), ("via1", "met2")]

# Magic's sidehalo, um
HALO = 8.0

# Magic spreads a fringe over a gap d as (2/pi) atan(k c d), c the sideoverlap value in aF/um. Its factor is
# 0.02 in internal units; k = 0.04 per um matches Magic 8.3 on single test strips of this tech.
SPREAD = 0.04


class EstimateError(ValueError):
    pass


def coefficients(path=TECH):
    """Sidewall (aF/um, offset um), overlap (aF/um2) and fringe (aF/um) values of the nominal corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EstimateError(f"no Magic tech file at {path}")
    sidewall, overlap, fringe = {}, {}, {}

    # take the first of each rule: the nominal corner comes before the others
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "defaultsidewall" and words[1] in TYPES:
            offset = float(words[4]) if len(words) > 4 else 0.0
            sidewall.setdefault(TYPES[words[1]], (float(words[3]), offset))
        elif len(words) >= 6 and words[0] in ("defaultoverlap", "defaultsideoverlap"):
            if words[1] in TYPES and words[3] in TYPES:
                table = overlap if words[0] == "defaultoverlap" else fringe
                table.setdefault((TYPES[words[1]], TYPES[words[3]]), float(words[5]))

    missing = [name for name in ("li", "met1", "met2") if name not in sidewall]
    missing += [f"{a}/{b}" for a, b in (("met2", "met1"), ("met1", "li"), ("li", "poly")) if (a, b) not in overlap]
    if missing:
        raise EstimateError(f"{path} gives no extraction value for {', '.join(missing)}")
    return sidewall, overlap, fringe


def nets(path, cell=None):
    """Merged shapes of each labelled net by conductor, and the database unit in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EstimateError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise EstimateError(f"no cell {cell} in {path}")

    # connect the conductors through their contacts
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*KIT.layers[name]), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2")}
    labels = l2n.make_text_layer(layout.layer(*KIT.labels[KIT.drop]), "labels")
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for low, high in CONTACTS:
        l2n.connect(layers[low], layers[high])
    for region in layers.values():
        l2n.connect(region)
    l2n.connect(layers[KIT.drop], labels)
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit_top_down())
    shapes = {net.expanded_name(): {name: l2n.shapes_of_net(net, layers[name], True).merged() for name in STACK}
              for net in circuit.each_net()}
    return shapes, layout.dbu


def boxes(region):
    return [polygon.bbox() for polygon in region.decompose_convex_to_region().each()]


def turn(box, normal):
    """The box as (u1, u2, v1, v2) in a frame where the normal points along +v."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    return {(0, 1): (x1, x2, y1, y2), (0, -1): (-x2, -x1, -y2, -y1),
            (1, 0): (-y2, -y1, x1, x2), (-1, 0): (y1, y2, -x2, -x1)}[normal]


def outward_edges(region):
    # hulls run clockwise and holes counter-clockwise, so the outside lies on the left of every edge
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                raise EstimateError(f"edge {edge} is not Manhattan")
            normal = (-(edge.dy() > 0) + (edge.dy() < 0), (edge.dx() > 0) - (edge.dx() < 0))
            yield edge, normal


def walk(sources, blockers, targets, dbu):
    """Each piece of the outward edges of sources, with its gap to the nearest blocker, that blocker's net,
    and the (near, far) spans of targets inside the gap, all in um."""
    halo = HALO / dbu
    for edge, normal in outward_edges(sources):
        u1, u2, v0, _ = turn(edge.bbox(), normal)
        near = [(a, b, v - v0, net) for net, box in blockers
                for a, b, v, _ in [turn(box, normal)] if b > u1 and a < u2 and 0 <= v - v0 < halo]
        seen = [(a, b, max(v - v0, 0), w - v0) for box in targets
                for a, b, v, w in [turn(box, normal)] if b > u1 and a < u2 and w > v0 and v - v0 < halo]
        cuts = sorted({u1, u2, *(min(max(u, u1), u2) for span in near + seen for u in span[:2])})
        for a, b in zip(cuts, cuts[1:]):
            gap, owner = halo, None
            for c, d, v, net in near:
                if c <= a and d >= b and v < gap:
                    gap, owner = v, net
            spans = [(v * dbu, min(w, gap) * dbu) for c, d, v, w in seen if c <= a and d >= b and v < gap]
            yield (b - a) * dbu, gap * dbu, owner, spans


def share(value, gap):
    return 2 / math.pi * math.atan(SPREAD * value * gap)


def estimate(path, one, other, cell=None, tech=TECH):
    """Coupling between two nets in aF, by part: sidewall on each layer, overlap and fringe between each pair."""
    sidewall, overlap, fringe = coefficients(tech)
    shapes, dbu = nets(path, cell)
    for net in (one, other):
        if net not in shapes:
            raise EstimateError(f"no net {net} in {path}; the labelled nets are {', '.join(sorted(shapes))}")
    everyone = {layer: [(net, box) for net, layers in shapes.items() for box in boxes(layers[layer])] for layer in STACK}
    parts = {}

    # add sidewall to the nearest neighbour, half from each side
    for layer, (value, offset) in sidewall.items():
        total = 0.0
        for a, b in ((one, other), (other, one)):
            for length, gap, owner, _ in walk(shapes[a][layer], everyone[layer], [], dbu):
                if owner == b:
                    total += value * length / (gap + offset) / 2
        parts[f"{layer} sidewall"] = total

    # add overlap and fringe between layers, less what the layers between shield
    for upper in STACK:
        for lower in STACK[:STACK.index(upper)]:
            if (upper, lower) not in overlap:
                continue
            shield = db.Region()
            for layers in shapes.values():
                for layer in STACK[STACK.index(lower) + 1:STACK.index(upper)]:
                    shield += layers[layer]
            shield.merge()
            area = edges = 0.0
            for a, b in ((one, other), (other, one)):
                top, bottom = shapes[a][upper] - shield, shapes[b][lower] - shield
                area += overlap[upper, lower] * (shapes[a][upper] & bottom).area() * dbu * dbu
                for value, source, target, layer in ((fringe.get((upper, lower)), shapes[a][upper], bottom, upper),
                                                     (fringe.get((lower, upper)), shapes[b][lower], top, lower)):
                    if not value:
                        continue
                    for length, _, _, spans in walk(source, everyone[layer], boxes(target), dbu):
                        edges += value * length * sum(share(value, far) - share(value, near) for near, far in spans)
            parts[f"{upper}/{lower} overlap"] = area
            parts[f"{upper}/{lower} fringe"] = edges
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of two nets from the drawn layout and Magic's values")
    parser.add_argument("layout", type=pathlib.Path)
    parser.add_argument("one")
    parser.add_argument("other")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        parts = estimate(args.layout, args.one, args.other, args.cell)
    except EstimateError as error:
        print(f"drawn_coupling: {error}", file=sys.stderr)
        return 2
    for name, value in parts.items():
        if value:
            print(f"{name.replace(' ', '_').replace('/', '_')}_fF = {value / 1000:.3f}")
    print(f"{args.one}_{args.other}_fF = {sum(parts.values()) / 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
