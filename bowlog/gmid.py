# gm/ID tables of the low-Vt devices

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import spice
from .errors import BuildError

HERE = Path(__file__).resolve().parent
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
WIDTH = 4.0
DRAIN = 0.5
GATE_START, GATE_STOP, GATE_STEP = 0.05, 0.9, 0.01
COLUMNS = ("corner", "l_um", "vgs", "id", "id_per_wl", "gm_id", "n", "cgg_per_area", "gds_id")
QUANTITIES = COLUMNS[2:]
OPERATING = ("id", "gm", "gmbs", "gds", "cgg")
LEAST_POINTS = 8
WORKERS = 3

DECK = """\
* gm/ID sweep of {device}, W {width:g} um, L {length:g} um, {corner}
{header}
Vrail rail 0 {rail}
Xm1 drain gate rail rail sky130_fd_pr__{device} w={width:g} l={length:g} nf=1
{gate_source}
{drain_source}
.control
save {vectors}
dc Vgate {start:g} {stop:g} {step:g}
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sweep.txt {vectors}
.endc
.end
"""


def instance(device):
    return f"@m.xm1.msky130_fd_pr__{device}"


def sweep_points():
    count = round((GATE_STOP - GATE_START) / GATE_STEP) + 1
    return np.round(GATE_START + GATE_STEP * np.arange(count), 6)


def deck(device, corner, length):
    vectors = " ".join(f"{instance(device)}[{name}]" for name in OPERATING)

    # Drive the pfet from its source at VDD, so that both devices sweep positive magnitudes
    if device.startswith("pfet"):
        rail, gate, drain = "{vdd}", f"Vgate rail gate {GATE_START:g}", f"Vdrain rail drain {DRAIN:g}"
    else:
        rail, gate, drain = "0", f"Vgate gate rail {GATE_START:g}", f"Vdrain drain rail {DRAIN:g}"
    return DECK.format(device=device, width=WIDTH, length=length, corner=corner.name,
                       header=spice.header(corner).rstrip("\n"), rail=rail, gate_source=gate,
                       drain_source=drain, vectors=vectors, start=GATE_START, stop=GATE_STOP,
                       step=GATE_STEP)


def simulate(device, corner, length, folder):
    """Sweep one device and return its rows, in the table's columns."""
    folder = Path(folder)
    result = folder / "sweep.txt"
    if result.exists():
        result.unlink()
    spice.run(deck(device, corner, length), folder, name="sweep", init=spice.INIT)

    # Check that the sign-off start-up file was read
    log = (folder / "sweep.log").read_text()
    if "Compatibility modes selected: hs a" not in log:
        raise BuildError(f"ngspice did not read {folder / '.spiceinit'} (no HSPICE mode in {folder / 'sweep.log'})")

    # Read the sweep and check its shape
    if not result.is_file():
        raise BuildError(f"ngspice wrote no sweep: {result} is missing")
    lines = result.read_text().splitlines()
    names = lines[0].split() if lines else []
    expected = [f"{instance(device)}[{name}]" for name in OPERATING]
    if names[1:] != expected:
        raise BuildError(f"{result}:1: the columns are {names[1:]}, not {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BuildError(f"{result}: a number cannot be read ({error})") from None
    gates = sweep_points()
    if data.shape != (len(gates), len(OPERATING) + 1) or not np.all(np.isfinite(data)):
        raise BuildError(f"{result}: expected {len(gates)} finite rows of {len(OPERATING) + 1} values, "
                         f"found shape {data.shape}")
    if np.max(np.abs(data[:, 0] - gates)) > 1e-6:
        raise BuildError(f"{result}: the swept gate voltages are not {GATE_START:g} to {GATE_STOP:g} V "
                         f"in {GATE_STEP * 1000:g} mV steps")

    # Derive the table's quantities
    current, gm, gmbs, gds, cgg = (np.abs(data[:, column]) for column in range(1, 6))
    if np.any(current <= 0) or np.any(gm <= 0):
        raise BuildError(f"{result}: a drain current or gm is zero")
    rows = []
    for index, gate in enumerate(gates):
        rows.append((corner.name, length, gate, current[index], current[index] * length / WIDTH,
                     gm[index] / current[index], 1 + gmbs[index] / gm[index],
                     cgg[index] / (WIDTH * length), gds[index] / current[index]))
    return rows


def format_row(row):
    corner, length, *numbers = row
    return ",".join([corner, f"{length:g}"] + [f"{value:.6g}" for value in numbers])


def weak_inversion_check(rows, corner):
    """Slope factor from the model against 1/(U_T gm/ID), at the lowest gate voltage."""
    gm_id, slope = rows[0][5], rows[0][6]
    return slope, 1 / (corner.thermal_voltage * gm_id)


def pdk_release():
    info = spice.model_root().parents[1] / ".config" / "nodeinfo.json"
    if not info.is_file():
        return "release unknown"
    data = json.loads(info.read_text())
    release = data.get("build", {}).get("open_pdks", "unknown")
    primitives = data.get("primitive", {}).get("sky130_fd_pr", "unknown")
    return f"open_pdks {release}, sky130_fd_pr {primitives[:12]}"


def simulator_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                                stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BuildError(f"ngspice -v did not run: {error}") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise BuildError("ngspice -v printed no version")
    return match.group(0)


def file_header(device, corners, command):
    root = spice.model_root()
    try:
        models = root.relative_to(spice.pdk_root())
    except ValueError:
        models = root
    source = "VDD" if device.startswith("pfet") else "0 V"
    lines = [
        f"# gm/ID table of sky130_fd_pr__{device}, generated by bowlog/gmid.py. Do not edit.",
        f"# Regenerate with: {command}",
        f"# Bias: W {WIDTH:g} um, nf 1, |VDS| {DRAIN:g} V, source and bulk at {source}, "
        f"|VGS| from {GATE_START:g} to {GATE_STOP:g} V in {GATE_STEP * 1000:g} mV steps (ngspice dc sweep).",
        f"# Models: {models} ({pdk_release()}), included as bowlog.spice.header writes them.",
        f"# Simulator: {simulator_version()}, started with the sign-off tool's lines (bowlog.spice.INIT).",
    ]
    for corner in corners:
        lines.append(f"# Corner {corner.name}: process {corner.process}, VDD {corner.vdd:g} V, "
                     f"{corner.temp:g} C, continuous/models_fet.spice, "
                     f"continuous/parameters_fet_{corner.process}.spice, corners/{corner.process}.spice")
    lines += [
        "# Units: vgs V, id A, id_per_wl A, gm_id 1/V, n 1, cgg_per_area F/um2, gds_id 1/V.",
        "# vgs and id are magnitudes. n is 1 + gmbs/gm. cgg is the intrinsic gate capacitance without overlaps.",
    ]
    return lines


def generate(out, build, devices=DEVICES, corner_names=None, lengths=LENGTHS, command=None, workers=WORKERS):
    """Sweep every device, corner and length and write one table a device. Returns the paths written."""
    out, build = Path(out), Path(build)
    corners = spice.corners()
    if corner_names:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in corner_names if name not in known]
        if unknown:
            raise BuildError(f"unknown corner {unknown[0]!r} (allowed: {', '.join(known)})")
        corners = [corner for corner in corners if corner.name in corner_names]
    for device in devices:
        if device not in DEVICES:
            raise BuildError(f"unknown device {device!r} (allowed: {', '.join(DEVICES)})")
    lengths = sorted(float(length) for length in lengths)
    command = command or f"python -m bowlog.gmid --out {out}"

    # Sweep every device, corner and length, a few ngspice runs at a time
    jobs = [(device, corner, length) for device in devices for corner in corners for length in lengths]

    def sweep(job):
        device, corner, length = job
        rows = simulate(device, corner, length, build / device / corner.name / f"l{length:g}")
        slope, weak = weak_inversion_check(rows, corner)
        print(f"gmid: {device} {corner.name} L {length:g} um: {len(rows)} points, "
              f"n {slope:.3f}, 1/(U_T gm/ID) {weak:.3f} at {rows[0][2]:g} V", flush=True)
        return rows

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(sweep, jobs)))

    # Write one table a device
    written = []
    out.mkdir(parents=True, exist_ok=True)
    for device in devices:
        lines = file_header(device, corners, command) + [",".join(COLUMNS)]
        for corner in corners:
            for length in lengths:
                lines += [format_row(row) for row in results[(device, corner, length)]]
        path = out / f"gmid_{device}.csv"
        path.write_text("\n".join(lines) + "\n")
        print(f"gmid: wrote {path} ({len(lines)} lines)", flush=True)
        written.append(path)
    return written


@dataclass(frozen=True)
class InversionPoint:
    vgs: float
    gm_id: float
    n: float
    cgg: float


class Table:
    """One device's gm/ID table, by corner and length."""

    def __init__(self, device, path, curves):
        self.device = device
        self.path = path
        self.curves = curves

    @classmethod
    def load(cls, device, folder=HERE):
        if device not in DEVICES:
            raise BuildError(f"unknown device {device!r} (allowed: {', '.join(DEVICES)})")
        return cls.read(Path(folder) / f"gmid_{device}.csv", device)

    @classmethod
    def read(cls, path, device):
        path = Path(path)
        if not path.is_file():
            raise BuildError(f"the gm/ID table is missing: {path} (run python -m bowlog.gmid --out bowlog)")
        expected = [corner.name for corner in spice.corners()]

        # Find the column line after the comments
        lines = path.read_text().splitlines()
        number = 0
        while number < len(lines) and (lines[number].startswith("#") or not lines[number].strip()):
            number += 1
        if number == len(lines):
            raise BuildError(f"{path}:{max(number, 1)}: the table is empty (no column line)")
        columns = [word.strip() for word in lines[number].split(",")]
        missing = [name for name in COLUMNS if name not in columns]
        if missing:
            raise BuildError(f"{path}:{number + 1}: the column line lacks {', '.join(missing)}")
        places = [columns.index(name) for name in COLUMNS]

        # Read the rows, grouped by corner and length
        groups = {}
        first_line = {}
        for number in range(number + 1, len(lines)):
            line = lines[number]
            if not line.strip() or line.startswith("#"):
                continue
            words = [word.strip() for word in line.split(",")]
            where = f"{path}:{number + 1}"
            if len(words) != len(columns):
                raise BuildError(f"{where}: {len(words)} fields where the column line has {len(columns)}")
            corner = words[places[0]]
            if corner not in expected:
                raise BuildError(f"{where}: corner {corner!r} is not a locked corner ({', '.join(expected)})")
            values = []
            for name, place in zip(COLUMNS[1:], places[1:]):
                try:
                    value = float(words[place])
                except ValueError:
                    raise BuildError(f"{where}: {name} {words[place]!r} is not a number") from None
                if not math.isfinite(value):
                    raise BuildError(f"{where}: {name} {words[place]!r} is not a finite number")
                values.append(value)
            key = (corner, values[0])
            first_line.setdefault(key, number + 1)
            groups.setdefault(key, []).append(values[1:])
        if not groups:
            raise BuildError(f"{path}:{len(lines)}: the table has no rows")
        for corner in expected:
            if not any(key[0] == corner for key in groups):
                raise BuildError(f"{path}:{len(lines)}: corner {corner} has no rows")

        # Check each curve
        curves = {}
        for key, rows in groups.items():
            where = f"{path}:{first_line[key]}"
            if len(rows) < LEAST_POINTS:
                raise BuildError(f"{where}: {key[0]} at L {key[1]:g} um has {len(rows)} points "
                                 f"(at least {LEAST_POINTS} needed)")
            data = np.array(rows)
            if np.any(np.diff(data[:, 0]) <= 0):
                raise BuildError(f"{where}: vgs of {key[0]} at L {key[1]:g} um does not rise from row to row")
            if np.any(data[:, 1:4] <= 0):
                raise BuildError(f"{where}: {key[0]} at L {key[1]:g} um has a current or gm/ID that is not positive")
            curves[key] = {name: data[:, column] for column, name in enumerate(QUANTITIES)}
        return cls(device, path, curves)

    def corners(self):
        return list(dict.fromkeys(key[0] for key in self.curves))

    def lengths(self, corner):
        return sorted(key[1] for key in self.curves if key[0] == corner)

    def curve(self, corner, l_um):
        if corner not in self.corners():
            raise BuildError(f"{self.path}: no corner {corner!r} (has {', '.join(self.corners())})")
        for length in self.lengths(corner):
            if math.isclose(length, l_um, rel_tol=1e-9):
                return self.curves[(corner, length)]
        lengths = ", ".join(f"{length:g}" for length in self.lengths(corner))
        raise BuildError(f"{self.path}: L {l_um:g} um is not tabulated for {self.device} at {corner} "
                         f"(lengths: {lengths} um)")

    def lookup(self, corner, l_um, quantity, gm_id=None, id_per_wl=None):
        """A quantity at one tabulated length, interpolated at a gm/ID or a current density."""
        if quantity not in QUANTITIES:
            raise BuildError(f"unknown quantity {quantity!r} (one of {', '.join(QUANTITIES)})")
        if (gm_id is None) == (id_per_wl is None):
            raise BuildError("give exactly one of gm_id and id_per_wl")
        curve = self.curve(corner, l_um)

        # Take gm/ID from its peak on, where it falls with every step of vgs
        if gm_id is not None:
            axis, value = "gm_id", float(gm_id)
            start = int(np.argmax(curve["gm_id"]))
            span = slice(start, None)
            along = curve["gm_id"][span][::-1]
            target = curve[quantity][span][::-1]
        else:
            axis, value = "id_per_wl", float(id_per_wl)
            along = curve["id_per_wl"]
            target = curve[quantity]
        if np.any(np.diff(along) <= 0):
            raise BuildError(f"{self.path}: {axis} of {corner} at L {l_um:g} um is not monotonic")
        if not along[0] <= value <= along[-1]:
            raise BuildError(f"{axis} {value:g} is outside the table's {along[0]:.6g} to {along[-1]:.6g} "
                             f"for {self.device} at {corner}, L {l_um:g} um")

        # Interpolate currents on a log scale
        if axis == "id_per_wl":
            along, value = np.log(along), math.log(value)
        logarithmic = quantity in ("id", "id_per_wl")
        if logarithmic:
            target = np.log(target)
        result = float(PchipInterpolator(along, target)(value))
        return math.exp(result) if logarithmic else result


def inversion_point(table, corner, l_um, current, w_um):
    """Gate voltage, gm/ID, slope factor and gate capacitance (F) of a W/L device at a drain current (A).

    The tables are drawn at W 4 um, and the kit's models are binned in width, so another width is
    only scaled. At W 8 um and L 4 um the nfet draws 18 to 31 % more than the scaled current at the
    vgs found here, so a sizing at another width must be confirmed by simulation.
    """
    density = current * l_um / w_um
    found = {name: table.lookup(corner, l_um, name, id_per_wl=density)
             for name in ("vgs", "gm_id", "n", "cgg_per_area")}
    return InversionPoint(found["vgs"], found["gm_id"], found["n"], found["cgg_per_area"] * w_um * l_um)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bowlog.gmid", description="Write the gm/ID tables.")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--build", default=str(spice.ROOT / "build" / "gmid"), help="folder for the ngspice runs")
    parser.add_argument("--device", action="append", choices=DEVICES, help="only this device")
    parser.add_argument("--corner", action="append", help="only this corner")
    parser.add_argument("--length", action="append", type=float, help="only this length (um)")
    arguments = parser.parse_args(argv)

    # Name the run's own subset in the tables' header
    command = f"python -m bowlog.gmid --out {arguments.out}"
    for option in ("device", "corner", "length"):
        for value in getattr(arguments, option) or []:
            command += f" --{option} {value:g}" if option == "length" else f" --{option} {value}"
    try:
        generate(arguments.out, arguments.build, arguments.device or DEVICES, arguments.corner,
                 arguments.length or LENGTHS, command)
    except BuildError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
