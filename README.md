# Bowlog

Bowlog is a Python layout library for analog blocks on sky130. It builds matched pairs and 1:1 current mirrors as rows of equal units, in common-centroid (ABBA) or interdigitated (ABAB) order, with one dummy unit at each row end, and closes each row with a guard ring. It also builds arrays of square cap_mim_m3_1 units, with an optional ring of dummy units, whose top plates are joined on met4 and bottom plates on met3. Each device is drawn by Magic's sky130 device generators, and the devices are placed, wired and ringed with klayout.db. A built GDS can be read back to check the unit order, the dummies and the guard rings. Schematics and testbenches are drawn in xschem and simulated with ngspice.

The parts still to come (mirrors with integer ratios, the layout check and the first block, a class-A log-domain lowpass) are listed in `signoff/pending`.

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
| `make test` | prints `signoff/pending`, builds, runs the tests, then runs `signoff run` on every configuration (so far only the gallery, `signoff/cells.toml`) |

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

A parameter that the PDK or the generator cannot draw stops the build with a message that names the parameter and its allowed range, and nothing is written.

## Repository layout

| Path | Contents |
| --- | --- |
| `bowlog/` | the library (technology module, Magic runner, cells, MiM arrays, routing, guard rings, GDS readback) |
| `designs/cells/` | layout script and xschem schematics of the signed-off cell gallery |
| `signoff/` | sign-off configuration of the gallery, the locked limits and the list of open items |
| `tests/` | pytest tests |
| `doc/` | user guide of the cell gallery and the design review table |

Everything under `build/` is generated and is not committed.

## Open items

What is not met yet is listed in `signoff/pending`, one row for each item with its reason. `make test` prints the list first. A run whose failures are all on that list ends in SIGNOFF OPEN, which is not a sign-off, and a row is removed as soon as its item passes.
