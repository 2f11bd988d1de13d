# Layout check

import argparse
import sys
import tomllib

import klayout.db as db

from . import sky130
from .readback import ReadbackError, extract_rows, load, ring_geometry

SIDES = ("bottom", "top", "left", "right")
RING_KIND = {"nfet": "p", "pfet": "n"}
RING_NAME = {"p": "a p ring", "n": "an n ring"}


class InputError(Exception):
    """A command line or configuration that names no layout to check."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        raise InputError(message)


def layouts_from_config(path):
    """Read the cell names and the layout pattern of a sign-off configuration."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path} cannot be read: {error}") from None
    library = config.get("library")
    if not isinstance(library, dict):
        raise InputError(f"{path} has no [library] table")
    cells, pattern = library.get("cells"), library.get("layout")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise InputError(f"{path}: [library] cells must be a list of cell names")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise InputError(f'{path}: [library] layout must be a path pattern with {{cell}}, '
                         f'e.g. "build/gds/{{cell}}.gds"')
    try:
        return [(cell, pattern.format(cell=cell), cell) for cell in cells]
    except (KeyError, IndexError, ValueError) as error:
        raise InputError(f"{path}: [library] layout {pattern} cannot be filled in: {error!r}") from None


def ring_around(row, rings):
    """Pick the innermost ring whose inside holds every unit of the row."""
    around = [ring for ring in rings if ring.inner is not None
              and all(ring.inner.contains(db.DPoint(unit.x, unit.y)) for unit in row)]
    return min(around, key=lambda ring: ring.inner.area(), default=None)


def ring_faults(ring, kinds, rail):
    faults = []
    name = f"the {ring.kind} ring on {', '.join(ring.labels) or 'no net'}"
    if not ring.closed or ring.holes != 1:
        faults.append(f"{name} is not closed")
    for cut in ("licon", "mcon"):
        missing = [side for side in SIDES if ring.cuts[side][cut] == 0]
        if missing:
            where = " and ".join(", ".join(missing).rsplit(", ", 1))
            faults.append(f"no {cut} on the {where} side{'s' if len(missing) > 1 else ''}")
    if rail is None and len(ring.labels) != 1:
        faults.append("not labelled with exactly one net")
    elif rail is not None and ring.labels != (rail,):
        faults.append(f"not labelled with {rail}")
    for kind in kinds:
        if ring.kind != RING_KIND[kind]:
            faults.append(f"{name} cannot guard {kind}s, which need {RING_NAME[RING_KIND[kind]]}")
    if ring.kind == "n" and not ring.well:
        faults.append(f"{name} has no n-well")
    return faults


def describe(ring):
    if ring is None:
        return "no ring"
    cuts = " ".join(f"{side} {ring.cuts[side]['licon']}/{ring.cuts[side]['mcon']}" for side in SIDES)
    closure = "closed" if ring.closed and ring.holes == 1 else f"open ({ring.holes} holes)"
    return f"{ring.kind} ring labelled {'/'.join(ring.labels) or 'nothing'}, {closure}, licon/mcon {cuts}"


def check_rows(name, rows, rings):
    """Return the description of each row and what it has lost."""
    notes, faults = [], []
    for number, row in enumerate(rows, start=1):
        # Find the dummies at both ends
        ends = {"left": row[0], "right": row[-1]}
        dummies = {end: unit.gate for end, unit in ends.items() if unit.gate == unit.left == unit.right}
        for end in ends:
            if end not in dummies:
                faults.append(f"{name}: row {number} has lost its dummy at the {end} end")
        rails = set(dummies.values())
        if len(rails) > 1:
            faults.append(f"{name}: row {number} has end dummies on different nets ({', '.join(sorted(rails))})")
        rail = dummies.get("left", dummies.get("right"))

        # Check the ring that holds the row
        kinds = sorted({unit.kind for unit in row})
        ring = ring_around(row, rings)
        reasons = ["no ring around it"] if ring is None else ring_faults(ring, kinds, rail)
        if reasons:
            faults.append(f"{name}: row {number} has lost its guard ring ({', '.join(reasons)})")
        notes.append(f"row {number} at y {row[0].y:.3f} um: {len(row)} {'/'.join(kinds)} units, end dummies "
                     f"{dummies.get('left', 'none')}/{dummies.get('right', 'none')}, {describe(ring)}")
    return notes, faults


def check_layout(label, path, cell, tech):
    """Check one GDS, returning its report line and its faults."""
    layout, top = load(path, cell)
    name = top.name if cell is None else label

    # Find the gates
    gates = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
    gates &= db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff"))))

    # Count MiM units when there is no transistor
    if gates.is_empty():
        capm = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("capm")))).merged()
        boxes = sum(1 for polygon in capm.each() if polygon.is_box())
        if boxes != capm.count():
            return f"{name}: FAIL", [f"{name}: {capm.count() - boxes} of {capm.count()} capm shapes are not boxes"]
        if boxes == 0:
            return f"{name}: FAIL", [f"{name}: holds neither transistors nor MiM capacitor units"]
        return f"{name}: no transistor rows, {boxes} MiM unit{'s' if boxes > 1 else ''}", []

    # Read the rings first. Only the ring joins the dummies' gate track to the rail, so a cell without
    # one cannot have its rows read, and the missing ring is named instead.
    rings = ring_geometry(layout, top, tech)
    try:
        rows = extract_rows(layout, top, tech, path)
    except ReadbackError as error:
        if rings:
            raise
        return f"{name}: FAIL", [f"{name}: has lost its guard ring (no ring in the cell), "
                                 f"and its rows cannot be read: {error}"]

    # Check the dummies and rings of each row
    notes, faults = check_rows(name, rows, rings)
    verdict = "FAIL" if faults else "PASS"
    return f"{name}: {verdict}, {len(rows)} row{'s' if len(rows) > 1 else ''}, {'; '.join(notes)}", faults


def main(argv=None):
    parser = Parser(prog="python -m bowlog.layout_check",
                    description="Check the dummies and guard rings of built layouts")
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--config", help="sign-off configuration whose [library] cells are checked")
    # Collect the layouts to check
    try:
        args = parser.parse_args(argv)
        if args.gds and args.config:
            raise InputError("give GDS paths or --config, not both")
        if not args.gds and not args.config:
            raise InputError("nothing to check, give GDS paths or --config")
        targets = layouts_from_config(args.config) if args.config else [(path, path, None) for path in args.gds]
    except InputError as error:
        print(f"layout check: FAIL, {error}", file=sys.stderr)
        return 1

    # Check every layout, counting any error as a failure
    tech = sky130.Technology()
    failed = 0
    for label, path, cell in targets:
        try:
            line, faults = check_layout(label, path, cell, tech)
        except ReadbackError as error:
            line, faults = f"{label}: FAIL", [f"{label}: cannot be read: {error}"]
        except Exception as error:
            line, faults = f"{label}: FAIL", [f"{label}: the check crashed: {type(error).__name__}: {error}"]

        # Report the cell
        print(line, flush=True)
        for fault in faults:
            print(fault, flush=True)
        failed += bool(faults)

    verdict = "FAIL" if failed else "PASS"
    print(f"layout check: {verdict}, {len(targets) - failed} of {len(targets)} cells pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
