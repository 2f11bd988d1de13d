# Layout check

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bowlog import layout_check
from bowlog.cells import current_mirror, draw_row, draw_rows, matched_pair
from bowlog.gds import write_gds
from bowlog.layout import Cell
from bowlog.readback import Ring, Unit
from bowlog.sky130 import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"nmos_pair": (matched_pair, "VSS"), "pmos_mirror": (current_mirror, "VDD")}
PAIR_UNITS = [{"gate": "G1", "left": "S", "right": "D1"}, {"gate": "G2", "left": "S", "right": "D2"},
              {"gate": "G2", "left": "D2", "right": "S"}, {"gate": "G1", "left": "D1", "right": "S"}]
VSS_DUMMY = {"gate": "VSS", "left": "VSS", "right": "VSS"}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("layout_check")


def build(folder, tech, name, cell_name=None, **params):
    generator, _ = CELLS[name]
    cell_name = cell_name or name
    print(f"building {cell_name} {params}", flush=True)
    cell = generator(tech, cell_name, device_folder=folder / "devices", **params)
    return write_gds(cell, folder / "gds" / f"{cell_name}.gds")


def build_row(folder, tech, cell_name, units, ring="p", device="nfet_01v8_lvt", rail="VSS"):
    print(f"drawing {cell_name}", flush=True)
    nets = sorted({unit[terminal] for unit in units for terminal in ("gate", "left", "right")} - {rail})
    cell = Cell(tech, cell_name, folder / "devices")
    draw_row(cell, device, 4.0, 4.0, units, rail, ring, nets + [rail])
    return write_gds(cell, folder / "gds" / f"{cell_name}.gds")


def plant(source, name, remove):
    """Copy a GDS, dropping each top-cell shape for which remove(layer, shape) is true."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if remove((info.layer, info.datatype), shape)]:
            shapes.erase(shape)
    path = source.parent / f"{name}.gds"
    layout.write(str(path))
    return path


def edge(source, layer, pick):
    """Find the extreme edge of the top cell's boxes on one layer."""
    layout = db.Layout()
    layout.read(str(source))
    return pick(layout.top_cell().shapes(layout.layer(*LAYERS[layer])).each())


def check(capsys, *argv):
    """Run the check and return its exit status and only its own output."""
    earlier = capsys.readouterr()
    status = layout_check.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    output = captured.out + captured.err
    print(f"{earlier.out}check exited {status}:\n{output}", flush=True)
    return status, output


# Clean cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_clean_cell_passes(folder, tech, capsys, name):
    status, output = check(capsys, build(folder, tech, name))
    rail = CELLS[name][1]
    assert status == 0
    assert f"{name}: PASS, 1 row" in output
    assert f"end dummies {rail}/{rail}" in output
    assert "layout check: PASS, 1 of 1 cells pass" in output


def test_clean_config_prints_one_line_for_each_cell(folder, tech, capsys, tmp_path):
    for name in CELLS:
        build(folder, tech, name)
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = ["nmos_pair", "pmos_mirror"]\nlayout = "{folder}/gds/{{cell}}.gds"\n')
    status, output = check(capsys, "--config", config)
    lines = output.splitlines()
    assert status == 0
    assert len(lines) == 3
    assert lines[0].startswith("nmos_pair: PASS") and lines[1].startswith("pmos_mirror: PASS")
    assert lines[2] == "layout check: PASS, 2 of 2 cells pass"


@pytest.mark.parametrize("columns", [1, 3])
def test_mim_array_passes(tech, capsys, tmp_path, columns):
    cell = Cell(tech, "mim_array", tmp_path / "devices")
    for column in range(columns):
        cell.box("capm", column * 12.0, 0.0, column * 12.0 + 10.0, 10.0)
    status, output = check(capsys, write_gds(cell, tmp_path / "mim_array.gds"))
    assert status == 0
    assert f"mim_array: no transistor rows, {columns} MiM unit" in output


def test_mim_shape_that_is_not_a_box_fails(tech, capsys, tmp_path):
    cell = Cell(tech, "mim_bent", tmp_path / "devices")
    cell.box("capm", 0.0, 0.0, 10.0, 10.0)
    cell.box("capm", 0.0, 10.0, 4.0, 20.0)
    cell.box("capm", 20.0, 0.0, 30.0, 10.0)
    status, output = check(capsys, write_gds(cell, tmp_path / "mim_bent.gds"))
    assert status == 1
    assert "mim_bent: 1 of 2 capm shapes are not boxes" in output


# Guard rings

@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_with_a_side_removed_fails(folder, tech, capsys, name):
    source = build(folder, tech, name)
    highest = edge(source, "tap", lambda shapes: max(shape.box.bottom for shape in shapes))
    path = plant(source, f"{name}_open", lambda layer, shape: layer == LAYERS["tap"] and shape.box.bottom == highest)
    status, output = check(capsys, path)
    assert status == 1
    assert f"{name}: row 1 has lost its guard ring" in output
    assert "is not closed" in output


@pytest.mark.parametrize("name", sorted(CELLS))
def test_closed_ring_without_cuts_fails(folder, tech, capsys, name):
    cuts = (LAYERS["licon"], LAYERS["mcon"])
    path = plant(build(folder, tech, name), f"{name}_uncut", lambda layer, shape: layer in cuts)
    status, output = check(capsys, path)
    assert status == 1
    assert "lost its guard ring (no licon on the bottom, top, left and right sides" in output
    assert "no mcon on the bottom, top, left and right sides" in output
    assert "is not closed" not in output


def test_ring_without_cuts_on_one_side_fails(folder, tech, capsys):
    source = build(folder, tech, "nmos_pair")
    lowest = edge(source, "licon", lambda shapes: min(shape.box.left for shape in shapes))
    cuts = (LAYERS["licon"], LAYERS["mcon"])
    path = plant(source, "nmos_pair_left_uncut", lambda layer, shape: layer in cuts and shape.box.left == lowest)
    status, output = check(capsys, path)
    assert status == 1
    assert "lost its guard ring (no licon on the left side, no mcon on the left side)" in output


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ring_without_label_fails(folder, tech, capsys, name):
    path = plant(build(folder, tech, name), f"{name}_unlabelled", lambda layer, shape: layer == LAYERS["met1_label"])
    status, output = check(capsys, path)
    assert status == 1
    assert f"{name}: row 1 has lost its guard ring (not labelled with {CELLS[name][1]})" in output


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_without_ring_fails(folder, tech, capsys, name):
    status, output = check(capsys, build(folder, tech, name, f"{name}_no_ring", ring=None))
    assert status == 1
    assert f"{name}_no_ring: row 1 has lost its guard ring (no ring around it)" in output
    assert "lost its dummy" not in output


def test_unreadable_row_without_ring_fails(folder, tech, capsys):
    # Drop the met1 strap that joins the rail tracks where there is no ring, so the dummies' gates float
    source = build(folder, tech, "nmos_pair", "nmos_pair_unringed", ring=None)
    strap = edge(source, "met1", lambda shapes: min((shape.box for shape in shapes),
                                                      key=lambda box: (box.left, -box.height())))
    met1 = LAYERS["met1"]
    path = plant(source, "nmos_pair_unstrapped", lambda layer, shape: layer == met1 and shape.box == strap)
    status, output = check(capsys, path)
    assert status == 1
    assert "nmos_pair_unringed: has lost its guard ring (no ring in the cell), and its rows cannot be read" in output


def test_pfet_row_in_p_ring_fails(folder, tech, capsys):
    units = [{"gate": "IN", "left": "VDD", "right": "IN"}, {"gate": "IN", "left": "OUT", "right": "VDD"}]
    dummy = {"gate": "VDD", "left": "VDD", "right": "VDD"}
    path = build_row(folder, tech, "pfet_in_p_ring", [dummy] + units + [dict(dummy)],
                          ring="p", device="pfet_01v8_lvt", rail="VDD")
    status, output = check(capsys, path)
    assert status == 1
    assert "(the p ring on VDD cannot guard pfets, which need an n ring)" in output


def test_n_ring_without_well_fails(folder, tech, capsys):
    path = plant(build(folder, tech, "pmos_mirror"), "pmos_mirror_no_ring_well",
                 lambda layer, shape: layer == LAYERS["nwell"])
    status, output = check(capsys, path)
    assert status == 1
    assert "lost its guard ring (the n ring on VDD has no n-well)" in output


@pytest.mark.parametrize("order", [("outer", "inner"), ("inner", "outer")], ids=["outer_first", "inner_first"])
def test_innermost_ring_is_picked_in_either_order(order):
    row = [Unit("nfet", 4.0, 4.0, "VSS", "VSS", "VSS", 0.0, 0.0), Unit("nfet", 4.0, 4.0, "VSS", "VSS", "VSS", 5.0, 0.0)]
    cuts = {side: {"licon": 1, "mcon": 1} for side in layout_check.SIDES}
    boxes = {"outer": db.DBox(-20.0, -20.0, 25.0, 20.0), "inner": db.DBox(-2.0, -2.0, 7.0, 2.0)}
    rings = {name: Ring("p", (name,), True, 1, box.enlarged(0.5, 0.5), box, cuts, False, 2)
             for name, box in boxes.items()}
    picked = layout_check.ring_around(row, [rings[name] for name in order])
    print(f"rings in the order {order}: picked the {picked.labels[0]} ring", flush=True)
    assert picked.labels == ("inner",)


# Dummies

@pytest.mark.parametrize("lost, kept", [("left", "right"), ("right", "left")])
def test_row_without_one_dummy_fails_at_that_end(folder, tech, capsys, lost, kept):
    units = PAIR_UNITS + [VSS_DUMMY] if lost == "left" else [VSS_DUMMY] + PAIR_UNITS
    status, output = check(capsys, build_row(folder, tech, f"pair_no_{lost}_dummy", units))
    assert status == 1
    assert f"pair_no_{lost}_dummy: row 1 has lost its dummy at the {lost} end" in output
    assert f"lost its dummy at the {kept} end" not in output
    assert "lost its guard ring" not in output


def build_two_rows(folder, tech, cell_name, lose=None):
    """Draw a 1:1:1 nfet mirror in the rows ABC / CBA, optionally without one end dummy.

    lose names the row (1 is the lower, as the check counts) and the end whose dummy is left out.
    """
    dummy = {"gate": "VSS", "left": "VSS", "right": "VSS"}
    drains = {"A": "IN", "B": "OUT1", "C": "OUT2"}
    rows = []
    for number, letters in ((2, "ABC"), (1, "CBA")):
        units = [{"gate": "IN", "left": "VSS", "right": drains[letter]} for letter in letters]
        left = [] if lose == (number, "left") else [dict(dummy)]
        right = [] if lose == (number, "right") else [dict(dummy)]
        rows.append(left + units + right)
    print(f"drawing {cell_name}", flush=True)
    cell = Cell(tech, cell_name, folder / "devices")
    draw_rows(cell, "nfet_01v8_lvt", 4.0, 4.0, rows, "VSS", "p", ["IN", "OUT1", "OUT2", "VSS"])
    return write_gds(cell, folder / "gds" / f"{cell_name}.gds")


def test_clean_two_rows_pass(folder, tech, capsys):
    status, output = check(capsys, build_two_rows(folder, tech, "two_rows"))
    assert status == 0
    assert "two_rows: PASS, 2 rows" in output


@pytest.mark.parametrize("row, end", [(1, "right"), (1, "left"), (2, "right"), (2, "left")])
def test_two_rows_without_one_dummy_fail_at_that_row_and_end(folder, tech, capsys, row, end):
    name = f"two_rows_no_{row}_{end}"
    status, output = check(capsys, build_two_rows(folder, tech, name, lose=(row, end)))
    assert status == 1
    assert f"{name}: row {row} has lost its dummy at the {end} end" in output
    assert output.count("lost its dummy") == 1
    assert "lost its guard ring" not in output


@pytest.mark.parametrize("name", sorted(CELLS))
def test_row_without_dummies_fails_at_both_ends(folder, tech, capsys, name):
    status, output = check(capsys, build(folder, tech, name, f"{name}_bare", dummies=False))
    assert status == 1
    for end in ("left", "right"):
        assert f"{name}_bare: row 1 has lost its dummy at the {end} end" in output


@pytest.mark.parametrize("first, last", [("VSS", "S"), ("S", "VSS")])
def test_end_dummies_on_different_nets_fail(folder, tech, capsys, first, last):
    ends = [{"gate": net, "left": net, "right": net} for net in (first, last)]
    path = build_row(folder, tech, f"pair_dummies_{first}_{last}", [ends[0]] + PAIR_UNITS + [ends[1]])
    status, output = check(capsys, path)
    assert status == 1
    assert "row 1 has end dummies on different nets (S, VSS)" in output
    assert "lost its dummy" not in output


# Input that cannot be checked

def test_missing_gds_fails(capsys, tmp_path):
    status, output = check(capsys, tmp_path / "nothing.gds")
    assert status == 1
    assert "does not exist" in output and "0 of 1 cells pass" in output


def test_random_bytes_fail(capsys, tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, output = check(capsys, path)
    assert status == 1
    assert "is not a GDS file" in output


def test_truncated_gds_fails(folder, tech, capsys, tmp_path):
    data = build(folder, tech, "nmos_pair").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    status, output = check(capsys, path)
    assert status == 1
    assert "cannot be read" in output


def test_gds_without_transistors_or_mim_fails(tech, capsys, tmp_path):
    cell = Cell(tech, "plate", tmp_path / "devices")
    cell.box("met1", 0.0, 0.0, 2.0, 2.0)
    status, output = check(capsys, write_gds(cell, tmp_path / "plate.gds"))
    assert status == 1
    assert "plate: holds neither transistors nor MiM capacitor units" in output


@pytest.mark.parametrize("text, message", [
    ('[library]\nlayout = "build/gds/{cell}.gds"\n', "cells must be a list"),
    ('[library]\ncells = ["nmos_pair"]\n', "layout must be a path pattern"),
    ('[[bench]]\nname = "nmos_pair"\n', "has no [library] table"),
    ('[library\ncells = ["nmos_pair"]\n', "cannot be read"),
    ('[library]\ncells = ["nmos_pair"]\nlayout = "{top}/{cell}.gds"\n', "cannot be filled in"),
], ids=["no_cells", "no_layout", "no_library", "garbled", "unknown_field"])
def test_incomplete_config_fails(capsys, tmp_path, text, message):
    config = tmp_path / "cells.toml"
    config.write_text(text)
    status, output = check(capsys, "--config", config)
    assert status == 1
    assert message in output


def test_no_input_fails(capsys):
    status, output = check(capsys)
    assert status == 1
    assert "nothing to check" in output


def test_missing_klayout_fails(tmp_path):
    script = ("import runpy, sys; sys.modules['klayout'] = None; sys.modules['klayout.db'] = None; "
              f"sys.argv = ['layout_check', '{tmp_path / 'any.gds'}']; "
              "runpy.run_module('bowlog.layout_check', run_name='__main__')")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"without klayout: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}", flush=True)
    assert result.returncode == 1
    assert "PASS" not in result.stdout


def test_make_target_builds_layouts_first():
    result = subprocess.run(["make", "-n", "--no-print-directory", "check-layout"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, flush=True)
    assert result.returncode == 0
    commands = result.stdout.splitlines()
    build_line = next(index for index, line in enumerate(commands) if "designs/cells/layout.py" in line)
    check_line = next(index for index, line in enumerate(commands)
                      if "-m bowlog.layout_check --config signoff/cells.toml" in line)
    assert build_line < check_line
