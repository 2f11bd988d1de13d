Class-A log-domain lowpass
==========================

The lowpass realises H(s) = k/(s + a) with k = I0/(C n U_T) and a = I/(C n U_T), the class-A example of Section V of "On the analysis of noise and interference in instantaneously companding signal processors", with the MOS slope factor n in place of the bipolar one. Its DC gain is I0/I and its -3 dB frequency is I/(2 pi C n U_T). All currents are 10 nA at 27 C and proportional to absolute temperature, so fc does not move with U_T.

Circuit
-------

The translinear loop is closed in the alternating form. M1 and M4 share the source node s, and M2 and M3 share the source node e, so the body effect of the common substrate cancels in I1 I3 = I2 I4. All four are one unit device (W 32 um, L 1 um) and N = K = 1. The follower at e (M5, Miller-compensated by CE across it) holds I3 at I0, and the mirror MP1 and MP2 copies I2 into the capacitor node vc, where MNI draws I. The output mirror MPO1 and MPO2 copies y, the current of M4, to OUT.

Node s is held about 5.8 U_T above VSS by a flipped-voltage follower. M7 senses s and carries I_B, M6 sinks u + y + I_B, and the reference diode M8 carries I_R. V(s) = U_T ln((W7/L7) I_R / ((W8/L8) I_B)), which is PTAT like the bias. CS, from d6 to VSS, compensates this loop at its high-impedance node. Every other device on s (M1, M4, M7 and MB1) is joined there by its source, so the second pole of the loop sits at s with a conductance of roughly the sum of their currents over U_T, and the layout's capacitance at s costs margin only in its ratio to CS. With s lifted, V(e) stays above 1.5 U_T at the trough of the noise signal at every corner (an ideal filter's trough is 0.025 I0, see Sizing).

Every matched pair has its drains held equal by cascodes, because drain-induced barrier lowering of nfet_01v8_lvt in weak inversion moves the current by 0.75 to 1.2 dB for each 0.5 V of drain voltage at lengths from 4 to 16 um. The cascodes MC1 and MC4 of M1 and M4 are 8/2 and take their gate from vb1, a low-density diode MB1 on s. The cascodes MC2 and MC3 of M2 and M3 are 4/1 and take their gate from vb2, a diode MB2 on e. MC3 sits inside the e loop, so its smaller area keeps the pole at x3 high, and CB2 (a 16 um MiM unit, about 0.52 pF) holds vb2 to VSS at the loop's crossover. MB2 still sets vb2 at DC and at the signal frequencies, where vb2's own pole (about 34 kHz at tt) lets it follow e. The pfet mirrors and the bias mirrors use cascode gates vbp and vbn from low-density diodes at the rails. Each bottom device then sits about 4 U_T from its source, except in the input diode at ff_hot, where the cascode MC1 runs out of drain voltage (see Sizing). The cascodes of MP1, MP2, MPO1 and MPO2 are wide and short (16/2), so that a large input step can draw I2 of many times I0 through them without collapsing d2.

The bias takes IBIAS into a cascoded diode MB0. MNI copies it as I, and MB01 turns it into the pfet gate line pb, from which MP0 gives I0, the 2/16 units MSB (six) and MSR (three) give I_B and I_R, and the 1/16 units MS1 and MS2 give the diode currents of MB1 and MB2. MSP (2/16) takes the current of the vbp diode from IBIAS, and MSN copies that current into the vbn diode, so that the bias has no zero-current state.

The file ``designs/lowpass/topology.py`` lists every device with its nets and size group, and ``designs/lowpass/sizes.toml`` holds every size. The schematic, its symbol and the testbenches in ``designs/lowpass/xschem`` are written from these two files by ``designs/lowpass/schematic.py``, so a change of ``sizes.toml`` reaches the schematic at the next ``make netlists``. Commit the regenerated files with the sizes, because a test and CI fail where a committed schematic differs from what the generator writes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Quiescent value
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - ground and substrate
     - 0 V
   * - IBIAS
     - current into the pin
     - 10 nA at 27 C, PTAT
   * - IIN
     - current into the pin
     - 10 nA at 27 C, PTAT, plus signal
   * - OUT
     - current out of the pin
     - equal to the input current at DC, into a next section's input near 0.41 V at tt
   * - VC
     - capacitor node
     - 0.405 V at tt, where the noise current is injected (see below)

In use, VC takes only a current source of negligible capacitance, such as the noise bench's injection. The kick bench drives the VC of its kicked copies from the reference copy's only to keep the filter's own response out of the kick (see Testbenches). Capacitance connected there adds to C and lowers fc in about the same proportion. At ss_cold, where C is about 6.0 pF (cap high) and f3db reads 8.68 kHz (signoff run at commit 7686f10, see Results on the schematic), a pad's capacitance of about 1 pF takes f3db under the specification's lower limit of 7.5 kHz: 8.68 kHz times 6.0 over 7.0 pF is 7.44 kHz, worked by hand.

Sizing
------

``make sizing`` runs ``designs/lowpass/sizing.py``. It prints gm/ID, the slope factor and the inversion coefficient of every size group from the gm/ID tables, searches the smallest compensation units that give the e follower 76.5 degrees and the s follower 64.5 degrees of phase margin in every held case with twice the layout's expected capacitance added (see Room for the layout), fits the unit side of C so that f3db is 10.0 kHz within 0.1 kHz at tt, and then runs every corner. It writes ``sizes.toml`` only where every rule below holds, and otherwise stops with the rule, the corner and the held case that broke it.

The running signal of the benches and of the sizing's rules has one modulation index, m = 0.98, at 1 kHz (``designs/lowpass/running.py``). An ideal filter's output falls to 1 - m\|H\| = 0.025 I0 at its trough. The circuit's own least output stays above that ideal, most at 85 C, where the static gain rises at low input (see the static gain below); no bench prints the least output, so no figure is given here. The sizing measures the least and the most I2 of that signal, and the input there, on its own transient at every corner, after a first fit of C and with the first guesses of the compensation. The e loop is held at both ends of I2, rounded outward to 0.05 I0, at the quiescent input and at the input that the signal has there, and the sizing refuses a final sizing whose ends fall outside. Both loops are held at inputs of 1 - m, 0.05, 1, 1.95 and 1 + m times I0.

The compensation aims above the 60 degrees that the rule asks for, because these followers ring more than a two-pole loop of the same margin, and the kick check of rule 6 judges the result. In trials with the layout's capacitance at twice, a CE of 10 um (75.2 degrees at ss_cold) left a second lobe of 0.092 of the first at ss, -40 C, 1.14 V, MiM low, against 0.0877, and a CE of 11 um took the e loop's crossover at ss_cold under 150 kHz. A CS of 11.5 um (64.2 degrees at ff_hot) left 0.075 at ss, 85 C, 1.14 V, MiM low, and 12.5 um took the impedance at s past its bound at ss_cold.

The benches load OUT with the input of a next section, whose I_B, I_R and cascode diode current come from that section's own sources. The sizing therefore measures the block's own currents of M7, M8 and MB1 at tt, runs again with a load of those currents until two passes agree, and writes them into the ``[load]`` section of ``sizes.toml`` (36.18, 17.99 and 3.807 nA at 27 C). The sizing's own runs and the schematic of the load read them from there.

.. list-table::
   :header-rows: 1

   * - Rule
     - Bound
     - How it is measured
   * - lowest V(e) at m = 0.98, 1 kHz
     - 1.5 U_T or more
     - settled transient
   * - noise gain (rule 5)
     - predicted ratio within 0.15 dB of 1 + (m\|H\|)^2/2
     - .ac at 10 Hz from a current into VC to the output current, at held inputs of 0.05 to 1.95 I0, over y/I0, squared and weighted over one period of the running output
   * - noise gain by hand at tt
     - within 0.01 of the simulated curve at every held input
     - gm/ID of M4 over that of M2 at the operating point, each divided by 1 + gds over gm + gmbs of its cascode
   * - impedance at s at 20 kHz
     - under 2 % of U_T/I0, at inputs held at 0.05, 1 and 1.95 I0
     - .ac with a current into s, with twice the layout's expected capacitance inside the block
   * - internal poles (in, d2, d4, cascode nodes)
     - 150 kHz or more
     - conductance and device capacitances at the operating point, with twice the layout's expected capacitance at each node
   * - follower loops
     - 60 degrees or more in every held case, and a crossover of 150 kHz or more at the quiescent input
     - Tian's method at the held cases above, with I2 held by a current drawn from or into VC, and twice the layout's expected capacitance inside the block
   * - kick figures (rule 6)
     - 0.0877 or less at every corner of the sizing's set
     - the kick bench's deck on the sizing's netlist, with twice the layout's expected capacitance (d3 and d6 to ground left out)
   * - supply current
     - under 160 nA at every corner of the sizing's set
     - operating point
   * - ends of I2 in the running signal
     - within the held ends at every corner
     - settled transient, current of M2
   * - injection margin for NA = 2.35 nA at 27 C
     - 20.5 dB or more over 200 Hz to 20 kHz
     - .noise with the injected noise as one more generator
   * - systematic gain error
     - 0.2 dB or less, OUT into a next section's input
     - .ac at 10 Hz
   * - expected gain sigma
     - 0.95 dB or less
     - Pelgrom slopes of the PDK and gm/ID of each device at tt
   * - I_B and I_R
     - 10 nA or more at tt
     - operating point
   * - loop devices
     - one unit geometry, one unit each
     - sizes
   * - bias mirror devices
     - 128 um2 or more
     - sizes

The static gain from 0.05 to 1.95 I0 has a budget of 1 dB, which the sizing prints as unmet instead of refusing (see below).

No sizing function takes a default m. The transient runs return the m that they ran, and every table of a run with a signal prints it in its heading. The sizing also writes its main figures at every corner into the ``[figures]`` section of ``sizes.toml``: the trough V(e) in U_T, the least and most I2 with the input there, the predicted shortfall, the worst phase margin of each loop, the injection margin over the band, the worst impedance share at s, and at each corner of its set the supply current and the worst kick figure of rule 6. They are rounded to fixed decimals, so a rerun writes the same bytes. ``tests/test_sizing.py`` runs the whole sizing and holds each figure of the committed file within one unit of its last digit, so a change that moves a figure but no size still fails. ``tests/test_lowpass_benches.py`` holds the noise bench's injection margin within 0.1 dB of the figure there at every corner.

``make sizing`` at commit 7686f10 gave the figures below. The phase margins, crossovers, poles and impedances carry twice the layout's expected capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - V(s), quiescent
     - 151.2 mV (5.85 U_T)
     - 127.6 mV (6.35 U_T)
     - 172.1 mV (5.58 U_T)
   * - lowest V(e) of m = 0.98, and V(d3) there
     - 2.01 U_T, 0.501 V
     - 2.34 U_T, 0.558 V
     - 1.99 U_T, 0.448 V
   * - ends of I2 of m = 0.98, and the held ends
     - 0.614 to 1.649 I0, 0.6 to 1.7 I0
     - 0.520 to 1.810 I0, 0.5 to 1.85 I0
     - 0.677 to 1.471 I0, 0.65 to 1.5 I0
   * - noise gain over y/I0 at 0.05 and 1.95 I0
     - 1.033, 0.990
     - 1.046, 0.989
     - 0.964, 0.995
   * - predicted noise ratio, and the ideal
     - 1.603 dB, 1.689 dB
     - 1.563 dB, 1.685 dB
     - 1.649 dB, 1.693 dB
   * - lowest internal pole
     - 172 kHz (d4)
     - 190 kHz (d4)
     - 160 kHz (d2, d4)
   * - e loop, worst phase margin and crossover at the quiescent input
     - 81.3 degrees, 184 kHz
     - 78.2 degrees, 155 kHz
     - 79.6 degrees, 205 kHz
   * - s loop, worst phase margin and crossover at the quiescent input
     - 64.9 degrees, 435 kHz
     - 66.1 degrees, 338 kHz
     - 64.9 degrees, 545 kHz
   * - impedance at s at 20 kHz over its limit, worst held input
     - 0.71
     - 0.97
     - 0.60
   * - injection margin over the band, and from 6 to 20 kHz
     - 21.91 dB, 20.86 dB
     - 20.82 dB, 19.49 dB
     - 22.80 dB, 21.99 dB
   * - static gain at 0.05 and 0.1 I0
     - +0.34 dB, +0.19 dB
     - +0.01 dB, +0.01 dB
     - +2.05 dB, +1.17 dB
   * - DC gain, and supply current
     - +0.092 dB, 126.2 nA
     - -0.026 dB, 94.5 nA
     - +0.161 dB, 157.5 nA

The loop unit is 32/1 and the cascodes of M1 and M4 are 8/2, because the noise gain must follow the output (rule 5). With 4/1 cascodes on M1 and M4 as well, the predicted shortfall at ss_cold rose to 0.182 dB, over its 0.15 dB bound, in a trial of the sizing's own functions. The gain from a current into VC to the output current is (y/I0) kappa(y)/kappa(I2), with kappa = gm n U_T/I, and each bottom device's gds over its cascode's gm + gmbs lowers it further. Both fall with current, so the noise gain sags at the peak of the output, where the noise power is weighted by y^2. With 8/4 units and 4/4 cascodes the sizing predicted 0.26, 0.35 and 0.22 dB under the ideal at m = 0.98, and with 32/1 units and 4/4 cascodes 0.13, 0.15 and 0.12 dB. At tt the curve was also worked by hand from the operating point (gm/ID of M4 over that of M2, each divided by 1 + gds over gm + gmbs of its cascode), which predicts 0.085 dB against the sizing's 0.082 dB. The two curves differ by -0.0077 at 0.05 I0 and by less than 0.0035 at every other held input, and the sizing refuses a difference over 0.01. kappa(y)/kappa(I0) from the gm/ID table alone gives 0.065 dB, because the table is drawn at another width, drain voltage and source voltage and leaves out the cascodes.

C is 16 units of 12.72 um (5.30 pF at the typical corner, +13.2 % at cap high and -12.3 % at cap low from the PDK's values). CE is one unit of 10.5 um, CS one of 12 um and CB2 one of 16 um. The expected gain sigma is 0.79 dB, of which the pfet mirrors of 24 um2 take the largest part. ``tests/test_sizing.py`` holds it within 0.5 to 1.5 times the sigma of 40 mismatch samples of the sizing's own ac run.

The static gain rises near the bottom of the signal range at ff_hot, to +1.17 dB at 0.1 I0 and +2.05 dB at 0.05 I0, over its budget of 1 dB. The paragraph below was worked on the sizes of step 5 (commit c6d6c8c), whose figures at ff_hot were +1.18 and +2.07 dB. There the 32/1 unit needs only 54 mV of VGS at 0.6 nA. A cascoded diode whose gate is its cascode's drain shares that VGS between the two devices, so at 0.05 I0 the input diode's cascode MC1 is left under 1 mV of drain voltage, M1 sits at 1.8 U_T against 8.2 U_T at M4, and the output diode's cascode MPOC1 fares the same. Even at the quiescent input MC1 has only 26 mV (0.85 U_T) at ff_hot. No fixed or tracking cascode gate can hold such a diode, and a source follower at the gate of M1 would need, by a first estimate, about 10 nA to keep its pole above 150 kHz, more than the 5.7 nA that the supply budget left at ff_hot then (2.5 nA now). A lower vb1 (MB1 of 0.42/4) took the static gain only to +1.93 dB and raised the predicted shortfall at ss_cold to 0.15 dB. Units with more VGS hold the budget but not rule 5 (16/2 with 4/4 cascodes: +0.98 dB and a shortfall of 0.23 dB at ss_cold, 8/4: +0.68 dB and 0.35 dB). The error stays within 0.37 dB at tt and 0.02 dB at ss_cold, and the noise bench takes eta_db on the simulated y(t), which carries it. These what-if figures come from the sizing's own functions, run on trial sizes while this sizing was chosen, and not on the committed sizes.

Room for the layout (rule 6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout adds capacitance at every node of the two follower loops, and the followers must still hold their kick rows with it. ``make parasitics`` (``designs/lowpass/parasitics.py``) draws the parts of the block that sit on those nodes with the library at the sizes of ``sizes.toml``, extracts each with Magic and the kit's tech, and writes the capacitance of each pair of nets, to ground (VSS) and between nets, into ``designs/lowpass/parasitics.toml`` with its basis. The parts are CE and CS as single MiM units, M1 with M4 and M2 with M3 as four 8/1 units a device in an ABBA row with dummies and a p+ ring, M5, M6, M7, MB1 and MB2, and the cascode pairs MC1 with MC4 and MC2 with MC3. Each net also gets a route allowance of met1 and met2 at minimum width from the tech file's area and fringe figures. The pfet mirrors and sources are not drawn yet, so d2, d4, d3, d6, vb1 and vb2 carry only what the nfet parts and their route allowances add.

Two things are left out because the schematic already holds them. Magic's extract style for sky130A gives no diffusion capacitance, so every junction stays with the schematic's devices (ad, as, pd and ps). The coupling that Magic finds between the plates of the kit's bare MiM cell is part of the MiM model, so only what the array adds is kept. The plate terms of CE and CS are fitted as a + b side + c side^2 over unit sides of 6 to 20 um, so they follow each trial's sides.

.. list-table:: Expected capacitance at the committed sizes, from ``make parasitics`` at commit 7686f10
   :header-rows: 1

   * - Net
     - to ground (fF)
     - with its coupling to other nets (fF)
   * - s
     - 9.64
     - 25.01
   * - e
     - 14.06
     - 29.29
   * - d3
     - 9.17
     - 11.58
   * - d6
     - 7.83
     - 8.89
   * - x1
     - 3.89
     - 13.87
   * - x2
     - 3.46
     - 13.04
   * - x3
     - 5.29
     - 12.67
   * - x4
     - 5.92
     - 13.77
   * - d2
     - 4.34
     - 5.63
   * - d4
     - 4.55
     - 6.88
   * - vb1
     - 21.48
     - 25.42
   * - vb2
     - 20.65
     - 23.18

vb1 and vb2 are large because the library draws the 0.42/16 diodes MB1 and MB2 with a dummy at each end, in a row about 52 um long, and runs met2 tracks along it. A compact layout of those two devices may give much less. CS's bottom plate sits on VSS, so its plates add to d6 only. CB2 is not drawn, and the fringe of its top plate on vb2 is left out beside its own 0.52 pF.

Rule 6 runs the kick bench's three scenarios and figure on the sizing's own netlist, with every capacitance of the table added at twice its value inside the block, except d3 and d6 to ground, which lower the kick figures and are left out. The set of corners is tt, ss_cold, ff_hot and three crossings of the operating range (``designs/lowpass/crossings.toml``): ss, -40 C, 1.14 V, MiM low; ss, 85 C, 1.14 V, MiM low; and fs, -40 C, 1.14 V. ``make sizing`` runs the deck once at each corner of the set and refuses a sizing where any kick figure passes 0.0877. Its compensation search, loop-gain, pole and impedance runs carry the same capacitors, with d3 and d6 to ground at twice as well. ``make sizing`` then writes ``parasitics.toml`` again at the new sizes, and a second run of both gives the same two files. ``make rule6`` runs the deck on the committed sizes at the set, ``make rule6-crossings`` at all 21 crossings, and ``make room`` prints, for s, e and x3 at each corner of the set, the capacitance to ground that one node may take before its worst kick figure reaches 0.0877. ``tests/test_kick.py`` runs the sizing's deck and the kick bench under ``signoff sim`` on a netlist with the same capacitors added, at tt, and holds the two within 5 %.

.. list-table:: Worst kick figures with twice the expected capacitance, from ``make sizing`` at commit 7686f10
   :header-rows: 1

   * - Corner
     - kick_d3_running
     - kick_s_running
     - worst of the six
   * - tt
     - 0.0272
     - 0.0303
     - 0.0303
   * - ss_cold
     - 0.0347
     - 0.0108
     - 0.0347
   * - ff_hot
     - 0.0273
     - 0.0465
     - 0.0465
   * - ss, -40 C, 1.14 V, MiM low
     - 0.0722
     - 0.0519
     - 0.0722
   * - ss, 85 C, 1.14 V, MiM low
     - 0.0440
     - 0.0567
     - 0.0567
   * - fs, -40 C, 1.14 V
     - 0.0450
     - 0.0325
     - 0.0450

``make rule6-crossings`` at commit 7686f10 gave 0.0722 at worst over the 21 crossings, at ss, -40 C, 1.14 V, MiM low, which is a corner of the set, so no crossing joins the set. The next worst were tt, -40 C, 1.2 V, MiM low (0.0607) and tt, 85 C, 1.2 V, MiM low (0.0516).

How the followers were given room
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes of step 5 (CS of 9.5 um across M6, CE of 12.5 um, 8/2 loop cascodes, five MSB units) read up to 0.177 with twice the expected capacitance (kick_s_trough at ss, -40 C, 1.14 V, MiM low) and 0.175 (kick_d3_running there). Trials of sizes alone, run with the sizing's own functions and not committed, brought the e loop within the limit (4/1 cascodes, CE of 14.5 um) but not the s loop, whose best was 0.109 with CS at 14 um, where the impedance at s came to 0.955 of its bound. Three changes gave the room. One reviewer, with only the requirements and the changed plan, worked through them on its own rebuild while they were being built here (design review L1).

* CS goes from d6 to VSS instead of across M6. The s loop then has its dominant pole at d6 and its second pole at s, where M1, M4, M7 and MB1 are joined by their sources, so the layout's capacitance at s costs margin only in its ratio to CS. At CS of 12 um the worst s figure of the set fell from 0.177 to 0.057. The impedance at s at 20 kHz is about omega C_d6 / (gm6 gm7'), so rule 4 bounds CS from above, and a sixth MSB unit (I_B of 36.2 nA at tt) lowers it at the same margin. MS1, MS2 and MSP at half width pay for that unit, and the supply at ff_hot is 157.5 nA.
* CB2 holds vb2 to VSS. The e loop runs through MC3, whose gate vb2 follows e through MB2 without it, and that node sat inside the loop near its crossover. In a trial at CE of 12.5 um (with MC2 and MC3 at 2/0.5, M5 at 1/8 and CE's plates swapped, none of which was kept), an ideal 0.5 pF on vb2 took the worst e figure of the set from 0.095 to 0.012. The sizing now takes CE at 10.5 um, where the e figures reach 0.0722 at worst. A CE larger than 10.5 um takes the e loop's crossover at ss_cold (MiM high) under 150 kHz, because the layout's capacitance at d3 acts in parallel with CE. A 0.5 pF bypass on vb1 changed neither the s figures nor the impedance at s in a trial, because the s loop does not pass through MC1 or MC4, so vb1 has none.
* MC2 and MC3 are 4/1 (from 8/2), which keeps the pole at x3 high. MC1 and MC4 stay 8/2, because with 4/1 there as well the predicted noise shortfall at ss_cold rose to 0.182 dB (rule 5 allows 0.15 dB).

The room table adds capacitance to ground at one node, with no other layout capacitance, and finds where the worst kick figure of that node's loop reaches 0.0877. The room must reach at least twice the table's capacitance to ground at every corner of the set, which is 19.3 fF at s, 28.1 fF at e and 10.6 fF at x3. The s row below is from ``make room`` at commit 7686f10, which then allowed five runs a search and stopped at s at ss_cold after five, between 80 fF (0.0271) and 185.1 fF (0.0948). The search now allows eight. The e and x3 rows are from the sizing's own room search and kick deck with eight runs a search, called on the same sizes by a script that is not committed.

.. list-table:: Room at one node (fF) at commit 7686f10
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
     - ss, -40 C, 1.14 V, MiM low
     - ss, 85 C, 1.14 V, MiM low
     - fs, -40 C, 1.14 V
   * - s
     - 124.8
     - 80 to 185
     - 93.8
     - 92.9
     - 83.1
     - 125.1
   * - e
     - 256.1
     - 217.4
     - 245.7
     - 116.3
     - 185.6
     - 194.5
   * - x3
     - 84.4
     - 77.8
     - 75.5
     - 40.9
     - 62.0
     - 63.2

On the sizes of step 5 the same table had read 4.3 fF at s at ff_hot, 3.4 fF at x3 at ss_cold and none at three corners of the set.

The sizing's supply rule replaces the fixed 30 nA bound of I_B, and the sizing refuses a supply over 160 nA at any corner of its set (157.5 nA at ff_hot at commit 7686f10).

``make crossings BENCH=kick`` (and ``ac``, ``supply`` and ``thd``) runs a bench of the lowpass at each of the 21 crossings on the schematic, with no layout capacitance. At commit 7686f10 every row held at every crossing, as below.

.. list-table:: Worst figure of each row over the 21 crossings on the schematic, from ``make crossings`` at commit 7686f10
   :header-rows: 1

   * - Row
     - Worst over the crossings
     - Where
   * - kick_d3_running
     - 0.0309
     - ss, -40 C, 1.14 V, MiM low
   * - kick_s_quiescent, kick_s_trough, kick_s_running
     - 0.0143, 0.0075, 0.0136
     - ss, 85 C, 1.14 V, MiM low
   * - kick_d3_quiescent, kick_d3_trough
     - 0.0008, 0.0046
     - fs, -40 C, 1.14 V
   * - dc_gain
     - +0.218 dB (from -0.026 dB)
     - fs, 85 C, 1.26 V
   * - dc_gain_yield
     - 1.0 of 40 samples at every crossing
     -
   * - f3db
     - 8.65 to 11.63 kHz
     - 11.63 kHz at ss, 85 C, 1.14 V, MiM low
   * - supply_current
     - 157.5 nA (from 93.6 nA)
     - ff, 85 C, 1.26 V, MiM high
   * - thd
     - -48.9 dB (from -53.9 dB)
     - fs, 85 C, 1.26 V

The systematic gain error reaches +0.218 dB at fs, 85 C, 1.26 V, over the 0.2 dB budget that the sizing holds at the three locked corners (+0.161 dB at ff_hot), and within the specification's 2 dB. On the sizes of step 5 the same run had missed the kick rows at eight crossings (worst kick_d3_running 0.132 at ss, -40 C, 1.14 V, MiM low).

Testbenches
-----------

Each testbench drives IBIAS and IIN from behavioural PTAT sources and loads OUT through the 0 V source VOUT with ``lowpass_load``, the input of a next section (a cascoded loop unit on its own copy of the s follower, with ideal PTAT currents from the ``[load]`` section of ``sizes.toml``). ``signoff run signoff/lowpass.toml`` runs them at every corner. ``tests/test_lowpass_benches.py`` simulates every behavioural current source of the benches at -40, 27 and 85 C and holds the ac bench within 0.05 dB and 3 % of the sizing's predictions at every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Analysis
   * - ac
     - gain_db, f3db_khz, gain_ok, peak_db, v_out
     - operating point and .ac, gain at 10 Hz
   * - supply
     - idd_na
     - operating point, the block's own VDD current
   * - thd
     - thd_db, e_min_ut, s_ripple_mv, d3_max, and the same with _m98
     - transient at 1 kHz, 8 ms settled, 4 periods analysed, m = 0.5 and m = 0.98
   * - kick
     - kick_d3_quiescent, kick_d3_trough, kick_d3_running, kick_s_quiescent, kick_s_trough, kick_s_running, and the push of each in mV
     - three copies (reference, kicked at d3 by 40 nA for 11 ns, kicked at s by 60 nA for 11 ns), VC of the kicked copies driven from the reference's, 20 ns steps over 15 us from the kick, the difference from the reference read at e for the kick into d3 and at s for the kick into s, lobes counted from the first sign change after the kick's own push, which is not a lobe, and the peak of the second lobe over that of the first
   * - step
     - step_overshoot, step_undershoot, d2_min, e_min
     - transient with the input stepped from 0.05 to 1.95 I0 and back, overshoot and undershoot of the output over the step
   * - startup
     - startup_fast, startup_slow
     - transient from 0 V on every node with VDD ramped in 1 us and 1 ms, integrated with Gear, output current 1 ms after the ramp against its operating point
   * - noise
     - eta_db, injection_margin_db and its three sub-bands, and the figures of the post script (see Noise modulation bench)
     - three copies, the operating point and .ac of the no-signal copy, .noise in four bands, and a transient of 104 ms with one noise record injected into VC

The kick, step and start-up rows are the project's own and bind at every corner. The kick rows allow 0.0877, which is what a two-pole loop gives at 60 degrees of phase margin (0.233 at 45 degrees), the step rows 5 % of the step, and the start-up rows 1 %. A sustained oscillation reads 1 or more on a kick row, and a kick that moves the node by less than 10 uV, or a difference still growing at the end of the window, gives no figure, so the row fails. The running scenario is kicked at thirteen phases 20 us apart, from 0.610 to 0.850 ms around 0.730 ms, where u/y is least in the first period, and its rows take the worst phase. A phase without a figure fails the row. The e follower rang most about 40 us before the least u/y, and the s follower near the most I2, after it.

The start-up bench integrates with Gear because trapezoidal integration left the output current alternating by 1.3 % on every 1 us step at some crossings (sf at 85 C and 1.14 V, for one) while every node had settled. The step bench reads the output at single instants too, but at its 0.1 us steps the alternation is about 1e-8 of the current.

Noise modulation bench
----------------------

The noise bench measures how the output noise follows the signal. It injects a white noise current into VC, the capacitor node, which is the noise source n_2 of Section II-B of "On the analysis of noise and interference in instantaneously companding signal processors". For the class-A filter the output PSD is then S_o(f) = eta \|H(f)\|^2 (n U_T / I0)^2 S_i, where eta is the mean of mu(t)^2 and mu(t) = y(t)/(n U_T) (Sections III and V of the same paper). With a sinusoidal input of modulation index m, eta with the signal over eta without it is 1 + (m \|H\|)^2/2, which is 1.689 dB at m = 0.98, 1 kHz and fc = 10 kHz. That ideal is the reference of the noise_modulation row, whose limits are 1.26 to 2.26 dB.

The testbench ``tb_lowpass_noise`` holds three copies of the block, each with its own next-section load.

.. list-table::
   :header-rows: 1

   * - Copy
     - Input
     - VC
   * - x1
     - 10 nA PTAT with the m = 0.98 sine at 1 kHz
     - the noise record
   * - x2
     - the same as x1
     - nothing
   * - x3
     - 10 nA PTAT
     - the noise record

The output noise with the signal is the output of x1 less that of x2, which removes the signal and its harmonics exactly. The output noise without it is the output of x3 less its mean.

The record is one sequence of unit-rms Gaussian samples every 1 us, drawn with numpy from the fixed seed 1701, which was chosen before the first run and is never changed to move a figure. ``make netlists`` writes it to ``build/benches/noise_record.sp`` as a behavioural source, linear between samples, which the deck includes. The injected current is 2.35 nA times T/300.15 K times the record, so its one-sided PSD is 2 NA^2 NT (1.1e-23 A^2/Hz at 27 C) and scales with T like the bias. A behavioural pwl source sets no breakpoints, so the transient steps at 1 us. A voltage-source pwl of the same record cut the step at each of its points and took 3.5 times as long on a 20 ms probe.

The deck runs these analyses in turn:

1. the operating point and an .ac of x3, which give the corner frequency noise_fc_khz of the no-signal copy;
2. .noise of x3 in the band (200 Hz to 20 kHz) and in each sub-band (200 Hz to 2 kHz, 2 to 6 kHz, 6 to 20 kHz), with the record replaced by a resistor's thermal noise scaled into VC to the same PSD, which give injection_margin_db and injection_margin_low_db, _mid_db and _high_db, the injected output PSD over the device output PSD;
3. a transient at 1 us steps to 104 ms, of which the first 4 ms settle and the last 100 ms (100 periods of the signal) are read.

The options are reltol = 1e-5 and abstol = 1e-15. The post script ``designs/lowpass/noise.py post`` resamples the waveforms onto the 1 us grid and estimates each PSD with Welch's method (Hann window, 100 Hz bins, ``bowlog/psd.py``). It refuses a resolution that leaves fewer than ten bins in any band, because a band of a few wide bins takes its edges from bins far outside it. At 100 Hz the lowest sub-band holds 19 bins. It also runs the ideal filter of the paper's model (``bowlog/companding.py``) on the same record: the injected current times y(t)/I, through a first-order lowpass at noise_fc_khz. Its signal branch takes y(t) from x2 and its no-signal branch the mean output of x3, never the nominal I0, because a gain error of the circuit would otherwise bias the estimate by 20 log10 of that error. eta_db uses the ideal filter as a control variate. It is the y(t) ratio, mean(y2^2)/mean(y3)^2, plus the difference between the circuit's band ratio and the ideal filter's band ratio on the same record. That estimate has the raw ratio's expectation, because the ideal's own expected ratio is the y(t) ratio, and much less spread, because the cross terms of the noise with its copies shifted by the signal frequency are nearly the same in both.

.. list-table::
   :header-rows: 1

   * - Figure (printed with the prefix noise\_)
     - Meaning
   * - raw_db, raw_low_db, raw_mid_db, raw_high_db
     - the circuit's band ratio with over without the signal, over the band and each sub-band
   * - yt_db
     - mean(y2^2)/mean(y3)^2 over the window
   * - ideal_filter_db
     - the ideal filter's band ratio on the same record
   * - difference_db, difference_low_db, difference_mid_db, difference_high_db
     - raw less ideal filter, over the band and each sub-band
   * - paper_db
     - 1 + (m \|H\|)^2/2 at noise_fc_khz and the m of ``designs/lowpass/running.py``, which the bench is written with
   * - correlation
     - correlation of the circuit's and the ideal's no-signal output noise, both limited to the band
   * - band_power, hand_band_power, band_error_db
     - the no-signal output noise power over the band, S_i (y/I)^2 times the band integral of 1/(1 + (f/fc)^2), and the first over the second
   * - relative
     - rms of the no-signal output noise over the mean output
   * - e_min_ut, d3_max
     - the lowest V(e) over U_T and the highest V(d3) of x1 in the window
   * - record_error
     - largest difference between the simulated record and the record of its seed

The post script withholds eta_db where the run is no valid measurement, which holds where any of these is found:

- a correlation under 0.95, because the ideal does not then share the circuit's record;
- a band error past 0.5 dB, because the circuit is not then the paper's filter;
- relative noise of 5 % or more, which is no small signal;
- a record error over 1e-3, which means another record.

Signoff treats the post script's lines as follows, as a probe with a stand-in post script showed. A "name = number" line is a figure, and any other line is ignored, unless it starts with "Error:". Such a line, or a non-zero exit, voids every figure of the run, the deck's own included. A run with no eta_db line fails the noise_modulation row alone. The injection margins come from the .noise runs, which do not use the record, so a withheld eta_db withholds nothing else. The post script then prints each reason as a line "noise: eta_db withheld: ..." and exits 0. Where a file is missing or cannot be read, or the resolution is too coarse, it prints "Error:" and exits 1, so the whole run fails. With the record of seed 1702 in place of 1701 the noise_modulation row read "not measured" at tt and ff_hot, and injection_margin was met with 21.72 and 22.68 dB. The correlation is taken over the band because above it the circuit's internal poles near 190 kHz add about 1.6 us of delay that the ideal lacks. Over the whole record the correlation was 0.964 at tt, and over the band 0.995.

The bench takes about 2 minutes a corner on one core on the schematic. ``designs/lowpass/noise_study.py --tight`` runs it with reltol and abstol ten times tighter, which takes about four times as long. The table below gives both runs at commit ef843c7 with seed 1701. The moves are within the 0.05 dB that the study allows.

.. list-table::
   :header-rows: 1

   * - Run at commit ef843c7
     - tt
     - ss_cold
     - ff_hot
   * - run time, one corner on one core
     - not recorded
     - 113 s
     - not recorded
   * - run time, three corners on three cores
     - 119 s
     - 119 s
     - 119 s
   * - move of eta_db with tolerances ten times tighter
     - +0.009 dB
     - not recorded
     - +0.005 dB
   * - move of the no-signal band power with tolerances ten times tighter
     - +0.013 dB
     - not recorded
     - +0.008 dB

The sizing runs the same .noise analyses on its own deck. ``tests/test_lowpass_benches.py`` runs the bench's .noise analyses at every corner and holds injection_margin_db within 0.1 dB of the sizing's figure, and the two agree within 0.005 dB (21.72, 20.59 and 22.68 dB at tt, ss_cold and ff_hot).

Seed study
~~~~~~~~~~

``make noise-seeds`` (``designs/lowpass/noise_study.py``) runs the noise bench with five other records, seeds 1702 to 1706, at every corner on the schematic. The run at commit ef843c7 gave the figures below, as mean and standard deviation over the five records, beside the CI record (seed 1701).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - eta_db, five seeds
     - 1.605, 0.026 dB
     - 1.575, 0.025 dB
     - 1.607, 0.028 dB
   * - eta_db less two sigma (budget 1.35 dB)
     - 1.552 dB
     - 1.525 dB
     - 1.552 dB
   * - raw_db, five seeds
     - 1.581, 0.083 dB
     - 1.551, 0.083 dB
     - 1.583, 0.083 dB
   * - yt_db, five seeds
     - 1.686, 0.009 dB
     - 1.680, 0.009 dB
     - 1.656, 0.009 dB
   * - difference_db, five seeds
     - -0.082, 0.032 dB
     - -0.106, 0.031 dB
     - -0.048, 0.033 dB
   * - band_error_db, five seeds
     - -0.12, 0.08 dB
     - -0.13, 0.08 dB
     - -0.09, 0.08 dB
   * - correlation, five seeds
     - 0.995
     - 0.995
     - 0.994
   * - eta_db, seed 1701
     - 1.604 dB
     - 1.574 dB
     - 1.607 dB
   * - paper model 1 + (m \|H\|)^2/2
     - 1.689 dB
     - 1.685 dB
     - 1.693 dB
   * - shortfall predicted by the sizing (rule 5)
     - 0.082 dB
     - 0.104 dB
     - 0.054 dB

The control variate spreads three times less than the raw ratio (0.026 against 0.083 dB). The difference from the ideal filter is the shortfall of rule 5, and the sizing's prediction from its held-input noise-gain curve lies within 0.01 dB of the mean difference at every corner. In every one of the six records the paper model agrees with the y(t) ratio within 0.05 dB (the largest gap is 0.050 dB, at ff_hot with seed 1704, where the output's own distortion is largest) and with the no-signal band power within 0.22 dB. Over the five records the difference is -0.056, -0.068 and -0.097 dB in the three sub-bands at tt (seed sigma 0.072, 0.029 and 0.023 dB), and the 6 to 20 kHz sub-band reads 0.03 dB lower than the 2 to 6 kHz one at every corner. That is about one seed sigma of either, so five records neither show nor rule out a tilt of that size, which the internal poles near 190 kHz could give. The lowest V(e) over the five records is 1.78 U_T (ff_hot), and the relative no-signal noise is 3.7 to 4.3 %.

``designs/lowpass/noise_study.py --amplitudes`` runs ten seeds (1702 to 1711) at half and at twice the injected amplitude at every corner. Its run at commit 820588d gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - eta_db at NA/2
     - eta_db at 2 NA
     - relative noise at NA/2 and 2 NA
   * - tt
     - 1.607, 0.013 dB
     - 1.613, 0.049 dB
     - 2.0 % and 8.0 %
   * - ss_cold
     - 1.578, 0.013 dB
     - 1.583, 0.047 dB
     - 1.9 % and 7.5 %
   * - ff_hot
     - 1.609, 0.013 dB
     - 1.616, 0.054 dB
     - 2.1 % and 8.5 %

The mean moves by +0.005 to +0.007 dB between the two amplitudes, less than the seed sigma at NA/2, so the ratio does not follow the amplitude. At 2 NA the relative noise is past 5 % and the post script refuses every run as no small signal, and the script reads their figures all the same. The spread of eta_db grows in proportion to the amplitude (0.013 dB at NA/2, 0.026 dB at NA over the five study seeds, about 0.05 dB at 2 NA), which points at the circuit's own second-order response to the noise, rather than at the cross term, as the rest that the control variate leaves.

Results on the schematic
------------------------

``signoff run signoff/lowpass.toml`` at commit 7686f10, run by ``.ci/run`` on a clean clone, ended in SIGNOFF OPEN with all 18 schematic items met and both planted kick faults caught. Every row below stays open until the extracted netlist exists. The figures of the rows are from that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dc_gain
     - -2 to 2 dB
     - +0.092 dB
     - -0.026 dB
     - +0.161 dB
   * - dc_gain_yield
     - 0.9 or more over 40 samples
     - 1.0 (sigma 0.53 dB)
     -
     -
   * - f3db
     - 7.5 to 12.5 kHz
     - 10.04 kHz
     - 8.68 kHz
     - 11.58 kHz
   * - supply_current
     - 200 nA or less
     - 126.2 nA
     - 94.5 nA
     - 157.5 nA
   * - thd
     - -34 dB or less
     - -53.7 dB
     - -53.0 dB
     - -49.3 dB
   * - kick_d3_quiescent, kick_d3_trough, kick_d3_running
     - 0.0877 or less
     - 4e-4, 0.0013, 0.0037
     - 2e-4, 0.0013, 0.0098
     - 3e-4, 0.0010, 0.0050
   * - kick_s_quiescent, kick_s_trough, kick_s_running
     - 0.0877 or less
     - 0.010, 6e-7, 1e-6
     - 0.014, 3e-7, 3e-6
     - 0.012, 3e-7, 0.0089
   * - step rows (overshoot, undershoot)
     - 0.05 or less
     - 0, 0.0005
     - 0, 0.0001
     - 0, 0.0005
   * - startup rows (1 us and 1 ms ramps)
     - 0.01 or less
     - 7.5e-8, 7.5e-8
     - 2.6e-8, 2.6e-8
     - 2.2e-7, 2.2e-7
   * - noise_modulation (seed 1701)
     - 1.26 to 2.26 dB
     - 1.604 dB
     - 1.552 dB
     - 1.644 dB
   * - injection_margin
     - 20 dB or more
     - 21.91 dB
     - 20.82 dB
     - 22.80 dB

The rows below are bench prints of step 5 (commit c6d6c8c, and ef843c7 for the noise bench), on the sizes before the followers were resized. They were not read again from the run of step 6.

.. list-table::
   :header-rows: 1

   * - Print
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - v_out (ac bench)
     - none
     - 0.405 V
     - 0.482 V
     - 0.337 V
   * - thd_m98_db and e_min_m98_ut (thd bench)
     - none
     - -35.3 dB, 1.97
     - -36.6 dB, 2.30
     - -34.5 dB, 1.94
   * - injection margin from 200 Hz to 2 kHz, 2 to 6 kHz and 6 to 20 kHz (noise bench)
     - none
     - 23.87, 23.38, 20.67 dB
     - 23.17, 22.50, 19.26 dB
     - 24.44, 24.09, 21.87 dB
   * - raw, y(t) and ideal filter ratios, and the difference (noise bench, seed 1701)
     - none
     - 1.571, 1.683, 1.649, -0.078 dB
     - 1.546, 1.677, 1.648, -0.103 dB
     - 1.568, 1.652, 1.613, -0.045 dB
   * - correlation, band error, relative noise (noise bench, seed 1701)
     - 0.95 or more, 0.5 dB or less, under 5 %
     - 0.995, +0.13 dB, 4.0 %
     - 0.995, +0.14 dB, 3.8 %
     - 0.994, +0.14 dB, 4.3 %
   * - e_min_ut and d3_max (noise bench, seed 1701)
     - none
     - 1.85, 0.518 V
     - 2.18, 0.575 V
     - 1.81, 0.465 V

The thd row is judged at m = 0.5. At the running signal's m = 0.98 the bench printed -34.5 dB at ff_hot in step 5, which no row judges. The kick rows now leave room for the layout's capacitance (see Room for the layout), and they are held again on the extracted netlist.

The injection margin from 6 to 20 kHz was 19.26 dB at ss_cold in step 5, and the sizing of step 6 gives 19.49 dB. No row judges a sub-band, and the band figure, which the row judges, is 20.82 dB there. The area row is open, because the block has no layout yet.
