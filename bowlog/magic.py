# Magic device generator runner

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

from .errors import BuildError

DRAW_SCRIPT = """\
random seed 1
gds datestamp 0
load {cell}
box 0 0 0 0
set params [sky130::{generator}_defaults]
{settings}
sky130::{generator}_draw $params
select top cell
gds write {gds}
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise BuildError(f"the kit's magicrc is missing: {path}")
    return path


def format_value(value):
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value)


def cell_name(device, params):
    """Name a device cell from its parameters, the same on every run."""
    text = "_".join(f"{key}{format_value(params[key])}" for key in sorted(params))
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    short = f"w{params['w']:.2f}_l{params['l']:.2f}".replace(".", "p")
    return f"{device}_{short}_{digest}"


def generate(rule, params, folder, magic="magic"):
    """Draw one device with Magic's generator and return its GDS path and cell name."""
    folder = Path(folder)
    name = cell_name(rule.name, params)
    gds = folder / f"{name}.gds"
    if gds.is_file() and gds.stat().st_size > 0:
        return gds, name

    if shutil.which(magic) is None:
        raise BuildError(f"magic is not on PATH, so {rule.name} cannot be drawn")
    folder.mkdir(parents=True, exist_ok=True)

    # Draw in a scratch folder so that a failed run leaves no GDS behind
    scratch = folder / f"{name}.run"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    settings = "\n".join(f"dict set params {key} {format_value(params[key])}"
                         for key in sorted(params))
    script = scratch / "draw.tcl"
    script.write_text(DRAW_SCRIPT.format(cell=name, generator=rule.generator,
                                         settings=settings, gds=f"{name}.gds"))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    result = subprocess.run(command, cwd=scratch, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    log = folder / f"{name}.magic.log"
    log.write_text(result.stdout + result.stderr)

    # Keep only a complete GDS
    drawn = scratch / f"{name}.gds"
    if result.returncode != 0 or not drawn.is_file() or drawn.stat().st_size == 0:
        raise BuildError(f"magic wrote no GDS for {rule.name} {params} "
                         f"(exit {result.returncode}, log {log})")
    drawn.replace(gds)
    shutil.rmtree(scratch, ignore_errors=True)
    return gds, name
