#!/usr/bin/env python3
# Follower-loop parasitics

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bowlog import magic, sky130, spice  # noqa: E402
from bowlog.cells import matched_pair, row_cell  # noqa: E402
from bowlog.errors import BuildError, ParameterError  # noqa: E402
from bowlog.gds import write_gds  # noqa: E402
from bowlog.layout import Cell  # noqa: E402
from bowlog.mim import mim_array  # noqa: E402
import topology  # noqa: E402

TABLE = Path(__file__).resolve().parent / "parasitics.toml"
WORK = ROOT / "build" / "parasitics"
GROUND = "VSS"
BOTTOM_ON_GROUND = "plate_vss"

LOOP_NETS = ("s", "e", "d3", "d6", "x1", "x2", "x3", "x4", "d2", "d4", "vb1", "vb2")
CAPACITOR_NAMES = ("CE", "CS")
KNOWN_NETS = frozenset(net for row in topology.TRANSISTORS for net in row[2:6]) \
    | frozenset(net for row in topology.CAPACITORS for net in row[1:]) | frozenset(topology.PORTS)

# Loop devices are drawn as four 8/1 units each, the way the block's layout will draw them
LOOP_UNITS = 4
LOOP_UNIT_WIDTH = 8.0
LOOP_PATTERN = "ABBA"

# Unit sides of the MiM fits, in um
FIT_SIDES = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)

# A fit may miss any extracted side by this much before the run is refused
FIT_TOLERANCE_FF = 0.03
FIT_TOLERANCE_SHARE = 0.01

# Magic's node areas may differ from the schematic's W * 0.29 by rounding only
JUNCTION_TOLERANCE = 0.005

# Route allowance of each follower-loop net: met2 and met1 length in um, and why
ROUTE_WIDTH = {"met1": sky130.METAL_RULES["met1"][0], "met2": sky130.METAL_RULES["met2"][0]}
ROUTES = {
    "s": (30.0, 10.0, "compact floorplan route from the M1/M4 sources to M6, M7 and MB1"),
    "e": (30.0, 10.0, "compact floorplan route from the M2/M3 sources to CE, M5 and MB2"),
    "d3": (30.0, 10.0, "runs beside e from CE's top plate to M5's gate, MC3 and MPC0 in the pfet rows"),
    "d6": (30.0, 10.0, "runs beside s from CS's top plate to M6's gate, M7 and MSB in the pfet rows"),
    "x1": (10.0, 5.0, "short link from M1's drains to MC1 in the row above"),
    "x2": (10.0, 5.0, "short link from M2's drains to MC2 in the row above"),
    "x3": (10.0, 5.0, "short link from M3's drains to MC3 in the row above"),
    "x4": (10.0, 5.0, "short link from M4's drains to MC4 in the row above"),
    "d2": (40.0, 10.0, "crosses from MC2's drain to the MP1/MP2 gates in the pfet rows"),
    "d4": (40.0, 10.0, "crosses from MC4's drain to the MPO1/MPO2 gates in the pfet rows"),
    "vb1": (30.0, 10.0, "bias line from MB1 and MS1 to the MC1 and MC4 gates"),
    "vb2": (30.0, 10.0, "bias line from MB2 and MS2 to the MC2 and MC3 gates"),
}

SPICE_HEADER = "* SPICE3 file created from"
CAP_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fapnum]?)(\s+\*\*FLOATING)?\s*$")
DEVICE_LINE = re.compile(r"^X\S*\s+(.*?)\s+(sky130_fd_pr__\S+)((?:\s+\w+=\S+)*)\s*$")
SCALE = {"": 1e15, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}

EXTRACT_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


@dataclass
class Extraction:
    """Capacitors in fF between nets, and the device lines, of one extracted part."""
    part: str
    caps: dict
    devices: list = field(default_factory=list)


# Table reading
def net_key(net):
    return (net == GROUND, net.lower(), net)


def pair_key(pair):
    return tuple(net_key(net) for net in pair)


def order(first, second):
    return tuple(sorted((first, second), key=net_key))


def load(path=TABLE):
    """Read the parasitics table and check every pair and fit."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"the parasitics table is missing: {path} (run designs/lowpass/parasitics.py)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path.name} cannot be read: {error}") from None
    extra = sorted(set(data) - {"pair", "capacitor"})
    if extra:
        raise BuildError(f"{path.name} has unknown sections: {', '.join(extra)}")

    # Check the fitted ranges
    ranges = {}
    for name, entry in data.get("capacitor", {}).items():
        if name not in CAPACITOR_NAMES:
            raise BuildError(f"{path.name}: capacitor {name!r} is not one of {', '.join(CAPACITOR_NAMES)}")
        low = figure(path, f"capacitor.{name}.side_min_um", entry.get("side_min_um"))
        high = figure(path, f"capacitor.{name}.side_max_um", entry.get("side_max_um"))
        if not low < high:
            raise BuildError(f"{path.name}: capacitor.{name} has an empty side range {low} to {high} um")
        ranges[name] = (low, high)

    # Check each pair
    pairs = data.get("pair")
    if not isinstance(pairs, list) or not pairs:
        raise BuildError(f"{path.name} has no [[pair]] entries")
    seen = set()
    for number, entry in enumerate(pairs, 1):
        where = f"{path.name}: pair {number}"
        nets = entry.get("nets")
        if not isinstance(nets, list) or len(nets) != 2 or not all(isinstance(net, str) for net in nets):
            raise BuildError(f"{where}: nets must name two nets, not {nets!r}")
        for net in nets:
            if net not in KNOWN_NETS:
                raise BuildError(f"{where}: net {net!r} is not a net of the lowpass topology")
        if nets[0] == nets[1]:
            raise BuildError(f"{where}: names {nets[0]} twice")
        if tuple(nets) != order(*nets):
            raise BuildError(f"{where}: nets {nets} must be in the order {list(order(*nets))}")
        if tuple(nets) in seen:
            raise BuildError(f"{where}: {nets[0]} to {nets[1]} is listed twice")
        seen.add(tuple(nets))
        extra = sorted(set(entry) - {"nets", "fixed_ff", "capacitor", "linear_ff_per_um",
                                     "square_ff_per_um2", "basis"})
        if extra:
            raise BuildError(f"{where}: unknown keys {', '.join(extra)}")
        figure(path, f"pair {number} ({nets[0]}, {nets[1]}) fixed_ff", entry.get("fixed_ff"))
        capacitor = entry.get("capacitor")
        terms = [key for key in ("linear_ff_per_um", "square_ff_per_um2") if key in entry]
        if capacitor is None and terms:
            raise BuildError(f"{where}: {', '.join(terms)} needs a capacitor whose side it follows")
        if capacitor is not None:
            if capacitor not in CAPACITOR_NAMES:
                raise BuildError(f"{where}: capacitor {capacitor!r} is not one of {', '.join(CAPACITOR_NAMES)}")
            if capacitor not in ranges:
                raise BuildError(f"{where}: capacitor {capacitor} has no [capacitor.{capacitor}] side range")
            for key in terms:
                figure(path, f"pair {number} ({nets[0]}, {nets[1]}) {key}", entry[key])
        if not isinstance(entry.get("basis"), str) or not entry["basis"].strip():
            raise BuildError(f"{where}: basis must say where the figure comes from")
    return data


def figure(path, label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise BuildError(f"{path.name}: {label} must be a finite figure of 0 or more, not {value!r}")
    return float(value)


def capacitances(table, sizes):
    """{(net, net): F} of every pair at the capacitor sides of sizes."""
    ranges = {name: (entry["side_min_um"], entry["side_max_um"])
              for name, entry in table.get("capacitor", {}).items()}
    sides = {}
    for name, (low, high) in ranges.items():
        try:
            entry = sizes["capacitor"][name]
            width, length = entry["w"], entry["l"]
        except (KeyError, TypeError):
            raise BuildError(f"the sizes have no side for {name}") from None
        if width != length:
            raise BuildError(f"{name} is {width} by {length} um, but its plate terms are fitted to square units")
        if not low <= width <= high:
            raise BuildError(f"{name} unit of {width} um is outside the fitted sides {low} to {high} um")
        sides[name] = width

    found = {}
    for entry in table["pair"]:
        value = entry["fixed_ff"]
        if "capacitor" in entry:
            side = sides[entry["capacitor"]]
            value += entry.get("linear_ff_per_um", 0.0) * side + entry.get("square_ff_per_um2", 0.0) * side ** 2
        found[tuple(entry["nets"])] = value * 1e-15
    return found


# Kit figures
def tech_file():
    path = magic.magicrc().parent / f"{os.environ.get('PDK', 'sky130A')}.tech"
    if not path.is_file():
        raise BuildError(f"Magic's tech file is missing: {path}")
    return path


def nominal_caps(path):
    """{(keyword, types, plane, ...): (aF value, line)} of the extract section's nominal style.

    A variants line opens a block. A block whose list holds () or * is read by the default
    ngspice style that the extraction runs.
    """
    found = {}
    inside = active = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            active = True
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "()" in names or "*" in names
            continue
        if active and words[0] in ("defaultareacap", "defaultperimeter", "areacap", "perimc") \
                and len(words) >= 3:
            try:
                found[tuple(words[:-1])] = (float(words[-1]), number)
            except ValueError:
                raise BuildError(f"{path.name} line {number} cannot be read: {line.strip()}") from None
    if not found:
        raise BuildError(f"{path.name} has no area or perimeter capacitance in its extract section")
    return found


def wire_figure(caps, path, metal):
    """Capacitance to substrate of a minimum-width wire in aF/um, and the lines it comes from."""
    plane = {"met1": "metal1", "met2": "metal2"}[metal]
    types = {"met1": "allm1", "met2": "allm2"}[metal]
    try:
        area, area_line = caps[("defaultareacap", types, plane)]
        edge, edge_line = caps[("defaultperimeter", types, plane)]
    except KeyError:
        raise BuildError(f"{path.name} gives no defaultareacap and defaultperimeter for {types}") from None
    width = ROUTE_WIDTH[metal]
    return area * width + 2 * edge, (area, area_line, edge, edge_line, width)


def check_no_diffusion_caps(caps, path):
    """Refuse a tech file whose nominal extraction counts diffusion area or edge capacitance."""
    diffusion = [(key, line) for key, (_, line) in caps.items() if "active" in key[1] or "diff" in key[1]]
    if diffusion:
        lines = ", ".join(f"{' '.join(key)} (line {line})" for key, line in diffusion)
        raise BuildError(f"{path.name} extracts diffusion capacitance ({lines}), which the schematic's "
                         f"junction areas already hold")


def commented_diffusion_lines(path):
    """Lines of the tech file that leave n-diffusion area and edge capacitance out as comments."""
    pattern = re.compile(r"^\s*#\s*default(areacap|perimeter)\s+allnactivenonfet\s")
    lines = [number for number, line in enumerate(path.read_text().splitlines(), 1) if pattern.match(line)]
    if not lines:
        raise BuildError(f"{path.name} has no commented n-diffusion capacitance lines, so the junction "
                         f"finding must be checked again")
    return lines[:2]


def junction_area_cap():
    """cjs of nfet_01v8_lvt at tt in fF/um2, the same in every bin of the kit's model."""
    path = (spice.pdk_root() / os.environ.get("PDK", "sky130A") / "libs.ref"
            / "sky130_fd_pr" / "spice" / "sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice")
    if not path.is_file():
        raise BuildError(f"the nfet_01v8_lvt model is missing: {path}")
    values = set(re.findall(r"^\+\s*cjs\s*=\s*([0-9.eE+-]+)", path.read_text(), re.MULTILINE))
    if len(values) != 1:
        raise BuildError(f"{path.name} gives {len(values)} values of cjs, expected one")
    return float(values.pop()) * 1e3


# Extraction
def extract(gds, cell, folder, magic_program="magic", timeout=300):
    """Run Magic's extraction of one cell in folder and return the path of its netlist."""
    if shutil.which(magic_program) is None:
        raise BuildError(f"magic is not on PATH, so {cell} cannot be extracted")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copyfile(gds, folder / f"{cell}.gds")
    (folder / "extract.tcl").write_text(EXTRACT_SCRIPT.format(gds=f"{cell}.gds", cell=cell))
    command = [magic_program, "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), "extract.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BuildError(f"magic took over {timeout} s to extract {cell} in {folder}") from None
    log = folder / "magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BuildError(f"magic exited {result.returncode} extracting {cell} (log {log})")
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise BuildError(f"magic wrote no netlist for {cell}: {netlist} is missing (log {log})")
    return netlist


def substrate_name(ext):
    if not Path(ext).is_file():
        raise BuildError(f"magic wrote no extraction file {ext}")
    for line in Path(ext).read_text().splitlines():
        if line.startswith("substrate "):
            return line.split()[1].strip('"')
    raise BuildError(f"{ext} names no substrate node")


def parse_netlist(path, part, substrate, rename=None):
    """Read the C and X lines of an ext2spice netlist, the substrate node as VSS."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(SPICE_HEADER):
        raise BuildError(f"{path} is not an ext2spice netlist (first line {lines[:1]})")
    rename = dict(rename or {})
    rename[substrate] = GROUND

    def net(name):
        return rename.get(name, name)

    caps, devices = {}, []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        found = CAP_LINE.match(text)
        if found:
            first, second = net(found.group(1)), net(found.group(2))
            value = float(found.group(3)) * SCALE[found.group(4)]
            if first == second:
                raise BuildError(f"{path} line {number} joins {first} to itself: {text}")
            key = order(first, second)
            caps[key] = caps.get(key, 0.0) + value
            continue
        found = DEVICE_LINE.match(text)
        if found:
            params = {}
            for item in found.group(3).split():
                key, value = item.split("=", 1)
                params[key] = float(value)
            devices.append((found.group(2), [net(name) for name in found.group(1).split()], params))
            continue
        raise BuildError(f"{path} line {number} cannot be parsed: {text}")
    if not devices:
        raise BuildError(f"{path} holds no device, so {part} was not extracted")
    return Extraction(part, caps, devices)


def extract_cell(cell, work, expected_nets, expected_devices):
    folder = Path(work) / cell.name

    # Flatten the part first because Magic's hierarchical extraction corrects the overlap of a
    # parent's shapes with a device cell's only roughly, and its figures then jump between sides
    cell.top.flatten(-1, True)
    gds = write_gds(cell, Path(work) / "gds" / f"{cell.name}.gds")
    netlist = extract(gds, cell.name, folder)
    result = parse_netlist(netlist, cell.name, substrate_name(folder / f"{cell.name}.ext"))
    nets = {name for key in result.caps for name in key} | {name for _, names, _ in result.devices
                                                             for name in names}
    unknown = sorted(nets - set(expected_nets))
    if unknown:
        raise BuildError(f"{cell.name}: the extraction has nets {', '.join(unknown)} that the part "
                         f"does not label ({netlist})")
    if len(result.devices) != expected_devices:
        raise BuildError(f"{cell.name}: {len(result.devices)} devices extracted, {expected_devices} drawn")
    return result


# Parts
def device_size(sizes, name):
    entry = sizes["device"][name]
    if entry["count"] != 1:
        raise BuildError(f"{name} has a count of {entry['count']}, but its part is drawn as one device")
    return float(entry["w"]), float(entry["l"])


def row_of(tech, name, units, folder, w, l):
    """A ring of one row of nfet units with a dummy at each end, units as (gate, left, right)."""
    nets = []
    for unit in units:
        nets += [net for net in unit if net != GROUND and net not in nets]

    def unit(index, flipped, rail):
        gate, left, right = units[index]
        return {"gate": gate, "left": right if flipped else left, "right": left if flipped else right}

    rows = [list(range(len(units)))]
    return row_cell(tech, name, "nfet_01v8_lvt", w, l, rows, True, "p", folder, GROUND, nets, unit)


def loop_pair(tech, sizes, name, devices, folder):
    first, second = devices
    rows = {row[0]: row for row in topology.TRANSISTORS}
    for device in devices:
        w, l = device_size(sizes, device)
        if LOOP_UNIT_WIDTH * LOOP_UNITS != w or l != 1.0:
            raise BuildError(f"{device} is {w}/{l} in the sizes, not the {LOOP_UNITS} units of "
                             f"{LOOP_UNIT_WIDTH:g}/1 that its part draws")
    if rows[first][4] != rows[second][4]:
        raise BuildError(f"{first} and {second} share no source")
    nets = (rows[first][2], rows[second][2], rows[first][3], rows[second][3], rows[first][4])
    return matched_pair(tech, name, w=LOOP_UNIT_WIDTH, l=1.0, units=LOOP_UNITS, pattern=LOOP_PATTERN,
                        dummies=True, ring="p", device_folder=folder, nets=nets)


def single(tech, sizes, device, folder):
    _, _, drain, gate, source, *_ = {row[0]: row for row in topology.TRANSISTORS}[device]
    w, l = device_size(sizes, device)
    return row_of(tech, device, [(gate, source, drain)], folder, w, l)


def cascode_pair(tech, sizes, name, devices, folder):
    rows = {row[0]: row for row in topology.TRANSISTORS}
    (w, l), other = (device_size(sizes, device) for device in devices)
    if other != (w, l):
        raise BuildError(f"{' and '.join(devices)} differ in size ({w}/{l} and {other[0]}/{other[1]})")
    units = [(rows[device][3], rows[device][4], rows[device][2]) for device in devices]
    return row_of(tech, name, units, folder, w, l)


def mos_parts(tech, sizes, folder):
    """Name, cell and topology devices of every transistor part, in drawing order."""
    return [
        ("M1_M4", loop_pair(tech, sizes, "M1_M4", ("M1", "M4"), folder), ("M1", "M4")),
        ("M2_M3", loop_pair(tech, sizes, "M2_M3", ("M2", "M3"), folder), ("M2", "M3")),
        ("M5", single(tech, sizes, "M5", folder), ("M5",)),
        ("M6", single(tech, sizes, "M6", folder), ("M6",)),
        ("M7", single(tech, sizes, "M7", folder), ("M7",)),
        ("MC1_MC4", cascode_pair(tech, sizes, "MC1_MC4", ("MC1", "MC4"), folder), ("MC1", "MC4")),
        ("MC2_MC3", cascode_pair(tech, sizes, "MC2_MC3", ("MC2", "MC3"), folder), ("MC2", "MC3")),
        ("MB1", single(tech, sizes, "MB1", folder), ("MB1",)),
        ("MB2", single(tech, sizes, "MB2", folder), ("MB2",)),
    ]


def schematic_junctions(sizes, devices):
    """Drain and source area in um2 of each net, as topology.JUNCTIONS gives it for nf = 1."""
    rows = {row[0]: row for row in topology.TRANSISTORS}
    areas = {}
    for device in devices:
        _, _, drain, _, source, *_ = rows[device]
        w = sizes["device"][device]["w"]
        for net in (drain, source):
            areas[net] = areas.get(net, 0.0) + w * 0.29
    return areas


def layout_junctions(result):
    """Drain and source area in um2 of each net, as Magic writes it on the device lines."""
    areas = {}
    for _, (drain, _, source, _), params in result.devices:
        for net, key in ((drain, "ad"), (source, "as")):
            areas[net] = areas.get(net, 0.0) + params.get(key, 0.0)
    return areas


def check_junctions(part, sizes, devices, result):
    drawn = layout_junctions(result)
    wanted = schematic_junctions(sizes, devices)
    for net in sorted(set(drawn) | set(wanted)):
        if net == GROUND:
            continue
        layout, schematic = drawn.get(net, 0.0), wanted.get(net, 0.0)
        if abs(layout - schematic) > JUNCTION_TOLERANCE * max(schematic, 1e-9):
            raise BuildError(f"{part}: {net} has {layout:.4g} um2 of diffusion in the layout but "
                             f"{schematic:.4g} um2 in the schematic's junctions")
    return drawn


# MiM fits
def mim_cells(tech, name, side, folder):
    """The one-unit array of a capacitor at a side, and its top and bottom nets as drawn.

    A bottom plate on VSS is drawn under the name of BOTTOM_ON_GROUND, because Magic keeps the
    substrate a node of its own, and the caller folds it into VSS.
    """
    _, top, bottom = {row[0]: row for row in topology.CAPACITORS}[name]
    drawn = BOTTOM_ON_GROUND if bottom == GROUND else bottom
    label = f"{name}_w{side:.2f}".replace(".", "p")
    array = mim_array(tech, label, unit=side, rows=1, columns=1, nets=(top, drawn),
                      device_folder=folder)
    return array, (top, drawn)


def fold_ground(caps, name):
    """caps with the net name folded into VSS, and the capacitance between the two dropped."""
    folded = {}
    for (first, second), value in caps.items():
        first, second = (GROUND if net == name else net for net in (first, second))
        if first != second:
            key = order(first, second)
            folded[key] = folded.get(key, 0.0) + value
    return folded


def bare_device(tech, side, folder, work):
    """Plate-to-plate capacitance in fF that Magic gives the kit's own device cell at a side."""
    cell = Cell(tech, "bare", folder)
    _, _, device_cell = cell.device_cell(tech.mim_device, w=side, l=side, nx=1, ny=1)
    gds = Path(folder) / f"{device_cell.name}.gds"
    netlist = extract(gds, device_cell.name, Path(work) / f"device_w{side:.2f}".replace(".", "p"))
    result = parse_netlist(netlist, device_cell.name,
                           substrate_name(netlist.with_suffix(".ext")))
    if len(result.devices) != 1:
        raise BuildError(f"{netlist}: {len(result.devices)} devices in the bare MiM cell, expected 1")
    top, bottom = result.devices[0][1][:2]
    value = result.caps.get(order(top, bottom))
    if value is None:
        raise BuildError(f"{netlist} gives no capacitance between the plates of the bare MiM cell")
    return value


def fit(sides, values):
    """Least squares of a + b side + c side^2 with no coefficient under zero, and the worst miss."""
    sides = numpy.asarray(sides, dtype=float)
    values = numpy.asarray(values, dtype=float)
    matrix = numpy.column_stack([numpy.ones_like(sides), sides, sides ** 2])
    coefficients, _ = nnls(matrix, values)
    misses = matrix @ coefficients - values
    return tuple(float(value) for value in coefficients), float(numpy.max(numpy.abs(misses)))


def mim_terms(tech, work, folder):
    """Fitted plate terms of CE and CS: {capacitor: {pair: (a, b, c)}}."""
    own = {side: bare_device(tech, side, folder, work) for side in FIT_SIDES}
    terms = {}
    for name in CAPACITOR_NAMES:
        samples = {}
        for side in FIT_SIDES:
            cell, (top, bottom) = mim_cells(tech, name, side, folder)
            result = extract_cell(cell, work, (top, bottom, GROUND), 1)
            caps = dict(result.caps)
            if bottom == BOTTOM_ON_GROUND:
                caps, bottom = fold_ground(caps, bottom), GROUND

            # Take off the bare device's own plate coupling, which the model already holds
            # because it was fitted to the device as drawn
            plates = order(top, bottom)
            caps[plates] = caps.get(plates, 0.0) - own[side]
            if caps[plates] < 0:
                raise BuildError(f"{cell.name}: the array holds less plate coupling than the bare device")
            for key, value in caps.items():
                samples.setdefault(key, []).append(value)
            print(f"parasitics: {name} at {side:5.2f} um: " + ", ".join(
                f"{a}-{b} {value:.3f} fF" for (a, b), value in sorted(caps.items()))
                + f" (bare device's plates {own[side]:.3f} fF removed)", flush=True)

        # Fit each pair over the sides
        terms[name] = {}
        for key, values in sorted(samples.items()):
            if len(values) != len(FIT_SIDES):
                raise BuildError(f"{name}: {key[0]}-{key[1]} is missing at some sides")
            coefficients, miss = fit(FIT_SIDES, values)
            limit = FIT_TOLERANCE_FF + FIT_TOLERANCE_SHARE * max(values)
            print(f"parasitics: {name} {key[0]}-{key[1]}: {coefficients[0]:.4f} + {coefficients[1]:.5f} side "
                  f"+ {coefficients[2]:.6f} side^2 fF, worst miss {miss:.4f} fF", flush=True)
            if miss > limit:
                raise BuildError(f"{name}: {key[0]}-{key[1]} misses the extraction by {miss:.3f} fF "
                                 f"(limit {limit:.3f} fF), so a + b side + c side^2 does not fit")
            terms[name][key] = coefficients
    return terms


# Table building
def route_terms(tech_path):
    caps = nominal_caps(tech_path)
    check_no_diffusion_caps(caps, tech_path)
    figures = {metal: wire_figure(caps, tech_path, metal) for metal in ("met2", "met1")}
    terms = {}
    for net, (met2, met1, reason) in ROUTES.items():
        value = (met2 * figures["met2"][0] + met1 * figures["met1"][0]) * 1e-3
        terms[net] = (value, met2, met1, reason)
    return terms, figures


def route_basis(figures, tech_path, met2, met1, reason):
    parts = []
    for metal, length in (("met2", met2), ("met1", met1)):
        per_length, (area, area_line, edge, edge_line, width) = figures[metal]
        parts.append(f"{length:g} um of {metal} at {width:g} um, {per_length:.2f} aF/um from "
                     f"{area:g} aF/um2 and 2 x {edge:g} aF/um ({tech_path.name} lines {area_line} and "
                     f"{edge_line})")
    return f"route allowance, {reason}: " + " and ".join(parts)


def build_table(sizes, work):
    work = Path(work)
    folder = work / "devices"
    tech = sky130.Technology()
    tech_path = tech_file()
    cjs = junction_area_cap()
    entries, left_out = {}, {}
    lines = commented_diffusion_lines(tech_path)
    findings = [f"Magic's nominal extract style has no diffusion capacitance ({tech_path.name} lines "
                f"{', '.join(str(number) for number in lines)} are comments), so the schematic keeps every "
                f"junction. At cjs = {cjs:.3f} fF/um2 of nfet_01v8_lvt:"]

    def add(key, part, value=0.0, capacitor=None, linear=0.0, square=0.0, note=""):
        if not set(key) & set(LOOP_NETS):
            left_out.setdefault(key, []).append(part)
            return
        entry = entries.setdefault(key, {"fixed": 0.0, "capacitor": None, "linear": 0.0, "square": 0.0,
                                         "basis": []})
        if capacitor is not None:
            if entry["capacitor"] not in (None, capacitor):
                raise BuildError(f"{key[0]}-{key[1]} follows both {entry['capacitor']} and {capacitor}")
            entry["capacitor"] = capacitor
            entry["linear"] += linear
            entry["square"] += square
        entry["fixed"] += value
        entry["basis"].append(f"{part}{note}")

    # Extract the transistor parts
    print(f"parasitics: junction check, cjs of nfet_01v8_lvt {cjs:.4f} fF/um2", flush=True)
    for name, cell, devices in mos_parts(tech, sizes, folder):
        nets = set(cell.ports) | {GROUND}
        units = sum(1 for _ in cell.top.each_inst())
        result = extract_cell(cell, work, nets, units)
        areas = check_junctions(name, sizes, devices, result)
        print(f"parasitics: {name} ({', '.join(devices)}, pattern {cell.pattern}): " + ", ".join(
            f"{a}-{b} {value:.2f} fF" for (a, b), value in sorted(result.caps.items())), flush=True)
        for key, value in sorted(result.caps.items()):
            note = f" {value:.2f} fF (Magic)"
            if GROUND in key and areas.get(key[0], 0.0) > 0:
                net = key[0]
                junction = areas[net] * cjs
                note = f" {value:.2f} fF (Magic, no diffusion term, {areas[net]:.4g} um2 left to the schematic)"

                # Hold the loop sources against their own diffusion, which outweighs their wiring
                if name in ("M1_M4", "M2_M3") and net in ("s", "e"):
                    if value >= junction:
                        raise BuildError(f"{name}: {net} has {value:.2f} fF to substrate, no less than the "
                                         f"{junction:.2f} fF of its own diffusion, so Magic may count it")
                    findings.append(f"{name} gives {net} {value:.2f} fF to substrate, while its {areas[net]:.4g} "
                                    f"um2 of diffusion alone would give {junction:.1f} fF at zero bias.")
            add(key, name, value, note=note)

    # Fit the capacitor plates
    plates = {name: order(top, bottom) for name, top, bottom in topology.CAPACITORS}
    for capacitor, pairs in mim_terms(tech, work, folder).items():
        for key, (a, b, c) in pairs.items():
            own = " less the bare kit device's own plate coupling, which the MiM model holds" \
                if key == plates[capacitor] else ""
            add(key, f"{capacitor} plates", a, capacitor, b, c,
                f" fitted at {FIT_SIDES[0]:g} to {FIT_SIDES[-1]:g} um ({a:.3f} + {b:.4f} side + "
                f"{c:.5f} side^2 fF){own}")

    # Allow for the routes
    routes, figures = route_terms(tech_path)
    for net, (value, met2, met1, reason) in routes.items():
        add(order(net, GROUND), route_basis(figures, tech_path, met2, met1, reason), value,
            note=f", {value:.2f} fF")

    # Drop the pairs that round to nothing
    for key in [key for key, entry in entries.items() if not entry["capacitor"] and entry["fixed"] < 0.005]:
        left_out[key] = entries.pop(key)["basis"]
    print("parasitics: left out, no follower-loop net or under 0.005 fF: " + ", ".join(
        f"{a}-{b}" for a, b in sorted(left_out, key=pair_key)), flush=True)
    findings.append("The MiM plate pairs exclude what Magic gives between the plates of the kit's bare "
                    "device cell at the same side, because the device's model holds it.")
    findings.append("CB2 is not drawn, so the fringe of its top plate on vb2 is left out beside its own "
                    "capacitance to VSS.")
    return entries, findings


def table_text(entries, findings):
    lines = [
        "# Generated by designs/lowpass/parasitics.py, do not edit. Rerun the generator instead.",
        "# Capacitance in fF that the layout adds to the nets of the follower loops, VSS standing",
        "# for ground. Diffusion junctions and MiM plate-to-plate capacitance are left out because",
        "# the schematic's devices already hold them.",
    ]
    lines += [f"# {line}" for line in textwrap.wrap(" ".join(findings), 94)] + [""]
    for name in CAPACITOR_NAMES:
        lines += [f"[capacitor.{name}]", f"side_min_um = {FIT_SIDES[0]:.2f}", f"side_max_um = {FIT_SIDES[-1]:.2f}",
                  f"sides_um = [{', '.join(f'{side:.2f}' for side in FIT_SIDES)}]", ""]
    for key in sorted(entries, key=pair_key):
        entry = entries[key]
        lines += ["[[pair]]", f"nets = {json.dumps(list(key))}", f"fixed_ff = {entry['fixed']:.2f}"]
        if entry["capacitor"]:
            lines += [f"capacitor = \"{entry['capacitor']}\"", f"linear_ff_per_um = {entry['linear']:.4f}",
                      f"square_ff_per_um2 = {entry['square']:.5f}"]
        lines += [f"basis = {json.dumps('; '.join(entry['basis']))}", ""]
    return "\n".join(lines)


def report(table, sizes):
    values = capacitances(table, sizes)
    print(f"parasitics: {'pair':<14} {'fF':>8}  at the committed sizes", flush=True)
    for (first, second), value in values.items():
        print(f"parasitics: {first + '-' + second:<14} {value * 1e15:8.2f}", flush=True)
    print(f"parasitics: {'net':<6} {'to VSS fF':>10} {'with coupling fF':>17}", flush=True)
    for net in LOOP_NETS:
        ground = sum(value for key, value in values.items() if net in key and GROUND in key)
        total = sum(value for key, value in values.items() if net in key)
        print(f"parasitics: {net:<6} {ground * 1e15:10.2f} {total * 1e15:17.2f}", flush=True)


def generate(out=TABLE, work=WORK, sizes_path=topology.SIZES):
    start = time.monotonic()
    sizes = topology.load(sizes_path)
    entries, findings = build_table(sizes, work)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(table_text(entries, findings))
    table = load(partial)
    partial.replace(out)
    report(table, sizes)
    print(f"parasitics: wrote {out} ({len(entries)} pairs) in {time.monotonic() - start:.1f} s", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the follower loops' layout capacitance")
    parser.add_argument("--out", default=str(TABLE), help="table to write")
    parser.add_argument("--work", default=str(WORK), help="folder of the drawings and extractions")
    args = parser.parse_args(argv)
    try:
        generate(Path(args.out), Path(args.work))
    except (BuildError, ParameterError) as error:
        print(f"parasitics: refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
