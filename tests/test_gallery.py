# Gallery builds

import klayout.db as db
import pytest

import layout as gallery

LABEL_LAYERS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20),
                (70, 5): (70, 20), (71, 5): (71, 20)}
PAIR = ["D1", "D2", "G1", "G2", "S", "VSS"]
PORTS = {
    "nmos_pair": PAIR, "nmos_pair_l2": PAIR, "nmos_pair_l8": PAIR,
    "pmos_mirror": ["IN", "OUT", "VDD"], "pmos_mirror_1to2": ["IN", "OUT", "VDD"],
    "nmos_mirror": ["IN", "OUT1", "OUT2", "VSS"], "nmos_mirror_l2": ["IN", "OUT1", "OUT2", "VSS"],
    "nmos_mirror_l8": ["IN", "OUT1", "OUT2", "VSS"],
    "mim_array": ["TOP", "BOT"], "mim_array_4x4": ["TOP", "BOT"], "mim_array_ring": ["TOP", "BOT"],
}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = []
    for run in range(2):
        folder = tmp_path_factory.mktemp(f"build{run}")
        print(f"building the gallery in {folder}", flush=True)
        gallery.build(list(gallery.GALLERY), folder)
        folders.append(folder)
    return folders


@pytest.mark.parametrize("name", sorted(gallery.GALLERY))
def test_two_builds_give_identical_bytes(builds, name):
    first = (builds[0] / "gds" / f"{name}.gds").read_bytes()
    second = (builds[1] / "gds" / f"{name}.gds").read_bytes()
    assert len(first) > 1000
    assert first == second


@pytest.mark.parametrize("name", sorted(gallery.GALLERY))
def test_ports_are_labelled_on_metal_in_the_top_cell(builds, name):
    layout = db.Layout()
    layout.read(str(builds[0] / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    assert top.name == name

    found = {}
    for label_layer, metal_layer in LABEL_LAYERS.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        metal = db.Region(top.shapes(layout.layer(*metal_layer)))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            found.setdefault(shape.text.string, []).append(on_metal)
    for port in PORTS[name]:
        assert port in found, f"{name}: port {port} has no label"
        assert any(found[port]), f"{name}: label {port} is not on its metal"



def test_generated_schematics_match_the_gallery_table(tmp_path):
    import schematics
    schematics.main(["--folder", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written, "the generator wrote nothing"
    for name in written:
        committed = schematics.FOLDER / name
        assert committed.is_file(), f"{name} is generated but not committed"
        assert (tmp_path / name).read_text() == committed.read_text(), f"{name} differs from the gallery table"
