# dogbone-cv

dogbone-cv is a switched-capacitor capacitance-to-voltage front end on IHP SG13G2 for a tyre-pressure chip, delivered as a hard macro. It reads a fully differential capacitive pressure sensor with a common electrode by integral C-V conversion, after the reference paper Integral C-V Converter for a Fully Differential Capacitive Pressure Sensor (Sections II and III). Each sensor capacitor in turn is the feedback capacitor of an integrator, a fixed charge from C_B is dumped onto it, and a switched-capacitor difference amplifier gives an output linear in displacement. Two ranges share one pin, and the macro sleeps between readings.

```
 clk rst_n en range                                  vg    vor voc
        |                                             |      |   |
  +-------------+  1.2 V   +------------+  3.3 V   +--------------------+        +-----------+
  | sequencer   |--------->| lshift x 9 |--------->| integrator         |  vs    | diffamp   |--> vd
  | (SV, vddl)  | phases   +------------+  phases  | ota 1, intsw,      |------->| ota 2,    |
  +-------------+                                  | cbarray (2 x C_Bu) |  ecom  | C_V C_F C_T|
   valid busy                                      +--------------------+        +-----------+
                                                      |  e1  e2  ecom          bias -> ota 1, ota 2
                                                   sensor
```

## Sequence

The sequencer runs from the 2 MHz clock (T = 500 ns) and moves each phase line on either clock edge from a half-cycle schedule. A conversion takes 25 cycles. The times below count cycles from the start of C1 reset, with the rising edges on whole numbers.

| Time (T) | Lines | Why |
|---|---|---|
| 0 | M3 closes | make before break: C2 stays OTA 1's feedback until M3 conducts |
| 0.5 | C2's electrode switch opens, C_B bottoms to vss, C_F reset and C_V input close, trim to V_OR | C_B moves charge only while M3 is closed |
| 1 | e1 to the summing node | break before make between the electrode switches |
| 2 | M3 opens | the island has had 1.5T since the C_B step |
| 2.5 | C_B bottoms to vg | Q_B is dumped onto C1 |
| 7.5 | C_F reset opens | V_S1 is sampled 5T after the C_B step |
| 8 | C_V input opens | after the sample and before vs moves |
| 8.5 | M3 closes | |
| 9 | C1's electrode switch opens, C_B bottoms to vss | |
| 9.5 | e2 to the summing node | |
| 10.5, 11 | M3 opens, then C_B bottoms to vg | Q_B is dumped onto C2 |
| 16 | C_V input closes, trim to V_OC | difference |
| 21 | valid rises | |
| 24 | valid falls | V_D is read here |
| 25 | next conversion, or power down: M3 closes, and pd rises with the other lines at 25.5 | no line moves for a cycle after valid falls |

The summing node therefore always has a conducting path to vs, through M3 or through the finished electrode switch and its sensor capacitor, and V_D holds for T/2 after valid falls in back-to-back conversions as after the last one. Lines move on both clock edges, so every T/2 above is one clock half, and the macro accepts a clock duty of 40 to 60%. rst_n is an abort: every line goes to power down at once and V_D is not held. The sequencer testbench checks these rules on every edge in both ranges, for back-to-back conversions, for en dropped at valid and around rst_n asserted mid-conversion, each at 50, 40 and 60% duty. The changeover switches (sel1, sel2, cba, cbb and trim) take their true and complement halves from one level shifter, so the halves overlap for 2 to 5 ns at the 3.3 V gates. The gates bench shows that this moves V_D by at most 0.065 mV, under the 0.2 mV (0.02% FS) for which the overlap is allowed.

## Results

Every analog block is drawn, and the macro with them, so every whole-circuit figure below simulates the drawn macro (doc/dogbone_layout.png), and the block benches the blocks they use. The netlist of each drawn cell is the project's own: Magic's flat extraction, wiring capacitance and all, with the parallel fingers of each device merged into one instance of ng fingers (dogbone_cv.merge, `make build/merged/dogbone.spice`), which signoff matches against the schematic before it simulates it. The figures come from `signoff run` of signoff/dogbone.toml and signoff/crossings.toml at f0549f5 on 2026-12-24, the first runs on these netlists, and the clean-clone `.ci/run` of ff12848 printed the same value for every row. dogbone ended SIGNOFF OPEN: it met every row, and its faults check caught one of its three planted slips. The other two, cbb_from_cba and short_nulling_resistor, patch schematics, and signoff then refuses the project's netlist as no extraction of the patched schematic, so their rows give no value, which the faults check counts as an error and not a catch; both stand in signoff/pending as listed misses. signoff labels every row of these configurations "on the schematic", also where the bench simulates an extraction, and signoff/pending keeps that as a 'tool:' row. The columns below say what each bench simulates.

| Row | Limit | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| full_scale_typ | 0.98 to 1.02 V | 1.0037 V | | | extracted macro | transfer |
| full_scale | 0.85 to 1.15 V | 1.0037 V | 1.1029 V | 0.9053 V | extracted macro | transfer |
| nonlinearity | 0.3 %FS | 0.0022 | 0.0265 | 0.0011 | extracted macro | transfer |
| sensitivity_ratio | 1.98 to 2.02 | 1.9976 | 1.9985 | 1.9968 | extracted macro | ranges |
| wakeup | 30 us | 19.38 us | 19.38 us | 19.38 us | extracted macro | wakeup |
| active_current | 500 uA | 443.9 uA | | | extracted macro | current |
| sleep_current | 500 nA | | | 35.3 nA | extracted macro | current |
| offset | 15 mV, mean and 3 sigma | 6.06 mV (mean 2.61 mV, 3 sigma 3.45 mV, 30 samples) | | | extracted macro | offset |
| parasitic_shift | 10 mV | 0.068 mV | 0.058 mV | 0.088 mV | extracted macro | parasitic |
| noise (stretch) | 300 uV | 240.0 uV | 206.9 uV | 294.7 uV | extracted macro, frozen phases | noise |
| phase_margin | 60 deg | 93.4 deg | 93.7 deg | 92.8 deg | extracted ota, intsw and cbarray schematics | loop |
| bias_startup | 5 us | 2.82 us | 3.99 us | 2.28 us | extracted bias, ota and lshift_pd; the vddl-late case on the extracted macro | startup |
| sequencer_bench | 0 failures | 0 | | | rtl/sequencer.sv in Icarus | sequencer |
| model_agreement | 0.5% | 0.010% | 0.041% | 0.053% | model against extracted macro | model |
| flow_violations | 0 | 0 | | | sequencer, stock flow | flow |
| flow_setup_slack | at least 0 ns | 98.668 ns (least of the slow and fast libraries at 40 and 60% duty) | | | sequencer, stock flow | flow |
| flow_hold_slack | at least 0 ns | 0.147 ns (least of the slow and fast libraries at 40 and 60% duty) | | | sequencer, stock flow | flow |

These project rows of signoff/dogbone.toml guard the sequence, the settling loops and the model's parasitic term.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| vd_after_valid | 0.2 mV | 0.001 mV | 0.001 mV | 0.028 mV | current, V_OC = 1.5 V, largest change of V_D in the T/2 after each of three valid falls |
| ota1_high | at most 2.6 V | 2.080 V | 2.078 V | 2.092 V | transfer, OTA 1's output in the reset windows (each M3 closing to the next M3 opening) of the wide range |
| ota1_low | at least 0.8 V | 1.329 V | 1.263 V | 1.396 V | transfer, as above |
| integrate_bandwidth | at least 0.48 MHz | 0.814 MHz | 0.656 MHz | 1.003 MHz | loop, OTA 1 on C1 at x = 0 (V_S1's loop) |
| integrate2_bandwidth | at least 0.24 MHz | 0.525 MHz | 0.424 MHz | 0.643 MHz | loop, OTA 1 on C2 at x = 0.9 (V_S2's loop) |
| difference_bandwidth | at least 0.33 MHz | 0.646 MHz | 0.529 MHz | 0.784 MHz | loop, OTA 2 in the difference phase |
| model_electrode_shift | 0.2 mV | 0.050 mV | 0.145 mV | 0.013 mV | model, model against transistors for the full-scale shift from 4 to 12 pF on each electrode, in the worse range |

The ota1 rows leave out C2's integration, where OTA 1 sits at V_S2 and goes lowest. Over the whole of the transfer at slow after wake-up, ecom's least value is 1.226 V in the wide range (at 90% of d0) and 0.8175 V in the narrow range (at 45%, where C_B is doubled), both during C2's integration. That leaves OTA 1 about 17 mV above the 0.8 V edge of its swing in the narrow range. V_S2 scales with V_G, so a lower V_G takes OTA 1 out of that swing there. These minima were read from the raw files of `signoff sim signoff/dogbone.toml transfer --corner slow`, with and without `--at narrow=1`, at 4d76226, on Magic's extraction finger by finger. On the project's netlist at f0549f5 the wide range's reset windows give the same ota1_low to 0.1 mV (1.2627 V against 1.2627 V).

The noise row is a stretch row, and it is met at tt, slow and fast since the lower-noise OTA went into both amplifiers (doc/noise-attempts.md, last section). The bias block low-passes its output mirrors' gates, and the noise bench weights each source's frozen samples by their spacing, from its .noise spectrum. It prints the sum of independent samples beside that, 254.9, 220.8 and 316.9 uV at tt, slow and fast. At the narrow range's other end, x = 0.45, it gives 255.9, 220.5 and 311.9 uV, so the fast corner is 11.9 uV over 300 uV there, and that figure stands in signoff/pending, which CI prints. Magic's extraction finger by finger gave 0.6 to 1.0% less at each corner (309.4 uV at fast and x = 0.45, clean-clone CI of a5c6917). OTA 1's noise sets it. The datasheet, doc/datasheet.md, is generated from these runs and the model by `make datasheet`.

### The drawn core alone

signoff/integrator.toml judges the core by itself: zero DRC errors in the kit's KLayout deck, an LVS match (43 devices of the schematic, 18 ports) and one row on the extracted cell. The core bench drives the phases from sources through 1 kOhm and reads V_S1 - V_S2 at 0, 45 and 90% of d0.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| core_nonlinearity | 0.3 %FS | 0.0022 | 0.0099 | 0.0006 |

The core is 292.92 um by 153.04 um (44,828 um2). The OTA's 20 pF Cc is four 5 pF MIM plates in two rows above it, joined by a Metal5 and a TopMetal1 spine. The input pair and the PMOS loads of the OTA are common-centroid (ABBA) with dummies, the two C_Bu units are split into halves placed A B / B A inside a ring of twelve dummy units, and the e1 and e2 switch paths are mirror images about the reset switch. The OTA's output driver has 28 fingers of 14 um for the beta multiplier's fast current, and it grew to the left inside the same outline (doc/failures/ota-driver-fast-current.rst). The extraction gives 826.9 fF of wiring (Magic's extraction in `signoff sim signoff/dogbone.toml noise --corner tt` at 10f264b). In the assembled core rst couples 0.365 fF to e1 and 0.222 fF to e2, which is about 0.18 mV of offset at V_D (doc/failures/layout-first-cut.rst).

![integrator core layout](doc/integrator_layout.png)

### The drawn blocks and the macro

Each drawn block has its own configuration with zero DRC errors in the kit's KLayout deck, an LVS match and one row on its extraction. The macro's configuration, signoff/macro.toml, adds the LEF that Magic writes from the GDS (`make abstract`) to signoff's lef check and drives the macro through its 1.2 V phase pins from the sequencer, with the references through 1 kOhm and 20 pF, for three conversions at 0, 45 and 90% of d0. These configurations simulate Magic's extraction as it is, a device for each finger, and so check the project's merged netlists on the same layouts: the macro bench's full scale at tt, 1.0036 V, is the transfer bench's on the merged macro to 0.1 mV. Their figures below come from the clean-clone `.ci/run` of a5c6917, and their netlists have not changed since.

| Configuration | Cell | Size | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| ota | ota | 164.00 x 136.20 um | ota_phase_margin | at least 60 deg | 93.4 deg | 93.7 deg | 92.8 deg |
| bias | bias | 105.00 x 35.20 um | bias_startup | 5 us | 2.81 us | 3.62 us | 2.25 us |
| lshift | lshift, lshift_pd | 7.40 x 11.40 um, 59.60 x 11.40 um | lshift_failures (also 0 at sf, -40 C, vddl 1.14 V, vdda 3.6 V) | 0 | 0 | 0 | 0 |
| diffamp | diffamp | 318.00 x 152.60 um | diffamp_settling, V_D at the read against V_D after a 20 us hold | 0.3 mV | 0.0014 mV | 0.0060 mV | 0.052 mV |
| macro | dogbone | 656.92 x 234.84 um (0.1543 mm2) | macro_full_scale, macro_nonlinearity | 0.98 to 1.02 V, 0.3 %FS | 1.0036 V, 0.0009 %FS | 0.0031 %FS | 0.0007 %FS |

The integrator core sits over a routing channel, with the difference amplifier to its right beside vs and the nine level shifters and the bias along the bottom edge on the vss strap. Every net of the channel has a Metal3 track of its own, with Metal4 risers to the blocks' pads, and a vss track runs between e1, e2 and ecom, because side by side they put 12 fF in parallel with C1 and cost 0.3% of full scale (doc/failures/macro-channel-coupling.rst). The sensor pins leave on the left edge, vg, vor, voc and vd on the right, and the 1.2 V phases and vddl on the bottom on Metal4. vdda and vss are Metal3 straps 4 um wide along the top and bottom edges, joined by Metal4 straps at the side edges. The capacitor arrays and the bias filter use Metal5 and TopMetal1, so nothing may be routed on those layers over the macro. Magic's extraction of the macro has 392 MOS instances, 633 wiring capacitors and 2588 fF of wiring, and its LVS matches 161 devices of the schematic. The project's netlist of the macro, which the dogbone and crossings configurations simulate, merges the 392 fingers into 133 MOS instances and keeps the wiring capacitors as Magic wrote them. doc/design_review.rst names what covers each matching claim of the layout.

![macro layout](doc/dogbone_layout.png)

### Crossings

signoff/crossings.toml keeps as rows the crossings of the specification's ranges where a block moved most. It simulates the same netlists as signoff/dogbone.toml, and its figures come from `signoff run signoff/crossings.toml` at f0549f5, which ended SIGNOFF PASS.

| Row | Limit | ss, res and cap bcs, -40 C, 3.6 V | ff, res and cap wcs, 125 C, 3.0 V | ff, bcs, 125 C, 3.0 V |
|---|---|---|---|---|
| nonlinearity | 0.3 %FS | 0.0009 | 0.0124 | 0.0012 |
| phase_margin | 60 deg | 93.2 deg | 93.5 deg | |
| bias_startup | 5 us | 2.63 us | 3.29 us | |
| reference_current | 3.5 to 6.5 uA | 5.27 uA | 5.32 uA | |
| integrate_bandwidth | at least 0.48 MHz | 1.030 MHz | 0.643 MHz | |
| integrate2_bandwidth | at least 0.24 MHz | 0.663 MHz | 0.415 MHz | |
| difference_bandwidth | at least 0.33 MHz | 0.806 MHz | 0.518 MHz | |
| ota_gain | at least 80 dB | | | 81.1 dB |

The three bandwidth rows are the closed-loop poles of the loops that the sampled outputs settle in, with 16 pF on ecom and 8 pF on each electrode: OTA 1 on C1 at x = 0 (V_S1, sampled 5T after its step), OTA 1 on C2 at x = 0.9 (V_S2, read 13T after its step through OTA 2) and OTA 2 in the difference phase. Each row's reason gives its arithmetic, and signoff/dogbone.toml holds the same rows at tt, slow and fast. With 16 pF on each electrode, V_S1's loop falls under its 0.48 MHz at slow (0.437 MHz, printed only, before the sequence change), which is the rise of nonlinearity at slow with 16 pF in the table below (doc/failures/integrate-settling.rst). The OTA gain row is the lowest gain of either OTA over 0.8 to 2.6 V out with its currents from the bias block.

The level shifters and the gate timing are held at sf and fs, -40 C, vddl 1.14 V, where the shifters' rising and falling edges differ most. The gates bench runs the whole circuit beside a reference copy whose changeover halves have their own shifters and break 18 ns before they make. Gate order is the least margin, at vdda/2, of the C_F reset opening before the C_V input, the C_V input before vs moves, M3 closing with the electrode switch within its own shifter's skew, C_B returning to vss inside M3's closed time, and no gate moving in the T/2 after valid falls.

| Row | Limit | sf, 3.6 V | sf, 3.0 V | fs, 3.6 V | fs, 3.0 V |
|---|---|---|---|---|---|
| level_shifter | 0 failures | 0 | | | |
| gate_order | at least 0 ns | 244.18 ns | 244.72 ns | 244.14 ns | 244.83 ns |
| feedback_gap | at most 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| overlap_vd | 0.2 mV | 0.064 mV | 0.019 mV | 0.068 mV | 0.017 mV |

The reference copy is the extracted macro itself with the gates of each changeover half split onto nets of their own (dogbone_cv.gates), so both front ends carry the same wiring. A reference built from the blocks with estimated wiring between them read 2.59 mV of overlap at sf, -40 C, 3.0 V, nearly all of it the difference in wiring.

Gate order is now about 245 ns everywhere, because M3 closes T/2 before the electrode switch opens. The feedback gap is the time in which the summing node has no conducting half of M3 or of an electrode switch's summing-node side, with a half taken as conducting above 1.3 V of overdrive. `make duty` (signoff/runs/duty.toml) ran once on 10f264b, with the lower-noise OTA, in 571 s of wall time beside other runs on the 8 cores, and ended SIGNOFF PASS: at 40 and 60% duty the transfer at slow gave 0.0282 and 0.0254 %FS and a full scale of 1.1029 and 1.1028 V, and the gates bench at sf, -40 C, 3.0 V gave a gate order of 196.7 and 195.5 ns, no feedback gap and 0.016 and 0.014 mV of overlap. The first gates run found a gate edge 249.59 ns after valid fell at fs, -40 C, 3.6 V, when valid still fell T/2 before the next conversion, so valid now falls a whole cycle before it (doc/failures/valid-quiet-margin.rst).

The other crossings ran once, before the blocks were drawn, through `make crossings_sweep` (signoff/runs/crossings_sweep.toml) on 2026-12-23, at commit 0b546cb, with the lower-noise OTA, the filtered bias and the make-before-break sequence: each block's shortest bench at ff, 125 C, 3.0 V and at sf and fs, -40 C and 125 C, vddl 1.14 V, vdda 3.6 V. It took 64 s of wall time (6.5 CPU minutes). Start-up took 2.27 to 2.87 us (the bias filter's time constant is in it), phase margin was at least 92.1 deg, V_S1's integrate loop at least 0.785 MHz, V_S2's at least 0.504 MHz, OTA 2's difference loop at least 0.623 MHz, OTA gain at least 81.1 dB, with no level-shifter failure and the core's nonlinearity at most 0.0031 %FS. The sweep ended SIGNOFF OPEN on one row: ibn1 is 7.08 uA at ff, 125 C, 3.0 V against the 3.5 to 6.5 uA band that the sweep kept from the Vgs/R core. The beta multiplier's current goes as 1/(mu R_S^2) and is meant to rise there, while the rows on what the current sets hold, so that row stands in signoff/pending with its figure.

### Mismatch

The mismatch run below is from before the blocks were drawn, and it has not been run again on the extracted macro.

`make mismatch` (signoff/runs/mismatch.toml) ran 30 fixed-seed samples once on 2026-12-23 at 10f264b, with the lower-noise OTA, the bias filter and the make-before-break sequence, at the corner where each block is weakest: ranges on the whole circuit with the extracted core, startup and lshift on their block schematics. Sample N runs with seed N. It took 1759 s of wall time beside other runs on the 8 cores and ended SIGNOFF PASS. The start-up is about twice the 2.03 us of the run before the bias filter landed; the note on the bias filter on the core's PMOS gate gives 4.17 us for the filter's own mismatch run.

| Row | Corner | Limit | Worst sample | Seed | Spread over 30 |
|---|---|---|---|---|---|
| bias_startup | slow | 5 us | 4.09 us | 6 | 3.69 to 4.09 us |
| level_shifter | sf, -40 C, vddl 1.14 V, vdda 3.6 V | 0 failures | 0 failures, pull-down margin 2.71 | 21 | margin 2.71 and up |
| sensitivity_ratio | slow | 1.98 to 2.02 | 1.9972 | 21 | 1.9972 to 1.9995 |

### Other runs

Transfer with 16 pF on each electrode, before the sequence and bias change (d84071c) and after it, each on the whole circuit with the extracted core, and on the extracted macro at aa340ca (the netlists of a66e43f). The after figures and the macro figures come from `signoff sim signoff/dogbone.toml transfer --corner slow --at cpe=16e-12` and `signoff sim signoff/crossings.toml transfer --corner ff_rwcs_hot --at cpe=16e-12`.

| Case | Full scale, 8 pF | Full scale, 16 pF | Nonlinearity, 16 pF |
|---|---|---|---|
| slow, before | 1.1046 V | 1.1006 V | 0.040 %FS |
| slow, after | 1.1028 V | 1.1021 V | 0.101 %FS |
| ff, res and cap wcs, 125 C, 3.0 V, before | | 1.0954 V | 0.085 %FS |
| ff, res and cap wcs, 125 C, 3.0 V, after | | 1.1033 V | 0.053 %FS |
| slow, extracted macro | 1.1029 V | 1.1025 V | 0.088 %FS |
| ff, res and cap wcs, 125 C, 3.0 V, extracted macro | | 1.1036 V | 0.043 %FS |

Before the change OTA 1 reset from a rail, so full scale at slow moved by -4.0 mV from 8 to 16 pF, and it moves by -0.7 mV now. The nonlinearity with 16 pF at slow rose from 0.040 to 0.101 %FS. V_S1 now has 5T to settle where it had 5.5T, and this is the settling case that the budget names (V_S1 at x = 0, least feedback factor), although no run has separated the two effects.

With 16 pF on each electrode the nonlinearity holds, but at slow a reading that follows another differs from the first reading after wake by more than the wakeup row's 0.2% of full scale, so that row fails there. In the narrow range at 45% of d0 the first reading is 2.50325 V and the next ones 2.50029 to 2.50032 V, 2.96 mV apart, so the wakeup bench gives 31.88 us against 30 us. In the wide range at 90% they are 1.1 mV apart and it gives 19.38 us (`signoff sim signoff/dogbone.toml wakeup --corner slow --at cpe=16e-12`, with and without `--at narrow=1`, at 4d76226). It is the step memory of the model section, since vs and e1 start each C1 reset from the previous conversion's V_S2 (doc/failures/electrode-16pf-wakeup.rst). The electrical rows are met with 8 pF on each electrode.

- V_D moves 0.004 mV in the last microsecond before it is read at tt, 0.11 mV at slow and 0.13 mV at fast (transfer, vd_hold_drift_mv, a66e43f), and 0.39 mV at ff, res and cap wcs, 125 C, 3.0 V with 16 pF on each electrode. At slow the largest residual from the line, 0.04 %FS, is the read at 90% of d0, the conversion with the largest V_D step (datasheet, transfer plot).
- The bias starts in 2.26 to 3.35 us from power-down release into both OTAs' mirrors, and in 0.19 to 1.03 us from a supply ramp with pd low, over tt, slow and fast. The vddl-late case runs on the extracted macro held in its wake state, whose whole supply current settles 2.28 to 3.99 us after vddl arrives (startup, start_pd_us, start_supply_us and start_vddl_us, a66e43f). In power down at fast, 125 C the bias draws 1.3 nA alone and 8.9 nA with both OTAs (bias_pd_na, idd_pd_na).
- With vddl late, the whole macro draws 0.15 nA from vdda at tt and 35 nA at fast while vddl is absent, because its lshift_pd holds it in power down (startup, idd_vddl_absent_ua).
- No run log of the dogbone and crossings benches of the `make signoff` run holds a transient operating point. The whole-circuit decks start both summing nodes at 0 V, because at fast the solve fell back to a transient one once the OTA driver was widened (benches/include/frontend.inc).

### The model

dogbone_cv/model.py is the converter's equations with the error terms that the blocks bring: OTA 1's and OTA 2's input error against output voltage, the charge of each C_B unit and the part of M3's charge left on the summing island, the reset residue at each M3 opening, the C_F reset's output step, C_V, C_F and C_T, the sensor parasitics through finite gain, OTA 1's settling fitted to its integrate step and OTA 2's in the difference window, OTA 2's offset draws, and the noise that each switch traps. The model bench (`python3 -m dogbone_cv.fit`, benches/model/) fits these at each corner from block decks on sign-off's netlist. The integrator with the macro's level shifters runs on the conversion schedule at 0, 8 and 16 pF on each electrode (benches/model/reset.sp), and the model reads its fits linearly between them. In the same run it converts at 0 and 90% of d0 on the whole circuit with the extracted core and 8 pF on each electrode (model_agreement). The model_shift bench (`python3 -m dogbone_cv.fit shift`) fits the reset terms again and runs six conversions across both ranges at 4 and at 12 pF on each electrode (model_electrode_shift and the step memory). The two are separate benches so that the planted fault on model_agreement reruns the short one alone.

| Corner | model_agreement (limit 0.5%) | Shift, wide, model / transistors | Shift, narrow, model / transistors | model_electrode_shift (limit 0.2 mV) | Step memory, 4 / 12 pF |
|---|---|---|---|---|---|
| tt | 0.014% | -0.153 / -0.118 mV | -0.202 / -0.154 mV | 0.048 mV | -0.09 / -0.21 mV |
| slow | 0.034% | -0.321 / -0.220 mV | -0.700 / -0.557 mV | 0.143 mV | -0.87 / -2.31 mV |
| fast | 0.056% | -0.137 / -0.123 mV | -0.132 / -0.116 mV | 0.016 mV | -0.01 / -0.02 mV |

These figures come from the clean-clone `.ci/run` of 8f0269f, and the run of ead2fa5, in which one bench made both checks, gave the same figures. The electrode shift is the full scale's change as both electrodes go from 4 to 12 pF with ecom at 8 pF, between the reset fits. Each range's full scale comes from a pair of conversions that follows one at x = 0 (benches/model/shift.sp). The step memory is the narrow conversion at x = 0 right after a wide one at 0.9 less the next one at x = 0, at 4 and at 12 pF on each electrode. It is a circuit error that the model leaves out. After the full-scale conversion, vs starts the C1 reset from V_S2's low level, and at slow the summing island is still 0.3 mV from its settled level when M3 opens. The island's charge then reaches C1 (note on the model's electrode shift in the narrow range). A monotonic sweep such as the transfer bench's steps x by a tenth of that, so the nonlinearity rows hold it. A record whose displacement jumps by the full range between readings would read up to 0.21% of full scale low once at slow. No row holds it yet.

Slewing is not modelled, because OTA 1's integrate step settles with one time constant from 0.2 us on at every corner. The model holds ecom's parasitic as a load of OTA 1 alone, so it gives no shift for it, where the parasitic bench gives the row's figures above, and the datasheet says so beside each model column. Its offset leaves out the mismatch of the two integrator paths, and the reset fits run in the wide range only.

`make model RANGE=narrow CORNER=tt` (any corner, with TEMP and VDD as for make sim) runs the model and model_shift benches at that corner and then sweeps 101 displacements, each parasitic from 0 to 16 pF, the offset draws and the noise terms. Typed on a fresh clone of ff12848 with nothing built (after the venv step, 36 s), `make model RANGE=narrow CORNER=tt` took 471 s of wall time beside the clean-clone CI, printed the two rows met (model_agreement 0.0100%, model_electrode_shift 0.050 mV), and for the narrow range it printed: full scale 1.00234 V, nonlinearity 0.0008 %FS, parasitic shift 0.0000 mV for ecom and 0.31 mV for each electrode, offset 2.38 mV mean and 3.02 mV 3 sigma, noise 254.5 uV. The model's noise takes the frozen samples as independent, so it sits near the noise bench's independent sum (254.9 uV at tt, x = 0) rather than its weighted figure.

### Sequencer through the stock flow

`make flow` (flow/run.sh) runs the stock OpenROAD-flow-scripts flow for ihp-sg13g2 on rtl/sequencer.sv at 2 MHz, through to a routed and filled design under build/flow. OpenSTA then reads the routed design with the flow's extracted parasitics, once with the slow and once with the fast library, each with a 5% derate, and every port has 20% of the period as its input or output delay. Each phase line is the exclusive-or of a rising-edge and a falling-edge register, so a line can move on either edge and never glitches. The flow bench prints the router's violation count and both slacks.

| Row | Limit | slow library, 40% / 60% duty | fast library, 40% / 60% duty |
|---|---|---|---|
| flow_violations | 0 | 0 | |
| flow_setup_slack | at least 0 ns | 197.258 / 98.668 ns | 198.753 / 99.326 ns |
| flow_hold_slack | at least 0 ns | 0.420 / 0.420 ns | 0.147 / 0.147 ns |

These figures are what `make flow` printed on fresh clones of d888604 and of ff12848.

### Planted faults

Each is a patch that the sign-off faults check applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/short_nulling_resistor.patch | the OTA's nulling resistor at a tenth of its length, in the schematic | no bench: signoff refuses the OTA's netlist as no extraction of the patched schematic, so phase_margin has no value, which the faults check counts as an error and not a catch; a listed miss in signoff/pending |
| tests/faults/open_sum_stub.patch | the switch network's sum stub stops 0.85 um short of the summing-node run | LVS of signoff/integrator.toml |
| tests/faults/pd_without_hold.patch | power-down takes all its lines on the first edge after the last hold, so C_B returns to vss on the edge that closes M3 | sequencer_bench (12 failures) |
| tests/faults/cbb_from_cba.patch | unit B's level shifter left on unit A's phase after a copied line in the macro's schematic, so both units switch in the wide range | no bench: signoff refuses the macro's netlist as no extraction of the patched schematic, so model_agreement has no value, which the faults check counts as an error and not a catch; a listed miss in signoff/pending |
| tests/faults/cv_unit_in_cf.patch | one C_V unit's bottom plate wired to vd, so C_V has 5 units and C_F 5 | LVS of signoff/diffamp.toml |

## Blocks

| Block | Ports | Notes |
|---|---|---|
| bias | vdda vss pd ibn1 ibn2 | beta multiplier with a 1:4 NMOS pair, rppd R_S of about 31 kOhm and a start-up latch, 5 uA and 3 uA at tt; gm = 2(1 - 1/sqrt(K))/(n R_S) with n about 1.1, so the OTAs' unity-gain frequency follows 1/(R_S Cc); drawn, 105.0 x 35.2 um |
| ota | vdda vss inp inn out ibias pd | two-stage Miller, NMOS input pair 4 x 27 um / 1.5 um with 14x tail, 14 um / 3 um PMOS loads, 20 pF Cc as four MIM plates, rppd nulling resistor of about 3.3 kOhm, 28-finger output driver; the lower-noise cell of the note on output noise; drawn inside the core |
| lshift, lshift_pd | vdda vddl vss in out outb | cross-coupled, lv input inverter; lshift_pd's outb rises while vddl is absent; drawn, 7.4 x 11.4 um and 59.6 x 11.4 um, abutted in one row |
| intsw | vdda vss e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b | transmission-gate switches and reset M3; drawn inside the core |
| cbarray | vdda vss sum vg cba cbab cbb cbbb | two C_Bu units of 0.741 pF, each two halves, bottom-plate switched; drawn inside the core |
| integrator | vdda vss e1 e2 vs vg ibias pd rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb | the drawn core: ota + intsw + cbarray and the ecom clamp |
| diffamp | vdda vss vs vor voc vd smp smpb rstf rstfb trim trimb pd ibias | C_V 6, C_F 4, C_T 2 units of 0.5 pF in one common-centroid array inside a ring of dummies, beside OTA 2 (the drawn ota cell); drawn, 318.0 x 152.6 um |
| dogbone | vdda vddl vss e1 e2 ecom vg vor voc vd on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l | analog top, the drawn macro, 656.92 x 234.84 um |
| sequencer | clk rst_n en range_sel pd rst sel1 sel2 cba cbb rstf smp trim valid busy | rtl/sequencer.sv |

The analog top takes on_l, driven by the sequencer's busy, which is exactly the inverse of pd. A logic side at 0 V (held in reset, or in an operating-point solve before the first event) then means power down.

## Set-up

Tools needed on the machine: ngspice 45 with its ivlng module, Icarus Verilog, the ihp-sg13g2 kit under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE, OpenROAD-flow-scripts with the ihp-sg13g2 platform in $FLOW_HOME (with yosys, openroad and klayout on PATH), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. The Python packages are in requirements.txt (numpy, pytest, and matplotlib for the datasheet's plots); .ci/run puts them in build/venv.

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH                # the benches' scripts run as python3
make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide     # one wake-up and eleven conversions, nonlinearity and wake-up time
make model RANGE=narrow CORNER=tt                    # block fits, model against transistor conversions, the model's sweeps
make layout                                          # every block and the macro drawn, DRC and LVS on each, the macro's LEF
make abstract                                        # build/layout/dogbone.lef alone, Magic's lef write from the GDS
make extract                                         # core and macro extracted, transfer and wakeup at tt on the macro
make flow                                            # the sequencer through the stock OpenROAD flow
make datasheet                                       # doc/datasheet.md and its plots from the last sign-off runs and the model
.ci/run                                              # pytest tests, then signoff run on each configuration
```

`make sim` takes any corner (tt, slow, fast), any temperature and supply, and RANGE=wide or narrow; in the narrow range it converts over 0 to 45% of d0. The Makefile keeps CORNER, TEMP, VDD and RANGE out of the tools' environment, because iverilog takes TEMP as its temporary folder. signoff prints full_scale_typ, a row of tt alone, as missed at other corners, and the target fails only when a figure is missing. `make layout` draws every block and the macro into build/layout, runs DRC and LVS on each block and on the macro, and checks the macro's LEF. `make abstract` writes build/layout/dogbone.lef alone, with Magic's `lef write -hide` from the macro's GDS (pins with their use and direction, and obstructions). `make extract` extracts the core and the macro and runs transfer and wakeup at tt on the extracted macro. Two layout builds at once on one machine can fail inside the kit's PCell library (seen once as a missing rfnmos_code.py that was there), so run the layout targets one at a time.

Each target of this page but `make datasheet` was typed once on its own fresh clone of ff12848 with nothing built, after the venv step (23 to 36 s), on six of the 8 cores while the clean-clone CI ran on the other two: make layout and make abstract first, then make sim, make model and make extract about three minutes apart, and make flow beside them. `make layout` took 90 s, printed each cell's size and ended SIGNOFF PARTIAL for each of the six configurations with DRC and LVS passed (and the LEF for the macro), as its --only asks. `make abstract` took 3 s and wrote build/layout/dogbone.lef. `make flow` took 193 s and printed the slacks in the flow table. `make extract` took 892 s and printed, at tt on the macro, a full scale of 1.0037 V, 0.0022 %FS of nonlinearity and 19.38 us of wake-up. `make sim` and `make model` are given below and in the model section. `make datasheet` was typed in the clone of the six-core CI run after that run, so it found the sign-off reports there and ran only the model bench at three corners and the sweeps. It took 285 s on the same six cores and wrote the committed doc/datasheet.md and its plots. On a clone with nothing built it first runs `make signoff`, which is most of a CI run.

| Command | Clone | nonlinearity | wake-up | full scale | Wall time |
|---|---|---|---|---|---|
| `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` | ff12848, merged netlist of the macro | 0.026 %FS | 19.38 us | 1.1029 V | 897 s |
| `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` | d888604, before the blocks were drawn | 0.027 %FS | 19.38 us | 1.1028 V | 536 s |
| `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=narrow` | d888604, before the blocks were drawn | 0.030 %FS | 19.38 us | 1.1016 V | 536 s |

## Run times

Each bench's time is the longest single run (one thread each ngspice run) in the folders of the clean-clone `.ci/run` of ff12848 (2026-12-25), from its command file to its last output, and its total over its corners and samples. That run had six of the 8 cores (taskset), and signoff, which takes as many cores as it is given, ran up to six runs at once, while a second clean-clone run of the same commit had the other two. The two shared the machine's cache and memory, so each figure stands above what the bench needs alone. The model and model_shift benches run up to three ngspice runs at once, so their CPU time is about twice their total. The dogbone and crossings benches simulate the merged netlists, and the block configurations and the macro's Magic's extraction finger by finger.

| Configuration | Bench | Longest run | Total |
|---|---|---|---|
| dogbone | offset | 112 s a sample | 45.2 min (30 samples) |
| dogbone | transfer | 700 s (tt) | 34.1 min |
| dogbone | model_shift | 557 s (slow), up to three ngspice runs at once | 27.2 min |
| dogbone | ranges | 357 s (slow) | 17.5 min |
| dogbone | wakeup | 308 s (slow) | 15.1 min |
| dogbone | current | 380 s (slow) | 14.2 min |
| dogbone | model | 253 s (slow), up to three ngspice runs at once | 11.7 min |
| dogbone | parasitic | 238 s (slow) | 11.5 min |
| dogbone | flow | 305 s (two OpenROAD threads) | 5.1 min |
| dogbone | startup | 67 s (slow), the vddl-late case on the macro | 3.0 min |
| dogbone | loop, noise | 37 s (slow) | 2.4 min |
| crossings | gates | 706 s (sf, -40 C, 3.6 V), two macros | 44.3 min |
| crossings | transfer | 665 s (ss, res and cap bcs, -40 C) | 31.8 min |
| crossings | startup, lshift, loop, ota_gain | 96 s | 5.8 min |
| macro | macro | 565 s (tt), finger by finger | 27.7 min |
| lshift | lshift | 72 s | 4.7 min |
| integrator, ota, bias, diffamp | core, ota, bias, diffamp | 33 s | 4.2 min |

The faults check of signoff/dogbone.toml took 6 s: two of its planted slips now stop at signoff's netlist match, and the sequencer bench is short.

The clean-clone `.ci/run` of ff12848, with an empty HOME and CI=true, passed in 4104 s of wall time and 324.2 min of CPU (user and sys), on six of the 8 cores beside the other run. It ended SIGNOFF PASS for bias, crossings, diffamp, integrator, lshift, macro and ota, and SIGNOFF OPEN for dogbone on the two listed fault misses. It printed the same value for every row of dogbone and crossings as the runs of f0549f5 in the Results section. The clean-clone run of a5c6917, beside the fresh-clone targets, took 9056 s and 872.2 min, and that of a66e43f, with less beside it, 4205 s and 426.5 min.

The second clean-clone run of ff12848 was pinned to two of the cores (taskset), as on a CI machine with 2 cores, so signoff ran two runs at once. It passed with the same verdicts in 9823 s of wall time and 312.7 min of CPU, and it shared the machine with the six-core run for its first 96 minutes. That is more than the 120 minutes that CI has. The CI run of a5c6917 on the project's 2-core CI machine had finished six of the eight configurations when it was stopped at 7200 s. On this machine that work, on the finger-by-finger netlists, took about 410 of the 426.5 CPU minutes of a66e43f (all but the macro and ota configurations), over 200 minutes on two cores, so that machine ran it at least 1.7 times as fast as two cores here. At that ratio the run of ff12848 would take about 95 minutes there. This is an estimate from those two runs; no run on that machine has been read yet.

The run of a66e43f took 426.5 min of CPU, more than twice the 180 min that the project aims at, and the CI run of a5c6917 on a machine with 2 cores was stopped at its 120 minutes with two configurations left (doc/failures/ci-time.rst). Nearly all of it is in the whole-circuit benches, and ngspice spends most of such a run loading the matrix, that is evaluating devices (rusage of one offset sample at f0549f5: 72 s of 87 s, 42,439 iterations over 16,248 time points, 1247 equations). Magic extracts every finger of a drawn device as a device of its own, 392 MOS instances in the macro. Since f0549f5 the dogbone and crossings configurations simulate the project's netlist with the fingers merged, 133 instances in the macro. At f0549f5, with the two configurations run one after the other on the 8 cores, signoff/dogbone.toml took 1586 s and 199.8 min of CPU, faults check included, and signoff/crossings.toml 853 s and 90.9 min. On the same machine the transfer deck at tt on the merged macro ran in 530 s alone. The rest is the time points: the sequencer's clock edges and phase changes hold ngspice's step at a few ns and less for most of a conversion, and only about 11% of the steps reach the 10 ns maximum. Two settings were timed on the transfer deck and not taken: `.option xtrtol=7` (62,575 time points instead of 100,641, but about 437 s against 520 s) and KLU, which was slower. The whole CI is still above the 180 min aim. What is left to take is in the benches: the model and model_shift benches fit the same reset terms twice, and the gates bench runs two whole macros at four corners.
