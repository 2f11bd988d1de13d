# Layout readback

import random

import klayout.db as db
import pytest

import layout as gallery
from bowlog.cells import current_mirror, draw_row, matched_pair
from bowlog.gds import write_gds
from bowlog.layout import Cell
from bowlog.readback import ReadbackError, read_layout, read_rings, read_rows, unit_order
from bowlog.sky130 import LAYERS

ABBA = ["rail", "A", "B", "B", "A", "rail"]
SIDES = ("bottom", "top", "left", "right")

CELLS = {
    "nmos_pair": {
        "device": "nfet_01v8_lvt", "kind": "nfet", "w": 4.0, "l": 4.0, "rail": "VSS", "ring": "p",
        "ports": ["D1", "D2", "G1", "G2", "S", "VSS"],
        "letters": {"rail": ("VSS", {"VSS"}), "A": ("G1", {"D1", "S"}), "B": ("G2", {"D2", "S"})},
    },
    "pmos_mirror": {
        "device": "pfet_01v8_lvt", "kind": "pfet", "w": 4.0, "l": 8.0, "rail": "VDD", "ring": "n",
        "ports": ["IN", "OUT", "VDD"],
        "letters": {"rail": ("VDD", {"VDD"}), "A": ("IN", {"IN", "VDD"}), "B": ("IN", {"OUT", "VDD"})},
    },
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readback")
    print(f"building the gallery in {folder}", flush=True)
    gallery.build(list(gallery.GALLERY), folder)
    return folder


def gds(built, name):
    return built / "gds" / f"{name}.gds"


def unit(name, letter, flipped):
    """Nets of one unit as matched_pair and current_mirror draw it."""
    rail = CELLS[name]["rail"]
    if name == "nmos_pair":
        drain, gate = ("D1", "G1") if letter == "A" else ("D2", "G2")
        left, right = (drain, "S") if flipped else ("S", drain)
    else:
        drain, gate = ("IN" if letter == "A" else "OUT"), "IN"
        left, right = (drain, rail) if flipped else (rail, drain)
    return {"gate": gate, "left": left, "right": right}


def dummy(name):
    rail = CELLS[name]["rail"]
    return {"gate": rail, "left": rail, "right": rail}


def draw_test_row(built, tech, name, cell_name, units):
    """Draw a row with the given units and write it beside the gallery."""
    spec = CELLS[name]
    cell = Cell(tech, cell_name, built / "devices")
    draw_row(cell, spec["device"], spec["w"], spec["l"], units, spec["rail"], spec["ring"], spec["ports"])
    return write_gds(cell, built / "test" / f"{cell_name}.gds")


def plant(built, name, planted_name, remove):
    """Copy a gallery layout, dropping each shape for which remove(layer, shape) is true."""
    layout = db.Layout()
    layout.read(str(gds(built, name)))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = cell.shapes(index)
            doomed = [shape for shape in shapes.each() if remove((info.layer, info.datatype), cell, shape)]
            for shape in doomed:
                shapes.erase(shape)
    path = built / "planted" / f"{planted_name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def in_top(cell, name):
    return cell.name == name


# Unit order of the rows

@pytest.mark.parametrize("name", sorted(CELLS))
def test_gallery_row_reads_back_as_abba_with_rail_dummies(built, name):
    spec = CELLS[name]
    rows = read_rows(gds(built, name))
    order = unit_order(rows[0], spec["letters"])
    print(f"{name}: {len(rows)} row, order {' '.join(order)}", flush=True)
    assert len(rows) == 1
    assert order == ABBA
    for part in rows[0]:
        assert (part.kind, part.w, part.l) == (spec["kind"], spec["w"], spec["l"])


@pytest.mark.parametrize("name", sorted(CELLS))
def test_aabb_row_does_not_read_as_abba(built, tech, name):
    units = ([dummy(name)] + [unit(name, letter, position >= 2) for position, letter in enumerate("AABB")]
             + [dummy(name)])
    path = draw_test_row(built, tech, name, f"{name}_aabb", units)
    order = unit_order(read_rows(path)[0], CELLS[name]["letters"])
    print(f"{name} drawn AABB: order {' '.join(order)}", flush=True)
    assert order == ["rail", "A", "A", "B", "B", "rail"]
    assert order != ABBA


@pytest.mark.parametrize("name", sorted(CELLS))
def test_row_without_dummies_reads_without_rail_ends(built, tech, name):
    build = matched_pair if name == "nmos_pair" else current_mirror
    spec = CELLS[name]
    cell = build(tech, f"{name}_bare", device=spec["device"], w=spec["w"], l=spec["l"],
                 dummies=False, device_folder=built / "devices")
    path = write_gds(cell, built / "test" / f"{name}_bare.gds")
    order = unit_order(read_rows(path)[0], spec["letters"])
    print(f"{name} without dummies: order {' '.join(order)}", flush=True)
    assert order == ["A", "B", "B", "A"]
    assert order != ABBA


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_at_one_end_only_is_read_at_that_end(built, tech, side):
    name = "nmos_pair"
    units = [unit(name, letter, position >= 2) for position, letter in enumerate("ABBA")]
    units = [dummy(name)] + units if side == "left" else units + [dummy(name)]
    path = draw_test_row(built, tech, name, f"pair_dummy_{side}", units)
    order = unit_order(read_rows(path)[0], CELLS[name]["letters"])
    print(f"dummy on the {side} only: order {' '.join(order)}", flush=True)
    expected = ["rail", "A", "B", "B", "A"] if side == "left" else ["A", "B", "B", "A", "rail"]
    assert order == expected
    assert order != ABBA


def test_source_and_drain_are_read_left_to_right(built):
    row = read_rows(gds(built, "nmos_pair"))[0]
    sides = [(part.left, part.right) for part in row]
    print(f"nmos_pair terminals left to right: {sides}", flush=True)
    assert sides == [("VSS", "VSS"), ("S", "D1"), ("S", "D2"), ("D2", "S"), ("D1", "S"), ("VSS", "VSS")]


@pytest.mark.parametrize("heights", [(0.0, 20.0), (20.0, 0.0)])
def test_rows_are_ordered_by_y(built, heights):
    layout = db.Layout()
    layout.read(str(gds(built, "nmos_pair")))
    pair = layout.cell("nmos_pair")
    top = layout.create_cell("two_rows")
    for y in heights:
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0.0, y)))
    path = built / "test" / f"two_rows_{int(heights[0])}.gds"
    layout.write(str(path))
    rows = read_rows(path)
    ys = [row[0].y for row in rows]
    print(f"rows inserted at {heights}: read at y {ys}", flush=True)
    assert len(rows) == 2
    assert ys[0] < ys[1]
    assert ys[1] - ys[0] == pytest.approx(20.0)
    for row in rows:
        assert unit_order(row, CELLS["nmos_pair"]["letters"]) == ABBA


def test_unit_one_grid_step_off_starts_a_row_of_its_own(built):
    layout = db.Layout()
    layout.read(str(gds(built, "nmos_pair")))
    top = layout.cell("nmos_pair")
    instances = sorted(top.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)
    instances[2].transform(db.DTrans(0.0, 0.005))
    path = built / "test" / "pair_step.gds"
    layout.write(str(path))
    rows = read_rows(path)
    print(f"one unit raised by 0.005 um: rows of {[len(row) for row in rows]}", flush=True)
    assert [len(row) for row in rows] == [5, 1]


def test_unit_matching_no_letter_raises(built):
    row = read_rows(gds(built, "nmos_pair"))[0]
    letters = {"A": ("G1", {"D1", "S"}), "B": ("G2", {"D2", "S"})}
    with pytest.raises(ReadbackError, match=r"unit 0 .* gate VSS .* matches none of A, B"):
        unit_order(row, letters)
    print("a dummy with no rail letter is refused", flush=True)


def test_unit_matching_two_letters_raises(built):
    row = read_rows(gds(built, "pmos_mirror"))[0]
    letters = {"rail": ("VDD", {"VDD"}), "A": ("IN", {"IN", "VDD"}), "C": ("IN", {"VDD", "IN"})}
    with pytest.raises(ReadbackError, match=r"unit 1 .* matches A, C"):
        unit_order(row, letters)
    print("a unit that two letters fit is refused", flush=True)


def test_empty_row_raises():
    with pytest.raises(ReadbackError, match="the row has no units"):
        unit_order([], CELLS["nmos_pair"]["letters"])


# Files that cannot be read

def test_missing_gds_raises(tmp_path):
    with pytest.raises(ReadbackError, match=r"nothing\.gds does not exist"):
        read_layout(tmp_path / "nothing.gds")
    print("a missing GDS is refused", flush=True)


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    with pytest.raises(ReadbackError, match="is not a GDS file"):
        read_layout(path)
    print("random bytes are refused", flush=True)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(ReadbackError, match="is not a GDS file"):
        read_layout(path)
    print("an empty file is refused", flush=True)


def test_truncated_gds_raises(built, tmp_path):
    data = gds(built, "nmos_pair").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(ReadbackError, match="cannot be read"):
        read_layout(path)
    print("a GDS cut in half is refused", flush=True)


def test_gds_without_cells_raises(tmp_path):
    path = tmp_path / "bare.gds"
    db.Layout().write(str(path))
    with pytest.raises(ReadbackError, match="holds no top cell"):
        read_layout(path)


def test_gds_with_two_top_cells_raises(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError, match=r"holds 2 top cells \(first, second\)"):
        read_layout(path)


def test_named_cell_is_read_from_a_gds_with_two_top_cells(built, tmp_path):
    layout = db.Layout()
    layout.read(str(gds(built, "nmos_pair")))
    layout.create_cell("spare")
    path = tmp_path / "pair_and_spare.gds"
    layout.write(str(path))
    rows = read_rows(path, cell="nmos_pair")
    print(f"nmos_pair beside a spare top cell: {len(rows)} row", flush=True)
    assert unit_order(rows[0], CELLS["nmos_pair"]["letters"]) == ABBA
    with pytest.raises(ReadbackError, match="holds 2 top cells"):
        read_rows(path)
    with pytest.raises(ReadbackError, match="holds no cell named nmos_pairs"):
        read_rows(path, cell="nmos_pairs")


def test_gds_without_transistors_raises(tech, tmp_path):
    cell = Cell(tech, "plate", tmp_path / "devices")
    cell.box("met1", 0.0, 0.0, 2.0, 2.0)
    path = write_gds(cell, tmp_path / "plate.gds")
    with pytest.raises(ReadbackError, match="no MOS transistors were found in plate"):
        read_layout(path)
    print("a cell with only a met1 box is refused", flush=True)


def test_gate_with_diffusion_on_one_side_only_raises(tech, tmp_path):
    cell = Cell(tech, "half", tmp_path / "devices")
    cell.box("diff", 0.0, 0.0, 2.0, 1.0)
    cell.box("nsdm", -0.2, -0.2, 2.2, 1.2)
    cell.box("poly", 1.0, -0.5, 3.0, 1.5)
    path = write_gds(cell, tmp_path / "half.gds")
    with pytest.raises(ReadbackError, match="extraction failed: Expected two polygons on diff"):
        read_layout(path)
    print("a gate with one source-drain side is refused", flush=True)


def test_port_without_label_raises(built):
    path = plant(built, "nmos_pair", "pair_no_g1",
                 lambda layer, cell, shape: layer == LAYERS["met2_label"] and shape.is_text()
                 and shape.text.string == "G1")
    with pytest.raises(ReadbackError, match="G terminal of the nfet .* is on a net with no label"):
        read_layout(path)
    print("a gate net without its label is refused", flush=True)


def test_label_off_its_metal_raises(built):
    layout = db.Layout()
    layout.read(str(gds(built, "nmos_pair")))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text("D1", db.Trans(0, 40000)))
    path = built / "planted" / "pair_stray_label.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError, match=r"label D1 at \(0\.000, 40\.000\) um sits on no met2"):
        read_layout(path)


def test_two_labels_on_one_net_raise(built):
    layout = db.Layout()
    layout.read(str(gds(built, "nmos_pair")))
    top = layout.top_cell()
    labels = top.shapes(layout.layer(*LAYERS["met2_label"]))
    spot = next(shape.text.trans for shape in labels.each() if shape.text.string == "D1")
    labels.insert(db.Text("D2", spot))
    path = built / "planted" / "pair_shorted_labels.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError, match="on one net with the labels D1,D2"):
        read_layout(path)


def test_p_diffusion_without_well_raises(built):
    path = plant(built, "pmos_mirror", "mirror_no_wells",
                 lambda layer, cell, shape: layer == LAYERS["nwell"])
    with pytest.raises(ReadbackError, match="is neither an nfet nor a pfet"):
        read_layout(path)


# Guard rings

def ring_faults(ring, name):
    """List what keeps a ring from guarding its gallery cell."""
    spec = CELLS[name]
    faults = []
    if ring.kind != spec["ring"]:
        faults.append(f"kind {ring.kind}")
    if not ring.closed or ring.holes != 1:
        faults.append(f"not closed ({ring.holes} holes)")
    if ring.labels != (spec["rail"],):
        faults.append(f"labels {ring.labels}")
    for side in SIDES:
        for cut, count in ring.cuts[side].items():
            if count == 0:
                faults.append(f"no {cut} on the {side}")
    if ring.well != (spec["ring"] == "n"):
        faults.append(f"well {ring.well}")
    if ring.devices != len(ABBA):
        faults.append(f"{ring.devices} devices inside")
    return faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gallery_ring_is_closed_labelled_cut_and_welled(built, name):
    rings = read_rings(gds(built, name))
    print(f"{name}: {rings}", flush=True)
    assert len(rings) == 1
    ring = rings[0]
    assert ring.kind == CELLS[name]["ring"]
    assert ring.closed and ring.holes == 1, f"{name}: the ring is not closed"
    assert ring.labels == (CELLS[name]["rail"],), f"{name}: the ring's met1 carries {ring.labels}"
    for side in SIDES:
        assert ring.cuts[side]["licon"] > 0, f"{name}: no licon on the {side} side"
        assert ring.cuts[side]["mcon"] > 0, f"{name}: no mcon on the {side} side"
    assert ring.well == (name == "pmos_mirror"), f"{name}: n-well over the ring is {ring.well}"
    assert ring.devices == len(read_rows(gds(built, name))[0]) == len(ABBA)
    assert ring_faults(ring, name) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_with_a_side_removed_is_open(built, name):
    def top_side(layer, cell, shape):
        return layer == LAYERS["tap"] and in_top(cell, name) and shape.box.bottom == highest

    layout = db.Layout()
    layout.read(str(gds(built, name)))
    highest = max(shape.box.bottom for shape in layout.top_cell().shapes(layout.layer(*LAYERS["tap"])).each())
    rings = read_rings(plant(built, name, f"{name}_open", top_side))
    faults = ring_faults(rings[0], name)
    print(f"{name} with its top side removed: {faults}", flush=True)
    assert len(rings) == 1
    assert not rings[0].closed and rings[0].holes == 0
    assert "not closed (0 holes)" in faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_without_cuts_is_told_apart(built, name):
    cuts = (LAYERS["licon"], LAYERS["mcon"])
    rings = read_rings(plant(built, name, f"{name}_uncut",
                            lambda layer, cell, shape: layer in cuts and in_top(cell, name)))
    faults = ring_faults(rings[0], name)
    print(f"{name} without ring cuts: {faults}", flush=True)
    assert rings[0].closed
    assert all(count == 0 for side in SIDES for count in rings[0].cuts[side].values())
    assert "no licon on the left" in faults and "no mcon on the top" in faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_without_cuts_on_one_side_is_told_apart(built, name):
    layout = db.Layout()
    layout.read(str(gds(built, name)))
    lowest = min(shape.box.left for shape in layout.top_cell().shapes(layout.layer(*LAYERS["licon"])).each())
    cuts = (LAYERS["licon"], LAYERS["mcon"])
    rings = read_rings(plant(built, name, f"{name}_left_uncut",
                            lambda layer, cell, shape: layer in cuts and in_top(cell, name)
                            and shape.box.left == lowest))
    faults = ring_faults(rings[0], name)
    print(f"{name} without cuts on the left column: {faults}", flush=True)
    assert rings[0].cuts["left"] == {"licon": 0, "mcon": 0}
    assert rings[0].cuts["right"]["licon"] > 0
    assert "no licon on the left" in faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_without_label_is_told_apart(built, name):
    rings = read_rings(plant(built, name, f"{name}_unlabelled",
                            lambda layer, cell, shape: layer == LAYERS["met1_label"]))
    faults = ring_faults(rings[0], name)
    print(f"{name} without the ring label: {faults}", flush=True)
    assert rings[0].labels == ()
    assert "labels ()" in faults


def test_n_ring_without_well_is_told_apart(built):
    rings = read_rings(plant(built, "pmos_mirror", "mirror_no_ring_well",
                            lambda layer, cell, shape: layer == LAYERS["nwell"]
                            and in_top(cell, "pmos_mirror")))
    faults = ring_faults(rings[0], "pmos_mirror")
    print(f"pmos_mirror without the ring's n-well: {faults}", flush=True)
    assert rings[0].well is False
    assert faults == ["well False"]


def test_ring_is_read_without_devices(built):
    path = plant(built, "nmos_pair", "pair_ring_only",
                 lambda layer, cell, shape: not in_top(cell, "nmos_pair"))
    rings = read_rings(path)
    print(f"nmos_pair ring without its devices: {rings}", flush=True)
    assert rings[0].closed and rings[0].labels == ("VSS",) and rings[0].devices == 0
    with pytest.raises(ReadbackError, match="no MOS transistors were found"):
        read_layout(path)


def test_ring_without_implant_raises(built):
    path = plant(built, "nmos_pair", "pair_ring_no_implant",
                 lambda layer, cell, shape: layer == LAYERS["psdm"] and in_top(cell, "nmos_pair"))
    with pytest.raises(ReadbackError, match="is covered by neither psdm nor nsdm"):
        read_rings(path)
    print("a tap ring with no implant is refused", flush=True)


def test_cell_without_ring_reads_no_ring(built):
    rings = read_rings(plant(built, "nmos_pair", "pair_no_ring",
                            lambda layer, cell, shape: layer == LAYERS["tap"]))
    print(f"nmos_pair without tap: {rings}", flush=True)
    assert rings == []
