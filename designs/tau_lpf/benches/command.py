"""Command benches: their variables, start-up file and ngspice run"""

import os
import pathlib
import re
import subprocess

# Lines of an ngspice log that void the run
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"no such (command|vector)|undefined parameter|could not find|unknown subckt")


class BenchError(Exception):
    pass


def given(name):
    """A path that signoff sim gives the command in the environment."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff sim")
    return pathlib.Path(value)


def simulate(run, deck, name):
    """Run ngspice on a deck in the run folder, one thread, with signoff's start-up lines; stop on any error."""
    init = given("SPICE_USERINIT_DIR") / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"no start-up file at {init}")

    # keep signoff's start-up lines, one thread, in the run folder, which ngspice then reads first
    start = [line for line in init.read_text().splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    (run / ".spiceinit").write_text("\n".join(["set num_threads=1", *start]) + "\n")
    path = run / f"{name}.sp"
    path.write_text(deck)

    # run and read the log
    log = run / f"{name}.log"
    print(f"{name}: running ngspice on {path}", flush=True)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(run)})
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice exited with {done.returncode} and printed {len(failures)} error lines, first "
                         f"{failures[:3]}; see {log}")
    return log
