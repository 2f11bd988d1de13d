# Wires and via stacks

import itertools

import klayout.db as db
import pytest

from bowlog.errors import ParameterError
from bowlog.layout import Cell
from bowlog.route import via_stack, wire
from bowlog.sky130 import LAYERS, METAL_AREA, METALS


def merged_areas(cell, metal):
    layer = cell.layout.layer(*LAYERS[metal])
    region = db.Region(cell.top.begin_shapes_rec(layer)).merged()
    return [polygon.area() * cell.tech.dbu ** 2 for polygon in region.each()]


@pytest.mark.parametrize("bottom, top", list(itertools.combinations(METALS, 2)))
@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 3)])
def test_via_stack_pads_meet_minimum_area(tech, tmp_path, bottom, top, columns, rows):
    cell = Cell(tech, "stack", tmp_path)
    via_stack(cell, bottom, top, 1.0, 1.0, columns=columns, rows=rows)
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        areas = merged_areas(cell, metal)
        print(f"{bottom} to {top}, {columns} by {rows}: {metal} pad {areas[0]:.4f} um2", flush=True)
        assert len(areas) == 1
        assert areas[0] >= METAL_AREA[metal] - 1e-9


def test_via_stack_top_below_bottom_is_refused(tech, tmp_path):
    cell = Cell(tech, "stack", tmp_path)
    with pytest.raises(ParameterError, match="'met3' must lie below 'met1'"):
        via_stack(cell, "met3", "met1", 0.0, 0.0)


def test_via_stack_on_unknown_metal_is_refused(tech, tmp_path):
    cell = Cell(tech, "stack", tmp_path)
    with pytest.raises(ParameterError, match="metal: 'met5' is not a routing layer"):
        via_stack(cell, "met1", "met5", 0.0, 0.0)


@pytest.mark.parametrize("metal, width, accepted", [("met1", 0.14, True), ("met1", 0.135, False),
                                                    ("met3", 0.30, True), ("met3", 0.295, False)])
def test_wire_width_limit(tech, tmp_path, metal, width, accepted):
    cell = Cell(tech, "wire", tmp_path)
    if accepted:
        assert len(wire(cell, metal, 0.0, 0.0, 2.0, 3.0, width)) == 2
    else:
        with pytest.raises(ParameterError, match=rf"width: {width} um is under"):
            wire(cell, metal, 0.0, 0.0, 2.0, 3.0, width)
