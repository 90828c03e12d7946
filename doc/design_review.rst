Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. We keep each finding here with the case that fails, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A level shifter sized at ss does not flip at sf, -40 C, vddl 1.14 V and vdda 3.6 V, because the slow NMOS pull-down is about half as strong against a fast PMOS.
     - high
     - Every shifter is sized for at least twice the pull-down needed at that crossing.
     - level_shifter row of signoff/crossings.toml at sf, -40 C, vddl 1.14 V, vdda 3.6 V in CI (0 failures), and the mismatch run (pull-down margin 2.71 and up).
   * - OTA 2 does not settle in the difference phase with a C_V-sized trim capacitor and half bias, so V_D is 84 mV short at x = 0.9.
     - high
     - C_T is C_F/2, OTA 2 runs at 0.6x bias, the difference phase is 5 cycles and hold 4, and V_D is read at the end of hold.
     - transfer and ranges at every corner in CI, and vd_hold_drift_mv of the transfer bench (0.006 mV at tt).
   * - At the slow corner V_S2 falls under the OTA's rated swing in the narrow range, and V_D goes over it at full scale.
     - medium
     - G_D = 1.5 and C_Bu = 0.741 pF keep V_S above 0.82 V, and the OTA holds 80 dB from 0.8 V to 2.6 V out.
     - ota_gain bench at slow (82.9 dB at 2.6 V out), ranges at slow in CI.
   * - An en pulse shorter than a clock period is lost, and a host that drops en at valid still gets a second conversion.
     - medium
     - en must stay high for 2T, and the synchronised en is sampled in the last cycle of a 4-cycle hold.
     - sequencer testbench cases "2T pulse" and "en dropped at valid", each giving one conversion.
   * - With vdda up and vddl down, every shifter latch keeps a random state and the analog part can draw about 400 uA.
     - medium
     - The pd shifter falls to power-down while vddl is absent, through a weak pull on one side of its latch.
     - startup bench, vdda ramp with vddl late (idd_vddl_absent_ua 0.05 nA at tt).
   * - OTA wideband noise frozen on the summing node at M3 opening, with 2 pF compensation, is about 430 uV against the 300 uV stretch row.
     - medium
     - Cc is at least 10 pF, with the tail current raised to keep 3 MHz GBW.
     - noise bench at every corner in CI, on the real blocks and the extracted core. With the lower-noise OTA (Cc 20 pF, tail 14x), the bias filter and the samples weighted by their spacing it meets the row: 238.9, 205.9 and 293.4 uV at tt, slow and fast (note on output noise, last section). The model's noise terms take the charge trapped at each switch opening from the same frozen phases and weight it by C0, C1, C2 and G_D.
   * - The offset bench's 30 runs cost more CPU than the transfer bench, and a fault on a long bench reruns it at every corner.
     - medium
     - Faults go on short benches, every deck saves only what it measures, and bench times are recorded. The drawn cells are simulated with each device's fingers merged into one instance (doc/failures/ci-time.rst).
     - the planted faults are on the loop, model and sequencer benches and the core's LVS, and the README records the CI time, still above its 180 CPU-minute aim.

Review of the first circuit
---------------------------

A second review read the landed netlists, benches, RTL and sign-off logs, and ran short block decks at corners and crossings. No binding row failed. These are its findings and what covers each now.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` ends in a SIGNOFF ERROR, because the wakeup deck never uses {narrow}.
     - medium
     - The wakeup deck takes narrow and converts at the end of the range's span; the target fails only on a missing figure.
     - `make sim` run in both ranges, recorded in the README.
   * - Every whole-circuit operating point falls back to a transient one, which starts the circuit active with its latches undecided.
     - low
     - The analog side runs on busy, so 0 V on the logic side is power down, and the whole-circuit decks give every node 1 TOhm to ground.
     - offset, current and transfer logs solve the operating point by gmin stepping with no fallback (doc/failures/operating-point.rst).
   * - The loop bench closes the reset loop through an ideal 2 kOhm and biases each OTA from an ideal source.
     - medium
     - The loops run through the real intsw and cbarray switches at their on levels, with the bias block, at x = 0 and 0.9 and in both ranges.
     - loop bench at every corner in CI (phase_margin) and at both passive crossings in signoff/crossings.toml.
   * - benches/seqcheck.sp is used by nothing.
     - low
     - Removed; the sequencer testbench and the whole-circuit benches cover the co-simulation.
     - none needed.
   * - The planted nulling-resistor patch leaves "about 6.6 kOhm" beside a resistor it makes ten times shorter.
     - low
     - The patched line says what it is.
     - faults check of signoff/dogbone.toml (the fault still fails phase_margin).
   * - Bench times were not recorded one by one.
     - low
     - Each bench's time is taken from its run folders.
     - README, run times.
   * - The Vgs/R bias is flat at slow and fast only because they pair ss with res_wcs and ff with res_bcs; at the passives-against-transistors crossings ibn1 is 6.31 and 3.74 uA.
     - medium
     - The Vgs/R core is kept on figures at the crossings (doc/failures/bias-spread.rst); both crossings are corners of signoff/crossings.toml.
     - crossings rows nonlinearity, phase_margin, bias_startup and reference_current (3.5 to 6.5 uA) in CI.
   * - bias_startup is measured into one diode per output, not into the OTAs' mirrors.
     - medium
     - The startup bench loads the bias with both OTA cells and judges the OTAs' supply current.
     - startup bench at every corner in CI (bias_startup).
   * - With 16 pF on the active electrode at x = 0.9 and slow, integrate settling leaves about 0.3% FS of bow.
     - medium
     - The transfer bench is run at slow with 16 pF on each electrode, and the README states the electrode parasitic the design holds.
     - transfer at slow with cpe = 16 pF, recorded in the README (0.040 %FS against 0.038 %FS with 8 pF, extracted core).
   * - When en falls, pd rises on the edge on which valid falls, so V_D is pulled within a few ns of valid's fall.
     - low
     - Power-down is held back to the falling clock edge, like every make, so it follows valid's fall by T/2.
     - sequencer testbench (pd rising less than T/2 after valid falls is a failure) and vd_last_hold_change_mv of the current bench.

Review of the drawn core and the model
--------------------------------------

A third review read the landed netlists, layout scripts, model and sign-off logs, read the CI's raw files and ran three decks of its own. No binding row failed. These are its findings and what covers each now.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` on a fresh clone stops in iverilog, which takes TEMP=-40 from make's environment as its temporary folder.
     - medium
     - The Makefile unexports CORNER, TEMP, VDD and RANGE.
     - tests/test_make.py, and .ci/run builds the RTL with those settings on its fresh clone first (doc/failures/make-sim.rst).
   * - In back-to-back conversions V_D moves +3.0 mV 5 ns and -23.6 mV 20 ns after valid falls (tt), because sel2, C_B and trim open on the edge that drops valid while M3 and the C_F reset close T/2 later.
     - medium
     - valid falls T/2 before the first line of the next conversion or of power-down moves.
     - sequencer testbench (no line moves within T/2 of valid's fall), and the vd_after_valid row (at most 0.2 mV, V_OC = 1.5 V) of the current bench at every corner in CI.
   * - OTA 1 runs to a rail (ecom 2.89 to 2.91 V at slow) for T/2 before every C2 reset and every later C1 reset, so the reset ends 0.3 to 0.9 mV off and full scale at slow moves -3.5 mV from 8 to 16 pF on each electrode.
     - medium
     - M3 closes on the edge that opens the electrode switch, and C_B returns to vss only T/2 after M3 has closed.
     - sequencer testbench (OTA 1 never without feedback), the ota1_high and ota1_low rows (0.8 to 2.6 V) of the transfer bench at every corner in CI, and the transfer with 16 pF on each electrode at slow and at ff, res and cap wcs, 125 C, 3.0 V before and after the change (README).
   * - The model's electrode-parasitic shift is about 35 times smaller than the transistors', and the datasheet prints the model's parasitic columns without a caveat.
     - medium
     - The model takes the reset residue and M3's charge split at the swept parasitics, and the datasheet marks model-only columns.
     - model bench, which compares the model's full-scale shift for 0 and 16 pF on each electrode with two transistor conversions at every corner in CI.
   * - The changeover lines make before they break at the 3.3 V gates (sel1 and sel1b overlap 3.7 ns at fs, -40 C, 3.0 V), and the V_S1 sample came after ecom had moved 2.5 mV.
     - low
     - The overlap stays only where a bench shows that it moves V_D by under 0.02% FS.
     - gates bench of signoff/crossings.toml at fs and sf, -40 C, vddl 1.14 V, vdda 3.0 and 3.6 V, against a reference copy whose halves break first: at most 0.066 mV of V_D (overlap_vd, 0.2 mV), so the overlap stays, and the gate order holds at every phase change (gate_order).
   * - A layout note says that e1 and e2 couple alike within 6 aF, but in the assembled core rst couples 0.364 fF to e1 and 0.220 fF to e2.
     - low
     - The note is corrected from the core's extraction, with the offset this gives (about 0.18 mV at V_D).
     - doc/failures/layout-first-cut.rst.
   * - The drawn OTA's stability is shown only on the schematic ota, which has no inner wire loads.
     - low
     - The drawn OTA gets its own configuration with phase margin on its extraction when the macro is drawn.
     - not yet covered; the loop bench runs on the schematic ota.
   * - The bias is a Vgs/R core, where the specification names a beta multiplier, which sets the OTAs' gm as 2(1 - 1/sqrt(K))/(n R_S) independently of mobility.
     - medium
     - The bias is the beta multiplier with start-up.
     - startup and loop benches at every corner and at the crossings in CI, and the OTA's gain and unity-gain frequency rows of signoff/crossings.toml (doc/failures/bias-spread.rst).
   * - signoff prints "met on the schematic" for figures of benches that simulate the extracted core.
     - low
     - A 'tool:' row in signoff/pending says so, and the datasheet's own marking stands in.
     - signoff/pending, printed by CI.

Review of the revised plan
--------------------------

The plan's changes for the next work (three timing rules, the beta multiplier, every block drawn, the noise budget) were read with the specification, by reading and arithmetic only.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The layout drew one shifter cell nine times, but the pd shifter is lshift_pd with a vddl-absent pull. LVS fails, or a netlist changed to match loses power down while vddl is absent.
     - high
     - Eight lshift cells and one lshift_pd.
     - LVS of the drawn macro in signoff/macro.toml (eight lshift and one lshift_pd, 161 devices matched), and the startup bench's vddl-late case, which runs on the extracted macro held in its wake state (bias_startup at every corner and crossing).
   * - The noise budget counted one M3 sample and put the island kT/C under its floor (103 uV at V_D per opening at 125 C).
     - medium
     - Budget restated at x = 0 and 8 pF with both samples and the island floor.
     - noise bench at every corner in CI, both M3 samples and the island's switches in the frozen phases (stretch row, met at tt, slow and fast); the transient noise run is not built yet.
   * - With a beta multiplier the fast corner's higher current lowers the output driver's headroom at ff, 125 C, 3.0 V, and the plan's gm formula left out the slope factor n.
     - medium
     - Driver sized for the fast current, gm = 2(1 - 1/sqrt(K))/(n R_S), OTA gain as a crossings row at that corner.
     - ota_gain row of signoff/crossings.toml at ff, 125 C, 3.0 V (at least 80 dB).
   * - The C_F reset and the C_V input open on one edge, so below x of about 0.1 to 0.19 in the narrow range about 1 fC lands on C_V.
     - low
     - The C_V input opens T/2 after the C_F reset, both T/2 or more before vs moves.
     - sequencer testbench, and gate_order of the gates bench (the C_F reset opens about 246 ns before the C_V input at the 3.3 V gates).
   * - Under the new rules the integrate window is 5T = 2.5 us, not 2.75 us.
     - low
     - Settling budget restated at 2.5 us with V_S1 at x = 0 as the sampled worst case.
     - transfer at every corner in CI, the transfer at slow with 16 pF on each electrode (README), and the crossover row of signoff/crossings.toml.

Review of the reset-first sequence and the beta multiplier
----------------------------------------------------------

The sequencer, the gates bench, the bias, the model's new terms and the documents were read, and the gates deck and the bias start-up were run at added corners.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - gate_order's M3 check reduced to the skew of two shifters and checked an order that moves nothing, while the electrode switch's PMOS turned off 4.63 ns after M3's PMOS turned on at sf, -40 C, 3.0 V.
     - medium
     - M3 closes T/2 before the finished electrode switch opens, and C_B returns to vss on the edge that opens it. The gates bench judges feedback by conduction.
     - sequencer testbench (make before break, C_B's return edge, 1.5T of island settling); feedback_gap row of signoff/crossings.toml at the four cross corners (0 ns); gate_order's M3 order is now the make-before-break margin, about 247 ns at sf, -40 C, 3.0 V.
   * - Lines move on both clock edges, so windows and reset lengths follow the clock's duty, and only 50% was stated or run.
     - medium
     - The macro accepts 40 to 60% duty, stated in the datasheet and timed at both ends by the flow bench.
     - sequencer testbench at 50, 40 and 60%; flow bench at 0.4 and 0.6 duty on both libraries; `make duty` (gates at sf, -40 C, 3.0 V and transfer at slow, each at 40 and 60%), recorded in the README.
   * - integrate_crossover measured OTA 1 on C1 at x = 0.9, the fastest loop, for a reason about V_S2, and took the extracted OTA's last 0 dB crossing.
     - medium
     - The loop bench measures V_S1's loop (C1 at x = 0) and V_S2's loop (C2 at x = 0.9) with 16 pF on ecom, and prints each closed-loop pole from the first fall through 0 dB.
     - integrate_bandwidth, integrate2_bandwidth and difference_bandwidth rows in signoff/dogbone.toml and signoff/crossings.toml. With 16 pF on each electrode V_S1's loop misses its 5T window at slow (printed only; note on integrate settling).
   * - model_electrode_shift compared at the reset fits' own points, in the wide range only.
     - medium
     - Compared from 4 to 12 pF on each electrode, in both ranges, each range from a pair of conversions that follows one at x = 0 (note on the model's electrode shift in the narrow range).
     - model_electrode_shift at tt, slow and fast (met: 0.048, 0.143 and 0.016 mV, model against the whole circuit with the extracted core, clean-clone CI of 8f0269f). The model_shift bench also prints the step memory, which the model leaves out: in that run a conversion right after a full-scale one read 2.3 mV low at slow with 12 pF on each electrode.
   * - The noise row missed at every corner; the earlier bias filter sat on the OTA's sink gate; the estimate summed samples 11.5 us apart as independent.
     - medium
     - A replica-driven bias filter between the core and the output mirrors, samples weighted by their spacing, and the lower-noise OTA in both amplifiers, drawn in the core with DRC and LVS clean (note on output noise, last section).
     - noise bench at every corner in CI, with the independent sum and x = 0.45 printed beside it (stretch row, met: 238.9, 205.9 and 293.4 uV at tt, slow and fast, whole circuit with the extracted core in its frozen phases, clean-clone CI of 8f0269f); startup at every corner and crossing; active_current at tt (443.9 uA in the same run, whole circuit with the extracted core, under the 445 uA that leaves the converter its 55 uA).
   * - The datasheet gave two V_D hold times after valid falls and did not say that rst_n drops valid and clamps vd at once.
     - low
     - One hold figure, T/2 after valid falls; rst_n documented as an abort.
     - vd_after_valid row; the sequencer testbench's rst_n case.

Review of the converter and temperature plan
--------------------------------------------

Finding 34 of that review bears on the front end: the bias filter's time constant must leave the start-up row its margin. The filter is 90 kOhm and 3 pF (0.29 us, 0.35 us with res and cap at wcs), driven by a replica of the core branch so that the core's own node carries no added load. It is covered by bias_startup at every corner and crossing and by the start-up under mismatch at slow. The converter findings are for the converter's own work.

Layout matching
---------------

The plan's Layout section makes a matching or placement claim for each block. The kit's mismatch models draw each device on its own and know nothing of where it is placed, so no simulation here checks a common centroid against a gradient. What each claim rests on is the drawn geometry in its script, LVS in the block's own configuration (which fails on a unit wired into the wrong group), and the couplings of the extracted macro (`signoff extract signoff/macro.toml dogbone` at ee70cdb, read from build/extracted/dogbone.spice).

.. list-table::
   :header-rows: 1

   * - Block and claim
     - Covered by
   * - ota: input pair and PMOS loads common-centroid (ABBA) between dummies, Cc in two halves, drawn once and placed twice
     - layout/ota.py, LVS in signoff/ota.toml, signoff/integrator.toml and signoff/diffamp.toml (one cell placed in both), phase margin on the extraction in signoff/ota.toml. OTA 2's offset under mismatch is in the offset row, placement-blind.
   * - intsw: e1 and e2 paths mirror images about M3, equal coupling from every phase line
     - layout/intsw.py. In the extracted macro sel1 and sel1b couple 0.392 and 0.500 fF to e1 and sel2 and sel2b 0.397 and 0.507 fF to e2, the mirror image. rst couples 0.491 fF to e1 and 0.307 fF to e2, the imbalance of the note on the core's first layout (doc/failures/layout-first-cut.rst). pd couples 0.61 fF to e2 only and moves only at wake and power down.
   * - cbarray: C_Bu halves A B / B A inside a ring of dummies
     - layout/cbarray.py and LVS in signoff/integrator.toml. The planted cbb_from_cba slip patches the macro's schematic, which no bench simulates since the macro is drawn, so it is a listed miss in signoff/pending. The cba and cbb lines couple 0.070 to 0.085 fF to each electrode in the macro.
   * - diffamp: C_V, C_F and C_T in one common-centroid array (fvvf / vttv / fvvf) inside a ring of 18 dummies; sumd carries no phase line and is shielded by vss metal
     - layout/diffamp.py, LVS in signoff/diffamp.toml with the planted cv_unit_in_cf fault (LVS fails with C_V at 5 units and C_F at 5), diffamp_settling on the extraction. In the extracted macro sumd couples 0.027 fF to rstf, 0.057 fF to rstfb (the C_F reset switch's own gates), 0.029 fF to pd and nothing to smp, smpb, trim or trimb.
   * - bias: 1:K pair common-centroid with dummies, R_S in rppd between dummy segments
     - layout/bias.py (Mn3 Mn3 Mn2 Mn1 Mn2 Mn3 Mn3 between dummies, R3a R1 R3b between dummy segments, Rf between its own), LVS and bias_startup on the extraction in signoff/bias.toml.
   * - lshift, lshift_pd: eight lshift and one lshift_pd in a row on a shared vddl rail, far from sum and sumd
     - layout/lshift.py and layout/dogbone.py, LVS of the macro, level_shifter on the extracted cells in signoff/lshift.toml. The row stands along the bottom edge under the routing channel. No shifter net couples to sum or sumd in the extraction except through the phase lines themselves, as listed above.
   * - dogbone: core in the middle, difference amplifier beside vs, bias between the OTAs' ibias pins, shifters along the 1.2 V edge
     - layout/dogbone.py, DRC, LVS and LEF in signoff/macro.toml. The first channel put the e1, e2 and ecom tracks side by side, which gave 7.0 fF from e1 to ecom and 5.2 fF from e1 to e2 in parallel with the sensor; vss tracks between them leave 2.0, 2.1 and 0.25 fF (doc/failures/macro-channel-coupling.rst).

