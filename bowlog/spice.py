# ngspice runs with the PDK models

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import BuildError

ROOT = Path(__file__).resolve().parents[1]
CORNER_FILE = ROOT / "signoff" / "lowpass.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"typical": "typical", "high": "high", "low": "low"}

# Start-up lines of the sign-off tool for sky130, which reads W with nf the HSPICE way
INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

# Number lines of ngspice's print and echo, "name = value"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    @property
    def thermal_voltage(self):
        return 8.617333262e-5 * (self.temp + 273.15)


def corners(path=CORNER_FILE):
    """Read the locked corners of a limits file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"the corner file is missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"the corner file cannot be read: {path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"]), entry.get("res", "typical"),
                                entry.get("cap", "typical")))
        except KeyError as error:
            raise BuildError(f"a corner of {path.name} has no {error.args[0]}") from None
    if not found:
        raise BuildError(f"{path.name} names no corner")
    return found


def corner(name, path=CORNER_FILE):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise BuildError(f"there is no corner {name!r} in {Path(path).name}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set, so the PDK's models cannot be found")
    return Path(root)


def model_root():
    pdk = os.environ.get("PDK", "sky130A")
    folder = pdk_root() / pdk / "libs.tech" / "combined"
    if not folder.is_dir():
        raise BuildError(f"the PDK's combined model folder is missing: {folder}")
    return folder


def header(corner, mismatch=False, seed=1):
    """Model lines for one corner, in the order that signoff writes them."""
    if corner.process not in PROCESSES:
        raise BuildError(f"unknown process {corner.process!r} (one of {', '.join(PROCESSES)})")
    for name, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in RESCAP:
            raise BuildError(f"unknown {name} corner {value!r} (typical, high or low)")
    folder = model_root()
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    continuous = folder / "continuous"
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {folder}/corners/{corner.process}.spice",
        f".include {folder}/corners/{corner.process}/specialized_cells.spice",
        f".include {folder}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
        f".include {folder}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for line in lines:
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise BuildError(f"a model file of the PDK is missing: {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600, ngspice="ngspice", init=None):
    """Run a deck in batch in its own folder and return the printed values.

    With init (lines such as INIT), ngspice starts from a .spiceinit of those lines in the folder.
    """
    if shutil.which(ngspice) is None:
        raise BuildError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    # Keep one thread a run, so that parallel runs share the cores
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Point ngspice at the folder's start-up file, so that none in the home folder is read instead
    if init is not None:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BuildError(f"ngspice ran over {timeout} s on {deck_path}") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BuildError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "could not find a valid modelname" in lowered \
                or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            raise BuildError(f"ngspice reported trouble on {deck_path}: {line.strip()}")
    return values(log)


def values(text):
    """Collect "name = value" lines, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
