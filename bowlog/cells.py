# Matched pairs and mirrors

from klayout.db import DBox

from .errors import ParameterError
from .layout import Cell
from .ring import guard_ring
from .route import via_stack

PATTERNS = ("ABBA", "ABAB")


def check_pattern(pattern):
    if pattern not in PATTERNS:
        raise ParameterError(f"pattern: '{pattern}' is unknown (allowed: {', '.join(PATTERNS)})")
    return pattern


def check_ring(ring, device_rule):
    expected = "p" if device_rule.polarity == "n" else "n"
    if ring not in (None, expected):
        raise ParameterError(f"ring: '{ring}' cannot guard {device_rule.name} (allowed: {expected} or None)")
    return ring


def draw_row(cell, device, w, l, units, rail, ring, ports):
    """Place a row of one-finger units and strap them on met2 tracks.

    Each unit is a dict with the nets of its gate, left and right terminals,
    and a unit whose three nets are the rail is a dummy.
    """
    tech = cell.tech
    params = {"w": w, "l": l, "nf": 1, "guard": 0, "botc": 0, "topc": 1}

    # Place the units side by side
    _, _, device_cell = cell.device_cell(device, **params)
    unit_box = device_cell.dbbox()
    pitch = unit_box.width() + tech.device_gap
    placed = []
    for index, unit in enumerate(units):
        x = index * pitch - unit_box.left
        placed.append(cell.place(f"u{index}", device, x, 0.0, **params))
        if unit["gate"] == unit["left"] == unit["right"] == rail:
            cell.dummies.append({"index": index, "x": x})
    row_left = placed[0].bbox.left
    row_right = placed[-1].bbox.right

    # Close the implant gaps between units
    for layer in tech.device(device).implants:
        layer_box = None
        for shape in device_cell.shapes(cell.layer_index(layer)).each():
            layer_box = shape.dbbox() if layer_box is None else layer_box + shape.dbbox()
        if layer_box is not None:
            cell.box(layer, placed[0].bbox.left + (layer_box.left - unit_box.left), layer_box.bottom,
                     placed[-1].bbox.right - (unit_box.right - layer_box.right), layer_box.top)

    # Order the tracks above (gates) and below (sources and drains)
    def ordered(nets):
        seen = []
        for net in nets:
            if net not in seen and net != rail:
                seen.append(net)
        return seen + [rail]

    top_nets = ordered(unit["gate"] for unit in units)
    bottom_nets = ordered(net for unit in units for net in (unit["left"], unit["right"]))
    gate_top = max(device.terminal("gate").box.top for device in placed)
    strip_bottom = min(device.terminal("sd0").box.bottom for device in placed)
    top_y = {net: gate_top + tech.track_clearance + i * tech.track_pitch
             for i, net in enumerate(top_nets)}
    bottom_y = {net: strip_bottom - tech.track_clearance - i * tech.track_pitch
                for i, net in enumerate(bottom_nets)}

    # Drop each terminal to its track
    half = tech.track_width / 2
    reach = {}
    for device, unit in zip(placed, units):
        gate = device.terminal("gate").box
        x = gate.center().x
        y = top_y[unit["gate"]]
        cell.box("met1", x - half, gate.bottom, x + half, y + half)
        via_stack(cell, "met1", "met2", x, y)
        reach.setdefault(("top", unit["gate"]), []).append(x)
        for side, name in (("left", "sd0"), ("right", "sd1")):
            strip = device.terminal(name).box
            x = strip.center().x
            y = bottom_y[unit[side]]
            cell.box("met1", strip.left, y - half, strip.right, strip.top)
            via_stack(cell, "met1", "met2", x, y)
            reach.setdefault(("bottom", unit[side]), []).append(x)

    # Join nets that have tracks above and below with met1 jumpers past the row end
    jumper_x = row_right + tech.track_clearance
    for net in top_nets:
        if net != rail and net in bottom_nets:
            for group, y in (("top", top_y[net]), ("bottom", bottom_y[net])):
                via_stack(cell, "met1", "met2", jumper_x, y)
                reach[(group, net)].append(jumper_x)
            cell.box("met1", jumper_x - half, bottom_y[net], jumper_x + half, top_y[net])
            jumper_x += tech.track_pitch

    # Find the ring's inner edge
    inner_left = row_left - tech.ring_clearance
    inner_right = max(row_right, jumper_x - tech.track_pitch + half) + tech.ring_clearance
    inner_top = max(top_y.values()) + half + tech.ring_clearance
    inner_bottom = min(bottom_y.values()) - half - tech.ring_clearance
    ring_centre_left = inner_left - tech.ring_width / 2
    ring_centre_right = inner_right + tech.ring_width / 2

    # Draw the tracks, the rail out to the ring on both sides
    tracks = {}
    for group, positions in (("top", top_y), ("bottom", bottom_y)):
        for net, y in positions.items():
            if net == rail:
                x1, x2 = ring_centre_left, ring_centre_right
                for x in (x1, x2):
                    via_stack(cell, "met1", "met2", x, y)
            else:
                xs = reach[(group, net)]
                x1, x2 = min(xs) - half, max(xs) + half
                x1 = min(x1, row_left)
            tracks[(group, net)] = cell.box("met2", x1, y - half, x2, y + half)

    # Ring the group
    if ring is not None:
        guard_ring(cell, ring, rail, DBox(inner_left, inner_bottom, inner_right, inner_top))

    # Label the ports on the left ends of their tracks
    for net in ports:
        track = tracks.get(("bottom", net))
        if track is None:
            track = tracks.get(("top", net))
        if track is None:
            raise ParameterError(f"port: '{net}' has no track in {cell.name}")
        x1 = max(track.left, row_left)
        cell.port(net, "met2", DBox(x1, track.bottom, x1 + 0.6, track.top))
    return placed


def row_cell(tech, name, device, w, l, pattern, dummies, ring, device_folder, rail,
             nets, unit):
    """Check the parameters, lay out one row of units and ring it."""
    rule = tech.check_device(device, w, l, 1)
    order = check_pattern(pattern)
    ring = check_ring(ring, rule)
    rail = rail or ("VSS" if rule.polarity == "n" else "VDD")

    # Mirror the second half so that each device has both current directions
    units = [unit(letter, position >= len(order) / 2, rail)
             for position, letter in enumerate(order)]
    if dummies:
        dummy = {"gate": rail, "left": rail, "right": rail}
        units = [dummy] + units + [dict(dummy)]

    cell = Cell(tech, name, device_folder)
    draw_row(cell, device, w, l, units, rail, ring, list(nets) + [rail])
    return cell


def matched_pair(tech, name, device="nfet_01v8_lvt", w=4.0, l=4.0, pattern="ABBA",
                 dummies=True, ring="p", device_folder="build/devices",
                 nets=("D1", "D2", "G1", "G2", "S"), rail=None):
    """Two devices with a common source in one row, each as two units."""
    drain_a, drain_b, gate_a, gate_b, source = nets

    def unit(letter, flipped, rail):
        drain, gate = (drain_a, gate_a) if letter == "A" else (drain_b, gate_b)
        left, right = (drain, source) if flipped else (source, drain)
        return {"gate": gate, "left": left, "right": right}

    return row_cell(tech, name, device, w, l, pattern, dummies, ring, device_folder,
                    rail, nets, unit)


def current_mirror(tech, name, device="pfet_01v8_lvt", w=4.0, l=8.0, pattern="ABBA",
                   dummies=True, ring="n", device_folder="build/devices",
                   nets=("IN", "OUT"), rail=None):
    """A 1:1 mirror: diode A and output B in one row, sources on the rail."""
    diode, output = nets

    def unit(letter, flipped, rail):
        drain = diode if letter == "A" else output
        left, right = (drain, rail) if flipped else (rail, drain)
        return {"gate": diode, "left": left, "right": right}

    return row_cell(tech, name, device, w, l, pattern, dummies, ring, device_folder,
                    rail, nets, unit)
