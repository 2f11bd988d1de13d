Design review findings
======================

This table holds the findings R1 to R9 of the design review of the first plan, with the fix taken for each and the test or run that shows the fix holds. A row whose test is not built yet says so. Unless a row names another run, a sizing figure below is from ``make sizing`` and a bench figure from ``signoff run signoff/lowpass.toml`` on the schematic, both at commit 6b77d41. The figures of the block at every corner are given once, in the sections Sizing and Results on the schematic of the user guide of the lowpass, and the rows below point there.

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
     - The sizing refuses a trough V(e) under 1.5 U_T, and ``tests/test_sizing.py`` gives it 1.499 U_T, which must fail. The thd bench prints the lowest v(e) and the highest v(d3) of the running signal (m = 0.98 since step 4) at every corner (e_min_m98_ut in Results on the schematic). The noise bench prints them too (e_min_ut and d3_max), and its lowest V(e) over the six records is 1.78 U_T, at ff_hot.
   * - R2
     - N reached through W/L gives the four loop devices different slope factors. A schematic run with N = 64 made that way gave 0.57 of the calculated no-signal noise gain.
     - high
     - M1 to M4 are built from one unit device, and N is a count of units.
     - The sizing refuses M1 to M4 of different unit geometry or of more than one unit, and ``tests/test_sizing.py`` gives it both cases. The noise bench prints the no-signal band power over 200 Hz to 20 kHz beside S_i (y/I)^2 times the band integral of \|H\|^2, and withholds eta_db where the two differ by more than 0.5 dB. A single 2 kHz point was dropped for this figure (Z1).
   * - R3
     - The planned injection of 141 pA left a margin near 0 dB over the device noise at the output, and the old small-signal rule would have pushed it lower.
     - high
     - The small-signal rule is taken on relative noise (no-signal output noise under 5 % rms of the quiescent output current). NA is about 2 nA at 27 C and scales with temperature like the bias, and the margin is taken from .noise.
     - The noise bench prints injection_margin_db at every corner and meets the row on the schematic (Results on the schematic of the user guide). It prints the relative no-signal noise (3.7 to 4.3 % over six records) and withholds eta_db at 5 % or more. ``designs/lowpass/noise_study.py --amplitudes`` ran ten seeds at NA/2 and 2 NA at every corner at commit 820588d, and the mean of eta_db moved by +0.005 to +0.007 dB between them, under the seed sigma of 0.013 dB at NA/2.
   * - R4
     - The gallery configuration is of kind analog and has no spec row, so signoff fails it on the first landing.
     - high
     - The gallery carries the project's own binding rows, measured by its own testbenches. These are the output ratio of each mirror at 10 nA at every corner and its spread over 40 mismatch samples.
     - ``signoff run signoff/cells.toml`` carries four binding rows (the ratio of pmos_mirror and of nmos_pair at every corner, and the sigma of each over 40 samples), measured by the gallery's own testbenches. Its run at commit 6b77d41 ended in SIGNOFF PASS.
   * - R5
     - The single-pole formula leaves out the follower's lag, which raised fc by 16 % in the first run. With the MiM corners added, fc would reach 13.0 to 14.1 kHz at ff_hot.
     - high
     - The sizing code fits C on a schematic .ac run at tt to 10.0 kHz within 0.1 kHz, and will fit it again on the extracted netlist. It takes the MiM swing of the chosen unit from the PDK and keeps CC no larger than the phase margin needs.
     - The sizing fits 16 units of C to 9.94 kHz at tt on the schematic, and ``tests/test_lowpass_benches.py`` holds its predicted f3db within 3 % and its gain within 0.05 dB of the ac bench at every corner. The ac bench meets the f3db row on the schematic at every corner. Not built yet: the fit on the extracted netlist comes with the layout, and the crossings with make characterise.
   * - R6
     - One sigma of the noise ratio is about 0.16 dB for a 40 ms run, and three sigma exceeds the room between the ideal 1.60 dB and the lower limit.
     - medium
     - The settled noise run is about 210 ms long. The input amplitude is not changed, because the ratio does not depend on it.
     - ``tests/test_psd.py`` draws 200 records of 50 ms of noise modulated at m = 0.98 and finds a standard deviation of the ratio of 0.0477, within 20 % of sqrt(2) m / sqrt(B T) = 0.0440. Taken over the mean ratio the spread is 0.0322, 27 % under the formula, and that case stays in the tests as a listed miss (xfail), because the formula leaves out the mean's 1 + m^2/2. The noise run is 100 ms long, not 210 ms, because the control variate of U2 spreads 0.025 to 0.028 dB over five records against 0.083 dB for the raw ratio (seed study in the user guide). Not run yet: ten seeds with long runs in make characterise.
   * - R7
     - Poles that move with the signal tilt the noise ratio and use up the THD budget. The pole at d4 moves from 72 kHz at the peak to 2 kHz at the trough.
     - medium
     - Every internal pole sits at 150 kHz or more at the quiescent point. The sizing code prints each pole, and the gain-spread budget is moved onto the other devices.
     - The sizing prints each node's pole and refuses one under 150 kHz at any corner (the lowest is 175 kHz, at d2 at ff_hot), and ``tests/test_sizing.py`` compares the estimate at d4 with an ac impedance run. The thd bench meets -40 dB at m = 0.5 at every corner. The noise bench prints the raw ratio and its difference from the ideal filter in the three sub-bands. Over five records the 6 to 20 kHz difference reads 0.03 dB lower than the 2 to 6 kHz one at every corner, about one seed sigma of either (seed study in the user guide). Not run yet: the ten seeds of make characterise.
   * - R8
     - The planned tolerance check compared two identical noiseless copies, which agree to rounding at any tolerance and so prove nothing.
     - medium
     - make characterise runs the noise bench again with reltol and abstol ten times tighter. The values of eta_db and the no-signal PSD must agree within 0.05 dB.
     - ``designs/lowpass/noise_study.py --tight`` ran the noise bench with seed 1701 at tt and ff_hot at the bench's tolerances and with reltol of 1e-6 and abstol of 1e-16, at commit ef843c7. eta_db moved by +0.009 and +0.005 dB and the no-signal band power by +0.013 and +0.008 dB, and the script refuses a move past 0.05 dB. Not written yet: its report in the datasheet.
   * - R9
     - make test ended with the pending list, and with two configurations its last verdict depended on their order.
     - medium
     - make test prints signoff/pending first and runs the lowpass last. The README says that a configuration is signed off only when its own run ends in SIGNOFF PASS.
     - make test prints signoff/pending first and runs ``signoff run`` on signoff/cells.toml and then on signoff/lowpass.toml, so each verdict line is printed where its run ends and the lowpass verdict comes last.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised S1 and S2. A review of the regulated loop source, with only the requirements and the changed plan, then raised T1 to T4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The trough rule, the 150 kHz internal poles and the 90 % gain yield cannot all be met with N K near 55. With N = 8 and K = 7 the pole at d2 is near 4 kHz, and holding both internal poles at 150 kHz leaves about 5 um2 for M1 and M4, so the gain sigma grows to about 1.4 dB.
     - high
     - M1 and M4 share a node s held by a flipped-voltage follower (M6, M7, M8), so N = K = 1 meets the trough rule. M7 over M8 runs at a density ratio of 300 with I_B over I_R of 2.5, which puts V(s) at 5.3 to 6.1 U_T.
     - The sizing run gives a trough V(e) of 2.30 U_T or more, every pole at 175 kHz or more and an expected gain sigma of 0.79 dB. On the schematic dc_gain_yield is 1.0 over 40 samples.
   * - S2
     - A follower loop that oscillates at a few hundred kHz can pass every row, because charge balance at d3 keeps the mean current into vc right.
     - high
     - Both followers are Miller-compensated and sized for 60 degrees or more at every corner, at the quiescent input, at inputs held at 0.05 and 1.95 I0, and (e loop) with I2 from 0.66 to 1.34 I0. The lowpass configuration carries six kick rows of its own at every corner, which read the ringing after a short kick into d3 or s (U4).
     - The sizing run gives the e loop 60.6 to 89.1 degrees and the s loop 60.5 to 85.0 degrees (Tian's method, which ``tests/test_sizing.py`` checks against a two-pole loop worked by hand), and refuses any held case under 60 degrees (U3). The kick rows are missed on the schematic in 12 of 18 cases, which U4 records. They stay open in signoff/pending.
   * - T1
     - The injected noise reaches the output through \|H\|^2 while M4, the output mirror and the devices that set V(s) reach it flat or through a highpass, so the injection margin is about 20 dB at ss_cold, not 23 dB.
     - high
     - NA of 2.3 nA at 27 C scaled by T/300.15 K, I_B of 28.6 nA and I_R of 11.4 nA at tt, and a sizing rule of 20.5 dB or more over the band from .noise, which lists every device's share of the output noise. The bias gate lines are not filtered, because the margin holds without filters.
     - The noise bench gives injection_margin_db from .noise of its no-signal copy, with the record replaced by a generator of the same PSD, which ``tests/test_lowpass_benches.py`` checks against 2 NA^2 NT at -40, 27 and 85 C. On the schematic at commit ef843c7 it is 21.72, 20.59 and 22.68 dB over the band and 20.67, 19.26 and 21.87 dB from 6 to 20 kHz (NA of 2.35 nA at 27 C and I_R of 17.1 nA since step 4). The extracted run comes with the layout.
   * - T2
     - The pfet mirrors and the bias path put the gain spread nearer 1.0 dB than 0.8 dB, so 0.5 dB of systematic error would cost the yield.
     - medium
     - Bias mirror devices of 128 um2, and cascodes that hold the drains of every matched pair within a few mV, so the systematic gain error stays under 0.2 dB at every corner.
     - The sizing run expects a sigma of 0.79 dB and gives a systematic error of +0.035, -0.014 and +0.084 dB, with the drains of each pair within 8.4 mV. On the schematic dc_gain_yield is 1.0 over 40 samples at tt, whose sigma is 0.53 dB, and ``tests/test_sizing.py`` holds 40 samples of its own within 0.5 to 1.5 times the expected sigma.
   * - T3
     - A grounded diode as the ac bench's load puts OUT 0.14 to 0.19 V lower than a next section would, so the systematic error would be trimmed at the wrong point.
     - medium
     - The ac, thd, kick and start-up benches load OUT through VOUT with a next section's input, a cascoded loop unit on its own copy of the s follower.
     - The ac bench prints v_out beside gain_db at every corner (Results on the schematic). The load's I_B, I_R and cascode diode current are the block's own at tt, which the sizing measures and writes into sizes.toml.
   * - T4
     - A held input always gives I2 = I0, so a kick with the input held cannot reach the e follower's worst case in the running m = 0.95 signal.
     - medium
     - The sizing computes the e loop's margin with I2 held at 0.66 and 1.34 I0 by a current drawn from or into VC, and the kick bench kicks d3 where u/y is least in the running signal (0.713 ms).
     - The kick_d3_running row and the sizing's loop table, whose tightest e case is I2 at 0.66 I0. That row is missed on the schematic (U4).

Review of the cascoded lowpass
------------------------------

The sizing found that drain-induced barrier lowering moves the current of nfet_01v8_lvt by 0.75 to 1.2 dB for each 0.5 V of drain voltage at every length from 4 to 16 um, and cascodes were added to every matched pair. One review of that change, with only the requirements and the changed plan, worked cases on its own schematic rebuild and raised V1 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The bias had a zero-current state. pb was pulled down only through MB01, whose cascode gate vbn came from MBN, fed by MSN from pb. At ss_cold with VDD ramped from 0 V the block stayed dead after 20 ms (vbn 0.014 V, pb 1.078 V).
     - high
     - MSN takes its gate from vbp and the geometry of MBP, so it copies MBP's current, which MSP takes from IBIAS. vbn no longer depends on pb.
     - The start-up bench ramps VDD in 1 us and in 1 ms with every node at 0 V and the pin currents scaled with VDD, and the startup_fast and startup_slow rows require the output current within 1 % of its operating point 1 ms after the ramp. They are met on the schematic at every corner. With MSN fed from pb again (a run outside the tests) they read 1.20 and 1.04 at tt.
   * - V2
     - The e follower's crossover was 112 to 126 kHz, under the 150 kHz of the pole rule, and a smaller capacitor to VSS cost the 60 degrees.
     - medium
     - CE is a Miller capacitor from d3 to e across M5 (10 um, about 0.2 pF). The sizing prints each loop's crossover and refuses one under 150 kHz at the quiescent input.
     - The sizing run gives the e loop a crossover of 220 to 285 kHz at the quiescent input and 175 kHz or more at every held case, with 60.6 degrees or more.
   * - V3
     - The impedance at s at 20 kHz was checked only at the quiescent input. With the input held at 0.05 I0 it reached 1.13 times the limit at ss_cold.
     - low
     - CS is a Miller capacitor from d6 to s across M6 (8 um), and the sizing refuses an impedance over the limit at inputs held at 0.05, 1 and 1.95 I0.
     - The sizing run gives 0.25 to 0.69 of the limit over those inputs at every corner.
   * - V4
     - At ff_hot near the bottom of the signal the fixed-gate cascodes of the input diode and the output diode leave saturation, and the static gain rises by +0.38 dB at 0.1 I0 and +0.68 dB at 0.05 I0.
     - low
     - None in the circuit. The error is recorded here, the sizing prints the static gain from 0.05 to 1.95 I0 at every corner, and the noise row compares with the simulated y(t), which carries the error.
     - The sizing run's static-gain table. The effect on eta_db is open until the noise bench runs at ff_hot.

A second review, again with only the requirements and the revised plan (Miller compensation of both followers and MSN fed from vbp), worked cases on its own rebuild and raised W1 to W4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - W1
     - On an input step from 0.05 to 1.95 I0 the loop asks for I2 of up to 39 I0, but the 8/8 cascode of the MP1 diode capped it near 10 I0. d2 collapsed to 0.25 V, and its slow recovery overcharged C, so the output overshot by 77 % at ff_hot and 10 % at tt.
     - medium
     - The cascodes of the pfet mirrors are 16/2 instead of 8/8, so their gate-source voltage at large currents stays well inside VDD - vbp.
     - The step bench and its two rows (overshoot and undershoot at most 5 % of the step), met on the schematic at every corner. A step run outside the tests with the 8/8 cascodes overshot by 0.44 of the final current at ff_hot.
   * - W2
     - The s loop has about 60.5 degrees at the ff_hot trough, and 50 fF of wiring at d6 and s would take it to 52.5 degrees.
     - low
     - None on the schematic, because the sizing keeps each compensation capacitor no larger than 60 degrees needs. The sizing runs again on the extracted netlist once the layout exists.
     - Not built yet. The kick rows on the extracted netlist, and the sizing's loop table on it.
   * - W3
     - Held at 0.05 I0 at ff_hot, the cascoded input and output diodes cannot both stay saturated (M1 has 4.3 U_T of gate voltage for two devices), and the static gain rises by +0.74 dB on the review's rebuild.
     - low
     - None in the circuit (a self-cascode was proposed and not simulated). This is the same error as V4, printed by the sizing.
     - The sizing's static-gain table. The noise bench's y(t) at ff_hot will show its effect on eta_db.
   * - W4
     - The start-up bench's 1 % bound can be missed through the simulator's tolerance alone: at reltol 1e-4 a start with d6 at VDD read +2.08 % at ss_cold.
     - low
     - The start-up bench already runs at reltol 1e-5 and abstol 1e-15, as every lowpass bench does, and integrates with Gear (U6). It starts from every node at 0 V only.
     - The start-up rows. Starts from d3 or d6 at VDD are not run.

Review of the sized schematic
-----------------------------

A review of the sized schematic planted faults in a copy of the project and ran the tests, ``make sizing`` and the benches on them. A run of the short benches at 24 crossings of the operating range (process ss, ff, tt, sf and fs, -40 and 85 C, 1.14 and 1.26 V, MiM low and high) found no row missed by the circuit itself, and one start-up figure misread by the bench. U3 to U7 hold the cases that nothing caught, with the test or run that now fails on each planted change and passes on commit 6b77d41.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U3
     - The phase-margin refusal was keyed by corner and loop only, so the held cases of a corner overwrote each other and only 1.95 I0 was judged. With CS forced to 5 um the sizing printed 43.7 degrees for the s loop at ff_hot and 0.05 I0, and still wrote sizes.toml. The loop table's I2 column was mirrored, because the shift current is drawn out of VC. A patch that made the compensation search take the largest margin, dropped the upper bound of I_B and I_R, halved the bias-area bound, widened the f3db fit tenfold and read the injection margin from 6 to 20 kHz passed all 26 sizing tests.
     - high
     - Every phase margin and crossover is keyed by corner, loop, held input and the real I2, which the shift current now sets directly. Every rule and worst pick of the sizing is a function of plain numbers that the sizing calls. The f3db fit aims at and accepts one window, 10.0 kHz within 0.1 kHz.
     - ``tests/test_sizing.py`` tests each rule just past its limit, with unequal values in both orders and with a missing or NaN input, and a test runs an operating point to hold MP2 at the requested I2 within 1 %. With CS forced to 5 um the sizing stops with "the phase margin is 43.6576 deg at ff_hot, s loop, input 0.05 I0, I2 1 I0, under 60 deg". Each of the six planted changes fails at least one test.
   * - U4
     - The kick rows read the ripple 20 to 30 us after a 1 us kick, about 20 ring time constants late. With CS at 5 um (43.7 to 46.0 degrees) every kick_s row read 1e-6 to 2.2e-6, as the committed design did, and CE at 7 um lowered kick_d3.
     - high
     - A kick of 11 ns (40 nA into d3, 60 nA into s) goes into a copy whose VC is driven from the unkicked reference copy, so the filter's own response stays out. The kicked copy's difference from the reference is read at e for the kick into d3 and at s for the kick into s. The kick's own push is not counted as a lobe: the lobes are counted from the first sign change after it, and the figure is the peak of the second lobe over the peak of the first. Its limit, 0.0877, is what a two-pole loop gives at 60 degrees (0.233 at 45 degrees), so no row is looser than the 60-degree rule.
     - ``tests/test_kick.py`` holds the figure within 2 % of the hand value on two-pole loops (0.0882 against 0.0877 at 60 degrees, 0.2345 against 0.2332 at 45 degrees), fails a loop at 59 degrees and passes one at 61. At commit 6b77d41 the planted fault kick_ce_small (CE 9 um, 51.9 degrees) failed kick_d3_trough on the schematic (0.113 to 0.132), a test with CS at 5 um read 0.151 to 0.286 on every kick_s row at tt, and the committed design missed the kick rows in 12 of 18 cases (worst 0.179) with 60.5 degrees or more by Tian's method, because these loops are not two-pole loops. Step 4 sized CE and CS against the kick rows (Z2 below), and every kick row is met on the schematic.
   * - U5
     - MC3's gate on vb1 instead of vb2 raised the gain by 0.12 dB at tt and the THD at ff_hot from -53.1 to -48.3 dB, and passed every test and row. A flat IBIAS in the benches narrowed the f3db spread from 8.24 to 11.68 kHz to 9.76 to 10.52 kHz and passed too.
     - medium
     - A check of the topology requires every cascode's gate to be the line of its own bottom device's source (vb1 on s, vb2 on e, vbn on VSS, vbp on VDD), drawn by a diode on that source. The ac bench is compared with the sizing's predictions at every corner, and every behavioural current source of the benches and the load is simulated at -40, 27 and 85 C.
     - ``tests/test_lowpass_topology.py`` fails on MC3's gate at vb1 ("MC3 takes its gate from vb1, not vb2, the line of M3's source e"). ``tests/test_lowpass_benches.py`` holds gain_db within 0.05 dB and f3db within 3 % of the predictions at every corner, and with a flat IBIAS it fails at ss_cold (10.52 kHz against 8.24 kHz) and ff_hot, while the test of the PTAT sources lists 16 sources whose current does not scale as T/300.15 K.
   * - U6
     - At sf, 85 C and 1.14 V the output current alternated by 1.31 % on every 1 us step after the start-up while every node had settled, so startup_fast read 0.0119 against its 0.01. The ringing passed 1 % at four crossings.
     - medium
     - The start-up bench integrates with Gear. The option is set after each reset, because a reset restores the deck's options.
     - ``tests/test_lowpass_benches.py`` runs the start-up bench at sf, 85 C and 1.14 V and reads 5.8e-8 (0.0131 without Gear). ``signoff sim`` of the start-up bench at the four crossings read at most 1.2e-7 (sf, -40 C, 1.14 V: 6.3e-9; sf, -40 C, 1.26 V: 2.4e-8; sf, 85 C, 1.14 V: 5.8e-8; fs, 85 C, 1.26 V: 1.2e-7). The step bench also reads the output at single instants, and at sf, 85 C and 1.14 V its 0.1 us steps alternate by 1.3e-8 of the current, so it keeps trapezoidal integration. The kick bench keeps it too, because Gear would damp the ringing it measures.
   * - U7
     - sizes.toml was not tied to the sizing (the mirror cascodes set back to 8/8 passed every test). The comparison of generated schematics left out two benches, and under ``make test`` it ran after ``make netlists`` had rewritten the committed files.
     - medium
     - A test runs the whole sizing into a temporary folder and compares its sizes.toml with the committed one. The schematic test generates into a temporary folder and compares every file with the committed set, and .ci/run fails where ``git status`` shows a change after the build.
     - ``test_committed_sizes_are_the_sizings`` fails on the 8/8 cascodes ("sizes.toml is not what the sizing writes for ['MPC1', 'MPC2', 'MPOC1', 'MPOC2'], so run make sizing"). ``test_committed_files_are_generated`` fails on a step bench changed in the generator only ("tb_lowpass_step.sch differs from the generator's"), and the same change leaves ``designs/lowpass/xschem/tb_lowpass_step.sch`` modified after the generator runs, which .ci/run refuses.

Review of the sizing for rule 5 (step 4)
----------------------------------------

Step 4 answers U1 and Z2 of the earlier reviews. Two reviews of its sizing, each by one reviewer with only the requirements and the changed plan, worked cases on the schematic at the worst corner with the next-section load. The first raised Y1 to Y5 on a sizing with 4/4 loop cascodes, one running kick at the least u/y and I2 cases from a first-order model. The second raised Y6 to Y10 on the revised sizing. Unless a row names another run, a figure below is from ``make sizing`` and ``signoff run signoff/lowpass.toml`` on the schematic at commit c6d6c8c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U1
     - With the input held, the gain from a current into VC to the output current, over y/I0, fell from 1.090 at 0.06 I0 to 0.956 at 1.95 I0 at tt with 8/4 loop units, and the noise ratio came out 0.21 to 0.34 dB under an ideal filter driven by the same record.
     - high
     - Rule 5 in the sizing: the held-input curve from 0.05 to 1.95 I0 at every corner, the ratio it predicts for the running signal, and a refusal of a predicted shortfall over 0.15 dB. Loop units of 32/1 with 8/2 cascodes, three MSR units, and a next-section load of the block's own currents.
     - The sizing predicts 0.082, 0.104 and 0.054 dB at tt, ss_cold and ff_hot. At tt a hand calculation from the operating point (gm/ID of M4 over that of M2, each divided by 1 + gds over gm + gmbs of its cascode) predicts 0.085 dB, and kappa from the gm/ID table alone 0.065 dB. ``tests/test_sizing.py`` refuses 0.1501 dB of either sign, checks the prediction against an integration by scipy within 0.002 dB, and holds the simulated curve within 0.01 of the hand calculation at 0.05 and 1.95 I0. The noise bench measures the difference from the ideal filter as -0.082, -0.106 and -0.048 dB, the mean over five records of the seed study, within 0.01 dB of the prediction at every corner.
   * - Z2
     - At m = 0.98 I2 runs wider than the 0.66 to 1.34 I0 that the sizing held, and the e loop's margin extrapolated to 57 to 59 degrees.
     - high
     - One modulation index, m = 0.98, shared by the trough rule, the loop cases, the kick bench and the thd bench's second run. CE and CS are sized at that m, aiming at 75 and 67 degrees at step 4 and, since step 6 changed both followers, at 76.5 and 64.5 degrees with the layout's capacitance (the sizing's own comment gives the kick figures behind the aims).
     - The worst held case gives the e loop 77.4 degrees (ss_cold, I2 of 0.5 I0) and the s loop 67.5 degrees (ff_hot, 0.05 I0). Every kick row is met on the schematic (worst kick_d3_running 0.078 at ss_cold, kick_s_running 0.082 and kick_s_trough 0.081 at ff_hot). The faults kick_ce_small (CE 11 um, 68.0 degrees) and kick_cs_small (CS 5 um, 43.3 degrees) fail kick_d3_running and kick_s_trough. ``tests/test_lowpass_benches.py`` checks that the kick and thd benches follow the shared m.
   * - Y1
     - The running kick at the least u/y (0.730 ms) was not the worst phase of the e follower. At ss_cold a sweep in the first reviewer's runs read 0.065 at 0.69 ms against 0.047 at 0.730 ms.
     - medium
     - The running signal is kicked at several phases 20 us apart and the row takes the worst (thirteen phases from 0.610 to 0.850 ms after Y7).
     - kick_d3_running reads 0.078 at ss_cold, at 0.690 ms. ``tests/test_kick.py`` reads each of three kicks 20 us apart on a two-pole loop within 2 % of the hand value and takes the worst in any order.
   * - Y2
     - The injection margin is judged over the whole band. At ss_cold it is 20.59 dB over 200 Hz to 20 kHz but 19.26 dB from 6 to 20 kHz, and a spot .noise run of the reviewer read 16.1 dB at 20 kHz, under the row's 20 dB if the row were read per frequency.
     - medium
     - None in this step. The injection_margin row is the injected output noise over the device output noise in the band, which is what the sizing holds, and the sub-bands are printed. NA was raised from 2.3 to 2.35 nA at 27 C to hold 20.5 dB over the band at ss_cold, within the small-signal bound (no-signal output noise 4.4 % of I0 at ff_hot in the reviewer's run).
     - The sizing's table of injection margins per band, and the noise bench's injection_margin_db with its three sub-bands at every corner (Results on the schematic in the user guide).
   * - Y3
     - The predicted shortfall was 0.147 dB at ss_cold against the 0.15 dB refusal with 4/4 loop cascodes. A 32 ms transient of the reviewer with one noise sequence in both runs and no device noise measured 0.108, 0.130 and 0.094 dB against the predicted 0.132, 0.147 and 0.118 dB.
     - medium
     - Loop cascodes of 8/2, because each bottom device's gds over its cascode's gm lowers the noise gain at the peak of the output.
     - The sizing predicts 0.104 dB at ss_cold. The reviewer's transient shows the prediction about 0.02 dB on the safe side.
   * - Y4
     - At ff_hot the input diode's cascode MC1 has about 1 U_T of drain voltage even at the quiescent input, and at 0.02 I0 the static gain is +4.87 dB. THD at m = 0.98 is -34.5 dB at ff_hot (printed only, the thd row is at m = 0.5).
     - medium
     - None. In a cascoded diode whose gate is its cascode's drain, the drain voltages of M1 and MC1 add up to the VGS of M1, 54 mV at 0.6 nA at ff_hot for the 32/1 unit. A lower vb1 (MB1 of 0.42/4) took the static gain at 0.05 I0 from +2.07 to +1.93 dB and raised the shortfall at ss_cold to 0.15 dB, and units with more VGS miss rule 5. The budget of 1 dB for the static gain from 0.05 to 1.95 I0 stays unmet and is printed by the sizing.
     - The sizing's static-gain table and its "budget unmet" lines (+2.07 dB at 0.05 I0 and +1.18 dB at 0.1 I0 at ff_hot).
   * - Y5
     - The ends of I2 were held at the quiescent input, while the running signal reaches them at inputs of about 0.03 and 0.1 I0.
     - low
     - The e loop is also held at the input that the running signal has at each end of I2.
     - The sizing's loop table, and ``tests/test_sizing.py`` on the cases of loop_cases.
   * - Y6
     - The s loop has little room for layout parasitics. In the second reviewer's runs, with 10 fF more at s on the kicked copy, kick_s_trough read 0.094 at ff_hot against 0.0877, and by interpolation the limit is crossed at about 5.5 fF. The device capacitance on s is 86 fF.
     - high
     - Rule 6 took this over (P1). CS now loads d6 to VSS, so capacitance at s costs margin only in its ratio to CS, and rule 4 still bounds CS from above. The fixed 30 nA bound of I_B is gone, and the supply budget bounds it instead (K2).
     - The sizing's kick table at commit 7686f10 reads 0.0465 at ff_hot (kick_s_running) with twice the expected capacitance, and ``make room`` gives 93.8 fF at s there against the 19.3 fF of twice the table (user guide). The kick rows after extraction are not built yet.
   * - Y7
     - The worst phase of the s kick lay past the nine phases swept then (0.0823 at about 0.807 ms at ff_hot in the second reviewer's 5 us sweep, near the most I2, against 0.0819 read by the bench).
     - low
     - Thirteen phases, from 120 us before the least u/y to 120 us after it.
     - kick_s_running reads 0.082 at ff_hot.
   * - Y8
     - The held ends of I2 did not bound those of the transistor-level circuit, which reached 1.867 I0 at ss_cold and 1.683 I0 at tt in the second reviewer's transients, against 1.53 I0 held. At ff_hot the held case at the least I2 gave an output of 0.083 I0 instead of 0.055 I0.
     - medium
     - The sizing measures the least and most I2 and the input there on its own transient of the running signal at every corner, with the first guesses of the compensation after a first fit of C, and holds them rounded outward to 0.05 I0. It refuses where the final sizes' ends fall outside.
     - Held 0.6 to 1.7, 0.5 to 1.9 and 0.65 to 1.5 I0 against final ends of 0.604 to 1.675, 0.507 to 1.857 and 0.667 to 1.495 I0 (tt, ss_cold, ff_hot). ``tests/test_sizing.py`` refuses an end 0.0001 I0 outside and names the corner furthest outside in either order.
   * - Y9
     - The plan's account of M1 leaving saturation gave a stale figure (M4's drain 214 mV, 252 mV in the reviewer's run) and no mechanism. An ff, 85 C and 1.14 V crossing gave the same +4.85 dB at 0.02 I0.
     - low
     - The user guide states the mechanism (Y4).
     - The section Sizing of the user guide of the lowpass.
   * - Y10
     - The kick bench's line that takes the worst phase printed a figure where one phase vector was never set, because a condition that ngspice cannot evaluate takes the else branch.
     - low
     - The worst is printed only where the count of phases with a figure equals the number of phases.
     - ``tests/test_kick.py`` fails a phase left at -1 and a phase never set.

Noise bench (step 5)
--------------------

Step 5 builds the noise bench of the plan and answers U2, Z1, Z3 and Z5, which the review of the plan had raised against it. The bench follows the plan, and no further review of it was run. Unless a row names another run, a figure below is from ``signoff sim`` of the noise bench and from ``make noise-seeds`` on the schematic at commit ef843c7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U2
     - Under signoff trnoise draws a new waveform on every run and setseed is refused, so the row's figure would change from one CI run to the next. One 100 ms run has a raw spread of 0.12 dB, more than the margin of the design.
     - high
     - One record of white samples from numpy with the fixed seed 1701, written by make netlists as a behavioural pwl source, and eta_db taken with the ideal filter on the same record as a control variate. The raw ratio is printed beside it, and the post script refuses a simulated record that differs from its seed's.
     - ``tests/test_noise.py`` runs the estimator on 24 synthetic records of a circuit with a gain of 1.05 and a noise gain that falls by 5 % at the peak: eta_db lies within 0.002 dB of the true ratio with a spread of 0.004 dB, against 0.11 dB for the raw ratio. On the schematic eta_db spreads 0.025 to 0.028 dB over the five study records and the raw ratio 0.083 dB.
   * - Z1
     - Five 100 Hz bins of one 100 ms record scatter by about 0.55 dB, so a check of the no-signal PSD at 2 kHz within 0.5 dB would be decided by the seed.
     - medium
     - The no-signal band power over 200 Hz to 20 kHz against S_i (y/I)^2 times the band integral of \|H\|^2, within 0.5 dB, with fc from the bench's own .ac.
     - The noise bench prints band_error_db and withholds eta_db past 0.5 dB, and ``tests/test_noise.py`` passes 0.5 dB of either sign and fails 0.5001 dB. With seed 1701 it is +0.13, +0.14 and +0.14 dB, and over the five study records -0.12, -0.13 and -0.09 dB on average with a spread of 0.08 dB. ``tests/test_psd.py`` holds the band power of white noise through an RC within 0.2 dB of its hand integral.
   * - Z3
     - With a shortfall of 0.15 to 0.17 dB and a spread of 0.07 dB, a budget of 1.50 dB on one fixed record would be met with a probability of about 0.56 at ss_cold, and another seed would then choose the gating figure by its result.
     - high
     - The budget is taken over five study records at every corner, as their mean less two standard deviations, at 1.35 dB or more. The CI seed was fixed before the first run and the study seeds (1702 to 1706) are separate.
     - The seed study gives 1.552, 1.525 and 1.552 dB at tt, ss_cold and ff_hot (user guide, seed study), and ``designs/lowpass/noise_study.py`` refuses the CI seed as a study seed.
   * - Z5
     - The control variate keeps the raw ratio's expectation whether or not the ideal filter sees the circuit's record, so a shifted, wrong or decimated record only widens its spread, and an ideal whose no-signal branch uses I0 reads low by 20 log10 of the gain error.
     - high
     - Both branches of the ideal are built from the simulated outputs (y(t) of the signal copy, the mean output of the no-signal copy), and the correlation of the circuit's and the ideal's no-signal noise over the band is printed, with eta_db withheld under 0.95.
     - ``tests/test_noise.py`` applies ``tests/faults/estimator_i0_normalised.patch`` to a copy of the post script, which then reads 0.42 dB low on the gain-of-1.05 records while the unpatched script stays within 0.004 dB. A record shifted by 4 ms gives a correlation of 0.003 and another seed's record 0.004, and both are refused. On the schematic the correlation is 0.994 to 0.995 at every corner and for every record.


Review of steps 4 and 5
-----------------------

A review of the landed steps 4 and 5 planted 16 faults in copies of main at commit 1382487 and ran the bearing tests, the sizing and the noise bench at tt on each. Thirteen were caught. The six below were not caught, or were caught so narrowly that a small change would hide them. The review also reports a probe with four records that the project had not used, at every corner, which agreed with eta_db within 0.005 dB, so the estimator itself stands. That probe was not rerun here.

Each fix below was shown by planting the review's change in a copy of the fixed project and running the covering test there. The quoted lines are the output of those runs, and every covering test passes on the unchanged project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - A .noise generator that lost the 2 of 2 k doubled the injected PSD (injection margin 24.73 dB in place of 21.72 dB at tt) and passed, because the test compared 2.209e-23 with 1.1045e-23 A^2/Hz by ``pytest.approx`` with a relative tolerance only, which keeps the default absolute tolerance of 1e-12. The same hole let \|H\| in place of \|H\|^2 in the no-signal band power pass the paper model's tests. Nothing compared the bench's injection margin with the sizing's own .noise run.
     - high
     - Every ``pytest.approx`` of the tests that gives a relative tolerance now gives ``abs=0`` as well, and a test runs the noise bench's .noise analyses at every corner and holds injection_margin_db within 0.1 dB of the sizing's figure in the ``[figures]`` section of ``sizes.toml``. The change of tolerance showed that the hand figure of the sizing's 200 Hz test (1.058e-23 A^2/Hz) still stood for NA = 2.3 nA. It is now 1.104e-23 A^2/Hz, the value for 2.35 nA.
     - With the planted generator ``tests/test_lowpass_benches.py`` fails twice: ``assert 2.208998400028972e-23 == 1.10449999999...e-23 ± 1.1e-29`` at 27 C, and "tt: injection margin 24.732 dB from the bench, 21.72 dB from the sizing" with ``assert 3.0120700000000014 <= 0.1``. With the planted \|H\| ``tests/test_companding.py`` fails with ``assert 2.7366753954325854e-23 == 2.37634617686...e-23 ± 2.4e-32``. On the project the bench and the sizing agree within 0.005 dB at every corner (21.72, 20.59 and 22.68 dB).
   * - Q2
     - With the sizing's trough run defaulting to m = 0.95, the trough and the held ends of I2 were checked on the wrong signal (V(e) 2.68 U_T in place of 1.97 U_T at tt, I2 up to 1.4 I0 in place of 1.7 I0), the table still said m = 0.98, and every test passed, because the sizes came out the same.
     - high
     - No sizing function has a default m, and the trough run returns the m that it ran. Every table of a run with a signal prints that m. The sizing writes its main figures into a ``[figures]`` section of ``sizes.toml`` (trough V(e), ends of I2 and the input there, predicted shortfall, worst phase margin of each loop, injection margin and worst impedance share at s, at every corner), rounded to fixed decimals, and the test that compares a fresh sizing with the committed file holds each within one unit of its last digit.
     - With the planted default the tables read m = 0.95, and ``test_committed_sizes_are_the_sizings`` fails with "figure e_trough_ut_tt: sizing 2.68, committed 1.97, past 0.01" and a refusal that lists every figure of the trough and of I2. ``test_no_sizing_function_has_a_default_m`` fails there as well.
   * - Q3
     - With the running kicks at phases 0 to 12 every kick lands at or after the least u/y, so the e follower's worst phase, about 40 us earlier, is never kicked. kick_d3_running read 0.062 against 0.078 at ss_cold, and every test passed.
     - medium
     - A test reads the kick times of each phase from the committed kick bench and holds that they reach at least 100 us to each side of the least u/y, for both kicked nodes.
     - With the planted phases ``test_running_kicks_reach_both_sides_of_the_least_u_y`` fails with "kick_d3_running reaches only 0 us before". On the project the phases reach 120 us to each side.
   * - Q4
     - Where the post script withheld eta_db it printed lines that start with "Error:", and signoff then voided every figure of that run, injection_margin included, while the script's comment said that it exits 0 so that the margins are still judged.
     - medium
     - A probe with a stand-in post script showed that signoff voids every figure of a run when the post script prints a line that starts with "Error:" or exits non-zero, ignores a line that is not "name = number", and fails only the noise_modulation row when no eta_db line is printed. The margins come from the deck's own .noise runs, which do not use the record, so a withheld eta_db now withholds eta_db alone. The post script prints each reason as "noise: eta_db withheld: ..." and exits 0. A run that cannot be read still prints "Error:" and exits 1, which voids the whole run on purpose.
     - ``signoff sim`` of the noise bench at tt and ff_hot with the record of seed 1702 in place of 1701 printed "row noise_modulation, not measured: 2 of 2 runs gave no value: at tt, no line 'eta_db = number' was printed" and "row injection_margin, met on the schematic: 21.72177 dB (at least 20) at tt; 2 values from 21.722 to 22.683", with "noise: eta_db withheld: the simulated record is 4.48 from the record of its seed" in the log at tt. ``tests/test_noise.py`` holds that an invalid run prints no "Error" line and no eta_db line and exits 0, and that a missing file exits 1.
   * - Q5
     - The sizing printed its operating-point calculation of the noise-gain curve beside the simulated one and never compared them, so at tt it would accept a shortfall of 0.16 or 0.04 dB where both give 0.082 dB.
     - medium
     - The sizing refuses where the simulated curve and the operating-point curve differ by more than 0.01 at any held input at tt, and names the worst input. The largest difference on the committed sizes is -0.0077, at 0.05 I0.
     - ``tests/test_sizing.py`` passes differences of +0.0099 and -0.0099 and fails +0.0101 and -0.0101, names the worst in either order and fails a missing or NaN value. With the operating-point curve raised by 0.02 at 0.05 I0 the sizing stops with "the simulated noise-gain curve's difference from the operating point's at tt is 0.0277317 at input 0.05 I0, over 0.01", while the predicted shortfall moved only from 0.082 to 0.085 dB.
   * - Q6
     - Welch bins of 1 kHz were caught by 0.0008 dB over the 0.03 dB limit of a unit test, and the bench signed them off (raw ratio 1.387 dB in place of 1.571 dB). A swapped sign of the control variate reads 1.761 dB on the bench, inside the row, and one unit test alone caught it.
     - medium
     - The post script refuses a resolution that leaves fewer than ten Welch bins in any band, which the lowest sub-band (200 Hz to 2 kHz) meets first, with 19 bins at 100 Hz. A test on synthetic records with a known difference from the ideal filter of each sign holds the sign of the control variate.
     - With 1 kHz bins every run is refused with "resolution: 1000.0 Hz gives too few Welch bins (2 from 200 to 2000 Hz, 5 from 2000 to 6000 Hz, at least 10 are needed in every band)", and ``tests/test_noise.py`` passes 200 Hz (ten bins) and fails 200.1 Hz. With the swapped sign ``test_eta_takes_the_difference_from_the_ideal_filter_with_its_sign`` fails for both signs, for example ``assert -1.9382002601611328 == 1.9382002601611283 ± 1.0e-06``, and four older tests of ``tests/test_noise.py`` fail with it.

Room for the layout (step 6)
----------------------------

The same review ran a parasitic probe and the benches at 21 crossings of the operating range, which gave P1 and P2 and changed the plan (rule 6). A reviewer then read the changed plan and raised K1 to K4. The resizing needed a change of the circuit (CS from d6 to VSS, CB2 on vb2, 4/1 cascodes on M2 and M3 and new bias currents), which one more reviewer, with only the requirements and the changed plan, worked through on its own rebuild at the worst corners with the expected layout capacitance, while the change was being built. It raised L1 and found no fault in the followers' margins and crossovers, in vb2's pole, in the step and start-up from 0 V, in the supply at eight crossings or in the headroom of the loop devices. Unless a row names another run, a figure is from ``make sizing`` at commit 7686f10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - With one capacitor to VSS added, kick_s_running at ff_hot reached 0.0877 at 4.2 fF at s, and kick_d3_running at about 3.4 fF at x3, while extractions of the library's own cells put about 11 fF on s to ground and 24 fF with its coupling.
     - high
     - Rule 6. ``make parasitics`` extracts the library's parts at the sizes of ``sizes.toml`` with Magic and writes the expected capacitance of each pair of nets into ``designs/lowpass/parasitics.toml``. The sizing's kick deck carries that table at twice and refuses a sizing over 0.0877. CS moved from across M6 to d6 to VSS, CB2 holds vb2, MC2 and MC3 are 4/1, and a sixth MSB unit lowers the impedance at s (user guide, room for the layout).
     - The sizing's kick table reads 0.0722 at worst over its set (ss, -40 C, 1.14 V, MiM low), from 0.177 on the sizes of step 5. ``make room`` at commit 7686f10 (user guide) gives the room at s, e and x3. ``tests/test_parasitics.py`` holds the table against a fresh extraction and one plate term against the tech file's area capacitance, and ``tests/test_kick.py`` holds the sizing's deck within 5 % of the kick bench with the same capacitors.
   * - P2
     - The kick rows missed at 8 of the 21 crossings, worst at ss, -40 C, 1.14 V, MiM low, while the three locked corners passed, because no locked corner pairs a cold transistor corner with a low MiM.
     - high
     - ``designs/lowpass/crossings.toml`` holds the 21 crossings as the corners of a configuration with the lowpass's benches and rows, and ``make crossings BENCH=...`` runs one bench at every crossing. The sizing's set holds three of them beside the locked corners.
     - ``tests/test_crossings.py`` holds the 21 crossings and validates the configuration. ``make crossings BENCH=kick`` at commit 7686f10 (user guide) on the schematic.
   * - K1
     - The first choice of crossings left out ss, 85 C, 1.14 V, MiM low (0.0985 on the s rows), and no lever had been run at a crossing.
     - medium
     - The set holds ss, -40 C, 1.14 V, MiM low; ss, 85 C, 1.14 V, MiM low; and fs, -40 C, 1.14 V, and the levers were judged at those crossings with the table. ``make rule6-crossings`` runs the doubled kick deck at all 21, and a crossing that misses there joins the set.
     - ``make rule6-crossings`` at commit 7686f10 read 0.0722 at worst, at a corner of the set, so no crossing joins it.
   * - K2
     - A sixth MSB unit broke the fixed 30 nA bound of I_B, which only stood for the supply budget.
     - medium
     - The sizing refuses a supply over 160 nA at any corner of its set, and the 30 nA bound is gone. The supply of each corner of the set is written into the figures of ``sizes.toml``.
     - ``tests/test_sizing.py`` passes 160 nA and refuses 160.01 nA, names the highest in either order and refuses a missing or NaN supply. The sizes of commit 7686f10 give 157.5 nA at ff_hot with six MSB units.
   * - K3
     - Capacitance at every node at once hides the harmful ones, because capacitance to ground at d3 and d6 lowers the kick figures.
     - medium
     - The table holds each pair of nets, and the kick runs leave out d3 and d6 to ground and add the rest at twice. The compensation search, loop-gain, pole and impedance runs add the same capacitors with d3 and d6 at twice, and the plate terms follow each trial's CE and CS.
     - ``tests/test_sizing.py`` holds the capacitor lines of both kinds of run, the pole estimate with the layout's capacitance against an ac run of the same deck at d4, and the extra lines inside the block of a plain and a loop-gain deck. The impedance at s with the capacitors reads 0.974 of its bound at ss_cold and 0.05 I0.
   * - K4
     - The CI time left out the sizing's kick runs, about 2.2 minutes of one core a corner.
     - medium
     - The kick deck runs once a corner of the set, and the room table runs outside CI.
     - ``make sizing`` took 6 min 22 s on four cores at commit 7686f10, over the 5 minutes on three cores that step 6 set. CI time on two cores is in the closing note of step 6.
   * - L1
     - The impedance at s at 20 kHz reads 1.004 of its bound at sf, -40 C, 1.14 V, MiM high with the input held at 0.05 I0 and the capacitors at twice (reviewer's rebuild, which reads 0.960 at ss_cold against the sizing's 0.974). The sizing holds rule 4 only at the three locked corners, and that corner is not among the 21 crossings, which pair sf and fs with a typical MiM.
     - medium
     - Not fixed in step 6. The reviewer's fix, CS of 11.5 um (0.941 there), gives 64.2 degrees at ff_hot against the s loop's aim of 64.5 and left 0.075 at ss, 85 C, 1.14 V, MiM low in a trial, so it needs a lower aim and costs room at s. It is listed in ``signoff/pending`` under study:crossings.
     - None yet. The impedance at s is not run at any crossing.

