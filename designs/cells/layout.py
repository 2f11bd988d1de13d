#!/usr/bin/env python3
# Gallery layouts

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bowlog import sky130  # noqa: E402
from bowlog.cells import current_mirror, matched_pair  # noqa: E402
from bowlog.errors import BuildError, ParameterError  # noqa: E402
from bowlog.gds import write_gds  # noqa: E402
from bowlog.mim import mim_array  # noqa: E402

GALLERY = {
    "nmos_pair": (matched_pair, dict(
        device="nfet_01v8_lvt", w=4.0, l=4.0, pattern="ABBA", dummies=True, ring="p")),
    "nmos_pair_l2": (matched_pair, dict(
        device="nfet_01v8_lvt", w=2.0, l=2.0, pattern="ABBA", dummies=True, ring="p")),
    "nmos_pair_l8": (matched_pair, dict(
        device="nfet_01v8_lvt", w=8.0, l=8.0, pattern="ABBA", dummies=True, ring="p")),
    "pmos_mirror": (current_mirror, dict(
        device="pfet_01v8_lvt", w=4.0, l=8.0, pattern="ABBA", dummies=True, ring="n")),
    "pmos_mirror_1to2": (current_mirror, dict(
        device="pfet_01v8_lvt", w=4.0, l=8.0, ratio=(1, 2), units=2, dummies=True, ring="n")),
    "nmos_mirror": (current_mirror, dict(
        device="nfet_01v8_lvt", w=2.0, l=4.0, ratio=(1, 1, 1), dummies=True, ring="p")),
    "nmos_mirror_l2": (current_mirror, dict(
        device="nfet_01v8_lvt", w=1.0, l=2.0, ratio=(1, 1, 1), dummies=True, ring="p")),
    "nmos_mirror_l8": (current_mirror, dict(
        device="nfet_01v8_lvt", w=4.0, l=8.0, ratio=(1, 1, 1), rows=2, dummies=True, ring="p")),
    "mim_array": (mim_array, dict(unit=5.0, rows=2, columns=2, dummy_ring=False)),
    "mim_array_4x4": (mim_array, dict(unit=5.0, rows=4, columns=4, dummy_ring=False)),
    "mim_array_ring": (mim_array, dict(unit=10.0, rows=2, columns=2, dummy_ring=True)),
}


def build(names, out):
    tech = sky130.Technology()
    out = Path(out)
    for name in names:
        print(f"layout: building {name}", flush=True)
        generator, params = GALLERY[name]
        cell = generator(tech, name, device_folder=out / "devices", **params)
        path = write_gds(cell, out / "gds" / f"{name}.gds")
        box = cell.bbox()
        pattern = f", pattern {cell.pattern}" if cell.pattern else ""
        print(f"layout: wrote {path} ({box.width():.2f} um by {box.height():.2f} um, "
              f"ports {' '.join(cell.ports)}{pattern})", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gallery's layouts")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", default=list(GALLERY))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in GALLERY]
    if unknown:
        parser.error(f"unknown cell {' '.join(unknown)} (allowed: {', '.join(GALLERY)})")
    try:
        build(args.cells, args.out)
    except (BuildError, ParameterError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
