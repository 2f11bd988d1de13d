# Schematic netlister

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .errors import BuildError

ROOT = Path(__file__).resolve().parents[1]
GALLERY = ROOT / "designs" / "cells" / "xschem"
LOWPASS = ROOT / "designs" / "lowpass" / "xschem"
FOLDERS = [GALLERY, LOWPASS]
BENCH_PREFIX = "tb_"

# Lines that xschem prints for a schematic it could only partly read
TROUBLE = re.compile(r"symbol .*not found|cannot open|can't open|error", re.IGNORECASE)

# Comment that xschem writes in place of an instance whose symbol it cannot find
MISSING = re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING !!!!", re.MULTILINE)


def schematics(folders):
    """Split the schematics of the folders into cells and testbenches."""
    cells, benches = [], []
    for folder in folders:
        for path in sorted(Path(folder).glob("*.sch")):
            if path.stem.startswith(BENCH_PREFIX):
                benches.append(path)
            elif path.with_suffix(".sym").is_file():
                cells.append(path)
    return cells, benches


def run_xschem(schematic, output, as_cell, xschem="xschem"):
    """Netlist one schematic in batch and return the netlist's text."""
    if shutil.which(xschem) is None:
        raise BuildError(f"xschem is not on PATH, so {schematic.name} cannot be netlisted")
    rcfile = schematic.parent / "xschemrc"
    if not rcfile.is_file():
        raise BuildError(f"the schematic folder has no xschemrc: {rcfile}")

    # Create ~/.xschem, without which xschem exits 1 and writes nothing
    Path(os.path.expanduser("~"), ".xschem").mkdir(parents=True, exist_ok=True)

    output = Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    if output.exists():
        output.unlink()
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory"]
    if as_cell:
        command += ["--tcl", "set top_is_subckt 1"]
    command += ["-o", str(output.parent), "-N", output.name, str(schematic)]
    result = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    messages = result.stdout + result.stderr

    # Refuse a failed, empty or partial netlist
    if result.returncode != 0:
        raise BuildError(f"xschem exited {result.returncode} on {schematic.name}: "
                         f"{messages.strip()[-400:]}")
    trouble = [line for line in messages.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise BuildError(f"xschem reported trouble on {schematic.name}: {trouble[0]}")
    if not output.is_file() or output.stat().st_size == 0:
        raise BuildError(f"xschem wrote no netlist for {schematic.name}")
    text = output.read_text()

    # Refuse instances whose symbols were not found, because xschem exits 0 on them
    missing = MISSING.findall(text)
    if missing:
        listed = ", ".join(f"{instance} ({symbol})" for instance, symbol in missing)
        raise BuildError(f"the netlist of {schematic.name} has instances with missing symbols: {listed}")
    if as_cell and not re.search(rf"^\.subckt {re.escape(schematic.stem)}\b", text, re.MULTILINE):
        raise BuildError(f"the netlist of {schematic.name} has no .subckt {schematic.stem}")
    if not as_cell and not re.search(r"^\.end\b", text, re.MULTILINE | re.IGNORECASE):
        raise BuildError(f"the netlist of {schematic.name} has no .end line")
    return text


def build(out, folders=FOLDERS, xschem="xschem"):
    """Netlist every cell into out/netlist and every testbench into out/benches."""
    out = Path(out).resolve()
    cells, benches = schematics(folders)
    if not cells:
        raise BuildError(f"no cell schematics found in {', '.join(map(str, folders))}")
    written = []

    # Run one xschem at a time, because many at once can exit with no netlist
    for schematic in cells:
        target = out / "netlist" / f"{schematic.stem}.spice"
        run_xschem(schematic, target, as_cell=True, xschem=xschem)
        print(f"netlist: wrote {target}", flush=True)
        written.append(target)
    for schematic in benches:
        target = out / "benches" / f"{schematic.stem}.sp"
        run_xschem(schematic, target, as_cell=False, xschem=xschem)
        print(f"netlist: wrote {target}", flush=True)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist the project's xschem schematics")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    try:
        build(args.out)
    except BuildError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
