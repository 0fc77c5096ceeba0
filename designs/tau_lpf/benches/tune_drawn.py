"""Tune bench on the drawn junctions of the leakage replica"""

import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import drawn_junctions  # noqa: E402

TITLE = "* Tau Cell low-pass: cutoff at the lowest and highest setting of I0, with the junctions as drawn"
TOP = "tau_lpf"
REPLICA_NET = "pb"

# Lines of an ngspice log that void the run
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"no such (command|vector)|undefined parameter|could not find a valid")


class BenchError(Exception):
    pass


def given(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff sim")
    return pathlib.Path(value)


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


def start_up(run):
    """signoff's ngspice start-up lines, with one thread, as the run folder's .spiceinit."""
    source = given("SPICE_USERINIT_DIR") / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"no start-up file at {source}")
    lines = [line for line in source.read_text().splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    (run / ".spiceinit").write_text("\n".join(["set num_threads=1", *lines]) + "\n")


def simulate(header, corrected, run):
    # write the header, the corrected cells and the tune deck less its title
    body = (HERE / "tune.sp").read_text().splitlines()[1:]
    deck = run / "tune_drawn.sp"
    deck.write_text("\n".join([TITLE, f'.include "{header}"', f'.include "{corrected}"', *body]) + "\n")
    for old in run.glob("tune_*.txt"):
        old.unlink()

    # run ngspice in the run folder, where wrdata writes
    log = run / "tune_drawn.log"
    print(f"tune_drawn: running ngspice on {deck}")
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(run)})
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice exited with {done.returncode} and printed {len(failures)} error lines, first "
                         f"{failures[:3]}; see {log}")


def main():
    try:
        run, header, netlist = given("SIGNOFF_DIR"), given("SIGNOFF_HEADER"), given("SIGNOFF_NETLIST")
        print(f"tune_drawn: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, run folder {run}")
        corrected = correct(netlist, run)
        start_up(run)
        simulate(header, corrected, run)
    except (BenchError, drawn_junctions.JunctionError, OSError) as error:
        print(f"tune_drawn: {error}", file=sys.stderr)
        return 2

    # print the figures as the tune bench's post does
    sys.stdout.flush()
    return subprocess.run([sys.executable, str(ROOT / "tools" / "bench_post.py"), "tune"], cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
