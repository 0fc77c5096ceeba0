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


@pytest.fixture(scope="session")
def built():
    """Every cell of the filter and of the library on sky130, tiled in memory: {name: (primitive, layout, cell, placement)}."""
    from geode import tiler
    return {primitive.name: (primitive, *tiler.tile(primitive)) for primitive in cells("sky130") + library_cells("sky130")}
