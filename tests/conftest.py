"""Shared test helpers"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from sakcyclecells.draw import new_layout
from sakcyclecells.tech import GRID, DBU, layer


@pytest.fixture
def layout():
    return new_layout()


def region(cell, name):
    """Return the merged shapes of a named layer, flattened."""
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def off_grid_points(cell):
    """List every polygon or text point that is off the drawing grid."""
    step = round(GRID / DBU)
    found = []
    layout = cell.layout()
    for index in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            trans = iterator.trans()
            if shape.is_text():
                points = [trans * db.Point(shape.text.x, shape.text.y)]
            else:
                points = list(shape.polygon.transformed(trans).each_point_hull())
            found += [point for point in points if point.x % step or point.y % step]
            iterator.next()
    return found


def load_bench(name):
    """Import a bench script by its path, as benches is no package."""
    path = Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
