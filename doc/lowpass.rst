Class-A log-domain lowpass
==========================

The lowpass realises H(s) = k/(s + a) with k = I0/(C n U_T) and a = I/(C n U_T), the class-A example of Section V of "On the analysis of noise and interference in instantaneously companding signal processors", with the MOS slope factor n in place of the bipolar one. Its DC gain is I0/I and its -3 dB frequency is I/(2 pi C n U_T). All currents are 10 nA at 27 C and proportional to absolute temperature, so fc does not move with U_T.

Circuit
-------

The translinear loop is closed in the alternating form. M1 and M4 share the source node s, and M2 and M3 share the source node e, so the body effect of the common substrate cancels in I1 I3 = I2 I4. All four are one unit device (W 8 um, L 4 um) and N = K = 1. The follower at e (M5, Miller-compensated by CE across it) holds I3 at I0, and the mirror MP1 and MP2 copies I2 into the capacitor node vc, where MNI draws I. The output mirror MPO1 and MPO2 copies y, the current of M4, to OUT.

Node s is held about 5.5 U_T above VSS by a flipped-voltage follower. M7 senses s and carries I_B, M6 sinks u + y + I_B, and the reference diode M8 carries I_R. V(s) = U_T ln((W7/L7) I_R / ((W8/L8) I_B)), which is PTAT like the bias. CS, a Miller capacitor from d6 to s across M6, compensates this loop. With s lifted, V(e) stays above 1.5 U_T at the trough of the noise signal (output 0.054 I0) at every corner.

Every matched pair has its drains held equal by cascodes, because drain-induced barrier lowering of nfet_01v8_lvt in weak inversion moves the current by 0.75 to 1.2 dB for each 0.5 V of drain voltage at lengths from 4 to 16 um. The cascodes of M1 and M4 take their gate from vb1, a low-density diode MB1 on s, and those of M2 and M3 from vb2, a diode MB2 on e. The pfet mirrors and the bias mirrors use cascode gates vbp and vbn from low-density diodes at the rails. Each bottom device then sits about 4 U_T from its source. The cascodes of MP1, MP2, MPO1 and MPO2 are wide and short (16/2), so that a large input step can draw I2 of many times I0 through them without collapsing d2.

The bias takes IBIAS into a cascoded diode MB0. MNI copies it as I, and MB01 turns it into the pfet gate line pb, from which MP0 gives I0 and the 2/16 units MSB (five), MSR (two), MS1 and MS2 give I_B, I_R and the diode currents of MB1 and MB2. MSP takes the current of the vbp diode from IBIAS, and MSN copies that current into the vbn diode, so that the bias has no zero-current state.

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
     - equal to the input current at DC, into a next section's input near 0.46 V at tt
   * - VC
     - capacitor node
     - 0.456 V at tt, where the noise current is injected

Sizing
------

``make sizing`` runs ``designs/lowpass/sizing.py``. It prints gm/ID, the slope factor and the inversion coefficient of every size group from the gm/ID tables, searches the smallest compensation units that give both followers 60 degrees of phase margin in every held case, fits the unit side of C so that f3db is 10.0 kHz within 0.1 kHz at tt, and then runs every corner. It writes ``sizes.toml`` only where every rule below holds, and otherwise stops with the rule, the corner and the held case that broke it.

The benches load OUT with the input of a next section, whose I_B, I_R and cascode diode current come from that section's own sources. The sizing therefore measures the block's own currents of M7, M8 and MB1 at tt, runs again with a load of those currents until two passes agree, and writes them into the ``[load]`` section of ``sizes.toml`` (28.64, 11.41 and 5.668 nA at 27 C). The sizing's own runs and the schematic of the load read them from there.

.. list-table::
   :header-rows: 1

   * - Rule
     - Bound
     - How it is measured
   * - lowest V(e) at m = 0.95, 1 kHz
     - 1.5 U_T or more
     - settled transient
   * - impedance at s at 20 kHz
     - under 2 % of U_T/I0, at inputs held at 0.05, 1 and 1.95 I0
     - .ac with a current into s
   * - internal poles (in, d2, d4, cascode nodes)
     - 150 kHz or more
     - conductance and device capacitances at the operating point
   * - follower loops
     - 60 degrees or more in every held case, and a crossover of 150 kHz or more at the quiescent input
     - Tian's method at held inputs of 0.05, 1 and 1.95 I0, and (e loop) with I2 held at 0.66 and 1.34 I0 by a current drawn from or into VC
   * - injection margin for NA = 2.3 nA at 27 C
     - 20.5 dB or more over 200 Hz to 20 kHz
     - .noise with the injected noise as one more generator
   * - systematic gain error
     - 0.2 dB or less, OUT into a next section's input
     - .ac at 10 Hz
   * - expected gain sigma
     - 0.95 dB or less
     - Pelgrom slopes of the PDK and gm/ID of each device at tt
   * - I_B and I_R
     - 10 to 30 nA at tt
     - operating point
   * - loop devices
     - one unit geometry, one unit each
     - sizes
   * - bias mirror devices
     - 128 um2 or more
     - sizes

``make sizing`` at commit 6b77d41 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - V(s), quiescent
     - 143.6 mV (5.55 U_T)
     - 121.8 mV (6.06 U_T)
     - 162.7 mV (5.27 U_T)
   * - V(d3) at the trough of m = 0.95 (lowest V(e) in Results on the schematic)
     - 0.498 V
     - 0.557 V
     - 0.447 V
   * - lowest internal pole
     - 191 kHz (d2)
     - 192 kHz (in)
     - 175 kHz (d2)
   * - e loop, worst phase margin and crossover at the quiescent input
     - 63.4 degrees, 256 kHz
     - 66.8 degrees, 220 kHz
     - 60.6 degrees, 285 kHz
   * - s loop, worst phase margin and crossover at the quiescent input
     - 62.6 degrees, 991 kHz
     - 63.3 degrees, 822 kHz
     - 60.5 degrees, 1121 kHz
   * - impedance at s at 20 kHz over its limit, worst held input
     - 0.54
     - 0.69
     - 0.53
   * - injection margin over the band, and from 6 to 20 kHz
     - 21.67 dB, 20.58 dB
     - 20.65 dB, 19.19 dB
     - 22.56 dB, 21.73 dB

C is 16 units of 12.75 um (5.33 pF at the typical corner, +13.1 % at cap high and -12.3 % at cap low from the PDK's values). CE is one unit of 10 um and CS one of 8 um. The expected gain sigma is 0.79 dB, of which the pfet mirrors of 24 um2 take the largest part. ``tests/test_sizing.py`` holds it within 0.5 to 1.5 times the sigma of 40 mismatch samples of the sizing's own ac run.

The static gain rises near the bottom of the signal range at ff_hot, by +0.38 dB at 0.1 I0 and +0.68 dB at 0.05 I0, because the fixed-gate cascodes of the input diode and the output diode leave saturation there. It stays within 0.08 dB at tt and ss_cold. The noise modulation row compares with the simulated y(t), which carries this error.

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
     - thd_db, e_min_ut, s_ripple_mv, d3_max, and the same with _m95
     - transient at 1 kHz, 8 ms settled, 4 periods analysed, m = 0.5 and m = 0.95
   * - kick
     - kick_d3_quiescent, kick_d3_trough, kick_d3_running, kick_s_quiescent, kick_s_trough, kick_s_running, and the push of each in mV
     - three copies (reference, kicked at d3 by 40 nA for 11 ns, kicked at s by 60 nA for 11 ns), VC of the kicked copies driven from the reference's, 20 ns steps over 15 us from the kick, the peak of the second lobe of the difference from the reference over that of the first
   * - step
     - step_overshoot, step_undershoot, d2_min, e_min
     - transient with the input stepped from 0.05 to 1.95 I0 and back, overshoot and undershoot of the output over the step
   * - startup
     - startup_fast, startup_slow
     - transient from 0 V on every node with VDD ramped in 1 us and 1 ms, integrated with Gear, output current 1 ms after the ramp against its operating point

The kick, step and start-up rows are the project's own and bind at every corner. The kick rows allow 0.0877, which is what a two-pole loop gives at 60 degrees of phase margin (0.233 at 45 degrees), the step rows 5 % of the step, and the start-up rows 1 %. A sustained oscillation reads 1 or more on a kick row, and a kick that moves the node by less than 10 uV, or a difference still growing at the end of the window, gives no figure, so the row fails. The running scenario is kicked at 0.713 ms, where u/y is least in the first period.

The start-up bench integrates with Gear because trapezoidal integration left the output current alternating by 1.3 % on every 1 us step at some crossings (sf at 85 C and 1.14 V, for one) while every node had settled. The step bench reads the output at single instants too, but at its 0.1 us steps the alternation is about 1e-8 of the current.

Results on the schematic
------------------------

``signoff run signoff/lowpass.toml`` at commit 6b77d41 ended in SIGNOFF OPEN. Every row below stays open until the extracted netlist exists. The kick rows are missed on the schematic in 12 of 18 cases, although Tian's method gives both loops 60.5 degrees or more in every held case, because these loops ring more than a two-pole loop of the same margin. CE and CS must be sized again against the kick rows, and until then the rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dc_gain
     - -2 to 2 dB
     - +0.035 dB
     - -0.014 dB
     - +0.084 dB
   * - dc_gain_yield
     - 0.9 or more over 40 samples
     - 1.0
     -
     -
   * - f3db
     - 7.5 to 12.5 kHz
     - 9.94 kHz
     - 8.24 kHz
     - 11.68 kHz
   * - supply_current
     - 200 nA or less
     - 120.6 nA
     - 91.3 nA
     - 147.0 nA
   * - thd
     - -34 dB or less
     - -54.0 dB
     - -53.1 dB
     - -53.1 dB
   * - v_out (ac bench)
     - none
     - 0.456 V
     - 0.512 V
     - 0.407 V
   * - e_min_m95_ut (thd bench)
     - none
     - 2.52
     - 2.96
     - 2.30
   * - kick_d3_quiescent, kick_d3_trough, kick_d3_running
     - 0.0877 or less
     - 0.101, 0.059, 0.174
     - 0.072, 0.074, 0.179
     - 0.134, 0.055, 0.173
   * - kick_s_quiescent, kick_s_trough, kick_s_running
     - 0.0877 or less
     - 0.081, 0.141, 0.143
     - 0.077, 0.136, 0.139
     - 0.088, 0.154, 0.159
   * - step rows (overshoot, undershoot)
     - 0.05 or less
     - 0, 0.0005
     - 0, 0.0002
     - 4e-7, 0.0007
   * - startup rows (1 us and 1 ms ramps)
     - 0.01 or less
     - 2.9e-7, 2.9e-7
     - 2.8e-8, 2.8e-8
     - 1.8e-7, 1.8e-7

The area, noise_modulation and injection_margin rows are open, because the block has no layout and no noise bench yet.
