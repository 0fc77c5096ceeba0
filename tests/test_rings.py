"""Ring check"""

import pathlib
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from geode import kit as kits
from geode import tiler
from geode.block import Block
from geode.caparray import CapArray

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rings  # noqa: E402

SKY130 = kits.load("sky130")


class SameLayerKit:
    """sky130 with its taps drawn on the diffusion layer"""

    name = SKY130.name

    def layer(self, role):
        return SKY130.layer("diffusion" if role == "tap" else role)


# Test cells, in nm: a device of 1.0 x 0.42 um at the origin, inside a ring of 0.34 um that clears it by 1 um
DIFFUSION = db.Box(0, 0, 1000, 420)
INNER = DIFFUSION.enlarged(1000, 1000)
SIDE = 340


def draw(path, name, device="NMOS", tie=None, well="full", gap=0, shift=0, implant=None, kit=SKY130):
    """Write a GDS of one device in one ring.

    tie is the ring's kind (the device's own by default, "none" for no ring), well "full" puts an n-tap ring's
    n-well over the whole ring and "band" under its tap only, gap cuts the ring's bottom side, shift moves the
    device to the right and implant overrides the device's own.
    """
    tie = tie or rings.TIES[device]
    implant = implant or rings.IMPLANTS[device]
    layout = db.Layout()
    cell = layout.create_cell(name)

    def put(role, shape):
        cell.shapes(layout.layer(*kit.layer(role))).insert(shape)

    # draw the device with its gate or diode marker, its implant and, in p+, its own n-well
    diffusion = DIFFUSION.moved(shift, 0)
    put("diffusion", diffusion)
    if device.endswith("diode"):
        put("diode_marker", diffusion)
    else:
        put("gate", db.Box(425 + shift, -130, 575 + shift, 550))
    put(implant, diffusion.enlarged(125, 125))
    if device in ("PMOS", "p+ diode"):
        put("well", diffusion.enlarged(180, 180))

    # draw the ring, its implant and an n-tap ring's n-well
    if tie != "none":
        outer = INNER.enlarged(SIDE, SIDE)
        ring = db.Region(outer) - db.Region(INNER)
        if gap:
            middle = INNER.center().x
            ring -= db.Region(db.Box(middle, outer.bottom, middle + gap, INNER.bottom))
        put("tap", ring)
        put("p_implant" if tie == "p-tap" else "n_implant",
            db.Region(outer.enlarged(125, 125)) - db.Region(INNER.enlarged(-125, -125)))
        if tie == "n-tap":
            well_region = db.Region(outer.enlarged(180, 180))
            if well == "band":
                well_region -= db.Region(INNER.enlarged(-180, -180))
            put("well", well_region)

    layout.write(str(path))
    return path


def run(kit, cells):
    print(f"checking {', '.join(name for name, _ in cells)} with kit {kit.name}")
    lines = rings.check(kit, cells)
    for line in lines:
        print(f"  {line}")
    return lines


def refused(kit, cells, error=rings.RingError):
    print(f"checking {', '.join(name for name, _ in cells)} with kit {kit.name}, expecting a failure")
    with pytest.raises(error) as caught:
        rings.check(kit, cells)
    print(f"  {caught.value}")
    return str(caught.value)


def command(*args):
    print(f"running tools/rings.py {' '.join(map(str, args))}")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "rings.py"), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(f"  exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


# closed rings

@pytest.mark.parametrize("device", ["NMOS", "PMOS", "n+ diode", "p+ diode"])
def test_closed_ring_passes(tmp_path, device):
    path = draw(tmp_path / "good.gds", "good", device)
    assert run(SKY130, [("good", path)]) == [f"good: 1 {device} diffusion in 1 closed {rings.TIES[device]} ring"]


def test_cell_without_devices_passes(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("plates")
    cell.shapes(layout.layer(*SKY130.layers["met1"])).insert(db.Box(0, 0, 5000, 5000))
    layout.write(str(tmp_path / "plates.gds"))
    assert run(SKY130, [("plates", tmp_path / "plates.gds")]) == ["plates: no MOS diffusion, so no ring is needed"]


def test_taps_on_the_diffusion_layer(tmp_path):
    kit = SameLayerKit()
    good = draw(tmp_path / "good.gds", "good", kit=kit)
    assert run(kit, [("good", good)]) == ["good: 1 NMOS diffusion in 1 closed p-tap ring"]
    # a diode under its marker is no tap, so it still needs the ring
    diode = draw(tmp_path / "diode.gds", "diode", "n+ diode", kit=kit)
    assert run(kit, [("diode", diode)]) == ["diode: 1 n+ diode diffusion in 1 closed p-tap ring"]
    bare = draw(tmp_path / "bare.gds", "bare", "n+ diode", tie="none", kit=kit)
    assert "has no tap ring around it" in refused(kit, [("bare", bare)])
    gap = draw(tmp_path / "gap.gds", "gap", gap=5, kit=kit)
    assert "open" in refused(kit, [("gap", gap)])


# bad rings

@pytest.mark.parametrize("device", ["NMOS", "PMOS", "n+ diode", "p+ diode"])
def test_gap_of_one_grid_step_fails(tmp_path, device):
    path = draw(tmp_path / "gap.gds", "gap", device, gap=SKY130.grid)
    message = refused(SKY130, [("gap", path)])
    assert message.startswith(f"gap: {device} diffusion at (0.500, 0.210) um")
    assert "open" in message


@pytest.mark.parametrize("device, tie", [("NMOS", "n-tap"), ("PMOS", "p-tap"), ("n+ diode", "n-tap"),
                                         ("p+ diode", "p-tap")])
def test_wrong_tap_kind_fails(tmp_path, device, tie):
    path = draw(tmp_path / "wrong.gds", "wrong", device, tie=tie, well="band")
    message = refused(SKY130, [("wrong", path)])
    assert message.startswith(f"wrong: {device} diffusion")
    assert f"is {tie}, not {rings.TIES[device]}" in message


@pytest.mark.parametrize("device", ["NMOS", "PMOS"])
def test_diffusion_outside_its_ring_fails(tmp_path, device):
    path = draw(tmp_path / "outside.gds", "outside", device, shift=5000)
    message = refused(SKY130, [("outside", path)])
    assert message.startswith(f"outside: {device} diffusion at (5.500, 0.210) um has no tap ring around it")


@pytest.mark.parametrize("device", ["NMOS", "PMOS", "n+ diode"])
def test_missing_ring_fails(tmp_path, device):
    path = draw(tmp_path / "bare.gds", "bare", device, tie="none")
    assert "has no tap ring around it" in refused(SKY130, [("bare", path)])


def test_ring_in_another_well_piece_fails(tmp_path):
    path = draw(tmp_path / "apart.gds", "apart", "PMOS", well="band")
    assert "another n-well piece" in refused(SKY130, [("apart", path)])


def test_wrong_device_implant_fails(tmp_path):
    path = draw(tmp_path / "implant.gds", "implant", "PMOS", implant="n_implant")
    assert "PMOS diffusion at (0.500, 0.210) um is not wholly covered by the p implant" in refused(
        SKY130, [("implant", path)])


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_bad_cell_named_in_either_order(tmp_path, order):
    paths = {"good": draw(tmp_path / "good.gds", "good"), "bad": draw(tmp_path / "bad.gds", "bad", gap=5)}
    assert refused(SKY130, [(name, paths[name]) for name in order]).startswith("bad: NMOS diffusion")

    done = command("--kit", "sky130", *(paths[name] for name in order))
    assert done.returncode == 1
    assert done.stderr.startswith("rings: bad: NMOS diffusion")
    assert ("rings: good:" in done.stdout) == (order[0] == "good")


# inputs that stop the check

def test_missing_gds_fails(tmp_path):
    assert "no such GDS file" in refused(SKY130, [("gone", tmp_path / "gone.gds")], rings.InputError)
    assert command("--kit", "sky130", tmp_path / "gone.gds").returncode == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    assert "cannot be read as GDS" in refused(SKY130, [("garbled", path)], rings.InputError)
    assert command("--kit", "sky130", path).returncode == 2


@pytest.mark.parametrize("count", [0, 2])
def test_top_cells_other_than_one_fail(tmp_path, count):
    layout = db.Layout()
    for i in range(count):
        layout.create_cell(f"top{i}")
    layout.write(str(tmp_path / "tops.gds"))
    assert f"needs exactly one top cell, has {count}" in refused(SKY130, [("tops", tmp_path / "tops.gds")], rings.InputError)


def test_kit_without_layers_fails(tmp_path):
    path = draw(tmp_path / "good.gds", "good")
    bare = kits.load("sg13g2")
    bare.layer_roles = {}
    message = refused(bare, [("good", path)], rings.InputError)
    assert "kit sg13g2 has no drawing layers" in message
    partial = kits.load("sg13g2")
    del partial.layer_roles["well"]
    assert "kit sg13g2 names no layer for well" in refused(partial, [("good", path)], rings.InputError)
    assert command("--kit", "nokit", path).returncode == 2


def test_configuration(tmp_path):
    good, bad = draw(tmp_path / "good.gds", "good"), draw(tmp_path / "bad.gds", "bad", gap=5)
    config = tmp_path / "rings.toml"
    config.write_text(f'kit = "sky130"\n[[cell]]\nname = "good"\nlayout = "{good}"\n'
                      f'[[cell]]\nname = "later"\nlayout = ""\n')
    done = command(config)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["rings: good: 1 NMOS diffusion in 1 closed p-tap ring",
                                        f'rings: later: not drawn (layout = "" in {config})']

    config.write_text(config.read_text() + f'[[cell]]\nname = "bad"\nlayout = "{bad}"\n')
    done = command(config)
    assert done.returncode == 1 and done.stderr.startswith("rings: bad: NMOS diffusion")

    config.write_text('kit = "sky130"\n[[cell]\n')
    assert command(config).returncode == 2
    assert command(tmp_path / "none.toml").returncode == 2


# tiled cells

def test_tau_quad_with_and_without_its_ring(built, tmp_path):
    _, layout, _, _ = built["tau_quad"]
    path = tmp_path / "tau_quad.gds"
    tiler.save(layout, path)
    [line] = run(SKY130, [("tau_quad", path)])
    assert line.startswith("tau_quad: ") and line.endswith("NMOS diffusions in 1 closed p-tap ring")

    # Remove the ring's tap from a copy, because the fixture's layout is shared by other tests.
    copy = db.Layout()
    copy.read(str(path))
    copy.clear_layer(copy.find_layer(*SKY130.layer("tap")))
    bare = tmp_path / "bare" / "tau_quad.gds"
    tiler.save(copy, bare)
    assert refused(SKY130, [("tau_quad", bare)]).startswith("tau_quad: NMOS diffusion at")


def rings_of(cell):
    """The tie rings that a cell holds: one a primitive, none in a capacitor array, a block's below it."""
    if isinstance(cell, Block):
        return sum(rings_of(instance.cell) for instance in cell.instances)
    return 0 if isinstance(cell, CapArray) else 1


def test_every_built_cell_passes(built, tmp_path):
    cells = []
    for name, (_, layout, _, _) in built.items():
        tiler.save(layout, tmp_path / f"{name}.gds")
        cells.append((name, tmp_path / f"{name}.gds"))
    lines = run(SKY130, cells)
    assert len(lines) == len(built)
    for (name, _), line in zip(cells, lines):
        count = rings_of(built[name][0])
        if count == 0:
            assert line.endswith(f"{name}: no MOS diffusion, so no ring is needed"), line
        else:
            assert line.startswith(f"{name}: ") and re.search(r" diffusions? in ", line), line
            assert sum(int(found) for found in re.findall(r" in (\d+) closed ", line)) == count, line
