OTA first draft
===============

Three faults of the first OTA draft were found with the loop and ota_gain benches.

- Unity feedback sent the output to 3.24 V. The input-pair drains were swapped, so inn was the non-inverting input. The inp device now drains to o1 and the inn device to the diode side.
- The reset loop had 32 degrees of phase margin at tt and 28.5 at fast. The 2 kOhm reset switch into 17.5 pF puts a pole near 4.5 MHz in the feedback path. Rz was raised from 1.56 kOhm to about 6.6 kOhm, so its zero sits near 3 MHz, and the driver gm was raised from 0.97 to 1.4 mS. The loop bench then gives 77.1, 82.0 and 70.0 degrees at tt, slow and fast.
- The gain was 72 dB at 2.6 V out at the slow corner. The L = 1 um input pair and L = 2 um sink had low output resistance, and the driver was close to triode. The pair is now 27u/1.5u, the sink L = 4 um and the driver 154u/1u, and ota_gain at slow gives 82.9 dB at 2.6 V.
