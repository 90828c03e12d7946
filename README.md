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

The tt figures come from `signoff sim signoff/dogbone.toml BENCH --corner tt` on the schematic netlists in spice/, run on 2026-12-22. The worst figure over tt, slow and fast comes from the whole `signoff run signoff/dogbone.toml` of `.ci/run` on a clean clone the same day, also on the schematics.

| Row | Limit | Figure | Corner | Worst, CI | Netlist | Run |
|---|---|---|---|---|---|---|
| full_scale_typ | 0.98 to 1.02 V | 1.0048 V | tt | 1.0048 V (tt only) | dogbone (schematic) | transfer |
| full_scale | 0.85 to 1.15 V | 1.0048 V | tt | 1.1055 V | dogbone | transfer |
| nonlinearity | 0.3 %FS | 0.0059 %FS | tt | 0.022 %FS | dogbone | transfer |
| sensitivity_ratio | 1.98 to 2.02 | 1.9959 | tt | 1.9951 | dogbone | ranges |
| wakeup | 30 us | 19.88 us | tt | 19.88 us | dogbone | wakeup |
| active_current | 500 uA | 388.7 uA | tt | 388.7 uA (tt only) | dogbone | current |
| sleep_current | 500 nA | 1.14 nA (row judged at fast) | tt | 23.3 nA (fast only) | dogbone | current |
| offset | ±15 mV, 3 sigma | 5.69 mV (sigma 1.58 mV, 30 samples) | tt | 5.69 mV | dogbone | offset |
| parasitic_shift | 10 mV | 0.44 mV | tt | 0.69 mV | dogbone | parasitic |
| noise (stretch) | 300 uV | 391.5 uV, unmet | tt | 440.9 uV at fast, unmet | ota | noise |
| phase_margin | 60 deg | 77.1 / 82.0 / 70.0 deg | tt / slow / fast | 70.0 deg | ota | loop |
| bias_startup | 5 us | 0.18 / 0.77 / 0.23 us | tt / slow / fast | 0.77 us | bias, lshift_pd | startup |
| sequencer_bench | 0 | 0 failures | Icarus | 0 | rtl/sequencer.sv | sequencer |
| model_agreement, flow rows | | not built yet | |  | | |

Rows not met and parts not built are listed in signoff/pending, which CI prints.

Other runs that the design review asked for:

- The level shifter at the sf process card, -40 C, vddl 1.14 V and vdda 3.6 V switches with 0 failures, 5.0 ns rise delay, 1.3 ns fall delay and a pull-down margin of 2.89 (lshift bench on a scratch corner sf_cold).
- OTA gain against output at slow, 3.0 V, inputs at 2.0 V: 88.1 dB at 0.8 V, 90.7 dB at 1.8 V and 82.9 dB at 2.6 V (ota_gain bench, slow).
- V_D moves 0.006 mV in the last microsecond of hold (transfer bench, vd_hold_drift_mv, tt).
- With vddl late, the bias draws 0.05 nA from vdda while vddl is absent (startup bench, idd_vddl_absent_ua, tt).
- The sequencer testbench gives one conversion for a 2T pulse on en and one for en dropped at valid.

## Blocks

| Block | Ports | Notes |
|---|---|---|
| bias | vdda vss pd ibn1 ibn2 | Vgs/R reference with start-up latch, 5 uA and 3 uA. The plan's beta multiplier spread by -24% and +45% over corners, so the core was changed. |
| ota | vdda vss inp inn out ibias pd | two-stage Miller, NMOS input, 10 pF Cc with rppd nulling resistor |
| lshift, lshift_pd | vdda vddl vss in out outb | cross-coupled, lv input inverter; lshift_pd powers down while vddl is absent |
| intsw | vdda vss e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b | transmission-gate switches and reset M3 |
| cbarray | vdda vss sum vg cba cbab cbb cbbb | two C_Bu units of 0.741 pF, bottom-plate switched |
| integrator | ota + intsw + cbarray | |
| diffamp | vdda vss vs vor voc vd smp smpb rstf rstfb trim trimb pd ibias | C_V 6, C_F 4, C_T 2 units of 0.5 pF |
| dogbone | vdda vddl vss e1 e2 ecom vg vor voc vd and the 1.2 V phases | analog top |
| sequencer | clk rst_n en range valid busy and the phases | rtl/sequencer.sv |

## Set-up

Tools needed on the machine: ngspice 45 with its ivlng module, Icarus Verilog, the ihp-sg13g2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

```
make sim CORNER=tt TEMP=27 VDD=3.3 RANGE=wide   # one wake-up and eleven conversions, nonlinearity and wake-up time
.ci/run                                         # pytest tests, then signoff run on each configuration
```

## Run times

The transfer bench took 4 min 26 s of wall time at tt on one thread (an earlier OTA draft, same circuit otherwise). The other benches have not been timed one by one yet. The whole `.ci/run` on a clean clone took 435 s of wall time and 51 CPU minutes on 8 cores, ending SIGNOFF OPEN.
