"""Shared test set-up"""

import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"


def described(design):
    """The cells function of designs/DESIGN/cells.py."""
    spec = importlib.util.spec_from_file_location(f"{design}_cells", DESIGNS / design / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cells


cells = described("tau_lpf")
library_cells = described("library")


# Cells of the filter that are netlisted only on SKY130: none since the filter is laid out whole
UNDRAWN = set()


def drawn(kit="sky130"):
    """The filter's and the library's cells that the tiler draws."""
    return [cell for cell in cells(kit) + library_cells(kit) if cell.name not in UNDRAWN]


@pytest.fixture(scope="session")
def built():
    """Every drawn cell of the filter and of the library on sky130, tiled in memory: {name: (primitive, layout, cell, placement)}."""
    from geode import tiler
    return {primitive.name: (primitive, *tiler.tile(primitive)) for primitive in drawn()}


def extract(config, names, built):
    """Run signoff's extraction of built cells and return {name: fresh extracted netlist}.

    built maps each name to its layout and schematic, which make must have written.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the cells cannot be extracted")
    for name in names:
        for path in built[name]:
            if not (ROOT / path).is_file():
                pytest.fail(f"{path} is missing: run make first")

    print(f"running signoff extract {config} {' '.join(names)}")
    start = time.time()
    done = subprocess.run(["signoff", "extract", config, *names], cwd=ROOT, capture_output=True, text=True,
                          timeout=900)
    if done.returncode != 0:
        pytest.fail(f"signoff extract exited with {done.returncode}:\n{done.stdout}\n{done.stderr}")

    # refuse a netlist left over from an earlier run
    netlists = {name: ROOT / f"build/extracted/{name}.spice" for name in names}
    for name, path in netlists.items():
        if not path.is_file() or path.stat().st_mtime < start - 1:
            pytest.fail(f"signoff extract wrote no fresh {path.relative_to(ROOT)}")
    print(f"extracted {', '.join(names)} in {time.time() - start:.1f} s")
    return netlists


# bench post scripts

def write(path, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def post(command, run, *extra):
    """Run the post script in the project's root on the folder run, or with SIGNOFF_DIR unset for None."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run is not None:
        environment["SIGNOFF_DIR"] = str(run)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_post.py"), command, *map(str, extra)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(f"bench_post {command}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(done):
    """The figures that a run printed, each line being a figure or free of '='."""
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
        else:
            assert "=" not in line, f"a line that is not a figure holds '=': {line}"
    return values


def garble(path):
    """Spoil the number on the sixth line of a data file."""
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
