# Guard rings

import math

from .errors import ParameterError


def guard_ring(cell, kind, net, inner, label=True):
    """Draw a closed tap ring around the box inner, contacted up to met1.

    kind "p" is a p+ substrate ring and kind "n" an n+ ring with the n-well
    drawn over the ring and everything inside it.
    """
    tech = cell.tech
    if kind not in ("p", "n"):
        raise ParameterError(f"ring: '{kind}' is not a ring kind (allowed: p, n)")
    width = tech.ring_width
    left, bottom = inner.left, inner.bottom
    right, top = inner.right, inner.top
    outer = (left - width, bottom - width, right + width, top + width)

    # Draw the four sides on tap, li1 and met1
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    for layer in ("tap", "li1", "met1"):
        for side in sides:
            cell.box(layer, *side)

    # Cover the tap with its implant
    implant = "psdm" if kind == "p" else "nsdm"
    margin = tech.ring_implant_margin
    for x1, y1, x2, y2 in sides:
        cell.box(implant, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    # Cut licon and mcon along each side
    centre_line = width / 2
    runs = [
        ((outer[0] + centre_line, outer[1] + centre_line), (outer[2] - centre_line, outer[1] + centre_line)),
        ((outer[0] + centre_line, outer[3] - centre_line), (outer[2] - centre_line, outer[3] - centre_line)),
        ((outer[0] + centre_line, bottom + 0.3), (outer[0] + centre_line, top - 0.3)),
        ((outer[2] - centre_line, bottom + 0.3), (outer[2] - centre_line, top - 0.3)),
    ]
    half_cut = tech.contact_size / 2
    grid = tech.grid
    for (x1, y1), (x2, y2) in runs:
        length = math.hypot(x2 - x1, y2 - y1)
        count = int(length // tech.ring_cut_pitch) + 1
        for index in range(count):
            fraction = index / (count - 1) if count > 1 else 0.5
            # Snap each centre to the grid so that rounding cannot narrow a cut
            x = round((x1 + (x2 - x1) * fraction) / grid) * grid
            y = round((y1 + (y2 - y1) * fraction) / grid) * grid
            for cut in ("licon", "mcon"):
                cell.box(cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)

    # Cover an n ring and its contents with n-well
    if kind == "n":
        enclosure = tech.well_enclosure
        cell.box("nwell", outer[0] - enclosure, outer[1] - enclosure,
                 outer[2] + enclosure, outer[3] + enclosure)

    if label:
        cell.text("met1_label", net, outer[0] + centre_line, (bottom + top) / 2)
    cell.rings.append({"kind": kind, "net": net, "outer": outer, "inner": (left, bottom, right, top)})
    return outer
