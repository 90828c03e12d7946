Model's M3 charge from an ideal meter
=====================================

After the sequencer moved to the half-cycle schedule, the model bench gave 1.0046 V of full scale at tt against 1.0032 V from the transistor conversion (0.148%, `signoff sim signoff/dogbone.toml model --corner tt`). We ran the integrator alone on the conversion schedule and compared each V_S with the model. V_S2 at x = 0.9, the sample on the smallest capacitor (C2 = 2.1 pF), was 1.06 mV lower in the model, and the other three samples agreed within 0.07 mV once M3's charge was taken from the same run.

Cause: charges.sp reads M3's charge with an ideal amplifier that holds both the summing node and vs, so M3's channel divides as it would between two ideal sources. OTA 1 drives vs but the summing island only floats on its capacitors, and the island keeps less of the channel: 5.3 fC in the meter against 2.8 fC on the island with 3.3 V source edges.

Fix: benches/model/reset.sp runs the integrator core on the conversion schedule at 0, 8 and 16 pF per electrode. Its first conversion opens M3 without the C_B step, so V_S moves by M3's charge over C1 alone. The model takes M3's charge from there at each parasitic, and charges.sp keeps M3's step only to subtract it from unit A. With 3.3 V source edges the model gave -0.35 mV of electrode shift against -0.48 mV on the transistors at tt (0.13 mV apart, 0.23 mV at slow). The island's share depends on how fast M3 turns off, so the deck now drives the core through the macro's level shifters and phase wiring. That gives 3.44, 3.36 and 3.34 fC at 0, 8 and 16 pF at tt, and the model's shift is -0.43 mV against -0.48 mV.
