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

Testbenches
~~~~~~~~~~~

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
