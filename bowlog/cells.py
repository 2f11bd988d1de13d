# Matched pairs and mirrors

from klayout.db import DBox

from .errors import ParameterError
from .layout import Cell
from .ring import guard_ring
from .route import via_stack

PATTERNS = ("ABBA", "ABAB", "centroid")
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def check_pattern(pattern):
    if pattern not in PATTERNS:
        raise ParameterError(f"pattern: '{pattern}' is unknown (allowed: {', '.join(PATTERNS)})")
    return pattern


def check_ring(ring, device_rule):
    expected = "p" if device_rule.polarity == "n" else "n"
    if ring not in (None, expected):
        raise ParameterError(f"ring: '{ring}' cannot guard {device_rule.name} (allowed: {expected} or None)")
    return ring


def check_count(name, value, low=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise ParameterError(f"{name}: {value!r} must be a whole number of {low} or more")
    return value


def check_ratio(ratio):
    if isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__len__") or len(ratio) < 2:
        raise ParameterError(f"ratio: {ratio!r} must list the diode and at least one output, e.g. (1, 2)")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ParameterError(f"ratio: {value!r} in {ratio_text(ratio)} must be a whole number of 1 or more")
    if len(ratio) > len(LETTERS):
        raise ParameterError(f"ratio: {len(ratio)} devices is more than the {len(LETTERS)} a row can name")
    return tuple(ratio)


def ratio_text(ratio):
    return ":".join(str(value) for value in ratio)


def spread(counts):
    """Order the units of several devices so that each device is spread evenly along the run."""
    keys = []
    for device, count in enumerate(counts):
        keys += [((index + 0.5) / count, device) for index in range(count)]
    return [device for _, device in sorted(keys)]


def centroid_rows(counts, max_units, rows=None):
    """Plan one or two rows of units in which every device shares one centroid.

    counts gives the units of each device. One row is a palindrome, so at most one
    device may have an odd count, and it takes the centre. Two rows are point
    symmetric, the second being the first reversed, so every count must be even.
    Counts that fit neither are doubled first.
    """
    counts = tuple(counts)
    odd = sum(count % 2 for count in counts)
    doubled = tuple(2 * count for count in counts)
    one_row = counts if odd <= 1 else doubled
    two_rows = counts if odd == 0 else doubled

    # Try one row, then two
    if rows in (None, 1) and sum(one_row) <= max_units:
        half = spread([count // 2 for count in one_row])
        centre = [device for device, count in enumerate(one_row) if count % 2]
        return [half + centre + half[::-1]]
    if rows in (None, 2) and sum(two_rows) // 2 <= max_units:
        first = spread([count // 2 for count in two_rows])
        return [first, first[::-1]]

    needs = (f"{sum(one_row)} units in one row" if rows != 2 else "") + \
            (" or " if rows is None else "") + \
            (f"{sum(two_rows) // 2} a row in two rows" if rows != 1 else "")
    raise ParameterError(f"ratio: {ratio_text(counts)} units have no common-centroid pattern of "
                         f"{max_units} units a row or fewer (it needs {needs})")


def plan_rows(counts, pattern, max_units, rows=None):
    """Return the rows of device indices for a pattern name."""
    check_pattern(pattern)
    if rows not in (None, 1, 2):
        raise ParameterError(f"rows: {rows!r} is not allowed (allowed: 1, 2 or None for the fewest)")
    if pattern == "centroid":
        return centroid_rows(counts, max_units, rows)
    if len(counts) != 2 or counts[0] != counts[1]:
        raise ParameterError(f"pattern: '{pattern}' needs two devices of equal size "
                             f"(got {ratio_text(counts)} units), use 'centroid'")
    if pattern == "ABBA":
        return centroid_rows(counts, max_units, rows)
    if rows == 2 or 2 * counts[0] > max_units:
        raise ParameterError(f"pattern: 'ABAB' is drawn in one row of {max_units} units or fewer "
                             f"(it needs {2 * counts[0]})")
    return [[0, 1] * counts[0]]


def default_rail(rule):
    return "VSS" if rule.polarity == "n" else "VDD"


def pair_rows(tech, units, pattern, rows):
    """Plan the rows of a matched pair of the given units a device."""
    check_count("units", units)
    return plan_rows((units, units), pattern, tech.max_row_units, rows)


def mirror_rows(tech, ratio, units, pattern, rows):
    """Plan the rows of a mirror with ratio times units units a device."""
    ratio = check_ratio(ratio)
    check_count("units", units)
    return plan_rows(tuple(value * units for value in ratio), pattern, tech.max_row_units, rows)


def pattern_text(rows):
    return " / ".join("".join(LETTERS[device] for device in row) for row in rows)


def draw_row(cell, device, w, l, units, rail, ring, ports):
    """Place one row of one-finger units, strap it and ring it."""
    return draw_rows(cell, device, w, l, [units], rail, ring, ports)[0]


def draw_rows(cell, device, w, l, rows, rail, ring, ports):
    """Place rows of one-finger units, strap them on met2 tracks and ring them together.

    Each unit is a dict with the nets of its gate, left and right terminals,
    and a unit whose three nets are the rail is a dummy. The first row is on top.
    """
    tech = cell.tech
    params = {"w": w, "l": l, "nf": 1, "guard": 0, "botc": 0, "topc": 1}
    half = tech.track_width / 2

    # Measure one unit
    _, _, device_cell = cell.device_cell(device, **params)
    unit_box = device_cell.dbbox()
    pitch = unit_box.width() + tech.device_gap
    shape = cell.mos_terminals(device_cell)
    gate_top = shape["gate"].box.top
    strip_bottom = min(terminal.box.bottom for name, terminal in shape.items() if name != "gate")

    def ordered(nets):
        seen = []
        for net in nets:
            if net not in seen and net != rail:
                seen.append(net)
        return seen + [rail]

    # Stack the rows downwards with their tracks between them
    plans = []
    y = 0.0
    for number, units in enumerate(rows):
        top_nets = ordered(unit["gate"] for unit in units)
        bottom_nets = ordered(net for unit in units for net in (unit["left"], unit["right"]))
        if number > 0:
            above = gate_top + tech.track_clearance + (len(top_nets) - 1) * tech.track_pitch + half
            y = plans[-1]["lowest"] - tech.track_clearance - above
        top_y = {net: y + gate_top + tech.track_clearance + i * tech.track_pitch
                 for i, net in enumerate(top_nets)}
        bottom_y = {net: y + strip_bottom - tech.track_clearance - i * tech.track_pitch
                    for i, net in enumerate(bottom_nets)}
        plans.append({"y": y, "units": units, "top": top_y, "bottom": bottom_y,
                      "lowest": min(bottom_y.values()) - half})

    # Place the units side by side
    placed_rows = []
    for number, plan in enumerate(plans):
        placed = []
        for index, unit in enumerate(plan["units"]):
            x = index * pitch - unit_box.left
            name = f"u{index}" if len(rows) == 1 else f"r{number}u{index}"
            placed.append(cell.place(name, device, x, plan["y"], **params))
            if unit["gate"] == unit["left"] == unit["right"] == rail:
                cell.dummies.append({"row": number, "index": index, "x": x})
        placed_rows.append(placed)
    row_left = min(placed[0].bbox.left for placed in placed_rows)
    row_right = max(placed[-1].bbox.right for placed in placed_rows)

    # Close the implant gaps between units
    for layer in tech.device(device).implants:
        layer_box = None
        for item in device_cell.shapes(cell.layer_index(layer)).each():
            layer_box = item.dbbox() if layer_box is None else layer_box + item.dbbox()
        if layer_box is None:
            continue
        for plan, placed in zip(plans, placed_rows):
            cell.box(layer, placed[0].bbox.left + (layer_box.left - unit_box.left),
                     plan["y"] + layer_box.bottom,
                     placed[-1].bbox.right - (unit_box.right - layer_box.right), plan["y"] + layer_box.top)

    # Drop each terminal to its track
    reach = {}
    for number, (plan, placed) in enumerate(zip(plans, placed_rows)):
        for device_placed, unit in zip(placed, plan["units"]):
            gate = device_placed.terminal("gate").box
            x = gate.center().x
            y = plan["top"][unit["gate"]]
            cell.box("met1", x - half, gate.bottom, x + half, y + half)
            via_stack(cell, "met1", "met2", x, y)
            reach.setdefault((number, "top", unit["gate"]), []).append(x)
            for side, name in (("left", "sd0"), ("right", "sd1")):
                strip = device_placed.terminal(name).box
                x = strip.center().x
                y = plan["bottom"][unit[side]]
                cell.box("met1", strip.left, y - half, strip.right, strip.top)
                via_stack(cell, "met1", "met2", x, y)
                reach.setdefault((number, "bottom", unit[side]), []).append(x)

    # Join the tracks of each net with a met1 jumper past the row ends
    track_y = {}
    for number, plan in enumerate(plans):
        for group in ("top", "bottom"):
            for net, y in plan[group].items():
                if net != rail:
                    track_y.setdefault(net, []).append(((number, group), y))
    jumper_x = row_right + tech.track_clearance
    for net, tracks in track_y.items():
        if len(tracks) < 2:
            continue
        for key, y in tracks:
            via_stack(cell, "met1", "met2", jumper_x, y)
            reach[key + (net,)].append(jumper_x)
        ys = [y for _, y in tracks]
        cell.box("met1", jumper_x - half, min(ys), jumper_x + half, max(ys))
        jumper_x += tech.track_pitch

    # Find the ring's inner edge
    inner_left = row_left - tech.ring_clearance
    inner_right = max(row_right, jumper_x - tech.track_pitch + half) + tech.ring_clearance
    inner_top = max(plans[0]["top"].values()) + half + tech.ring_clearance
    inner_bottom = plans[-1]["lowest"] - tech.ring_clearance
    ring_centre_left = inner_left - tech.ring_width / 2
    ring_centre_right = inner_right + tech.ring_width / 2

    # Draw the tracks, the rail out to the ring on both sides
    tracks = {}
    for number, plan in enumerate(plans):
        for group in ("top", "bottom"):
            for net, y in plan[group].items():
                if net == rail:
                    x1, x2 = ring_centre_left, ring_centre_right
                    for x in (x1, x2):
                        via_stack(cell, "met1", "met2", x, y)
                else:
                    xs = reach[(number, group, net)]
                    x1, x2 = min(xs) - half, max(xs) + half
                    x1 = min(x1, row_left)
                tracks[(number, group, net)] = cell.box("met2", x1, y - half, x2, y + half)

    # Ring the group, or join the rail tracks on met1 where there is no ring
    if ring is not None:
        guard_ring(cell, ring, rail, DBox(inner_left, inner_bottom, inner_right, inner_top))
    else:
        rails = [box for (_, _, net), box in tracks.items() if net == rail]
        cell.box("met1", ring_centre_left - half, min(box.center().y for box in rails),
                 ring_centre_left + half, max(box.center().y for box in rails))

    # Label the ports on the left ends of their first tracks
    for net in ports:
        track = tracks.get((0, "bottom", net)) or tracks.get((0, "top", net))
        if track is None:
            track = next((box for (_, _, name), box in tracks.items() if name == net), None)
        if track is None:
            raise ParameterError(f"port: '{net}' has no track in {cell.name}")
        x1 = max(track.left, row_left)
        cell.port(net, "met2", DBox(x1, track.bottom, x1 + 0.6, track.top))
    return placed_rows


def row_cell(tech, name, device, w, l, rows, dummies, ring, device_folder, rail, nets, unit):
    """Lay out rows of units from rows of device indices, with dummies, and ring them."""
    rail = rail or default_rail(tech.device(device))
    unit_rows = []
    for row in rows:
        # Mirror the second half so that each device has both current directions
        units = [unit(index, position >= len(row) / 2, rail) for position, index in enumerate(row)]
        if dummies:
            dummy = {"gate": rail, "left": rail, "right": rail}
            units = [dummy] + units + [dict(dummy)]
        unit_rows.append(units)

    cell = Cell(tech, name, device_folder)
    cell.pattern = pattern_text(rows)
    draw_rows(cell, device, w, l, unit_rows, rail, ring, list(nets) + [rail])
    return cell


def matched_pair(tech, name, device="nfet_01v8_lvt", w=4.0, l=4.0, pattern="ABBA", units=2,
                 dummies=True, ring="p", device_folder="build/devices",
                 nets=("D1", "D2", "G1", "G2", "S"), rail=None, rows=None):
    """Two devices with a common source, each of the given number of units."""
    rule = tech.check_device(device, w, l, 1)
    check_ring(ring, rule)
    plan = pair_rows(tech, units, pattern, rows)
    drain_a, drain_b, gate_a, gate_b, source = nets

    def unit(index, flipped, rail):
        drain, gate = (drain_a, gate_a) if index == 0 else (drain_b, gate_b)
        left, right = (drain, source) if flipped else (source, drain)
        return {"gate": gate, "left": left, "right": right}

    return row_cell(tech, name, device, w, l, plan, dummies, ring, device_folder, rail, nets, unit)


def mirror_nets(ratio):
    if len(ratio) == 2:
        return ("IN", "OUT")
    return ("IN",) + tuple(f"OUT{index}" for index in range(1, len(ratio)))


def current_mirror(tech, name, device="pfet_01v8_lvt", w=4.0, l=8.0, ratio=(1, 1), units=1,
                   pattern="centroid", dummies=True, ring="n", device_folder="build/devices",
                   nets=None, rail=None, rows=None):
    """A diode and one or more outputs whose currents follow the integer ratio, sources on the rail.

    Each device has ratio times units one-finger units, doubled where the pattern needs it.
    """
    rule = tech.check_device(device, w, l, 1)
    check_ring(ring, rule)
    plan = mirror_rows(tech, ratio, units, pattern, rows)
    nets = tuple(nets) if nets is not None else mirror_nets(ratio)
    if len(nets) != len(ratio):
        raise ParameterError(f"nets: {len(nets)} names for a {ratio_text(ratio)} mirror "
                             f"(it needs {len(ratio)}, the diode first)")
    diode = nets[0]

    def unit(index, flipped, rail):
        drain = nets[index]
        left, right = (drain, rail) if flipped else (rail, drain)
        return {"gate": diode, "left": left, "right": right}

    return row_cell(tech, name, device, w, l, plan, dummies, ring, device_folder, rail, nets, unit)
