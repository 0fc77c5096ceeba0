"""Shared test set-up"""

import importlib.util
import pathlib

import pytest

DESIGNS = pathlib.Path(__file__).resolve().parents[1] / "designs"


def described(design):
    """The cells function of designs/DESIGN/cells.py."""
    spec = importlib.util.spec_from_file_location(f"{design}_cells", DESIGNS / design / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cells


cells = described("tau_lpf")
library_cells = described("library")


# Cells of the filter that are netlisted only: blocks, the capacitor array and the low-threshold cascodes
UNDRAWN = {"tau_cascode", "stage_cascode", "tau_caps", "tau_cell", "regulator", "tau_lpf"}


def drawn(kit="sky130"):
    """The filter's and the library's cells that the tiler draws."""
    return [cell for cell in cells(kit) + library_cells(kit) if cell.name not in UNDRAWN]


@pytest.fixture(scope="session")
def built():
    """Every drawn cell of the filter and of the library on sky130, tiled in memory: {name: (primitive, layout, cell, placement)}."""
    from geode import tiler
    return {primitive.name: (primitive, *tiler.tile(primitive)) for primitive in drawn()}
