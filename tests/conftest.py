"""Shared test set-up"""

import pathlib
import sys

import pytest

DESIGN = pathlib.Path(__file__).resolve().parents[1] / "designs" / "tau_lpf"
sys.path.insert(0, str(DESIGN))

from cells import cells  # noqa: E402


@pytest.fixture(scope="session")
def built():
    """Every cell of the filter on sky130, tiled in memory: {name: (primitive, layout, cell, placement)}."""
    from geode import tiler
    return {primitive.name: (primitive, *tiler.tile(primitive)) for primitive in cells("sky130")}
