# Bowlog

Bowlog is a Python layout library for analog blocks on sky130. It builds matched pairs and current mirrors with integer ratios and several outputs as rows of equal units, in a common-centroid pattern chosen from the ratio (one row, or two where one row cannot be centred), with one dummy unit at each row end, and closes the rows with a guard ring. It also builds arrays of square cap_mim_m3_1 units, with an optional ring of dummy units, whose top plates are joined on met4 and bottom plates on met3. Each device is drawn by Magic's sky130 device generators, and the devices are placed, wired and ringed with klayout.db. The layout check reads each built GDS back and fails where a row has lost a dummy or its guard ring. Schematics and testbenches are drawn in xschem and simulated with ngspice.

The first block, a class-A log-domain lowpass, and the other parts still to come are listed in `signoff/pending`.

## Tools

You need these tools on your PATH:

- Magic, with the sky130 device generators of the PDK
- xschem
- ngspice
- netgen
- KLayout
- Python 3.11 or later
- the sky130A PDK under `$PDK_ROOT` (the default is `/opt/pdk`)
- the sign-off command `signoff`, which the project needs and does not contain

xschem exits without writing a netlist when your home folder has no `.xschem` folder, so create `~/.xschem` before you build.

## Building and testing

Two commands set up and check the project:

| Command | What it does |
| --- | --- |
| `make` | installs the Python environment in `.venv`, builds every layout and netlist, and runs `signoff run` on every configuration |
| `make test` | prints `signoff/pending`, builds, runs the tests and `make check-layout`, then runs `signoff run` on every configuration (so far only the gallery, `signoff/cells.toml`) |

`make check-layout` builds the layouts and runs the layout check on every cell of the gallery. It prints a line for each cell and fails when any cell has lost a dummy or a guard ring.

A configuration is signed off only when its own `signoff run signoff/NAME.toml` ends in the line SIGNOFF PASS. Read the verdict of each configuration where its run ends, not only the last line of `make test`.

## Building a cell

Every cell is a Python function that takes its sizes in microns and returns a cell with named ports. This example builds an nfet pair in an ABBA pattern with dummies and a p+ guard ring:

```python
from bowlog import sky130
from bowlog.cells import matched_pair
from bowlog.gds import write_gds

tech = sky130.Technology()
cell = matched_pair(tech, "nmos_pair", device="nfet_01v8_lvt", w=4.0, l=4.0,
                    pattern="ABBA", dummies=True, ring="p")
write_gds(cell, "build/gds/nmos_pair.gds")
print(cell.ports)
```

A mirror takes its ratio with the diode first. This one has a diode and two outputs of 20 nA each for 10 nA in:

```python
from bowlog.cells import current_mirror

cell = current_mirror(tech, "nmos_mirror_1to2to2", device="nfet_01v8_lvt", w=2.0, l=4.0,
                      ratio=(1, 2, 2), ring="p")
print(cell.ports, cell.pattern)
```

The user guide in `doc/gallery.rst` explains how the pattern follows from the ratio, the MiM arrays, the layout check and the gallery's figures.

A parameter that the PDK or the generator cannot draw stops the build with a message that names the parameter and its allowed range, and nothing is written.

## Repository layout

| Path | Contents |
| --- | --- |
| `bowlog/` | the library (technology module, Magic runner, cells, MiM arrays, routing, guard rings, GDS readback, layout check) |
| `designs/cells/` | layout script, schematic generator and xschem schematics of the signed-off cell gallery |
| `signoff/` | sign-off configuration of the gallery, the locked limits and the list of open items |
| `tests/` | pytest tests, and the planted faults in `tests/faults` |
| `doc/` | user guide of the cell gallery and the design review table |

Everything under `build/` is generated and is not committed.

## Open items

What is not met yet is listed in `signoff/pending`, one row for each item with its reason. `make test` prints the list first. A run whose failures are all on that list ends in SIGNOFF OPEN, which is not a sign-off, and a row is removed as soon as its item passes.
