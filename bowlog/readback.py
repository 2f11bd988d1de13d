# Layout readback

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import sky130
from .errors import BuildError
from .sky130 import CUTS, METALS

GDS_HEADER = b"\x00\x06\x00\x02"
SIDES = ("bottom", "top", "left", "right")


class ReadbackError(BuildError):
    """A built layout whose devices, nets or rings cannot be read back."""


@dataclass(frozen=True)
class Unit:
    """One extracted transistor, its nets named by the labels they carry."""
    kind: str
    w: float
    l: float
    gate: str
    left: str
    right: str
    x: float
    y: float

    @property
    def source_drain(self):
        return frozenset((self.left, self.right))


@dataclass(frozen=True)
class Ring:
    """One tap shape read as a guard ring, with its cuts counted per side."""
    kind: str
    labels: tuple
    closed: bool
    holes: int
    outer: db.DBox
    inner: db.DBox
    cuts: dict
    well: bool
    devices: int


@dataclass(frozen=True)
class Readback:
    """The rows and rings read from one cell."""
    cell: str
    rows: list
    rings: list


def load(path, cell=None):
    """Read a GDS and return its layout and top cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"readback: {path} does not exist")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise ReadbackError(f"readback: {path} is not a GDS file (it does not begin with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"readback: {path} cannot be read: {error}") from None

    # Pick the named cell or the only top cell
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise ReadbackError(f"readback: {path} holds no cell named {cell}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise ReadbackError(f"readback: {path} holds no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise ReadbackError(f"readback: {path} holds {len(tops)} top cells ({names}), name one")
        top = tops[0]

    top.flatten(-1, True)
    return layout, top


def read_layout(path, tech=None, cell=None):
    """Read the device rows and the guard rings of a built GDS."""
    tech = tech or sky130.Technology()
    layout, top = load(path, cell)
    return Readback(top.name, extract_rows(layout, top, tech, path), ring_geometry(layout, top, tech))


def read_rows(path, tech=None, cell=None):
    layout, top = load(path, cell)
    return extract_rows(layout, top, tech or sky130.Technology(), path)


def read_rings(path, tech=None, cell=None):
    layout, top = load(path, cell)
    return ring_geometry(layout, top, tech or sky130.Technology())


def extract_rows(layout, top, tech, path):
    """Extract the MOS transistors and group them into rows by y, each ordered by x."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return extractor.make_polygon_layer(layout.layer(*tech.layer(name)), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*tech.layer(name)), name)

    # Split diffusion into n and p devices
    nwell = polygons("nwell")
    diff = polygons("diff")
    tap = polygons("tap")
    poly = polygons("poly")
    licon = polygons("licon")
    ndiff = (diff & polygons("nsdm")) - nwell
    pdiff = (diff & polygons("psdm")) & nwell
    gate = poly & diff
    stray = gate - ndiff - pdiff
    if not stray.is_empty():
        centre = stray.bbox().center()
        raise ReadbackError(f"readback: {path}: a gate at ({centre.x * layout.dbu:.3f}, "
                            f"{centre.y * layout.dbu:.3f}) um is neither an nfet nor a pfet")

    # Extract the transistors
    for kind, device_diff in (("nfet", ndiff), ("pfet", pdiff)):
        source_drain = device_diff - poly
        extractor.register(source_drain, f"{kind}_sd")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                  {"SD": source_drain, "G": gate & device_diff, "P": poly})
        extractor.connect(source_drain)
        extractor.connect(source_drain, licon)

    # Connect the stack from diffusion up the metals
    for layer in (poly, tap, licon):
        extractor.connect(layer)
    extractor.connect(poly, licon)
    extractor.connect(tap, licon)
    metals = {}
    for metal in METALS:
        metals[metal] = polygons(metal)
        extractor.connect(metals[metal])
        extractor.connect(metals[metal], texts(f"{metal}_label"))
    extractor.connect(licon, metals["li1"])
    for lower, upper in zip(METALS, METALS[1:]):
        cut = polygons(CUTS[lower][0])
        extractor.connect(cut)
        extractor.connect(metals[lower], cut)
        extractor.connect(cut, metals[upper])

    check_labels(layout, top, tech, path)
    extractor.extract_netlist()
    errors = [error.message for error in extractor.each_error()]
    if errors:
        raise ReadbackError(f"readback: {path}: extraction failed: {'; '.join(errors)}")

    # Name each device's nets and find its left and right terminals
    units = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            units.append(read_unit(extractor, device, path))
    if not units:
        raise ReadbackError(f"readback: {path}: no MOS transistors were found in {top.name}")

    # Group the units into rows by y
    rows = {}
    for unit in units:
        rows.setdefault(unit.y, []).append(unit)
    return [sorted(rows[y], key=lambda unit: unit.x) for y in sorted(rows)]


def check_labels(layout, top, tech, path):
    """Refuse a label that sits on no shape of its metal, since it names no net."""
    for metal in METALS:
        label_index = layout.find_layer(*tech.layer(f"{metal}_label"))
        if label_index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(metal))))
        labels = db.Texts(top.begin_shapes_rec(label_index))
        for text in labels.not_interacting(shapes).each():
            raise ReadbackError(f"readback: {path}: label {text.string} at ({text.x * layout.dbu:.3f}, "
                                f"{text.y * layout.dbu:.3f}) um sits on no {metal}")


def read_unit(extractor, device, path):
    kind = device.device_class().name
    centre = device.trans.disp
    where = f"{kind} at ({centre.x:.3f}, {centre.y:.3f}) um"

    nets = {}
    for terminal in ("G", "S", "D"):
        net = device.net_for_terminal(terminal)
        name = net.name if net is not None else ""
        if not name:
            raise ReadbackError(f"readback: {path}: the {terminal} terminal of the {where} "
                                f"is on a net with no label")
        if "," in name:
            raise ReadbackError(f"readback: {path}: the {terminal} terminal of the {where} "
                                f"is on one net with the labels {name}")
        nets[terminal] = name

    # Order source and drain by the x of their terminal shapes
    sides = []
    for terminal in ("S", "D"):
        shapes = extractor.shapes_of_terminal(device.terminal_ref(terminal))
        box = db.Box()
        for region in shapes.values():
            box += region.bbox()
        sides.append((box.center().x, nets[terminal]))
    if sides[0][0] == sides[1][0]:
        raise ReadbackError(f"readback: {path}: the source and drain of the {where} do not lie side by side")
    (_, left), (_, right) = sorted(sides)

    return Unit(kind, round(device.parameter("W"), 3), round(device.parameter("L"), 3),
                nets["G"], left, right, round(centre.x, 3), round(centre.y, 3))


def unit_order(row, letters):
    """Name each unit of a row by the letter whose gate and source-drain nets it has.

    letters maps a letter to a gate net and a collection of source-drain nets,
    e.g. {"A": ("G1", {"D1", "S"})}, and a unit must match exactly one letter.
    """
    if not row:
        raise ReadbackError("readback: the row has no units")
    order = []
    for index, unit in enumerate(row):
        matches = [letter for letter, (gate, nets) in letters.items()
                   if unit.gate == gate and unit.source_drain == frozenset(nets)]
        if len(matches) != 1:
            found = "matches none" if not matches else f"matches {', '.join(matches)}"
            raise ReadbackError(f"readback: unit {index} ({unit.kind} at x = {unit.x:.3f} um) with gate "
                                f"{unit.gate} and source-drain {unit.left} {unit.right} {found} "
                                f"of {', '.join(letters)}")
        order.append(matches[0])
    return order


def ring_geometry(layout, top, tech):
    """Read each merged tap shape as a ring: kind, labels, closure, cuts per side and well."""
    def region(name):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    tap = region("tap").merged()
    li1 = region("li1").merged()
    met1 = region("met1").merged()
    licon = region("licon")
    mcon = region("mcon")
    nwell = region("nwell").merged()
    gates = (region("poly") & region("diff")).merged()
    implants = {"p": region("psdm"), "n": region("nsdm")}
    label_index = layout.find_layer(*tech.layer("met1_label"))
    labels = db.Texts(top.begin_shapes_rec(label_index)) if label_index is not None else db.Texts()
    dbu = layout.dbu

    rings = []
    for polygon in tap.each():
        ring = db.Region(polygon)
        outer = polygon.bbox()
        where = f"tap ring at ({outer.left * dbu:.3f}, {outer.bottom * dbu:.3f}) um"

        # Tell the kind from the implant that covers the tap
        kinds = [kind for kind, implant in implants.items() if (ring - implant).is_empty()]
        if len(kinds) != 1:
            raise ReadbackError(f"readback: the {where} is covered by "
                                f"{'both psdm and nsdm' if kinds else 'neither psdm nor nsdm'}")

        # Find the inside, open or closed, from what the ring leaves of its box
        inside = db.Region(outer) - ring
        cuts = {side: {"licon": 0, "mcon": 0} for side in SIDES}
        inner = None
        if not inside.is_empty():
            inner = inside.bbox()

            # Count the cuts that join tap to li1 and li1 to met1 on each side
            bands = {
                "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                "top": db.Box(outer.left, inner.top, outer.right, outer.top),
                "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
                "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
            }
            for side in SIDES:
                band = db.Region(bands[side]) & ring
                cuts[side] = {"licon": licon.inside(band & li1).count(),
                              "mcon": mcon.inside(band & li1 & met1).count()}

        # Read the label, the well and the devices inside
        ring_metal = met1.interacting(ring)
        names = tuple(sorted({text.string for text in labels.interacting(ring_metal).each()}))
        well = not nwell.covering(db.Region(outer)).is_empty()
        devices = gates.inside(inside).count()
        rings.append(Ring(kinds[0], names, polygon.holes() == 1, polygon.holes(), outer.to_dtype(dbu),
                          inner.to_dtype(dbu) if inner is not None else None, cuts, well, devices))
    return rings
