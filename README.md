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

## Results

The integrator core (OTA 1, intsw, cbarray) is drawn, and every whole-circuit figure below simulates its extraction together with the schematics of the rest (bias, level shifters, difference amplifier with OTA 2, kit buffer cells). The figures come from `make signoff` on 2026-12-23, whose `signoff run signoff/dogbone.toml` ended SIGNOFF PASS. The noise bench simulates the whole front end with the extracted core in its frozen phases, and the loop and startup benches simulate block schematics.

| Row | Limit | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| full_scale_typ | 0.98 to 1.02 V | 1.0040 V | | | whole, extracted core | transfer |
| full_scale | 0.85 to 1.15 V | 1.0040 V | 1.1046 V | 0.9047 V | whole, extracted core | transfer |
| nonlinearity | 0.3 %FS | 0.012 | 0.038 | 0.016 | whole, extracted core | transfer |
| sensitivity_ratio | 1.98 to 2.02 | 1.9971 | 1.9965 | 1.9965 | whole, extracted core | ranges |
| wakeup | 30 us | 19.88 us | 19.88 us | 19.88 us | whole, extracted core | wakeup |
| active_current | 500 uA | 388.7 uA | | | whole, extracted core | current |
| sleep_current | 500 nA | | | 33.4 nA | whole, extracted core | current |
| offset | 15 mV, mean and 3 sigma | 8.3 mV (30 samples) | | | whole, extracted core | offset |
| parasitic_shift | 10 mV | 0.48 mV | 0.68 mV | 0.34 mV | whole, extracted core | parasitic |
| noise (stretch) | 300 uV | 363.0 uV | 316.7 uV | 437.9 uV | whole, extracted core, frozen phases | noise |
| phase_margin | 60 deg | 97.3 deg | 102.1 deg | 89.1 deg | bias, ota, intsw, cbarray schematics | loop |
| bias_startup | 5 us | 0.98 us | 1.59 us | 1.15 us | bias and both OTAs, schematic | startup |
| sequencer_bench | 0 failures | 0 | | | rtl/sequencer.sv in Icarus | sequencer |
| model_agreement | 0.5% | 0.069% | 0.061% | 0.144% | model against whole, extracted core | model |
| flow_violations | 0 | 0 | | | sequencer, stock flow | flow |
| flow_setup_slack | at least 0 ns | 148.807 ns (slow library), 149.383 ns (fast) | | | sequencer, stock flow | flow |
| flow_hold_slack | at least 0 ns | 0.396 ns (slow library), 0.136 ns (fast) | | | sequencer, stock flow | flow |

The noise row is a stretch row and misses at every corner. OTA 1's noise sets it, and three attempts at it are recorded in doc/noise-attempts.md, the best that keeps every other figure at 317.3 uV at fast on the schematic. The one attempt that meets 300 uV at fast raises the nonlinearity at slow tenfold, to 0.141 %FS, so none is landed. It stands in signoff/pending, which CI prints. The datasheet, doc/datasheet.md, is generated from these runs and the model by `make datasheet`.

### The drawn core alone

signoff/integrator.toml judges the core by itself: zero DRC errors in the kit's KLayout deck, an LVS match (41 devices, 18 ports) and one row on the extracted cell. The core bench drives the phases from sources through 1 kOhm and reads V_S1 - V_S2 at 0, 45 and 90% of d0.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| core_nonlinearity | 0.3 %FS | 0.0023 | 0.0034 | 0.0026 |

The core is 292.9 um by 107.0 um. The input pair and the PMOS loads of the OTA are common-centroid (ABBA) with dummies, the two C_Bu units are split into halves placed A B / B A inside a ring of twelve dummy units, and the e1 and e2 switch paths are mirror images about the reset switch. The first cut's extraction (`signoff extract`, before the OTA's driver was widened) gave 649 fF of wiring, 40 fF of it on the summing node.

![integrator core layout](doc/integrator_layout.png)

### Crossings

signoff/crossings.toml keeps as rows the crossings of the specification's ranges where a block moved most. It simulates the same netlists as signoff/dogbone.toml, and its figures come from the same CI run.

| Row | Limit | ss, res and cap bcs, -40 C, 3.6 V | ff, res and cap wcs, 125 C, 3.0 V | ff, bcs, 125 C, 3.0 V | sf, -40 C, vddl 1.14 V, 3.6 V |
|---|---|---|---|---|---|
| nonlinearity | 0.3 %FS | 0.0019 | 0.088 | 0.026 | |
| phase_margin | 60 deg | 96.5 deg | 95.6 deg | | |
| bias_startup | 5 us | 1.02 us | 1.24 us | | |
| reference_current | 3.5 to 6.5 uA | 6.32 uA | 3.74 uA | | |
| level_shifter | 0 failures | | | | 0 |

The other crossings ran once through `make crossings_sweep` (signoff/runs/crossings_sweep.toml) on 2026-12-22, each block's shortest bench at ff, 125 C, 3.0 V and at sf and fs, -40 C and 125 C, vddl 1.14 V, vdda 3.6 V. The first sweep found the OTA's gain at ff, 125 C, 3.0 V at 75.6 dB at 2.6 V out, under the 80 dB for which it is sized from 0.8 to 2.6 V, so its output driver was doubled (doc/failures/layout-first-cut.rst). Since then the sweep passes: start-up 0.98 to 1.26 us, ibn1 4.44 to 5.04 uA, phase margin at least 87.7 deg, OTA gain at least 82.3 dB, no level-shifter failure, and the core's nonlinearity under 0.011 %FS. The ff, 125 C, 3.0 V case is also a nonlinearity row of signoff/crossings.toml.

### Mismatch

`make mismatch` (signoff/runs/mismatch.toml) ran 30 fixed-seed samples once on 2026-12-22, after the OTA driver change, at the corner where each block is weakest: ranges on the whole circuit with the extracted core, startup and lshift on their block schematics. Sample N runs with seed N. It ended SIGNOFF PASS.

| Row | Corner | Limit | Worst sample | Seed | Spread over 30 |
|---|---|---|---|---|---|
| bias_startup | slow | 5 us | 1.66 us | 24 | 1.52 to 1.66 us |
| level_shifter | sf, -40 C, vddl 1.14 V, vdda 3.6 V | 0 failures | 0 failures, pull-down margin 2.71 | 21 | margin 2.71 and up |
| sensitivity_ratio | slow | 1.98 to 2.02 | 1.9950 | 25 | 1.9950 to 1.9975 |

### Other runs

- With 16 pF on each electrode at slow, the transfer gives 0.040 %FS of nonlinearity and 1.1006 V of full scale, against 0.038 %FS and 1.1046 V with 8 pF (`signoff sim signoff/dogbone.toml transfer --corner slow --at cpe=16e-12`, extracted core). The design holds at least 16 pF on each electrode.
- V_D moves 0.004 mV in the last microsecond of hold at tt and 0.15 mV at fast (transfer, vd_hold_drift_mv, CI run). After the last conversion it moves 0.26 mV at tt and 0.21 mV at fast in the 20 ns after valid falls (current bench, vd_last_hold_change_mv), because power-down now follows valid's fall by T/2.
- With vddl late, the bias and both OTAs draw 0.15 nA from vdda at tt and 12 nA at fast while vddl is absent (startup, idd_vddl_absent_ua, CI run).
- OTA gain against output at slow, 3.0 V: at least 87.3 dB from 0.8 to 2.6 V out (`signoff sim signoff/dogbone.toml ota_gain --corner slow`, schematic).
- The sequencer testbench gives one conversion for a 2T pulse on en and one for en dropped at valid, and fails when pd rises less than T/2 after valid falls.
- No run log of the CI run's dogbone and crossings benches holds a transient operating point: every whole-circuit deck solves its operating point in the power-down state by gmin stepping.

### The model

dogbone_cv/model.py is the converter's equations with the error terms that the blocks bring: OTA 1's and OTA 2's input error against output voltage (finite gain and its variation), the charge of each C_B unit and the charge that M3 leaves as it opens, the C_F reset's output step, C_V, C_F and C_T, the sensor parasitics through finite gain, settling in the integrate and difference windows, OTA 2's offset draws, and the noise that each switch traps. The model bench (`python3 -m dogbone_cv.fit`, benches/model/) fits these at each corner from block decks on sign-off's netlist: a DC servo sweep and AC of both OTAs on the bias block, the C_B units and M3 stepped into an ideal charge meter, one 0.5 pF unit, the C_F reset step, thirty OTA 2 instances under the kit's mismatch models, and the noise bench's frozen phases. In the same run it converts at 0 and 90% of d0 on the whole circuit with the extracted core, and prints the model's full-scale error against it.

| Corner | Model full scale | Transistors | model_agreement (limit 0.5%) |
|---|---|---|---|
| tt | 1.0046 V | 1.0039 V | 0.069% |
| slow | 1.1039 V | 1.1046 V | 0.061% |
| fast | 0.9057 V | 0.9044 V | 0.144% |

`make model RANGE=narrow CORNER=tt` (any corner, with TEMP and VDD as for make sim) runs the model bench at that corner and then sweeps 101 displacements, each parasitic from 0 to 16 pF, the offset draws and the noise terms. It took 107 s for CORNER=slow TEMP=-40 VDD=3.0, of which the sweep is under a second. On the tt fits it printed for the narrow range: full scale 1.00283 V, nonlinearity 0.0001 %FS, parasitic shift 0.0000 mV for ecom and 0.18 mV for each electrode, offset 1.24 mV mean and 5.82 mV 3 sigma, noise 363.0 uV. The model holds ecom's parasitic as a load of OTA 1 alone, so it gives no shift for it, where the parasitic bench gives 0.3 to 0.7 mV. Two runs of the model's conversion deck at tt, x = 0.5, with the schematic core and 8 or 24 pF on ecom, show where that comes from. V_S1 is the same within 0.04 mV. V_S2, the larger step, slews for about 1 us and then settles with a time constant of about 0.27 us, far slower than the single pole at the OTA's unity-gain frequency that the model assumes, and with 24 pF it ends 0.43 mV higher. The model has neither the slewing nor this tail. Its offset leaves out the mismatch of the two integrator paths.

### Sequencer through the stock flow

`make flow` (flow/run.sh) runs the stock OpenROAD-flow-scripts flow for ihp-sg13g2 on rtl/sequencer.sv at 2 MHz, through to a routed and filled design under build/flow. OpenSTA then reads the routed design with the flow's extracted parasitics, once with the slow and once with the fast library, each with a 5% derate, and every port has 20% of the period as its input or output delay. The design has 33 flip-flops and 176 cells in a 7105 um2 core. The flow bench prints the router's violation count and both slacks.

| Row | Limit | slow library | fast library |
|---|---|---|---|
| flow_violations | 0 | 0 | |
| flow_setup_slack | at least 0 ns | 148.807 ns | 149.383 ns |
| flow_hold_slack | at least 0 ns | 0.396 ns | 0.136 ns |

### Planted faults

Each is a patch that the sign-off faults check applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/short_nulling_resistor.patch | the OTA's nulling resistor drawn at a tenth of its length | phase_margin (54.0 deg at fast) |
| tests/faults/open_sum_stub.patch | the switch network's sum stub stops 0.85 um short of the summing-node run | LVS of signoff/integrator.toml |
| tests/faults/pd_without_hold.patch | power-down taken without its falling-edge hold | sequencer_bench (3 failures) |
| tests/faults/cbb_from_cba.patch | unit B's level shifter left on unit A's phase after a copied line, so both units switch in the wide range | model_agreement (46.9% at tt, `signoff sim` of the model bench on a patched copy) |

## Blocks

| Block | Ports | Notes |
|---|---|---|
| bias | vdda vss pd ibn1 ibn2 | Vgs/R reference with start-up latch, 5 uA and 3 uA. The plan's beta multiplier spreads by -24% and +45% over the corners. The Vgs/R core spreads +26% and -25% at the passives-against-transistors crossings, which are kept as rows. |
| ota | vdda vss inp inn out ibias pd | two-stage Miller, NMOS input, 10 pF Cc in two halves, rppd nulling resistor; drawn inside the core |
| lshift, lshift_pd | vdda vddl vss in out outb | cross-coupled, lv input inverter; lshift_pd's outb rises while vddl is absent |
| intsw | vdda vss e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b | transmission-gate switches and reset M3; drawn inside the core |
| cbarray | vdda vss sum vg cba cbab cbb cbbb | two C_Bu units of 0.741 pF, each two halves, bottom-plate switched; drawn inside the core |
| integrator | vdda vss e1 e2 vs vg ibias pd rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb | the drawn core: ota + intsw + cbarray and the ecom clamp |
| diffamp | vdda vss vs vor voc vd smp smpb rstf rstfb trim trimb pd ibias | C_V 6, C_F 4, C_T 2 units of 0.5 pF; OTA 2 with the drawn OTA's port wiring |
| dogbone | vdda vddl vss e1 e2 ecom vg vor voc vd on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l | analog top |
| sequencer | clk rst_n en range_sel pd rst sel1 sel2 cba cbb rstf smp trim valid busy | rtl/sequencer.sv |

The plan's analog top took pd_l from the sequencer. It takes on_l, driven by the sequencer's busy, which is exactly the inverse of pd. A logic side at 0 V (held in reset, or in an operating-point solve before the first event) then means power down, and the operating point converges there.

## Set-up

Tools needed on the machine: ngspice 45 with its ivlng module, Icarus Verilog, the ihp-sg13g2 kit under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE, OpenROAD-flow-scripts with the ihp-sg13g2 platform in $FLOW_HOME (with yosys, openroad and klayout on PATH), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. The Python packages are in requirements.txt (numpy, pytest, and matplotlib for the datasheet's plots); .ci/run puts them in build/venv.

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH           # the benches' scripts run as python3
make sim CORNER=tt TEMP=27 VDD=3.3 RANGE=wide   # one wake-up and eleven conversions, nonlinearity and wake-up time
make model RANGE=narrow CORNER=tt               # block fits, model against a transistor conversion, the model's sweeps
make flow                                       # the sequencer through the stock OpenROAD flow
make datasheet                                  # doc/datasheet.md and its plots from the last sign-off runs and the model
.ci/run                                         # pytest tests, then signoff run on each configuration
```

`make sim` takes any corner (tt, slow, fast), any temperature and supply, and RANGE=wide or narrow; in the narrow range it converts over 0 to 45% of d0. signoff prints full_scale_typ, a row of tt alone, as missed at other corners, and the target fails only when a figure is missing. `make layout` draws the core into build/layout/integrator.gds and runs DRC and LVS on it (10 s). `make extract` extracts it and runs transfer and wakeup at tt on the whole circuit with the extracted core; on 2026-12-22 it printed 0.0115 %FS of nonlinearity and 19.88 us of wake-up in 438 s of wall time.

Both range cases were run once on 2026-12-22 with the extracted core, each beside other runs on the 8 cores:

| Command | nonlinearity | wake-up | full scale | Wall time |
|---|---|---|---|---|
| `make sim CORNER=slow TEMP=-40 VDD=3.0 RANGE=wide` | 0.038 %FS | 19.88 us | 1.1046 V | 367 s |
| `make sim CORNER=fast TEMP=125 VDD=3.6 RANGE=narrow` | 0.0074 %FS | 19.88 us | 0.9034 V | 419 s |

## Run times

Each bench's time is the longest single run (one thread each ngspice run) in the folders of the `make signoff` run above, taken from the files' times, and its total over its corners and samples. The runs share 8 cores, and the whole `make signoff` took 19.6 min of wall time.

| Configuration | Bench | Longest run | Total |
|---|---|---|---|
| dogbone | transfer | 350 s (tt) | 17.3 min |
| dogbone | ranges | 212 s | 10.3 min |
| dogbone | wakeup | 149 s | 7.1 min |
| dogbone | current | 129 s | 4.1 min |
| dogbone | parasitic | 121 s | 5.9 min |
| dogbone | model | 118 s (slow) | 5.8 min |
| dogbone | offset | 57 s a sample | 24.4 min (30 samples) |
| dogbone | flow | 56 s (two OpenROAD threads) | 0.9 min |
| dogbone | startup | 23 s | 1.0 min |
| dogbone | loop | 12 s | 0.5 min |
| dogbone | noise | 11 s | 0.5 min |
| crossings | transfer | 355 s | 16.7 min |
| crossings | lshift, startup, loop | 49 s | 1.7 min |
| integrator | core | 13 s | 0.6 min |

The faults check of signoff/dogbone.toml reruns phase_margin, model_agreement and the sequencer bench on patched copies, in 199 s. `make model` takes about 2 min (107 s for CORNER=slow TEMP=-40 VDD=3.0), `make models` about 2 min for the three corners side by side, and `make datasheet` about 2 min after `make signoff` (the models, and 2 s for the generator). Without the sign-off runs in build/signoff, `make datasheet` first runs `make signoff`, about 20 min.

The last `.ci/run` on a clean clone (2026-12-23, at the commit that makes CI print signoff/pending) took 1193 s of wall time, and its figures equal those above. It ends SIGNOFF PASS for crossings, dogbone and integrator, and prints the noise row of signoff/pending first. In that clone, with build/venv on PATH, `make model RANGE=narrow` then took 99 s and `make datasheet` 105 s, and the datasheet and plots that it wrote were byte for byte the committed ones.

