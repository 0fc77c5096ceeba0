"""Guard ring"""

import dataclasses

import klayout.db as db

from .device import DescriptionError

# Space from the array's frame to the inside of the ring, in um. It keeps the ring's implant off the slots' own.
GAP = 0.3


@dataclasses.dataclass
class DrawnRing:
    inner: db.Box
    left: int
    right: int
    outline: db.Box
    outer: db.Box


def width(kit):
    return kit.role_nm("contact") + 2 * kit.role_nm("tap_enclosure")


def extent(kit, kind, inner):
    """The ring just outside inner, with the x of its two sides' centres and its outline with implant, well and
    oxide marker."""
    device = kit.device(kind)
    side = width(kit)
    outer = inner.enlarged(side, side)
    grow = kit.role_nm("implant_enclosure", kind)
    outline = outer.enlarged(grow, grow)
    if device["well"]:
        enclosure = kit.role_nm("well_tap_enclosure", kind)
        outline = outline + outer.enlarged(enclosure, enclosure)
    if device.get("oxide"):
        outline = outline + oxide(kit, kind, outer)
    return DrawnRing(inner, outer.left + side // 2, outer.right - side // 2, outline, outer)


def oxide(kit, kind, outer):
    """The thick-oxide marker over a ring and all inside it, clear of the ring's diffusion by its enclosure."""
    enclosure = kit.role_nm("oxide_enclosure", kind)
    return outer.enlarged(enclosure, enclosure)


def draw(cell, layout, kit, kind, inner):
    """A closed tap ring just outside inner: p+ in the substrate around NMOS, n+ in an n-well around PMOS.

    The tap and every metal up to the strap metal follow the same ring, contacted all round. Returns the ring's
    extent.
    """
    device = kit.device(kind)
    scale = kit.to_layout(layout)
    side = width(kit)
    outer = inner.enlarged(side, side)
    ring = db.Region(outer) - db.Region(inner)
    local = kit.has("local")

    def put(layer, shape):
        cell.shapes(layout.layer(*kit.layers[layer])).insert(shape.transformed(scale))

    # tap and metals
    for layer in (kit.layer_name("tap"), *([kit.layer_name("local")] if local else []), kit.strap):
        put(layer, ring)
    grow = kit.role_nm("implant_enclosure", kind)
    if device["tap_implant"]:
        put(device["tap_implant"], db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))

    # contacts along each side, clear of the corners
    cuts = [(kit.role_nm("contact"), kit.role_nm("contact_space"), kit.layer_name("contact"))]
    if local:
        cuts.append((kit.role_nm("strap_contact"), kit.role_nm("strap_contact_space"), kit.layer_name("local_contact")))
    for cut, space, layer in cuts:
        half = cut // 2
        for start, end, at, horizontal in sides(kit, outer):
            for a in along(kit, start, end, cut, space):
                put(layer, db.Box(a, at - half, a + cut, at + half) if horizontal else db.Box(at - half, a, at + half, a + cut))

    # n-well under a PMOS ring
    if device["well"]:
        enclosure = kit.role_nm("well_tap_enclosure", kind)
        put(device["well"], db.Region(outer.enlarged(enclosure, enclosure)))
    return extent(kit, kind, inner)


def sides(kit, outer):
    """The ring's four sides as (start, end, centre line, horizontal), clear of the corners."""
    side = width(kit)
    middle = side // 2
    return [(outer.left + side, outer.right - side, outer.bottom + middle, True),
            (outer.left + side, outer.right - side, outer.top - middle, True),
            (outer.bottom + side, outer.top - side, outer.left + middle, False),
            (outer.bottom + side, outer.top - side, outer.right - middle, False)]


def along(kit, start, end, cut, space):
    """Starts of the cuts that fit from start to end at the cut's pitch, a space clear of each end, centred."""
    pitch = cut + space
    count = max(1, (end - start - 2 * space - cut) // pitch + 1)
    first = kit.snap(start + (end - start - (count - 1) * pitch - cut) // 2)
    return [first + i * pitch for i in range(count)]


def contacts(kit, inner):
    """Centres of the contacts of the ring just outside inner, where the tie reaches the substrate or well."""
    side, cut, space = width(kit), kit.role_nm("contact"), kit.role_nm("contact_space")
    found = []
    for start, end, at, horizontal in sides(kit, inner.enlarged(side, side)):
        found += [(a + cut // 2, at) if horizontal else (at, a + cut // 2) for a in along(kit, start, end, cut, space)]
    return found


def strip_contacts(kit, inner, y):
    """Centres of the contacts of a tap strip across inner at height y."""
    cut, space = kit.role_nm("contact"), kit.role_nm("contact_space")
    return [(a + cut // 2, y) for a in along(kit, inner.left, inner.right, cut, space)]


def draw_strip(cell, layout, kit, kind, inner, y):
    """A tap strip across inner at height y, joined to the ring at both ends, contacted along its length to the
    local interconnect, which joins the ring's. The channel's tracks of the strap metal pass over it."""
    device = kit.device(kind)
    if not kit.has("local"):
        raise DescriptionError(f"kit {kit.name} has no local interconnect, so a tap strip would cross the channel's "
                               "tracks on the strap metal")
    scale = kit.to_layout(layout)
    side = width(kit)
    band = db.Box(inner.left, y - side // 2, inner.right, y + side // 2)

    def put(layer, shape):
        cell.shapes(layout.layer(*kit.layers[layer])).insert(shape.transformed(scale))

    put(kit.layer_name("tap"), band)
    put(kit.layer_name("local"), band)
    grow = kit.role_nm("implant_enclosure", kind)
    if device["tap_implant"]:
        put(device["tap_implant"], band.enlarged(0, grow))
    cut = kit.role_nm("contact")
    for x, _ in strip_contacts(kit, inner, y):
        put(kit.layer_name("contact"), db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
