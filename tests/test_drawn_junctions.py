"""Drawn junctions of Magic's lumped nets"""

import subprocess
import sys

import pytest

from conftest import ROOT, extract

CASES = ROOT / "tests" / "cases" / "drawn_junctions"
sys.path.insert(0, str(ROOT / "tools"))

import drawn_coupling  # noqa: E402
import drawn_junctions  # noqa: E402

CONFIG = "signoff/tau_lpf_sky130.toml"
REPLICA = ("build/sky130/gds/leak_replica.gds", "build/sky130/spice/leak_replica.spice")

# Corrected replica against its drawn diffusion
TOLERANCE = 0.01

LINE = "X0 PB VSS PB VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=17.92 ps=145.92 w=2 l=1"


def run_tool(*args):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "drawn_junctions.py"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)
    print(f"drawn_junctions {' '.join(map(str, args))}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def terminals(text, net, polarity="n"):
    """Area and perimeter of the terminals on a net, summed over the netlist's MOS lines of one polarity."""
    found = drawn_junctions.devices(text.splitlines(), "netlist")
    sides = [(device, side) for device in found if device.polarity == polarity
             for side, node in (("d", device.drain), ("s", device.source)) if node == net]
    return [sum(device.sizes[kind + side] for device, side in sides) for kind in "ap"]


# netlists of the cases

def test_lumps_are_shared_out(tmp_path):
    output = tmp_path / "lumped.spice"
    done = run_tool(CASES / "lumped.spice", output, "--expect", "PB")
    assert done.returncode == 0
    assert output.read_bytes() == (CASES / "lumped_drawn.spice").read_bytes()

    # check the report, with the lump's perimeter read through its suffix on VSS
    assert "pb in lumped, n diffusion: area 8.96 to 5.04, perimeter 68.48 to 38.8" in done.stdout
    assert "vss in lumped, n diffusion: area 12.88 to 6.72, perimeter 95.92 to 50.24" in done.stdout


def test_nets_without_a_lump_are_untouched(tmp_path):
    output = tmp_path / "lumped.spice"
    assert run_tool(CASES / "lumped.spice", output).returncode == 0
    before, after = (path.read_text() for path in (CASES / "lumped.spice", output))

    # compare each net and polarity that holds no device with drain and source on it
    for net, polarity in [("x1", "n"), ("x1", "p"), ("vdd", "p"), ("pb", "p")]:
        old, new = terminals(before, net, polarity), terminals(after, net, polarity)
        print(f"{net}, {polarity} diffusion: area and perimeter {old} before, {new} after")
        assert new == old


@pytest.mark.parametrize("spoilt", [LINE.replace("ad=0.56", "ad=0.5x6"), LINE.replace(" ps=145.92", "")],
                         ids=["garbled", "missing"])
def test_unreadable_sizes_fail(tmp_path, spoilt):
    netlist, output = tmp_path / "spoilt.spice", tmp_path / "out.spice"
    netlist.write_text(f"* spoilt\n.subckt spoilt PB VSS\n{spoilt}\n.ends spoilt\n")
    done = run_tool(netlist, output)
    assert done.returncode != 0
    assert "line 3: cannot read ad, pd, as and ps" in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done = run_tool(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert done.returncode != 0
    assert "no netlist at" in done.stderr


def test_expected_net_left_alone_fails(tmp_path):
    output = tmp_path / "lumped.spice"
    done = run_tool(CASES / "lumped.spice", output, "--expect", "X1")
    assert done.returncode != 0
    assert "nothing was changed on X1" in done.stderr
    assert not output.exists()


def test_lump_that_does_not_add_up_fails(tmp_path):
    netlist, output = tmp_path / "uneven.spice", tmp_path / "out.spice"
    netlist.write_text(f"* uneven\n.subckt uneven PB VSS\n{LINE}\n{LINE.replace('X0', 'X1')}\n.ends uneven\n")
    done = run_tool(netlist, output)
    assert done.returncode != 0
    assert "not to the lump's 35.84 and 291.84" in done.stderr
    assert not output.exists()


def test_expected_lump_already_drawn_fails(tmp_path):
    # a Magic that stops lumping leaves the net as it is, and the stand-in must hear of it
    netlist, output = tmp_path / "drawn.spice", tmp_path / "out.spice"
    netlist.write_text(f"* drawn\n.subckt drawn PB VSS\n{LINE.replace('as=17.92 ps=145.92', 'as=0.56 ps=4.56')}\n"
                       ".ends drawn\n")
    done = run_tool(netlist, output, "--expect", "pb")
    assert done.returncode != 0
    assert "nothing was changed on pb" in done.stderr


# the replica as signoff extracts it

def test_replica_carries_its_drawn_diffusion(tmp_path):
    netlist = extract(CONFIG, ["leak_replica"], {"leak_replica": REPLICA})["leak_replica"]
    output = tmp_path / "leak_replica.spice"
    assert run_tool(netlist, output, "--expect", "pb").returncode == 0
    extracted, corrected = terminals(netlist.read_text(), "pb"), terminals(output.read_text(), "pb")

    # take PB's source and drain diffusion by connectivity; the replica has no n-well
    shapes, dbu = drawn_coupling.nets(ROOT / REPLICA[0])
    regions = shapes["PB"]["sd"]
    drawn = [regions.area() * dbu * dbu, regions.perimeter() * dbu]
    print(f"PB: {regions.count()} drawn regions, area {drawn[0]:.4g} um2 and perimeter {drawn[1]:.4g} um; "
          f"Magic {extracted[0]:.4g} and {extracted[1]:.4g}, corrected {corrected[0]:.4g} and {corrected[1]:.4g}")
    assert corrected == [pytest.approx(value, rel=TOLERANCE) for value in drawn]

    # compare each finger on PB with the schematic's unit, since BSIM4 takes junctions finger by finger
    unit = drawn_junctions.devices((ROOT / REPLICA[1]).read_text().splitlines(), REPLICA[1])[0].sizes
    fingers = [device.sizes for device in drawn_junctions.devices(output.read_text().splitlines(), "corrected")
               if device.drain == device.source == "pb"]
    print(f"{len(fingers)} fingers on PB against the unit's {unit}")
    assert 2 * len(fingers) == regions.count()
    for sizes in fingers:
        assert sizes == pytest.approx(unit, rel=TOLERANCE)


@pytest.mark.parametrize("share, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_lump_within_its_tolerance(tmp_path, share, passes):
    # two fingers whose drains and sources as drawn must come to the lump within 0.1 %
    netlist, output = tmp_path / "two.spice", tmp_path / "out.spice"
    first = f"X0 PB VSS PB VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as={2.24 * share:.6f} ps={18.24 * share:.6f} w=2 l=1"
    second = "X1 PB VSS PB VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0 ps=0 w=2 l=1"
    netlist.write_text(f"* two fingers\n.subckt two PB VSS\n{first}\n{second}\n.ends two\n")
    done = run_tool(netlist, output, "--expect", "pb")
    assert (done.returncode == 0) == passes
    assert output.exists() == passes
