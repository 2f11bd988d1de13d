Cell gallery
============

The gallery holds the library cells that are signed off on their own. You build every cell with ``designs/cells/layout.py``, and ``signoff run signoff/cells.toml`` checks each one for DRC, LVS, extraction and the rows below at the corners tt, ss_cold and ff_hot.

Each device is drawn by Magic's sky130 generator as a one-finger unit. The units are placed in one row in the pattern ABBA, with one dummy unit at each row end whose gate, source and drain are tied to the rail. Gate nets run on met2 tracks above the row and source/drain nets on met2 tracks below it, and a guard ring contacted up to met1 closes the row.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Unit W/L (um)
     - Units a side
     - Ring
     - Ports
   * - nmos_pair
     - nfet_01v8_lvt pair with a common source
     - 4 / 4
     - 2
     - p+ substrate ring on VSS
     - D1 D2 G1 G2 S VSS
   * - pmos_mirror
     - pfet_01v8_lvt mirror 1:1, M1 is the diode
     - 4 / 8
     - 2
     - n+ ring on VDD inside an n-well
     - IN OUT VDD

You can build a cell on its own and look at its ports:

.. code-block:: python

   from bowlog import sky130
   from bowlog.cells import current_mirror
   from bowlog.gds import write_gds

   tech = sky130.Technology()
   cell = current_mirror(tech, "pmos_mirror", device="pfet_01v8_lvt", w=4.0, l=8.0,
                         pattern="ABBA", dummies=True, ring="n")
   write_gds(cell, "build/gds/pmos_mirror.gds")

The pmos_mirror unit has W/L = 1/2. A wider pfet_01v8_lvt at 10 nA sits at a source-gate voltage under 4 U_T at ff_hot, and the diode then leaves saturation. At W/L = 1/2 the diode's V_SG is 0.149 V at ff_hot, which is 4.8 U_T at 85 C.

The unit order, the dummies and the guard rings are read back from each built GDS by ``tests/test_readback.py`` with ``bowlog.readback``. LVS cannot see them, because it merges parallel units and drops shorted dummies.

Testbenches
-----------

Both testbenches are drawn in xschem (``tb_pmos_mirror.sch`` and ``tb_nmos_pair.sch``) and netlisted into ``build/benches``. A 10 nA source feeds the diode device (M1 of the mirror, or M1 of the pair with G1, G2 and D1 tied). A unity-gain source Ecopy copies the diode's drain voltage onto the other drain through Vshift and the 0 V ammeter Vout. The bench prints these figures:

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

The drain 0.3 V nearer the rail would lie below 4 U_T, or beyond the rail, for the nmos pair at every corner and for the pmos mirror at tt and ff_hot. In weak inversion a device leaves saturation near 4 U_T, where its current is 1.8 % under the saturated value, so ratio_down holds the drain there instead. The B source Bthermal gives U_T at the simulated temperature.

``tests/test_benches.py`` checks the measurements in ngspice. With the output side at one unit the ratio must read 0.5, and with the diode side at one unit it must read 2.0, so a swapped sense shows. The bench's gm/ID must agree with the model's own gm over I_D of the diode within 2 %. The output ratios must agree within 0.3 % with a second simulation, which sweeps the output device alone and integrates the model's g_ds/I_D from the diode's drain voltage to the output's. In the test run of 22 December 2026 these were 19.73 against 19.65 /V for the pfet's gm/ID and 29.69 against 29.44 /V for the nfet's, and the output ratios agreed within 0.01 %.

Ratio spread
------------

The simulations use the kit's continuous models, whose only mismatch term for these devices is a threshold shift of A_VT / sqrt(W L m) per instance. A_VT is 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt in those models. The kit's binned model files give 13.89 mV um for pfet_01v8_lvt, and that figure is shown in the table for comparison only.

A side of either cell has two units, so its gate area is 2 W L. The threshold difference between the two sides has a sigma of sqrt(2) A_VT / sqrt(2 W L), and the current ratio follows it with the diode's gm/ID:

   sigma(ratio) = (gm/ID) sqrt(2) A_VT / sqrt(2 W L)

gm/ID is read from the testbench at tt. It is 29.69 /V for the nmos pair (weak inversion, n U_T of 33.7 mV) and 19.73 /V for the pmos mirror (moderate inversion at V_SG = 0.35 V).

The sigma of 40 samples has a relative standard error of 1/sqrt(2 x 39), or 11.3 %. The row allows the expected sigma within three such errors, which is 0.66 to 1.34 times the expected sigma. The lower limit fails a bench that reads too little mismatch. A bench whose two sides are one and the same device reads no spread at all, and ``signoff`` itself refuses such a row as not measured.

.. list-table::
   :header-rows: 1

   * - Cell
     - A_VT (mV um)
     - Area a side (um2)
     - sigma(dV_T) between sides (mV)
     - gm/ID at tt (/V)
     - Expected sigma(ratio)
     - Limits
   * - nmos_pair
     - 5.456
     - 32
     - 1.364
     - 29.69
     - 4.05 %
     - 2.67 to 5.4 %
   * - pmos_mirror
     - 10.89
     - 64
     - 1.925
     - 19.73
     - 3.80 %
     - 2.51 to 5.1 %
   * - pmos_mirror, binned slope
     - 13.89
     - 64
     - 2.455
     - 19.73
     - 4.84 %
     - (not used)

On the schematic (``signoff sim signoff/cells.toml BENCH --schematic --samples 40`` at tt, run on 22 December 2026) the nmos pair gave a ratio sigma of 4.71 %, 16 % above the expected value, and a diode V_GS sigma of 1.09 mV against 0.96 mV expected from one side's area, 13 % above. The pmos mirror gave 4.14 % (9 % above) and 1.43 mV against 1.36 mV (5 % above). Each lies within two standard errors of a 40-sample estimate.

Without mismatch the two sides are identical and see the same V_DS, so the ratio is 1 at every corner. Its row allows ±1 %, which catches a lost output unit (0.5), a lost diode unit (2.0), an extra unit (1.5) and a floating drain.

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

Each row's limits run from the lowest predicted value less 1 % to the highest plus 1 %, rounded outwards, the same allowance as the ratio row. The extraction adds only wiring capacitance, so the extracted figures should equal the schematic's.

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

Note the size of the drain-voltage error. A drain 0.3 V further from the rail raises the nfet's current by 6.5 to 8.9 % (0.55 to 0.74 dB) and the pfet's by 2.0 to 3.6 % (0.17 to 0.30 dB). A drain at the edge of saturation lowers the nfet's current by up to 10.8 % and the pfet's by up to 5.5 %. Any block built from these cells must therefore give each matched pair equal drain voltages, for example with cascodes, wherever its gain depends on the ratio.

Results
-------

The figures below come from ``signoff run signoff/cells.toml`` on the extracted layouts (the run of 22 December 2026, which ended in SIGNOFF PASS). The extracted layouts draw each unit's mismatch on its own, so their samples differ from the schematic's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - Ratio at tt, ss_cold, ff_hot
     - ratio_up at tt, ss_cold, ff_hot
     - ratio_down at tt, ss_cold, ff_hot
     - sigma(ratio), 40 samples
   * - nmos_pair
     - 489.23
     - 21.5
     - 1.0000, 1.0000, 1.0000
     - 1.0733, 1.0888, 1.0652
     - 0.9418, 0.8915, 0.9738
     - 4.52 %
   * - pmos_mirror
     - 766.44
     - 128.2
     - 1.0000, 1.0000, 1.0000
     - 1.0198, 1.0228, 1.0356
     - 0.9453, 0.9741, 0.9866
     - 3.76 %
