Design review findings
======================

This table holds the findings R1 to R9 of the design review of the first plan, with the fix taken for each and the test or run that shows the fix holds. Most covering tests are built together with the lowpass. A row whose test is not built yet says so and names the step that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At the trough of the noise signal (m = 0.95 at 1 kHz, output at 0.054 I0) node e would have to fall below VSS with N = 8 and K = 1. M5 then cannot hold I3, and the loop opens for part of each period.
     - high
     - V(e) must stay at 1.5 U_T or more at the trough at every corner, which needs N K of about 55. The sizing code prints V(e) and V(d3) at the trough and refuses a sizing under 1.5 U_T.
     - Not built yet. The lowpass sizing step will add a test with a case just under 1.5 U_T that must fail, and the lowpass benches (noise and thd) will print the lowest v(e) and the highest v(d3) at every corner.
   * - R2
     - N reached through W/L gives the four loop devices different slope factors. A schematic run with N = 64 made that way gave 0.57 of the calculated no-signal noise gain.
     - high
     - M1 to M4 are built from one unit device, and N is a count of units.
     - Not built yet. The noise bench will print the no-signal PSD at 2 kHz beside its hand calculation, which must agree within 0.5 dB at every corner. The lowpass sizing step will add a test that fails on loop devices of different unit geometry.
   * - R3
     - The planned injection of 141 pA left a margin near 0 dB over the device noise at the output, and the old small-signal rule would have pushed it lower.
     - high
     - The small-signal rule is taken on relative noise (no-signal output noise under 5 % rms of the quiescent output current). NA is about 2 nA at 27 C and scales with temperature like the bias, and the margin is taken from .noise.
     - Not built yet. The noise bench will print the injection_margin row at every corner, and make characterise will run NA/2 and 2 NA over ten seeds.
   * - R4
     - The gallery configuration is of kind analog and has no spec row, so signoff fails it on the first landing.
     - high
     - The gallery carries the project's own binding rows, measured by its own testbenches. These are the output ratio of each mirror at 10 nA at every corner and its spread over 40 mismatch samples.
     - ``signoff run signoff/cells.toml`` carries four binding rows (the ratio of pmos_mirror and of nmos_pair at every corner, and the sigma of each over 40 samples), measured by the gallery's own testbenches. The run of 22 December 2026 ended in SIGNOFF PASS with five spec items passed.
   * - R5
     - The single-pole formula leaves out the follower's lag, which raised fc by 16 % in the first run. With the MiM corners added, fc would reach 13.0 to 14.1 kHz at ff_hot.
     - high
     - The sizing code fits C on a schematic .ac run at tt to 10.0 kHz ±0.3 kHz and again on the extracted netlist. It takes the MiM swing of the chosen unit from the PDK and keeps CC no larger than the phase margin needs.
     - Not built yet. The lowpass sizing step will add a test that holds the predicted fc within 3 % of the ac bench at tt. The lowpass benches will check the locked f3db row at ss_cold and ff_hot, and make characterise will run the crossings of MiM and transistor corners.
   * - R6
     - One sigma of the noise ratio is about 0.16 dB for a 40 ms run, and three sigma exceeds the room between the ideal 1.60 dB and the lower limit.
     - medium
     - The settled noise run is about 210 ms long. The input amplitude is not changed, because the ratio does not depend on it.
     - Not built yet. The noise bench step will add a test of the PSD estimator that checks the spread on synthetic data against sqrt(2) m / sqrt(B T) within 20 %, and make characterise will report the mean and sigma of eta_db over ten seeds.
   * - R7
     - Poles that move with the signal tilt the noise ratio and use up the THD budget. The pole at d4 moves from 72 kHz at the peak to 2 kHz at the trough.
     - medium
     - Every internal pole sits at 150 kHz or more at the quiescent point. The sizing code prints each pole, and the gain-spread budget is moved onto the other devices.
     - Not built yet. The noise bench will print the ratio in three sub-bands, the thd bench of the lowpass benches must give -40 dB or better at every corner, and make characterise will show over ten seeds that the sub-bands have no trend beyond the seed spread.
   * - R8
     - The planned tolerance check compared two identical noiseless copies, which agree to rounding at any tolerance and so prove nothing.
     - medium
     - make characterise runs the noise bench again with reltol and abstol ten times tighter. The values of eta_db and the no-signal PSD must agree within 0.05 dB.
     - Not built yet. make characterise will run it at tt and ff_hot and report it in the datasheet.
   * - R9
     - make test ended with the pending list, and with two configurations its last verdict depended on their order.
     - medium
     - make test prints signoff/pending first and runs the lowpass last. The README says that a configuration is signed off only when its own run ends in SIGNOFF PASS.
     - make test prints signoff/pending first and runs ``signoff run`` on each configuration last, so each verdict line is printed where its run ends. Only signoff/cells.toml exists so far, and the lowpass configuration is not built yet.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised two more cases. Neither part is built yet, so each case is listed under the open item of the part that will answer it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Rule taken
     - Covering test or run
   * - S1
     - The trough rule, the 150 kHz internal poles and the 90 % gain yield cannot all be met with N K near 55. With N = 8 and K = 7, MP1 carries 1.4 nA (gm near 0.04 uS) and drives about 800 um2 of gate, so the pole at d2 is near 4 kHz. Holding both internal poles at 150 kHz leaves about 5 um2 for M1 and M4, and the gain sigma grows to about 1.4 dB. A one-device .op of nfet_01v8_lvt (W = 10 um, L = 4 um, tt, 1 to 90 nA) gave a gate capacitance of 2.9 to 4.1 fF/um2, so the case's figure of 2 fF/um2 is, if anything, low.
     - high
     - The sizing must budget the trough margin, the poles and the mismatch together, and must not reach the trough rule through N K alone. One way is to hold the common source of M1 and M4 at a regulated node about 4.5 U_T above VSS, so that N = K = 1 meets the trough rule.
     - Not built yet. The gm/ID sizing step will print V(e) at the trough, every internal pole and the expected gain sigma for the chosen topology, and the lowpass benches will check dc_gain_yield. The case is listed under study:gmid_sizing.
   * - S2
     - A follower loop that oscillates at a few hundred kHz can pass every row. M2 and M3 share node e, so the translinear relation still holds at each instant, and charge balance at d3 keeps the mean current into vc right. The ac and supply benches then run at an unstable operating point, THD counts only harmonics of 1 kHz, and the noise ratio covers only 200 Hz to 20 kHz.
     - high
     - The lowpass configuration carries a binding row of its own at every corner on the extracted netlist: after a small kick, the ripple at e must decay below a stated limit with the input held at the quiescent, peak and trough currents. The follower is sized for 60 degrees of phase margin at every corner.
     - Not built yet. The row comes with the lowpass benches, and the phase margin with the gm/ID sizing. The case is listed under study:gmid_sizing.
