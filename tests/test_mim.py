# MiM arrays

import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bowlog import magic, sky130
from bowlog.errors import ParameterError
from bowlog.gds import write_gds
from bowlog.mim import mim_array, unit_capacitance

LAYERS = {name: sky130.LAYERS[name] for name in ("capm", "met3", "met4", "via3", "met3_label", "met4_label")}

# One kit instance at 1 MHz, with the models that signoff simulates
UNIT_DECK = """\
* one cap_mim_m3_1 unit
.param mc_mm_switch=0
.lib {root}/{pdk}/libs.tech/combined/sky130.lib.spice tt
.option seed=1
XC1 top 0 sky130_fd_pr__{model} W={unit} L={unit}
Vtop top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let cap_ff = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
"""


@pytest.fixture
def no_magic(monkeypatch):
    calls = []
    monkeypatch.setattr(magic, "generate", lambda *args, **kwargs: calls.append(args))
    return calls


def assert_nothing_written(folder, calls):
    assert not calls, "magic was called"
    assert not folder.exists() or not any(folder.iterdir()), f"{folder} was written to"


def build(tech, folder, name, **params):
    cell = mim_array(tech, name, device_folder=folder / "devices", **params)
    return write_gds(cell, folder / f"{name}.gds")


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if name.endswith("_label"):
            texts = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
            found[name] = [(text.string, text.position()) for text in texts.each()]
        else:
            found[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return found


def label(texts, name):
    matches = [point for text, point in texts if text == name]
    assert len(matches) == 1, f"expected one label {name}, found {len(matches)}"
    return db.Region(db.Box(matches[0], matches[0]).enlarged(1))


# Refusals
@pytest.mark.parametrize("params, message", [
    (dict(unit=1.99), r"unit: 1\.99 um is outside 2\.0 to 30\.0 um for cap_mim_m3_1"),
    (dict(unit=30.01), r"unit: 30\.01 um is outside 2\.0 to 30\.0 um"),
    (dict(unit=5.005), r"unit: 5\.005 um is not a multiple of 0\.01 um"),
    (dict(unit="5um"), r"unit: '5um' is not a length"),
    (dict(unit=None), r"unit: None is not a length"),
    (dict(unit=math.nan), r"unit: nan is not a length"),
    (dict(rows=0), r"rows: 0 gives an array of no units"),
    (dict(rows=-2), r"rows: -2 gives an array of no units"),
    (dict(columns=0), r"columns: 0 gives an array of no units"),
    (dict(rows=2.0), r"rows: 2\.0 is not a whole number"),
    (dict(columns=1.5), r"columns: 1\.5 is not a whole number"),
    (dict(columns="2"), r"columns: '2' is not a whole number"),
    (dict(rows=True), r"rows: True is not a whole number"),
    (dict(dummy_ring="yes"), r"dummy_ring: 'yes' must be True or False"),
    (dict(nets=("TOP", "TOP")), r"nets: the top and bottom plates cannot both be 'TOP'"),
    (dict(nets=("TOP",)), r"nets: .* must name the top and the bottom plate"),
])
def test_bad_input_is_refused_before_anything_is_written(tech, tmp_path, no_magic, capsys, params, message):
    with pytest.raises(ParameterError, match=message):
        mim_array(tech, "mim", device_folder=tmp_path / "devices", **params)
    assert_nothing_written(tmp_path / "devices", no_magic)
    assert "capacitance" not in capsys.readouterr().out


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"kit: 'nokit' is not supported"):
        sky130.Technology("nokit")


# Limits and builds
@pytest.mark.parametrize("unit", [2.0, 30.0])
def test_unit_limits_are_accepted(tech, tmp_path, unit):
    path = build(tech, tmp_path, "mim_limit", unit=unit, rows=1, columns=1)
    capm = regions(path)["capm"]
    assert capm.count() == 1
    box = capm.bbox()
    print(f"unit {unit} um: capm {box.width() / 1000:.3f} by {box.height() / 1000:.3f} um", flush=True)
    assert box.width() == box.height() == round(unit * 1000)


@pytest.mark.parametrize("rows, columns, ring, dummies", [(2, 2, False, 0), (2, 3, True, 14), (1, 1, True, 8)])
def test_units_are_counted_and_plates_joined(tech, tmp_path, rows, columns, ring, dummies):
    path = build(tech, tmp_path, "mim_joined", unit=2.0, rows=rows, columns=columns, dummy_ring=ring)
    found = regions(path)
    capm = found["capm"]
    print(f"{rows} by {columns}, ring {ring}: {capm.count()} capm units", flush=True)
    assert capm.count() == rows * columns + dummies

    # One met3 piece under every unit, carrying BOT
    met3 = found["met3"]
    assert met3.count() == 1
    assert (capm - met3).is_empty()
    assert not met3.interacting(label(found["met3_label"], "BOT")).is_empty()

    # One met4 piece over exactly the active units, carrying TOP
    top = found["met4"].interacting(label(found["met4_label"], "TOP"))
    assert top.count() == 1
    active = capm.interacting(top)
    assert active.count() == rows * columns

    # Each dummy's top plate reaches a via3 outside the capacitors, which lands on the bottom plates
    bottom_vias = found["via3"] - capm
    for dummy in (capm - active).each():
        plate = found["met4"].interacting(db.Region(dummy))
        assert plate.count() == 1
        assert not plate.interacting(bottom_vias).is_empty(), "a dummy's top plate floats"
        assert plate.interacting(top).is_empty()


# A 2 um unit is 3.86 by 2.4 um of met3, and the spine, clearance and margin take 2.4 um on the left
@pytest.mark.parametrize("rows, columns, ring, width, height", [
    (2, 2, False, 2.4 + 2 * 3.86 + 1.0, 2 * 2.4 + 2.2 + 1.1 + 0.3),
    (2, 3, True, 2.4 + 5 * 3.86 + 4 * 1.0, 4 * 2.4 + 3 * 2.2),
    (1, 1, True, 2.4 + 3 * 3.86 + 2 * 1.0, 3 * 2.4 + 2 * 2.2),
])
def test_area_matches_the_hand_calculation(tech, tmp_path, rows, columns, ring, width, height):
    cell = mim_array(tech, "mim_area", unit=2.0, rows=rows, columns=columns, dummy_ring=ring,
                     device_folder=tmp_path / "devices")
    box = cell.bbox()
    print(f"{rows} by {columns}, ring {ring}: {box.width():.2f} by {box.height():.2f} um, "
          f"expected {width:.2f} by {height:.2f} um", flush=True)
    assert box.width() == pytest.approx(width, abs=1e-6)
    assert box.height() == pytest.approx(height, abs=1e-6)


def test_two_builds_give_identical_bytes(tech, tmp_path):
    first = build(tech, tmp_path / "first", "mim_twice", unit=2.0, rows=1, columns=2, dummy_ring=True)
    second = build(tech, tmp_path / "second", "mim_twice", unit=2.0, rows=1, columns=2, dummy_ring=True)
    assert first.read_bytes() == second.read_bytes()
    assert len(first.read_bytes()) > 1000


# Capacitance
def test_printed_capacitance_matches_the_hand_calculation(tech, tmp_path, capsys):
    mim_array(tech, "mim_hand", unit=5.0, rows=2, columns=2, dummy_ring=True,
              device_folder=tmp_path / "devices")
    out = capsys.readouterr().out
    print(out, flush=True)

    # Four units of (5 - 0.025) um a side, 2.00 fF/um2 and 0.19 fF/um
    side = 4.975
    expected = 4 * (2.00 * side * side + 0.19 * 4 * side)
    assert "unit 5.00 um a side, 2 by 2, 4 units, dummy ring of 12" in out
    printed = float(re.search(r"model capacitance ([0-9.]+) fF at tt", out).group(1))
    assert printed == pytest.approx(expected, abs=0.005)
    assert printed == pytest.approx(213.13, abs=0.005)


def kit_parameter(path, name):
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)(u?)", path.read_text(), re.MULTILINE)
    assert match, f"{name} is not in {path}"
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def test_coefficients_are_the_kits():
    library = Path(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "ngspice")
    corner = library / "r+c" / "res_typical__cap_typical__lin.spice"
    assert kit_parameter(corner, "camimc") == pytest.approx(sky130.MIM_AREA_CAPACITANCE, rel=1e-9, abs=0)
    assert kit_parameter(corner, "cpmimc") == pytest.approx(sky130.MIM_PERIMETER_CAPACITANCE, rel=1e-9, abs=0)
    bias = (kit_parameter(library / "sky130_fd_pr__model__r+c.model.spice", "m3_dw")
            + kit_parameter(library / "r+c" / "res_typical__cap_typical.spice", "tol_m3"))
    assert bias * 1e6 == pytest.approx(sky130.MIM_SIDE_BIAS, abs=1e-9)


def simulate_unit(folder, unit, model="cap_mim_m3_1"):
    """Run one kit capacitor in ngspice and return its capacitance in fF."""
    deck = folder / "unit.sp"
    deck.write_text(UNIT_DECK.format(root=os.environ["PDK_ROOT"], pdk=os.environ.get("PDK", "sky130A"),
                                     model=model, unit=unit))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    match = re.search(r"^cap_ff = ([-+0-9.eE]+)", output, re.MULTILINE)
    assert match, f"ngspice printed no cap_ff: {output[-2000:]}"
    return float(match.group(1))


@pytest.mark.parametrize("unit", [2.0, 5.0, 10.0, 30.0])
def test_model_value_agrees_with_ngspice(tmp_path, unit):
    simulated = simulate_unit(tmp_path, unit)
    printed = round(unit_capacitance(unit) * 1e15, 2)
    print(f"unit {unit} um: ngspice {simulated:.3f} fF, printed model value {printed:.2f} fF, "
          f"{100 * (simulated / printed - 1):+.2f} %", flush=True)
    assert simulated == pytest.approx(printed, rel=0.01, abs=0)


def test_ngspice_run_of_an_unknown_model_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate_unit(tmp_path, 5.0, model="nokit_cap")
