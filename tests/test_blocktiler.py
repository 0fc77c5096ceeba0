"""Block tiler"""

import klayout.db as db
import pytest

from conftest import cells
from geode import blocktiler, kit, tiler
from geode.block import Block, Instance
from geode.build import build
from geode.caparray import caparray
from geode.device import DescriptionError, MimUnit, MosUnit
from geode.mirror import mirror
from geode.tiler import Placement

SKY130 = kit.load("sky130")
SINK = mirror("nsink", "sky130", MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 1])
SOURCE = mirror("psource", "sky130", MosUnit("pmos", w=2.0, l=1.0, fingers=2), [1, 1])
HALF = (SKY130.nm("via.1a") + 2 * SKY130.nm("via.5a")) // 2


def chain(floorplan=(("N", "P"),), mirrored=False, name="chain"):
    """An NMOS sink into a PMOS source, as in tests/cases/block/chain.spice."""
    return Block(name, "sky130", ["IN", "OUT", "VDD", "VSS"],
                 [Instance("N", SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
                  Instance("P", SOURCE, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"}, mirror=mirrored)],
                 [list(row) for row in floorplan])


def metal(layout, cell):
    """The nets of the flattened strap metal, cuts and metals up to the array's bottom plate, and the drop metal's
    layer."""
    copy = layout.dup()
    top = copy.cell(cell.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, top, []))
    # the capacitor array's bottom plate joins its exits of R through the next cut and metal up
    mim = SKY130.device("mim")
    stack = (SKY130.strap, SKY130.cut, SKY130.drop, mim["lower_cut"], mim["bottom"])
    layers = {name: l2n.make_layer(copy.layer(*SKY130.layers[name]), name) for name in stack}
    for region in layers.values():
        l2n.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers[SKY130.drop]


def probe(l2n, drop, point, dbu):
    net = l2n.probe_net(drop, db.DPoint(point.x * dbu, point.y * dbu))
    return net.cluster_id if net is not None else None


def ends(block, layout, top, placement):
    """Every exit of every instance and every pin of the block, as {block net: [point in dbu]}."""
    centres = {(round(x * 1000), round(y * 1000)): name for _, _, name, x, y in placement.slots}
    found = {}
    for instance in top.each_inst():
        placed = block.instance(centres[(instance.bbox().center().x, instance.bbox().center().y)])
        _, _, own = tiler.tile(placed.cell, layout)
        _, bottom, _, up = (round(value * 1000) for value in own.box)
        joined = dict(placed.nets)
        for port, x, edge in own.exits:
            y = up - HALF if edge == "top" else bottom + HALF
            found.setdefault(joined[port], []).append(instance.trans * db.Point(round(x * 1000), y))
    for shape in top.shapes(layout.layer(*SKY130.labels[SKY130.drop])).each():
        found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found


def check_nets(block):
    layout, top, placement = tiler.tile(block)
    l2n, drop = metal(layout, top)
    found = ends(block, layout, top, placement)
    nets = {}
    for net, points in found.items():
        clusters = {probe(l2n, drop, point, layout.dbu) for point in points}
        print(f"{block.name} {net}: {len(points)} ends in {len(clusters)} piece")
        assert None not in clusters, f"{net} has an end on no metal"
        assert len(clusters) == 1, f"{net} is drawn in {len(clusters)} pieces"
        nets[net] = clusters.pop()
    assert len(set(nets.values())) == len(nets), "two nets touch"
    return layout, top, placement


# small blocks

def test_one_row_block_joins_every_net_and_no_two():
    check_nets(chain())


def test_two_row_block_joins_every_net_and_no_two():
    check_nets(chain(floorplan=(("N",), ("P",)), name="stack"))


def test_mirrored_instance_keeps_its_nets():
    layout, top, placement = check_nets(chain(floorplan=(("N",), ("P",)), mirrored=True, name="flipped"))
    plain = tiler.tile(SOURCE)[2]
    instance = list(top.each_inst())[1]
    assert instance.trans.is_mirror()
    _, _, right, _ = (round(value * 1000) for value in plain.box)
    for port, x, edge in plain.exits:
        here = instance.trans * db.Point(round(x * 1000), 0)
        assert here.x == instance.bbox().left + right - round(x * 1000), f"{port} is not mirrored"


def test_block_of_blocks_shares_one_cell():
    inner = chain(floorplan=(("N",), ("P",)), name="stage")
    ports = {"VDD": "VDD", "VSS": "VSS"}
    top = Block("pair", "sky130", ["IN", "OUT", "VDD", "VSS"],
                [Instance("A", inner, {**ports, "IN": "IN", "OUT": "MID"}),
                 Instance("B", inner, {**ports, "IN": "MID", "OUT": "OUT"})], [["A", "B"]])
    layout, cell, placement = tiler.tile(top)
    names = [layout.cell(instance.cell_index).name for instance in cell.each_inst()]
    print(f"pair holds {names}")
    assert names == ["stage", "stage"]
    assert len([c for c in layout.each_cell() if c.name == "nsink"]) == 1


def test_pins_lie_on_the_block_edge():
    layout, top, placement = tiler.tile(chain(floorplan=(("N",), ("P",)), name="stack"))
    _, _, right, up = (round(value * 1000) for value in placement.box)
    pins = [(shape.text.string, shape.text.trans.disp)
            for shape in top.shapes(layout.layer(*SKY130.labels[SKY130.drop])).each()]
    assert sorted({name for name, _ in pins}) == ["IN", "OUT", "VDD", "VSS"]
    for name, point in pins:
        assert point.y in (HALF, up - HALF) and 0 < point.x < right, name
    assert top.bbox() == db.Box(0, 0, right, up)


def test_wells_keep_their_space():
    layout, top, _ = tiler.tile(chain(name="wells"))
    wells = db.Region(top.begin_shapes_rec(layout.layer(*SKY130.layers["nwell"]))).merged()
    taps = db.Region(top.begin_shapes_rec(layout.layer(*SKY130.layers["tap"]))).merged()
    assert wells.space_check(SKY130.nm("nwell.2a")).is_empty()
    assert taps.space_check(SKY130.nm("difftap.3")).is_empty()


def test_floorplan_sets_the_rows():
    layout, top, placement = tiler.tile(chain(floorplan=(("P",), ("N",)), name="upside"))
    rows = {name: row for row, _, name, _, _ in placement.slots}
    centres = {name: y for _, _, name, _, y in placement.slots}
    assert rows == {"P": 0, "N": 1} and centres["P"] > centres["N"]


# the filter's blocks

@pytest.mark.parametrize("name", ["tau_cell", "regulator", "interstage", "i0_sources", "tau_lpf"])
def test_filter_blocks_join_every_net_and_no_two(name):
    check_nets(next(cell for cell in cells("sky130") if cell.name == name))


def drawing(block):
    """The block tiler's placement of a block, its cells drawn into a fresh layout."""
    layout, drawn_cells = db.Layout(), {}
    for instance in block.instances:
        if instance.cell.name not in drawn_cells:
            _, cell, placement = tiler.tile(instance.cell, layout)
            drawn_cells[instance.cell.name] = (cell, placement)
    return blocktiler.BlockLayout(block, drawn_cells)


def test_only_array_nets_run_beside_the_capacitor_array():
    block = next(cell for cell in cells("sky130") if cell.name == "tau_lpf")
    plan = drawing(block)
    caps = next(placed for row in plan.rows for placed in row if placed.instance.name == "caps")
    left, right = caps.x, caps.x + caps.outline.width()
    allowed = {"X1", "X2", "R", "VDD", "VSS"}
    for channel in (caps.row, caps.row + 1):
        for net in plan.tracks[channel]:
            xs = [placed.exit_x(x) for placed, x, _, at in plan.pins[net] if at == channel]
            xs += [plan.spine_x[net]] if net in plan.spine_x else []
            beside = min(max(xs), right) - max(min(xs), left)
            print(f"channel {channel}: {net} runs {max(beside, 0) / 1000:.1f} um beside the array")
            assert beside <= 0 or net in allowed, f"{net} runs beside the capacitor array"


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_both_tau_cells_are_placed_alike(kit_name):
    block = next(cell for cell in cells(kit_name) if cell.name == "tau_lpf")
    plan = drawing(block)
    placed = {p.instance.name: p for row in plan.rows for p in row}
    first, second = placed["cell1"], placed["cell2"]
    assert first.row == second.row and first.y == second.y
    assert first.instance.mirror != second.instance.mirror
    axis = (first.x + first.outline.width() + second.x) / 2
    for port in ("A", "B", "R", "X", "OUT"):
        x = next(x for name, x, edge in first.exits if name == port and edge == "top")
        print(f"{port}: cell 1 at {first.exit_x(x) / 1000:.2f} um, cell 2 at {second.exit_x(x) / 1000:.2f} um")
        assert axis - first.exit_x(x) == second.exit_x(x) - axis


def test_block_with_a_capacitor_array_joins_every_net_and_no_two():
    cap = caparray("cap", "sky130", MimUnit(5.0, 5.0), [("C", "MID", "VSS", 4)], "VSS")
    block = Block("charged", "sky130", ["IN", "VSS"], [Instance("N", SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
                                                       Instance("C", cap, {"MID": "MID", "VSS": "VSS"})],
                  [["C"], ["N"]])
    check_nets(block)


# nets through cells

def through(floorplan):
    """A sink whose output feeds two sources, one above it and one below: MID needs no spine where the sink's
    exits carry it from the channel above to the channel below."""
    return Block("through", "sky130", ["IN", "OUT", "OUT2", "VDD", "VSS"],
                 [Instance("P", SOURCE, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"}),
                  Instance("N", SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
                  Instance("Q", SOURCE, {"IN": "MID", "OUT1": "OUT2", "VDD": "VDD"})],
                 [list(row) for row in floorplan])


def test_a_net_passes_through_its_own_cell():
    block = through([["P"], ["N"], ["Q"]])
    plan = drawing(block)
    print(f"MID in channels {plan.channels['MID']}, spines {plan.spined}")
    assert plan.channels["MID"] == [1, 2]
    assert "MID" not in plan.spined
    check_nets(block)


def test_a_net_with_no_cell_between_its_channels_takes_a_spine():
    block = Block("around", "sky130", ["IN", "OUT2", "VDD", "VSS"],
                  [Instance("P", SOURCE, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"}),
                   Instance("Q", SOURCE, {"IN": "OUT", "OUT1": "OUT2", "VDD": "VDD"}),
                   Instance("N", SINK, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"})], [["P"], ["Q"], ["N"]])
    plan = drawing(block)
    print(f"MID in channels {plan.channels['MID']}, spines {plan.spined}")
    assert len(plan.channels["MID"]) > 1
    assert "MID" in plan.spined
    check_nets(block)


# refusals

class Channel:
    """A channel between two cells whose exits meet in two columns, in opposite orders."""

    block = chain()
    pitch = 460
    rows = [[], []]

    def __init__(self, above, below):
        self._above, self._below = above, below

    def branches(self, channel):
        return self._above, self._below

    where = blocktiler.BlockLayout.where


@pytest.mark.parametrize("above, below", [
    ([(0, "A"), (5000, "B")], [(0, "B"), (5000, "A")]),
    ([(5000, "B"), (0, "A")], [(5000, "A"), (0, "B")]),
])
def test_exits_that_cross_from_both_rows_are_refused(above, below):
    with pytest.raises(blocktiler.RoutingError, match="the channel between rows 1 and 2 cannot be routed, because "
                                                      "the exits of A, B cross each other from both rows"):
        blocktiler.BlockLayout.order_tracks(Channel(above, below), 1)


@pytest.mark.parametrize("gap, order", [(459, ["A", "B"]), (460, ["B", "A"])])
def test_exits_a_pitch_apart_do_not_meet(gap, order):
    found = blocktiler.BlockLayout.order_tracks(Channel([(gap, "A")], [(0, "B")]), 1)
    print(f"exits {gap} nm apart: tracks from the top {found}")
    assert found == order


def test_refused_block_writes_nothing(tmp_path, monkeypatch):
    def crossing(self, channel):
        raise blocktiler.RoutingError(f"{self.block.name}: the channel {self.where(channel)} cannot be routed")

    monkeypatch.setattr(blocktiler.BlockLayout, "order_tracks", crossing)
    with pytest.raises(DescriptionError, match="stack: the channel between rows 1 and 2 cannot be routed"):
        build([chain(floorplan=(("N",), ("P",)), name="stack")], tmp_path)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.spice"))


def test_empty_floorplan_row_is_refused():
    with pytest.raises(DescriptionError, match="row 2 of the floorplan is empty"):
        chain(floorplan=(("N", "P"), ()))


def test_placement_exit_lookup():
    placement = Placement([], {}, (0, 0, 1, 1), [("A", 0.5, "top")])
    assert placement.exit("A", "top") == 0.5 and placement.exit("A", "bottom") is None


def test_sg13g2_filter_keeps_cut_and_drop_spaces_where_branches_of_a_net_meet():
    sg13g2 = kit.load("sg13g2")
    block = next(cell for cell in cells("sg13g2") if cell.name == "tau_lpf")
    layout, top, _ = tiler.tile(block)
    own = db.Region(top.shapes(layout.layer(*sg13g2.layers[sg13g2.cut])))
    drops = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layers[sg13g2.drop]))).merged()
    close = own.space_check(sg13g2.nm("V1_b"))
    narrow = drops.space_check(sg13g2.role_nm("drop_space"))
    print(f"{own.count()} cuts of the block, {close.count()} too close; {narrow.count()} drop spaces too small")
    assert close.is_empty() and narrow.is_empty()
