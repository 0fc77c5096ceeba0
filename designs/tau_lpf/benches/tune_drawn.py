"""Tune bench on the drawn junctions of the leakage replica"""

import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))

import drawn_junctions  # noqa: E402
from command import BenchError, given, simulate  # noqa: E402

TITLE = "* Tau Cell low-pass: cutoff at the lowest and highest setting of I0, with the junctions as drawn"
TOP = "tau_lpf"
REPLICA_NET = "pb"

def flat(netlist):
    """Whether the top cell holds devices of its own, as Magic's flat netlist does."""
    found = drawn_junctions.devices(netlist.read_text().splitlines(), str(netlist))
    return any(device.scope.lower() == TOP for device in found)


def correct(netlist, run):
    # On the schematic the replica's fingers sit in a unit subcircuit with drain and source apart, each with its own
    # drawn junctions, so nothing is lumped and the copy stays as it was; only Magic's flat netlist must change at PB.
    corrected = run / "drawn.spice"
    expect = ["--expect", REPLICA_NET] if flat(netlist) else []
    if not expect:
        print(f"tune_drawn: {netlist.name} is hierarchical, as the schematic is, so no change at {REPLICA_NET} "
              "is expected")
    if drawn_junctions.main([str(netlist), str(corrected), *expect]) != 0:
        raise BenchError("the junctions could not be corrected")
    return corrected


def write_deck(header, corrected, run):
    """The header, the corrected cells and the tune deck less its title."""
    body = (HERE / "tune.sp").read_text().splitlines()[1:]
    for old in run.glob("tune_*.txt"):
        old.unlink()
    return "\n".join([TITLE, f'.include "{header}"', f'.include "{corrected}"', *body]) + "\n"


def main():
    try:
        run, header, netlist = given("SIGNOFF_DIR"), given("SIGNOFF_HEADER"), given("SIGNOFF_NETLIST")
        print(f"tune_drawn: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, run folder {run}")
        corrected = correct(netlist, run)
        simulate(run, write_deck(header, corrected, run), "tune_drawn")
    except (BenchError, drawn_junctions.JunctionError, OSError) as error:
        print(f"tune_drawn: {error}", file=sys.stderr)
        return 2

    # print the figures as the tune bench's post does
    sys.stdout.flush()
    return subprocess.run([sys.executable, str(ROOT / "tools" / "bench_post.py"), "tune"], cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
