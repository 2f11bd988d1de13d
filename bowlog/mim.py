# MiM capacitor arrays

import math
from dataclasses import dataclass

import klayout.db as db

from .errors import BuildError, ParameterError
from .layout import Cell
from .sky130 import MIM_AREA_CAPACITANCE, MIM_PERIMETER_CAPACITANCE, MIM_SIDE_BIAS


@dataclass(frozen=True)
class UnitShapes:
    """Boxes of one generator unit in its own coordinates, in um."""
    bbox: db.DBox
    capm: db.DBox
    top_plate: db.DBox
    bottom_contact: db.DBox


def check_unit(tech, unit):
    rule = tech.device(tech.mim_device)
    low, high = rule.w_range
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit):
        raise ParameterError(f"unit: {unit!r} is not a length in um")
    if not low <= unit <= high:
        raise ParameterError(f"unit: {unit} um is outside {low} to {high} um for {rule.name}")

    # Keep the generator's centred plates on the grid
    step = 2 * tech.grid
    if abs(unit / step - round(unit / step)) > 1e-6:
        raise ParameterError(f"unit: {unit} um is not a multiple of {step:.2f} um, so half of it "
                             f"would fall off the {tech.grid} um grid")
    return float(unit)


def check_count(label, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{label}: {value!r} is not a whole number")
    if value < 1:
        raise ParameterError(f"{label}: {value} gives an array of no units (it must be 1 or more)")
    return value


def check_nets(nets):
    if isinstance(nets, str) or len(nets) != 2:
        raise ParameterError(f"nets: {nets!r} must name the top and the bottom plate")
    top, bottom = nets
    for net in nets:
        if not isinstance(net, str) or not net or not net.replace("_", "").isalnum():
            raise ParameterError(f"nets: '{net}' must be letters, digits and underscores")
    if top == bottom:
        raise ParameterError(f"nets: the top and bottom plates cannot both be '{top}'")
    return top, bottom


def unit_capacitance(unit):
    """Capacitance in F of one square unit from the kit's area and perimeter values at tt."""
    side = unit + MIM_SIDE_BIAS
    return MIM_AREA_CAPACITANCE * side * side + MIM_PERIMETER_CAPACITANCE * 4 * side


def unit_shapes(cell, device_cell):
    """Find the capacitor, the top plate and the bottom-plate contact of a generator unit."""
    def boxes(layer):
        return [shape.dbbox() for shape in device_cell.shapes(cell.layer_index(layer)).each()
                if not shape.is_text()]

    capm = boxes("capm")
    if len(capm) != 1:
        raise BuildError(f"device cell {device_cell.name} has {len(capm)} capm shapes, expected 1")
    capm = capm[0]
    top, contact = [], []
    for box in boxes(cell.tech.mim_top_metal):
        (top if box.overlaps(capm) else contact).append(box)
    if len(top) != 1 or len(contact) != 1:
        raise BuildError(f"device cell {device_cell.name}: expected one top plate and one bottom-plate "
                         f"contact on {cell.tech.mim_top_metal}, found {len(top)} and {len(contact)}")
    return UnitShapes(device_cell.dbbox(), capm, top[0], contact[0])


def mim_array(tech, name, unit=5.0, rows=2, columns=2, dummy_ring=False,
              device_folder="build/devices", nets=("TOP", "BOT")):
    """An array of square cap_mim_m3_1 units, top plates joined on met4 and bottom plates on met3."""
    unit = check_unit(tech, unit)
    rows = check_count("rows", rows)
    columns = check_count("columns", columns)
    if not isinstance(dummy_ring, bool):
        raise ParameterError(f"dummy_ring: {dummy_ring!r} must be True or False")
    top_net, bottom_net = check_nets(nets)

    ring = 1 if dummy_ring else 0
    grid_rows, grid_columns = rows + 2 * ring, columns + 2 * ring
    count = rows * columns
    dummies = grid_rows * grid_columns - count
    capacitance = count * unit_capacitance(unit)
    units_text = f"{count} units" if count > 1 else "1 unit"
    ring_text = f"dummy ring of {dummies}" if dummy_ring else "no dummy ring"
    print(f"mim_array: {name}: unit {unit:.2f} um a side, {rows} by {columns}, {units_text}, "
          f"{ring_text}", flush=True)
    print(f"mim_array: {name}: model capacitance {capacitance * 1e15:.2f} fF at tt", flush=True)

    cell = Cell(tech, name, device_folder)
    cell.capacitance_ff = capacitance * 1e15
    cell.units = []
    params = {"w": unit, "l": unit, "nx": 1, "ny": 1}
    _, _, device_cell = cell.device_cell(tech.mim_device, **params)
    shapes = unit_shapes(cell, device_cell)

    # Place the units on the grid, ring positions as dummies
    pitch_x = shapes.bbox.width() + tech.mim_column_gap
    pitch_y = shapes.bbox.height() + tech.mim_row_gap
    for row in range(grid_rows):
        for column in range(grid_columns):
            x = column * pitch_x - shapes.bbox.left
            y = row * pitch_y - shapes.bbox.bottom
            active = ring <= row < ring + rows and ring <= column < ring + columns
            cell.place(f"c{row}_{column}", tech.mim_device, x, y, **params)
            record = {"row": row, "column": column, "x": x, "y": y, "dummy": not active}
            cell.units.append(record)
            if not active:
                cell.dummies.append(record)

    # Join the bottom plates on one met3 sheet with room for the port on its left
    grid_right = grid_columns * pitch_x - tech.mim_column_gap
    grid_top = grid_rows * pitch_y - tech.mim_row_gap
    sheet_left = -tech.mim_port_margin
    cell.box(tech.mim_bottom_metal, sheet_left, 0.0, grid_right, grid_top)

    # Tie each dummy's top plate to its own bottom-plate contact
    metal = tech.mim_top_metal
    strap = tech.mim_strap_width
    for record in cell.dummies:
        plate = shapes.top_plate.moved(record["x"], record["y"])
        contact = shapes.bottom_contact.moved(record["x"], record["y"])
        middle = plate.center().y
        cell.box(metal, plate.right - strap, middle - strap / 2, contact.right, middle + strap / 2)

    # Strap each active top plate up to a trunk in the gap above its row
    half_trunk = tech.mim_trunk_width / 2
    trunks = {}
    for record in cell.units:
        if record["dummy"]:
            continue
        plate = shapes.top_plate.moved(record["x"], record["y"])
        trunk_y = record["row"] * pitch_y + shapes.bbox.height() + tech.mim_row_gap / 2
        centre = plate.center().x
        cell.box(metal, centre - strap / 2, plate.top - strap, centre + strap / 2, trunk_y + half_trunk)
        trunks[trunk_y] = max(trunks.get(trunk_y, centre), centre + strap / 2)

    # Run the trunks left to a spine beside the sheet
    spine_right = sheet_left - tech.mim_clearance
    spine_left = spine_right - tech.mim_trunk_width
    for trunk_y, right in sorted(trunks.items()):
        cell.box(metal, spine_left, trunk_y - half_trunk, right, trunk_y + half_trunk)
    lowest, highest = min(trunks), max(trunks)
    cell.box(metal, spine_left, lowest - half_trunk, spine_right, highest + half_trunk)

    # Label the ports, the top plates on the spine and the bottom plates on the sheet's margin
    cell.port(top_net, metal, db.DBox(spine_left, highest - half_trunk, spine_right, highest + half_trunk))
    size = tech.mim_port_size
    left = sheet_left + (tech.mim_port_margin - size) / 2
    cell.port(bottom_net, tech.mim_bottom_metal, db.DBox(left, 0.0, left + size, size))
    return cell
