"""Guard ring"""

import dataclasses

import klayout.db as db

# Space from the array's frame to the inside of the ring, in um. It keeps the ring's implant off the slots' own.
GAP = 0.3


@dataclasses.dataclass
class DrawnRing:
    inner: db.Box
    left: int
    right: int
    outline: db.Box


def width(kit):
    return kit.nm("licon.1") + 2 * kit.nm("licon.7")


def extent(kit, kind, inner):
    """The ring just outside inner, with the x of its two sides' centres and its outline with implant and well."""
    device = kit.device(kind)
    side = width(kit)
    outer = inner.enlarged(side, side)
    grow = kit.nm("nsd.5")
    outline = outer.enlarged(grow, grow)
    if device["well"]:
        enclosure = kit.nm("difftap.10")
        outline = outline + outer.enlarged(enclosure, enclosure)
    return DrawnRing(inner, outer.left + side // 2, outer.right - side // 2, outline)


def draw(cell, layout, kit, kind, inner):
    """A closed tap ring just outside inner: p+ in the substrate around NMOS, n+ in an n-well around PMOS.

    Tap, li and met1 follow the same ring, contacted all round. Returns the ring's extent.
    """
    device = kit.device(kind)
    scale = kit.to_layout(layout)
    side = width(kit)
    outer = inner.enlarged(side, side)
    ring = db.Region(outer) - db.Region(inner)

    def put(layer, shape):
        cell.shapes(layout.layer(*kit.layers[layer])).insert(shape.transformed(scale))

    # tap, li and met1
    for layer in ("tap", "li", kit.strap):
        put(layer, ring)
    grow = kit.nm("nsd.5")
    put(device["tap_implant"], db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))

    # contacts along each side, clear of the corners
    half = kit.nm("licon.1") // 2
    for cut, space, layer in ((kit.nm("licon.1"), kit.nm("licon.2"), "licon"), (kit.nm("ct.1"), kit.nm("ct.2"), "mcon")):
        pitch = cut + space
        middle = side // 2
        sides = [(outer.left + side, outer.right - side, outer.bottom + middle, True),
                 (outer.left + side, outer.right - side, outer.top - middle, True),
                 (outer.bottom + side, outer.top - side, outer.left + middle, False),
                 (outer.bottom + side, outer.top - side, outer.right - middle, False)]
        for start, end, at, horizontal in sides:
            count = max(1, (end - start - 2 * space - cut) // pitch + 1)
            first = kit.snap(start + (end - start - (count - 1) * pitch - cut) // 2)
            for i in range(count):
                a = first + i * pitch
                put(layer, db.Box(a, at - half, a + cut, at + half) if horizontal else db.Box(at - half, a, at + half, a + cut))

    # n-well under a PMOS ring
    if device["well"]:
        enclosure = kit.nm("difftap.10")
        put(device["well"], db.Region(outer.enlarged(enclosure, enclosure)))
    return extent(kit, kind, inner)
