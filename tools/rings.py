"""Ring check"""

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

# layouts puts the project's root on sys.path, so it comes before geode
from layouts import ConfigError, LayoutError, layouts, top_cell

from geode import kit as kits

ROLES = ("diffusion", "tap", "gate", "well", "p_implant", "n_implant", "diode_marker")

# Roles that a kit may leave out: without an n implant, n+ is every diffusion outside the p implant (SG13G2), and
# without a diode marker no diffusion is a diode
OPTIONAL = ("n_implant", "diode_marker")

# Tie ring that each device needs, and the device's own implant
TIES = {"NMOS": "p-tap", "PMOS": "n-tap", "n+ diode": "p-tap", "p+ diode": "n-tap"}
IMPLANTS = {"NMOS": "n_implant", "PMOS": "p_implant", "n+ diode": "n_implant", "p+ diode": "p_implant"}


class RingError(ValueError):
    pass


class InputError(RingError):
    """The check cannot run on this input."""


@dataclasses.dataclass
class Ring:
    polygon: db.Polygon
    holes: list
    kind: str
    well: int


def layers(kit):
    """The (layer, datatype) of each role that the check reads."""
    found, missing = {}, []
    for role in ROLES:
        try:
            found[role] = tuple(kit.layer(role))
        except (kits.KitError, KeyError):
            missing.append(role)
    if len(missing) == len(ROLES):
        raise InputError(f"kit {kit.name} has no drawing layers, so its layouts cannot be checked")
    missing = [role for role in missing if role not in OPTIONAL]
    if missing:
        raise InputError(f"kit {kit.name} names no layer for {', '.join(missing)}")
    return found


def top(path):
    """The layout in path and its one top cell."""
    try:
        return top_cell(path)
    except LayoutError as error:
        raise InputError(str(error)) from None


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


class Rings:
    """The MOS and diode diffusions and the tap rings of a flattened cell, in database units."""

    def __init__(self, layout, cell, kit):
        found = layers(kit)
        self.dbu = layout.dbu

        def flat(role):
            if role not in found:
                return None
            index = layout.find_layer(*found[role])
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

        # take diffusions under a gate or the diode marker, and taps of the same layer without either
        active = flat("diffusion")
        gates = flat("gate") & active
        marker = flat("diode_marker") or db.Region()
        self.diodes = {polygon for polygon in active.interacting(marker).not_interacting(gates).each()}
        self.diffusions = sorted([*active.interacting(gates).each(), *self.diodes],
                                 key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        taps = flat("tap")
        if found["tap"] == found["diffusion"]:
            taps = taps.not_interacting(gates).not_interacting(marker)

        self.implants = {role: flat(role) for role in ("p_implant", "n_implant")}
        self.n_plus = self.implants["n_implant"] is None
        self.well = flat("well")
        self.wells = [db.Region(polygon) for polygon in self.well.each()]
        self.rings = [self.ring(polygon) for polygon in taps.each()]

    def piece(self, region):
        """Index of the n-well piece that holds region, or None."""
        return next((i for i, well in enumerate(self.wells) if not region.inside(well).is_empty()), None)

    def ring(self, polygon):
        region = db.Region(polygon)
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]
        kind = None
        if not region.inside(self.implants["p_implant"]).is_empty() and not region.outside(self.well).is_empty():
            kind = "p-tap"
        elif self.implanted(region, "n_implant") and not region.inside(self.well).is_empty():
            kind = "n-tap"
        return Ring(polygon, holes, kind, self.piece(region))

    def implanted(self, region, implant):
        """Whether region lies wholly under an implant, or for n+ without a layer of its own, wholly off the p
        implant."""
        if implant == "n_implant" and self.n_plus:
            return region.overlapping(self.implants["p_implant"]).is_empty()
        return not region.inside(self.implants[implant]).is_empty()

    def place(self, polygon):
        centre = polygon.bbox().center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um"

    def device(self, diffusion):
        """NMOS, PMOS or a diode, with a RingError for a diffusion across the well edge or under the wrong
        implant."""
        region = db.Region(diffusion)
        diode = diffusion in self.diodes
        if not region.inside(self.well).is_empty():
            device = "p+ diode" if diode else "PMOS"
        elif region.overlapping(self.well).is_empty():
            device = "n+ diode" if diode else "NMOS"
        else:
            raise RingError(f"{'diode' if diode else 'MOS'} diffusion at {self.place(diffusion)} lies partly in "
                            "the n-well")
        implant = IMPLANTS[device]
        if not self.implanted(region, implant) and implant == "n_implant" and self.n_plus:
            raise RingError(f"{device} diffusion at {self.place(diffusion)} lies partly under the p implant")
        if not self.implanted(region, implant):
            raise RingError(f"{device} diffusion at {self.place(diffusion)} is not wholly covered by the "
                            f"{implant.replace('_', ' ')}")
        return device

    def tie(self, diffusion):
        """The device kind and the innermost ring that ties it, or a RingError that says what is wrong."""
        device = self.device(diffusion)
        region, want, where = db.Region(diffusion), TIES[device], self.place(diffusion)
        well = self.piece(region) if TIES[device] == "n-tap" else None
        around = [ring for ring in self.rings if any(not region.inside(hole).is_empty() for hole in ring.holes)]
        good = [ring for ring in around if ring.kind == want and ring.well == well]
        if good:
            return device, min(good, key=lambda ring: ring.polygon.area())

        # Report an open piece ahead of a closed ring of another kind, because that ring may lie further out.
        centre = diffusion.bbox().center()
        for ring in self.rings:
            if ring in around or not ring.polygon.bbox().contains(centre):
                continue
            if not ring.holes:
                raise RingError(f"{device} diffusion at {where}: the tap ring around it is open, "
                                f"it needs a closed {want} ring")
            raise RingError(f"{device} diffusion at {where} is not wholly inside the tap ring around it")
        if not around:
            raise RingError(f"{device} diffusion at {where} has no tap ring around it, it needs a closed {want} ring")
        if any(ring.kind == want for ring in around):
            raise RingError(f"{device} diffusion at {where}: its {want} ring lies in another n-well piece")
        kinds = sorted({ring.kind or "neither p-tap nor n-tap" for ring in around})
        raise RingError(f"{device} diffusion at {where}: the closed ring around it is {' and '.join(kinds)}, "
                        f"not {want}")

    def summary(self):
        """The line of a cell whose every diffusion is tied."""
        if not self.diffusions:
            return "no MOS diffusion, so no ring is needed"
        counts, used = {}, {}
        for diffusion in self.diffusions:
            device, ring = self.tie(diffusion)
            counts[device] = counts.get(device, 0) + 1
            used.setdefault(device, set()).add(id(ring))
        return " and ".join(f"{plural(counts[device], device + ' diffusion')} in "
                            f"{plural(len(used[device]), 'closed ' + TIES[device] + ' ring')}"
                            for device in TIES if device in counts)


def check_cell(kit, name, path):
    """The line of one cell; name None takes the top cell's name."""
    try:
        layout, cell = top(path)
        name = name or cell.name
        return f"{name}: {Rings(layout, cell, kit).summary()}"
    except RingError as error:
        raise type(error)(f"{name or pathlib.Path(path).stem}: {error}") from None


def check(kit, cells, config=None):
    """The lines of cells [(name, GDS path or None)], or a RingError at the first cell that fails."""
    lines = []
    for name, path in cells:
        if path is None:
            lines.append(f'{name}: not drawn (layout = "" in {config})' if config else f"{name}: not drawn")
        else:
            lines.append(check_cell(kit, name, path))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every MOS diffusion inside a closed tie ring of its bulk type")
    parser.add_argument("paths", nargs="+", type=pathlib.Path,
                        help="sign-off configurations, or GDS files where --kit is given")
    parser.add_argument("--kit", help="check bare GDS files of this kit")
    args = parser.parse_args(argv)

    try:
        if args.kit:
            runs = [(None, kits.load(args.kit), [(None, path) for path in args.paths])]
        else:
            runs = ((config, *layouts(config)) for config in args.paths)
        for config, kit, cells in runs:
            for cell in cells:
                for line in check(kit, [cell], config):
                    print(f"rings: {line}", flush=True)
    except (InputError, ConfigError, kits.KitError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
