Cell gallery
============

The gallery holds the library cells that are signed off on their own. Each cell is built by ``designs/cells/layout.py`` from the library's functions, has its own xschem schematic and symbol in ``designs/cells/xschem``, and is checked by ``signoff run signoff/cells.toml`` for DRC, LVS, extraction and the rows below at the corners tt, ss_cold and ff_hot.

Every device is drawn by Magic's sky130 generator as a one-finger unit. Units are placed in one row in the pattern ABBA, with one dummy unit at each row end whose gate, source and drain are tied to the rail. The gate and source/drain nets run on met2 tracks above and below the row, and the row is closed by a guard ring contacted up to met1.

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
     - n-well with an n+ ring on VDD
     - IN OUT VDD

The pmos_mirror unit has W/L = 1/2. A wider pfet_01v8_lvt at 10 nA sits at a source-gate voltage under 4 U_T at ff_hot, and the diode then leaves saturation. At W/L = 1/2 the diode's V_SG is 0.149 V at ff_hot, which is 4.8 U_T at 85 C.

Testbenches
-----------

Both testbenches are drawn in xschem (``tb_pmos_mirror.sch`` and ``tb_nmos_pair.sch``) and netlisted into ``build/benches``. A 10 nA source feeds the diode device (M1 of the mirror, or M1 of the pair with G1, G2 and D1 tied). A unity-gain E source copies the diode's drain voltage onto the other drain through a 0 V source, so both devices see the same V_DS, and the current of that source over the diode's current is printed as ``ratio``. The benches also print the diode's gate voltage and its gm/ID, taken from a 1 % step of the bias current.

The measurements are tested in ``tests/test_benches.py``, which runs each bench in ngspice at tt with one side's unit count changed. With the output side at one unit the ratio must read 0.5, and with the diode side at one unit it must read 2.0, so a swapped sense shows. The bench's gm/ID is compared with the model's own gm over I_D of the diode device. In the test run of 22 December 2026 it was 19.73 against 19.64 /V for the pfet and 29.69 against 29.43 /V for the nfet, inside the test's 2 %.

Hand calculation of the ratio spread
------------------------------------

The simulations use the kit's continuous models, whose only mismatch term for these devices is a threshold shift of A_VT / sqrt(W L m) per instance. A_VT is 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt in those models. The kit's binned model files give 13.89 mV um for pfet_01v8_lvt, and that figure is shown in the table for comparison only.

A side of either cell has two units, so its gate area is 2 W L. The threshold difference between the two sides has a sigma of sqrt(2) A_VT / sqrt(2 W L), and the current ratio follows it with the diode's gm/ID:

   sigma(ratio) = (gm/ID) sqrt(2) A_VT / sqrt(2 W L)

gm/ID is read from the testbench at tt. It is 29.69 /V for the nmos pair (weak inversion, n U_T of 33.7 mV) and 19.73 /V for the pmos mirror (moderate inversion at V_SG = 0.35 V).

The sigma of 40 samples has a relative standard error of 1/sqrt(2 x 39), or 11.3 %. Each limit is the expected sigma plus three such errors, which is the expected sigma times 1.34.

.. list-table::
   :header-rows: 1

   * - Cell
     - A_VT (mV um)
     - Area a side (um2)
     - sigma(dV_T) between sides (mV)
     - gm/ID at tt (/V)
     - Expected sigma(ratio)
     - Limit
     - 40 samples at tt
   * - nmos_pair
     - 5.456
     - 32
     - 1.364
     - 29.69
     - 4.05 %
     - 5.4 %
     - 4.71 %
   * - pmos_mirror
     - 10.89
     - 64
     - 1.925
     - 19.73
     - 3.80 %
     - 5.1 %
     - 4.14 %
   * - pmos_mirror, binned slope
     - 13.89
     - 64
     - 2.455
     - 19.73
     - 4.84 %
     - (not used)
     - (not run)

The same samples give a sigma of the diode's gate voltage of 1.09 mV for the nmos pair and 1.43 mV for the pmos mirror, against 0.96 mV and 1.36 mV expected from one side's area. The draw of the nmos pair lies 13 % high in both figures, which is within the error of a 40-sample estimate.

Without mismatch the two sides are identical and see the same V_DS, so the ratio is 1 at every corner. Its row allows ±1 %, which catches a lost or extra unit (a ratio of 0.5 or 1.5) or a drain left floating.

Results
-------

The figures in the table above come from ``signoff sim signoff/cells.toml BENCH --schematic`` at tt with 40 samples. The figures below come from ``signoff run signoff/cells.toml`` on the extracted layouts (the run of 22 December 2026, which ended in SIGNOFF PASS). The extracted layouts draw each unit's mismatch on its own, so their samples differ from the schematic's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - Ratio at tt, ss_cold, ff_hot
     - sigma(ratio), 40 samples
   * - nmos_pair
     - 489.23
     - 21.5
     - 1.0000, 1.0000, 1.0000
     - 4.52 %
   * - pmos_mirror
     - 766.44
     - 128.2
     - 1.0000, 1.0000, 1.0000
     - 3.76 %
