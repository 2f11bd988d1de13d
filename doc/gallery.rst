Cell gallery
============

The gallery holds the library cells that are signed off on their own, each generator at three sizes or more. You build every cell with ``designs/cells/layout.py``, and ``signoff run signoff/cells.toml`` checks each one for DRC, LVS, extraction and the rows below at the corners tt, ss_cold and ff_hot.

Each transistor is drawn by Magic's sky130 generator as a one-finger unit. The units are placed in one row, or in two rows, in a common-centroid pattern, with one dummy unit at each row end whose gate, source and drain are tied to the rail. Gate nets run on met2 tracks above each row and source/drain nets on met2 tracks below it. Tracks of one net in several places are joined by met1 jumpers past the right row end, and one guard ring contacted up to met1 closes all the rows of a cell.

Cells
-----

.. csv-table::
   :header: Cell, Generator, Device, Unit W/L (um), Ratio, Units a device, Pattern, Ring, Ports

   nmos_pair, matched_pair, nfet_01v8_lvt, 4 / 4, 1:1, 2, ABBA, p+ on VSS, D1 D2 G1 G2 S VSS
   nmos_pair_l2, matched_pair, nfet_01v8_lvt, 2 / 2, 1:1, 2, ABBA, p+ on VSS, D1 D2 G1 G2 S VSS
   nmos_pair_l8, matched_pair, nfet_01v8_lvt, 8 / 8, 1:1, 2, ABBA, p+ on VSS, D1 D2 G1 G2 S VSS
   pmos_mirror, current_mirror, pfet_01v8_lvt, 4 / 8, 1:1, 2, ABBA, n+ on VDD in n-well, IN OUT VDD
   pmos_mirror_1to2, current_mirror, pfet_01v8_lvt, 4 / 8, 1:2, "2, 4", BABBAB, n+ on VDD in n-well, IN OUT VDD
   nmos_mirror, current_mirror, nfet_01v8_lvt, 2 / 4, 1:1:1, "2, 2, 2", ABCCBA, p+ on VSS, IN OUT1 OUT2 VSS
   nmos_mirror_l2, current_mirror, nfet_01v8_lvt, 1 / 2, 1:1:1, "2, 2, 2", ABCCBA, p+ on VSS, IN OUT1 OUT2 VSS
   nmos_mirror_l8, current_mirror, nfet_01v8_lvt, 4 / 8, 1:1:1, "2, 2, 2", ABC / CBA, p+ on VSS, IN OUT1 OUT2 VSS

In a mirror, A is the diode (IN) and B, C and so on are the outputs in the order of the ratio. The cells nmos_pair and pmos_mirror have schematics drawn by hand. The schematics, symbols and testbenches of the other transistor cells are written by ``designs/cells/schematics.py`` from the gallery table in ``designs/cells/layout.py``, and ``tests/test_gallery.py`` fails when the committed files differ from what the table gives.

You can build a mirror on its own and look at its ports:

.. code-block:: python

   from bowlog import sky130
   from bowlog.cells import current_mirror
   from bowlog.gds import write_gds

   tech = sky130.Technology()
   cell = current_mirror(tech, "nmos_mirror", device="nfet_01v8_lvt", w=2.0, l=4.0,
                         ratio=(1, 1, 1), dummies=True, ring="p")
   write_gds(cell, "build/gds/nmos_mirror.gds")
   print(cell.ports, cell.pattern)

The pfet units have W/L = 1/2. A wider pfet_01v8_lvt at 10 nA sits at a source-gate voltage under 4 U_T at ff_hot, and the diode then leaves saturation. At W/L = 1/2 the diode's V_SG is 0.149 V at ff_hot, which is 4.8 U_T at 85 C.

Patterns
--------

``current_mirror`` takes the ratio as integers, the diode first, and ``units``, the number of units for each step of the ratio. ``matched_pair`` takes ``units``, the number of units of each device. The pattern ``centroid`` (the default of a mirror) is chosen from these counts:

1. One row, if at most one device has an odd count and the row holds 16 units or fewer. The row is a palindrome, the device with the odd count takes the centre, and each device is spread evenly over the half rows.
2. Otherwise one row with every count doubled, if it holds 16 units or fewer.
3. Otherwise two rows, the second being the first reversed, so that each device is point-symmetric about the centre of the pair of rows. Every count must be even there, so odd counts are doubled, and each row may hold 16 units.
4. Otherwise the ratio is refused with a message that gives the units it would need.

You can ask for one or two rows with ``rows=1`` or ``rows=2``. The names ``ABBA`` and ``ABAB`` are kept for two devices of equal size. Units in the right half of a row are mirrored, so each device conducts in both directions. The 16-unit limit is ``max_row_units`` of the technology module.

.. csv-table::
   :header: Ratio and units, Pattern

   "1:1, units 1", ABBA
   "1:2, units 1", BAB
   "1:2, units 2", BABBAB
   "1:1:1, units 1", ABCCBA
   "1:1:1, units 1, rows=2", ABC / CBA
   "1:15, units 1", BBBBBBBABBBBBBBB / BBBBBBBBABBBBBBB
   "1:16, units 1", refused (17 units in one row or 17 a row in two rows)

A ratio of zero or less, a ratio that is not a whole number, fewer than two devices, ``units`` under 1, an unknown pattern name and a port list of the wrong length each stop the build before anything is written. ``tests/test_mirrors.py`` checks the refusals, checks that every device of a set of ratios shares the centre of its rows, and reads each built mirror back to compare its unit order with the plan.

Layout check
------------

``make check-layout`` builds the layouts and reads back each cell of ``signoff/cells.toml`` with ``bowlog.layout_check``. LVS cannot see dummies or rings, because it merges parallel units and drops shorted dummies, so this check is what keeps them. For each row of transistors it requires:

- a dummy at each end, whose gate, source and drain are on one net;
- a guard ring around the row that is closed, has licon and mcon on all four sides, carries a met1 label of the dummies' net, and is of the kind the devices need (p+ for nfets, n+ in an n-well for pfets).

It prints one line for each cell with its rows, their end dummies and their ring with its cuts on each side, one line for each fault, and a last line of PASS or FAIL. A cell without transistors passes when it holds MiM capacitor units, and fails when it holds neither. A missing or unreadable GDS fails. The check takes the rules from the GDS alone, never from the generator's parameters, so a generator call that drops its ring is caught. ``tests/test_layout_check.py`` checks the clean cells and a set of damaged ones.

Two planted faults in ``signoff/cells.toml`` check the check. Each is a patch under ``tests/faults`` that ``signoff`` applies to a copy of the project before it runs ``make check-layout``:

.. csv-table::
   :header: Fault, Patch, Message that must be printed

   ring_removed, the nmos_mirror call of the gallery table loses its ring, nmos_mirror: row 1 has lost its guard ring (no ring around it)
   dummy_removed, every row is drawn without its right-end dummy, row 1 has lost its dummy at the right end

Testbenches
-----------

Each transistor cell has a testbench ``tb_CELL.sch`` in xschem, netlisted into ``build/benches``. A 10 nA source feeds the diode device (M1 of a mirror, or M1 of a pair with G1, G2 and D1 tied). For each output a unity-gain source Ecopy copies the diode's drain voltage onto the output's drain through Vshift and the 0 V ammeter Vout. The bench prints these figures, with the suffix 1, 2 and so on for each output where a mirror has more than one:

.. list-table::
   :header-rows: 1

   * - Figure
     - Output drain
     - Meaning
   * - ratio
     - at the diode's voltage
     - output current over diode current
   * - ratio_up
     - 0.3 V further from the rail than the diode's drain
     - output current over diode current
   * - ratio_down
     - 0.3 V nearer the rail than the diode's drain, but at least 4 U_T from it
     - output current over diode current
   * - vgs or vin
     - at the diode's voltage
     - the diode's gate-source voltage
   * - vds_down or vsd_down
     -
     - the output's drain-source voltage in the ratio_down run
   * - gm_id
     - at the diode's voltage
     - the diode's gm/ID, from a 1 % step of the bias current

The drain 0.3 V nearer the rail would lie below 4 U_T, or beyond the rail, for every nfet cell at every corner and for the pfet cells at tt and ff_hot. In weak inversion a device leaves saturation near 4 U_T, where its current is 1.8 % under the saturated value, so ratio_down holds the drain there instead. The B source Bthermal gives U_T at the simulated temperature.

``tests/test_benches.py`` checks the measurements in ngspice. On the benches of nmos_pair and pmos_mirror, with the output side at one unit the ratio must read 0.5, and with the diode side at one unit it must read 2.0, so a swapped sense shows. The 1:2 mirror's ratio row itself would catch a swapped sense (0.5). The bench's gm/ID must agree with the model's own gm over I_D of the diode within 2 %. On every bench and at every corner, the output ratios must agree within 0.3 % with a second simulation, scaled by the nominal ratio, which sweeps the output device alone and integrates the model's g_ds/I_D from the diode's drain voltage to the output's. In the test run of 22 December 2026 these were 19.73 against 19.65 /V for the pfet's gm/ID and 29.69 against 29.44 /V for the nfet's, and the output ratios agreed within 0.01 %.

Ratio spread
------------

The simulations use the kit's continuous models, whose only mismatch term for these devices is a threshold shift of A_VT / sqrt(W L m) per instance. A_VT is 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt in those models. The kit's binned model files give 13.89 mV um for pfet_01v8_lvt, and that figure is shown in the table for comparison only.

A device of n units has a gate area of n W L, and its threshold averages over its units. The threshold difference between the diode (n_A units) and an output (n_B units) has a sigma of A_VT sqrt(1 / (n_A W L) + 1 / (n_B W L)), and the current ratio follows it with the diode's gm/ID:

   sigma(ratio) / ratio = (gm/ID) A_VT sqrt(1 / (n_A W L) + 1 / (n_B W L))

gm/ID is read from each testbench at tt.

The sigma of 40 samples has a relative standard error of 1/sqrt(2 x 39), or 11.3 %. The row allows the expected sigma within three such errors, which is 0.66 to 1.34 times the expected sigma. The lower limit fails a bench that reads too little mismatch. A bench whose two sides are one and the same device reads no spread at all, and ``signoff`` itself refuses such a row as not measured. The rows of nmos_pair and pmos_mirror take the sigma of the ratio, and the newer rows take sigma over mean, which is the same figure for a ratio of 1 and the relative one for 1:2.

.. csv-table::
   :header: Cell, A_VT (mV um), Units (diode and output), W L (um2), sigma(dV_T) (mV), gm/ID at tt (/V), Expected sigma, Limits

   nmos_pair, 5.456, "2, 2", 16, 1.364, 29.69, 4.05 %, 2.67 to 5.4 %
   nmos_pair_l2, 5.456, "2, 2", 4, 2.728, 29.25, 7.98 %, 5.26 to 10.7 %
   nmos_pair_l8, 5.456, "2, 2", 64, 0.682, 29.74, 2.03 %, 1.33 to 2.72 %
   pmos_mirror, 10.89, "2, 2", 32, 1.925, 19.73, 3.80 %, 2.51 to 5.1 %
   "pmos_mirror, binned slope", 13.89, "2, 2", 32, 2.455, 19.73, 4.84 %, (not used)
   pmos_mirror_1to2, 10.89, "2, 4", 32, 1.667, 19.73, 3.29 %, 2.17 to 4.41 %
   nmos_mirror, 5.456, "2, 2", 8, 1.929, 28.09, 5.42 %, 3.57 to 7.27 %
   nmos_mirror_l2, 5.456, "2, 2", 2, 3.858, 28.33, 10.93 %, 7.21 to 14.65 %
   nmos_mirror_l8, 5.456, "2, 2", 32, 0.965, 28.67, 2.77 %, 1.82 to 3.71 %

On the schematic (``signoff sim signoff/cells.toml BENCH --schematic --samples 40`` at tt, run on 22 December 2026) the nmos pair gave a ratio sigma of 4.71 %, 16 % above the expected value, and a diode V_GS sigma of 1.09 mV against 0.96 mV expected from one side's area, 13 % above. The pmos mirror gave 4.14 % (9 % above) and 1.43 mV against 1.36 mV (5 % above). Each lies within two standard errors of a 40-sample estimate.

Without mismatch the units are identical and see the same V_DS, so the ratio is the nominal one at every corner. Its row allows ±1 % of the nominal ratio, which catches a lost output unit, a lost diode unit, an extra unit and a floating drain.

Output conductance
------------------

A block seldom holds a mirror's output at the diode's voltage. In weak inversion and saturation the drain current grows as exp(eta V_DS / (n U_T)) through drain-induced barrier lowering, so g_ds/I_D is nearly constant and the output ratio is exp of g_ds/I_D integrated over the drain step. The second simulation of the testbench test does that integral with the model's g_ds and I_D of one output device. Its figures in the test run of 22 December 2026 were:

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - Diode V_DS (V)
     - g_ds/I_D at the diode's V_DS (/V)
     - Predicted ratio_up
     - Low drain (V)
     - Predicted ratio_down
   * - nfet_01v8_lvt
     - tt
     - 0.288
     - 0.252
     - 1.0732
     - 0.1035
     - 0.9419
   * - nfet_01v8_lvt
     - ss_cold
     - 0.377
     - 0.299
     - 1.0887
     - 0.0804
     - 0.8916
   * - nfet_01v8_lvt
     - ff_hot
     - 0.209
     - 0.245
     - 1.0653
     - 0.1235
     - 0.9738
   * - pfet_01v8_lvt
     - tt
     - 0.350
     - 0.078
     - 1.0198
     - 0.1035
     - 0.9453
   * - pfet_01v8_lvt
     - ss_cold
     - 0.578
     - 0.077
     - 1.0227
     - 0.2785
     - 0.9742
   * - pfet_01v8_lvt
     - ff_hot
     - 0.149
     - 0.391
     - 1.0356
     - 0.1235
     - 0.9866

The table above is for the units of nmos_pair and pmos_mirror. The other cells were predicted the same way in the probe run of 22 December 2026 (``tests/test_benches.py`` repeats it), and each output of a cell has the same prediction times its nominal ratio:

.. csv-table::
   :header: Cell, Unit W/L (um), "Predicted ratio_up at tt, ss_cold, ff_hot", "Predicted ratio_down at tt, ss_cold, ff_hot"

   nmos_pair_l2, 2 / 2, "1.0970, 1.1154, 1.0874", "0.9181, 0.8682, 0.9606"
   nmos_pair_l8, 8 / 8, "1.0545, 1.0664, 1.0491", "0.9562, 0.9169, 0.9811"
   pmos_mirror_1to2, 4 / 8, "2 x (1.0198, 1.0227, 1.0356)", "2 x (0.9453, 0.9742, 0.9866)"
   nmos_mirror, 2 / 4, "1.0747, 1.0904, 1.0663", "0.9328, 0.8975, 0.9652"
   nmos_mirror_l2, 1 / 2, "1.1205, 1.1399, 1.1098", "0.8908, 0.8507, 0.9419"
   nmos_mirror_l8, 4 / 8, "1.0711, 1.0866, 1.0627", "0.9390, 0.8985, 0.9693"

Each row's limits run from the lowest predicted value less 1 % to the highest plus 1 %, rounded outwards, the same allowance as the ratio row. The extraction adds only wiring capacitance, so the extracted figures should be close to the schematic's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limits
   * - nmos_pair_ratio_up
     - 1.054 to 1.100
   * - nmos_pair_ratio_down
     - 0.882 to 0.984
   * - pmos_mirror_ratio_up
     - 1.009 to 1.046
   * - pmos_mirror_ratio_down
     - 0.935 to 0.997
   * - nmos_pair_l2_ratio_up, _down
     - 1.076 to 1.127, 0.859 to 0.971
   * - nmos_pair_l8_ratio_up, _down
     - 1.038 to 1.078, 0.907 to 0.991
   * - pmos_mirror_1to2_ratio_up, _down
     - 2.019 to 2.092, 1.871 to 1.993
   * - nmos_mirror_ratio1_up, _down (and ratio2)
     - 1.055 to 1.102, 0.888 to 0.975
   * - nmos_mirror_l2_ratio1_up, _down (and ratio2)
     - 1.098 to 1.152, 0.842 to 0.952
   * - nmos_mirror_l8_ratio1_up, _down (and ratio2)
     - 1.052 to 1.098, 0.889 to 0.980

Note the size of the drain-voltage error, which grows as the unit gets shorter. A drain 0.3 V further from the rail raises the current of the 4 / 4 nfet by 6.5 to 8.9 % (0.55 to 0.74 dB), of the 1 / 2 nfet by 11 to 14 % and the pfet's by 2.0 to 3.6 % (0.17 to 0.30 dB). A drain at the edge of saturation lowers the nfet's current by up to 10.8 % and the pfet's by up to 5.5 %. Any block built from these cells must therefore give each matched pair equal drain voltages, for example with cascodes, wherever its gain depends on the ratio.

MiM arrays
----------

A MiM array is an array of square cap_mim_m3_1 units, each drawn by Magic's generator as one device. The units are placed in rows and columns, 1.0 um apart in x and 2.2 um apart in y. One met3 sheet under all units joins the bottom plates. Each top plate is strapped on met4 to a trunk in the gap above its row, and the trunks meet in a met4 spine to the left of the sheet. TOP is labelled on the spine (met4) and BOT on the left margin of the sheet (met3).

With a dummy ring, one ring of extra units surrounds the array. The top plate of each dummy is strapped on met4 to its own bottom-plate contact, so both plates of a dummy are on BOT.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Unit side (um)
     - Dummy ring
     - Ports
     - Size (um)
     - Area (um2)
   * - mim_array
     - 2 by 2
     - 5
     - none
     - TOP BOT
     - 17.12 by 14.40
     - 246.53
   * - mim_array_4x4
     - 4 by 4
     - 5
     - none
     - TOP BOT
     - 32.84 by 29.60
     - 972.06
   * - mim_array_ring
     - 2 by 2
     - 10
     - 12 units
     - TOP BOT
     - 52.84 by 48.20
     - 2546.9

You build an array with ``bowlog.mim.mim_array``, which prints the unit, the array and the model capacitance of its units:

.. code-block:: python

   from bowlog import sky130
   from bowlog.gds import write_gds
   from bowlog.mim import mim_array

   tech = sky130.Technology()
   cell = mim_array(tech, "mim_array_ring", unit=10.0, rows=2, columns=2, dummy_ring=True)
   write_gds(cell, "build/gds/mim_array_ring.gds")

.. code-block:: text

   mim_array: mim_array_ring: unit 10.00 um a side, 2 by 2, 4 units, dummy ring of 12
   mim_array: mim_array_ring: model capacitance 826.33 fF at tt

The unit side must lie between 2 and 30 um, which are the generator's limits, and be a multiple of 0.01 um, so that the generator's centred plates stay on the 5 nm grid. Rows and columns must be whole numbers of 1 or more. Any other value stops the build with a message that names the parameter, before Magic runs and before any file is written.

Keep other met3 at least 1.2 um from the edge of the array's met3. Magic's rule capm.11 needs 1.34 um between a MiM capacitor and unrelated met3, and the sheet's edge lies 0.2 um outside the outer capacitors.

Hand calculation
~~~~~~~~~~~~~~~~

The kit's ngspice library gives cap_mim_m3_1 at tt an area capacitance (camimc) of 2.00 fF/um2 and a perimeter capacitance (cpmimc) of 0.19 fF/um, and it widens each side by m3_dw plus tol_m3, which is −0.025 um at tt. A unit of side a therefore has

   C = 2.00 (a − 0.025)² + 0.19 × 4 (a − 0.025) fF

which is 53.28 fF for a 5 um unit and 206.58 fF for a 10 um unit. The builder prints this value times the number of units, without the dummies.

signoff simulates with the kit's continuous models, in which a unit is 2.00 (a + 0.15)² fF with no perimeter term. The two models agree within 0.6 % over the whole range of unit sizes. ``tests/test_mim.py`` runs one kit instance of each size below in ngspice and needs it within 1 % of the printed value. The test run of 22 December 2026 gave:

.. list-table::
   :header-rows: 1

   * - Unit side (um)
     - Hand calculation (fF)
     - ngspice, continuous models (fF)
     - Difference
   * - 2
     - 9.30
     - 9.245
     - −0.59 %
   * - 5
     - 53.28
     - 53.045
     - −0.44 %
   * - 10
     - 206.58
     - 206.045
     - −0.26 %
   * - 30
     - 1819.78
     - 1818.045
     - −0.10 %

MiM testbenches
~~~~~~~~~~~~~~~

Each array has its own testbench (``tb_mim_array.sch``, ``tb_mim_array_4x4.sch`` and ``tb_mim_array_ring.sch``). Vtop holds TOP at VDD with a 1 V ac signal and BOT is grounded. The bench runs one ac point at 1 MHz and prints the capacitance as cap_ff, in fF, from the imaginary part of the current in Vtop. Because BOT and the substrate are both at ground, the figure holds the units, the wiring from TOP to BOT and the wiring from TOP to the substrate.

``tests/test_benches.py`` runs each bench on its schematic. The figure must agree within 1 % with the hand calculation, also after MF is lowered by one, so a lost unit shows in the bench.

LVS and the dummies
~~~~~~~~~~~~~~~~~~~

signoff's LVS merges parallel units by area and drops every device whose terminals are all on one net, on both sides, before netgen compares them. The 12 dummies of mim_array_ring are shorted on BOT, so they are dropped from the layout and are not drawn in the schematic. Each schematic holds one kit instance (sky130_fd_pr/cap_mim_m3_1.sym) with the unit's W and L and the unit count as its own multiplier MF.

Capacitance rows
~~~~~~~~~~~~~~~~

Each row is measured at tt only. It checks the unit count and the unit size against the typical model, and the kit's capacitor corners scale every cell alike. The expected value is the hand calculation plus the wiring on TOP, which is the capacitance from TOP to BOT and from TOP to the substrate in the extracted netlist. The limits are the expected value ±3 %, rounded outwards.

.. list-table::
   :header-rows: 1

   * - Cell
     - Hand calculation (fF)
     - TOP to BOT wiring (fF)
     - TOP to substrate wiring (fF)
     - Expected (fF)
     - Limits (fF)
     - Measured at tt (fF)
     - Margin to the nearer limit
   * - mim_array
     - 4 × 53.28 = 213.13
     - 14.85
     - 1.89
     - 229.86
     - 222.9 to 236.8
     - 228.91
     - 2.6 %
   * - mim_array_4x4
     - 16 × 53.28 = 852.52
     - 66.83
     - 4.00
     - 923.35
     - 895.6 to 951.1
     - 919.55
     - 2.6 %
   * - mim_array_ring
     - 4 × 206.58 = 826.33
     - 58.39
     - 1.23
     - 885.94
     - 859.3 to 912.6
     - 883.80
     - 2.8 %

The wiring adds 7.9 % to mim_array, 8.3 % to mim_array_4x4 and 7.2 % to mim_array_ring. Most of it belongs to the generator's unit. A lone 5 um unit, as the generator draws it, carries 2.61 fF of wiring from its top plate to its bottom plate (signoff extract of 22 December 2026), which is 10.5 fF of the 14.85 fF in mim_array. The straps, trunks and spine add the rest.

The measured values lie 0.2 to 0.4 % under the expected ones, because the continuous models give less than the hand calculation. A lost unit lowers mim_array_4x4 to about 866.5 fF, which is 3.3 % under its lower limit, and mim_array and mim_array_ring lose a quarter of their units' capacitance. A unit side that is 1.5 % off moves a figure by about 3 %, and a factor of 2 lies far outside every row.

The figures come from the signoff run of 22 December 2026, which ended in SIGNOFF PASS.

Results
-------

The figures below come from ``signoff run signoff/cells.toml -v`` on the extracted layouts (the run of 22 December 2026 after the MiM arrays were added, which ended in SIGNOFF PASS with both planted faults caught). The extracted layouts draw each unit's mismatch on its own, so their samples differ from the schematic's. Where a mirror has two outputs, the figures of the second equal the first's except for sigma, which is given for both.

.. csv-table::
   :header: Cell, Area (um2), Wiring (fF), "Ratio at tt, ss_cold, ff_hot", "ratio_up at tt, ss_cold, ff_hot", "ratio_down at tt, ss_cold, ff_hot", "sigma, 40 samples"

   nmos_pair, 489.23, 21.5, "1.0000, 1.0000, 1.0000", "1.0733, 1.0888, 1.0652", "0.9418, 0.8915, 0.9738", 4.52 %
   nmos_pair_l2, 277.06, 13.3, "1.0000, 1.0000, 1.0000", "1.0970, 1.1155, 1.0874", "0.9181, 0.8682, 0.9605", 7.21 %
   nmos_pair_l8, 1057.5, 38.6, "1.0000, 1.0000, 1.0000", "1.0545, 1.0665, 1.0491", "0.9561, 0.9168, 0.9811", 2.28 %
   pmos_mirror, 766.44, 128.2, "1.0000, 1.0000, 1.0000", "1.0198, 1.0228, 1.0356", "0.9453, 0.9741, 0.9866", 3.76 %
   pmos_mirror_1to2, 1004.8, 175.2, "2.0000, 2.0000, 2.0000", "2.0397, 2.0456, 2.0712", "1.8905, 1.9481, 1.9732", 2.95 %
   nmos_mirror, 517.28, 24.5, "1.0000, 1.0000, 1.0000", "1.0748, 1.0905, 1.0662", "0.9327, 0.8974, 0.9652", "4.95 %, 4.09 %"
   nmos_mirror_l2, 310.84, 15.7, "1.0000, 1.0000, 1.0000", "1.1206, 1.1432, 1.1074", "0.8908, 0.8476, 0.9431", "10.79 %, 10.91 %"
   nmos_mirror_l8, 1222.3, 61.6, "1.0000, 1.0000, 1.0000", "1.0712, 1.0867, 1.0627", "0.9389, 0.8985, 0.9693", "2.75 %, 2.79 %"

The closest row is nmos_mirror_l2_ratio1_down (and ratio2) at ss_cold, 0.8476 against a lower limit of 0.842. Its extracted value lies 0.36 % under the schematic's 0.8507. The cause of that difference was not looked into, and the row keeps a margin of 0.66 %.

.. csv-table::
   :header: Cell, Area (um2), Wiring (fF), Capacitance at tt (fF), Limits (fF)

   mim_array, 246.53, 22.1, 228.91, 222.9 to 236.8
   mim_array_4x4, 972.06, 87.6, 919.55, 895.6 to 951.1
   mim_array_ring, 2546.9, 104.4, 883.80, 859.3 to 912.6
