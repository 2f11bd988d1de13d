# Bowlog

Bowlog is a Python layout library for analog blocks on sky130. It builds matched pairs and current mirrors with integer ratios and several outputs as rows of equal units, in a common-centroid pattern chosen from the ratio (one row, or two where one row cannot be centred), with one dummy unit at each row end, and closes the rows with a guard ring. It also builds arrays of square cap_mim_m3_1 units, with an optional ring of dummy units, whose top plates are joined on met4 and bottom plates on met3. Each device is drawn by Magic's sky130 device generators, and the devices are placed, wired and ringed with klayout.db. The layout check reads each built GDS back and fails where a row has lost a dummy or its guard ring. Schematics and testbenches are drawn in xschem and simulated with ngspice.

The first block is a class-A first-order log-domain lowpass in weak inversion (1.2 V, 10 nA, fc near 10 kHz), sized as code from gm/ID tables and signed off on its schematic so far, noise bench included. Its layout and the other parts still to come are listed in `signoff/pending`.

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

xschem exits without writing a netlist when your home folder has no `.xschem` folder, so `make netlists` creates `~/.xschem` before it runs xschem. Where `HOME` is empty, the Makefile uses `build/home` as the home folder.

## Building and testing

Two commands set up and check the project:

| Command | What it does |
| --- | --- |
| `make` | installs the Python environment in `.venv`, builds every layout and netlist, and runs `signoff run` on every configuration |
| `make test` | prints `signoff/pending`, builds, runs the tests and `make check-layout`, then runs `signoff run` on the gallery (`signoff/cells.toml`) and then on the lowpass (`signoff/lowpass.toml`) |

`make test` runs pytest in one worker for each core that the job may use (pytest-xdist, `TEST_WORKERS` by default is what `nproc` prints), and each worker runs its simulations in its own folder under `build/pytest`. Set `TEST_WORKERS=1` to run the tests one at a time.

Some targets run outside CI, because they take many simulations. `make sizing` sizes the lowpass and writes `designs/lowpass/sizes.toml`, and then the layout capacitance that the sizing expects at those sizes (`designs/lowpass/parasitics.toml`), which `make parasitics` also writes alone. `make rule6` runs the sizing's kick deck with that capacitance at the sizing's corners, `make rule6-crossings` does so at every crossing of the operating range, and `make room` prints the room at s, e and x3. `make crossings BENCH=kick` runs one bench of the lowpass at every crossing (`designs/lowpass/crossings.toml`).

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

## gm/ID tables

The sizing of the lowpass starts from gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, which are committed as `bowlog/gmid_nfet_01v8_lvt.csv` and `bowlog/gmid_pfet_01v8_lvt.csv`. Each table holds an ngspice dc sweep of one device, W = 4 um and nf = 1, at every corner of `signoff/lowpass.limits.toml` and at L = 0.5, 1, 2, 4, 8 and 16 um. The source and bulk are at the rail (0 V for the nfet, the corner's VDD for the pfet), |VDS| is 0.5 V, and |VGS| is swept from 0.05 V to 0.9 V in 10 mV steps. The models are included as `signoff` includes them, and ngspice starts in the same HSPICE mode.

| Column | Unit | Contents |
| --- | --- | --- |
| `corner` | | locked corner name |
| `l_um` | um | drawn length |
| `vgs` | V | gate-source voltage magnitude |
| `id` | A | drain current magnitude |
| `id_per_wl` | A | `id` over W/L |
| `gm_id` | 1/V | gm over `id` |
| `n` | | slope factor, 1 + gmbs/gm of the model |
| `cgg_per_area` | F/um2 | intrinsic gate capacitance (no overlaps) over W times L |
| `gds_id` | 1/V | gds over `id` |

You look a point up at one of the tabulated lengths, by gm/ID or by current density. This example finds the bias of a 4/8 nfet at 10 nA:

```python
from bowlog.gmid import Table, inversion_point

table = Table.load("nfet_01v8_lvt")
point = inversion_point(table, "tt", 8.0, 10e-9, 4.0)
print(point.vgs, point.gm_id, point.n, point.cgg)
vgs = table.lookup("ss_cold", 4.0, "vgs", gm_id=25.0)
```

A lookup is interpolated monotonically between the swept points and is never extrapolated. A value outside the sweep, a length that is not tabulated and a damaged or missing table each stop with a BuildError that names the file and line.

Two caveats apply to the numbers. The models are binned in width, so a width other than 4 um is only scaled. At W = 8 um and L = 4 um the nfet draws 18 % to 31 % more than the scaled current at the looked-up VGS, and a sizing at another width must be confirmed by simulation. In weak inversion, `n` from gmbs/gm is not the gate's slope factor 1/(U_T gm/ID). At the lowest VGS the two agree within 5 % for the nfet at L of 2 um and longer, while for the pfet the gate's slope factor is 4 % to 9 % higher at tt and ss_cold and about 27 % higher at ff_hot.

Regenerate the tables with `make gmid` (or `python -m bowlog.gmid --out bowlog`). It runs 36 sweeps, three at a time, in `build/gmid` and takes a few seconds. The output is byte-identical as long as the PDK and ngspice are unchanged.

## The lowpass

The block's topology is listed in `designs/lowpass/topology.py`, and every device size is in `designs/lowpass/sizes.toml`, which `make sizing` writes from `designs/lowpass/sizing.py`. The sizing prints its tables (operating point, trough of the noise signal, drains of the matched pairs, poles, loop gains of both followers, impedance at s, injection margin and noise shares, expected gain spread) and refuses a sizing that breaks one of its rules at any corner or held case, the kick figures of rule 6 with twice the expected layout capacitance among them. It also measures the block's own I_B, I_R and cascode diode current at tt and writes them into `sizes.toml`, so that the next-section load of every bench draws the same currents. It took 6 min 22 s on four cores at commit 7686f10, most of it in the kick runs of rule 6. `make netlists` writes the xschem schematic, its symbol and the testbenches from these two files and netlists them, so a change of `sizes.toml` reaches the schematic and every bench. Commit the regenerated schematics with the sizes. Tests fail when the schematic netlist and `sizes.toml` disagree, when a committed schematic differs from what the generator writes, and when `sizes.toml` differs from a fresh run of the sizing. CI also fails when the build changes a committed file.

The noise bench injects one record of white noise into VC and compares the output noise with and without the signal. `make netlists` writes that record, from the fixed seed in `designs/lowpass/noise.py`, to `build/benches/noise_record.sp`, and the bench's post script `designs/lowpass/noise.py post` turns the run into `eta_db`. `make noise-seeds` runs the same bench with each of the five study seeds at every corner and prints the mean and spread. It takes about six minutes on eight cores and is not part of CI. `designs/lowpass/noise_study.py --tight` runs the bench again with the solver tolerances ten times tighter, and `--amplitudes` runs ten seeds at half and twice the injected amplitude.

The lowpass configuration has no layout yet, so its run ends in SIGNOFF OPEN, with the rows met on the schematic listed as open. The user guide `doc/lowpass.rst` describes the circuit, the sizing rules, the testbenches and the figures, and `doc/design_review.rst` holds the review findings with their fixes and covering runs.

## Repository layout

| Path | Contents |
| --- | --- |
| `bowlog/` | the library (technology module, Magic runner, cells, MiM arrays, routing, guard rings, GDS readback, layout check, ngspice runner, gm/ID tables, PSD estimator, companding noise model) |
| `designs/cells/` | layout script, schematic generator and xschem schematics of the signed-off cell gallery |
| `designs/lowpass/` | topology, sizing, `sizes.toml`, the generator of the xschem schematic and testbenches, and the noise record and post script |
| `signoff/` | sign-off configurations of the gallery and the lowpass, the locked limits and the list of open items |
| `tests/` | pytest tests, and the planted faults in `tests/faults` |
| `doc/` | user guides of the cell gallery and the lowpass, and the design review table |

Everything under `build/` is generated and is not committed.

## Open items

What is not met yet is listed in `signoff/pending`, one row for each item with its reason. `make test` prints the list first. A run whose failures are all on that list ends in SIGNOFF OPEN, which is not a sign-off, and a row is removed as soon as its item passes.
