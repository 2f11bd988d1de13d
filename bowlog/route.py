# Wires and via stacks

import math

from .errors import ParameterError
from .sky130 import CUTS, METAL_AREA, METAL_RULES, METALS


def check_metal(metal):
    if metal not in METALS:
        raise ParameterError(f"metal: '{metal}' is not a routing layer (allowed: {', '.join(METALS)})")


def wire(cell, metal, x1, y1, x2, y2, width):
    """Draw a straight wire, or an L with its corner at (x2, y1)."""
    check_metal(metal)
    minimum = METAL_RULES[metal][0]
    if width < minimum:
        raise ParameterError(f"width: {width} um is under the {minimum} um minimum of {metal}")
    half = width / 2
    shapes = []
    if y1 == y2 or x1 == x2:
        shapes.append(cell.box(metal, min(x1, x2) - half, min(y1, y2) - half,
                               max(x1, x2) + half, max(y1, y2) + half))
    else:
        shapes.append(cell.box(metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half))
        shapes.append(cell.box(metal, x2 - half, min(y1, y2) - half, x2 + half, max(y1, y2) + half))
    return shapes


def via_stack(cell, bottom, top, x, y, columns=1, rows=1):
    """Draw cuts and landing pads from one metal to another, centred on (x, y)."""
    check_metal(bottom)
    check_metal(top)
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ParameterError(f"via stack: '{bottom}' must lie below '{top}'")
    if columns < 1 or rows < 1:
        raise ParameterError(f"via stack: columns and rows must be 1 or more, got {columns} by {rows}")

    # Snap the centre to the grid so that rounding cannot narrow a cut
    grid = cell.tech.grid
    x, y = round(x / grid) * grid, round(y / grid) * grid

    for level in range(low, high):
        lower, upper = METALS[level], METALS[level + 1]
        cut, size, space, lower_enclosure, upper_enclosure = CUTS[lower]
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + size / 2 + column * pitch
                cy = y - span_y / 2 + size / 2 + row * pitch
                cell.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

        # Pads wide enough for the metal's minimum width too
        for metal, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
            minimum = METAL_RULES[metal][0]
            half_x = max(span_x / 2 + enclosure, minimum / 2)
            half_y = max(span_y / 2 + enclosure, minimum / 2)

            # Stretch a small pad upwards and downwards to the metal's minimum area
            if 4 * half_x * half_y < METAL_AREA[metal]:
                half_y = math.ceil(METAL_AREA[metal] / (4 * half_x) / grid - 1e-9) * grid
            cell.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
