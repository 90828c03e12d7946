Noise estimate from the summing-node voltage
============================================

With the real switches and the bias block in place of the ideal 2 kOhm and current sources, the old noise estimate (summing-node rms voltage in reset, times (C_B + C_pe)/C0, sqrt(2) and G_D) gave about 813 uV at tt in the noise bench, and the first model, which used the same factor on its own .noise of OTA 1 in reset, gave 950 uV (make model RANGE=narrow CORNER=tt).

Cause: the summing node carries fast switch and OTA noise that is not the charge trapped when M3 opens. The voltage there is not the island's charge over its capacitance, because the active electrode's capacitor ties it to vs. The old form also added kT/C on top of switch noise that the simulation already held, and left out OTA 1's noise reaching V_D through C_V.

Fix: the noise bench weights the node voltages around each island by their capacitors into the charge that each switch traps (a noiseless probe per event), and runs the real front end with the extracted core in each frozen phase. The model takes its noise terms from the same frozen phases. Both now give 363.0, 316.7 and 437.9 uV at tt, slow and fast (noise and model benches, CI run).
