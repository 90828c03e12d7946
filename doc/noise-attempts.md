# Output noise: what sets it, and three attempts at the stretch row

The noise row asks for at most 300 uV rms at V_D in the narrow range, as a stretch row that gates nothing. The noise bench estimates it from the real front end (bias block, level shifters, integrator core, difference amplifier, sensor with 8 pF on each electrode and on ecom), held by static phase levels in each phase that freezes noise. Three events set the output noise:

- M3 opens at the end of each reset. The charge on the summing island (summing node, active electrode with its parasitic, C_B top plates) is trapped, and after integration it sits on C0. It moves V_S by Q/C0 and V_D by G_D times that, once for C1 and once for C2 (ota1_uv).
- The C_F reset opens at the end of the C1 integration. The charge on OTA 2's summing node is trapped on C_F, and it holds OTA 1's noise at vs as sampled on C_V (ota2_uv).
- V_D is read in hold, where OTA 2 and OTA 1 (through C_V) add their noise directly (hold_uv).

Each charge is taken by a noiseless probe that weights the node voltages by the capacitors around the island, so the real switches' thermal noise is in the figures. The ideal kT/C of each sampling is printed beside them for comparison and is not added again. The reference resistors are noiseless, because their noise would stand for the reference buffer's.

## Bench figures on the present design

| Corner | noise_uv | ota1_uv | ota2_uv | hold_uv | Run |
|---|---|---|---|---|---|
| tt | 363.0 | 254.7 | 194.1 | 170.9 | `signoff sim signoff/dogbone.toml noise --corner tt` |
| slow | 316.7 | 215.9 | 168.8 | 158.8 | same, `--corner slow` |
| fast | 437.9 | 304.1 | 246.9 | 195.9 | same, `--corner fast` |

These simulate the extracted core. The schematic gives 364.0, 317.4 and 440.4 uV (`--schematic`). The earlier form of the bench, with an ideal 2 kOhm for M3, ideal bias currents and the sampled kT/C added on top, gave 409.2, 381.3 and 452.7 uV.

## What sets it

We split each term by device from the per-device contributions of .noise (schematic, with a summary interval of 1). In per cent of each term's power at tt:

| Source | M3 opening | C_F reset opening | hold |
|---|---|---|---|
| OTA 1 input pair | 34 | 31 | 24 |
| OTA 1 loads | 27 | 22 | 16 |
| M3 and the electrode switches | 19 | 1 | 1 |
| bias block | 9 | 3 | 2 |
| OTA 1 nulling resistor | 7 | 3 | 1 |
| OTA 2 input pair and loads | 0 | 19 | 37 |
| C_F reset switch | 0 | 10 | 0 |
| OTA 2 nulling resistor | 0 | 4 | 10 |

OTA 1 sets the noise. It reaches V_D in all three events, because in integration its noise gain to vs is 1 + (C_B + C_pe)/C0, about 3.4. Its PMOS loads add nearly as much as its input pair, and 35 to 70% of the OTA share is flicker noise integrated down to 1 Hz. At the fast corner (125 C) the thermal terms grow, and the electrode switches grow most. In integration they rise from 1% to 16% of the C_F reset term and to 8% of the hold term, and the bias block reaches 12% of the M3 term. The switch network's share of the M3 term is close to the ideal kT/C of the island, so resizing M3 cannot remove it.

The bench treats the two M3 samples, the C_F sample and the read as independent. They are at most a few microseconds apart, so much of the low-frequency noise in them is correlated and cancels in V_S1 - V_S2. The figures above are therefore pessimistic. With the DC resistors at 10 MOhm instead of 1 GOhm, which moves their poles from below 100 Hz to a few kHz, the schematic gives 348.4 uV at tt and 407.8 uV at fast in place of 364.0 and 440.4 uV. We keep 1 GOhm.

## Attempts

Every attempt was simulated in a scratch copy of the tree with the change applied, on the schematics (`--schematic`), because the drawn core would have to be redrawn. The OTA cell serves both amplifiers, so an OTA change also applies to OTA 2 at 0.6x bias. The attempts build on each other. Noise is in uV, and the nonlinearity is the transfer bench's at slow, wide range, 8 pF on each electrode.

| Attempt | Change | noise tt | noise slow | noise fast | Active current, tt | Phase margin tt / slow / fast | OTA 1 crossover in integrate at x = 0.9, tt | Nonlinearity, slow |
|---|---|---|---|---|---|---|---|---|
| present | Cc 10 pF, tail 7x reference | 364.0 | 317.4 | 440.4 | 388.7 uA | 97.3 / 102.1 / 89.1 deg | 4.36 MHz | 0.039 %FS |
| 1 | Cc 20 pF, tail 14x reference, input pair twice as wide, Rz halved to keep its zero | 284.7 | 246.2 | 357.6 | 444.8 uA | 97.6 / 103.6 / 87.6 deg | 3.70 MHz | 0.019 %FS |
| 2 | attempt 1 with the OTA loads at 14 um / 3 um instead of 7 um / 1 um | 261.1 | 224.4 | 331.6 | not run | 95.1 / 101.2 / 85.2 deg | 3.68 MHz | 0.019 %FS |
| 3 | attempt 2 with the electrode switches at half size (NMOS 2 um, PMOS 6 um) | 257.4 | 222.0 | 317.3 | 444.8 uA | 99.0 / 104.1 / 87.8 deg | 3.62 MHz | 0.014 %FS |
| 3 with bias filter | attempt 3 with about 210 kOhm and 4 pF between the OTA's reference diode and its tail and sink gates | 242.2 | 211.7 | 295.0 | 442.1 uA | 99.1 / 104.4 / 87.9 deg | 3.66 MHz | 0.141 %FS |

Each figure comes from `signoff sim signoff/dogbone.toml BENCH --corner CORNER --schematic` in the scratch copy of that attempt, with BENCH noise, current, loop or transfer. The present design's row comes from the same command in an unchanged copy. The loop bench's operating point for integrate at x = 0.9 does not converge with the attempt 1 OTA, so the scratch copies of the loop bench carry `.nodeset v(x1.vs)=2.0 v(x1.sum)=2.0 v(x1.inn)=2.0`. On the present design it leaves every margin as it was. The OTA's lowest gain over 0.8 to 2.6 V out is 87.3 dB at slow for the present design and attempt 1, and 87.9 dB for attempts 2 and 3 (ota_gain bench).

Attempt 1 doubles Cc and the tail current. The input pair must be doubled in width as well, or the crossover falls to 2.4 MHz, since gm rises only with the square root of the current in strong inversion. Even so, the crossover in integration is 15% below the present one (3.70 against 4.36 MHz at tt, 2.73 against 2.97 MHz at fast). The active current rises by 56 uA, and each OTA needs about 6,700 um2 more MIM. The noise falls by 19 to 22%, because the flicker share, the switches and the bias block do not scale with Cc. The lower crossover does not show in the nonlinearity at slow.

Attempt 2 lengthens the loads, which lowers their gm and their flicker noise. It costs mirror area, and the margins move by at most 2.5 deg.

Attempt 3 halves the electrode switches. We tried them at twice the size first. With the bias filter below, the C_F reset term at fast rose from 185.0 to 207.5 uV, so the noise that they add in integration falls with their size. The settling of the integrator with the added series resistance holds at slow with 8 pF on each electrode. The case with 16 pF was not run, and neither were wakeup, ranges, offset or the crossings for any attempt.

The bias filter removes the bias block's noise from the reset loop, and with it attempt 3 meets the row at all three corners. It breaks the transfer, though. We take the cause to be the output swing coupling through the sink's gate-drain capacitance into the filtered node, which recovers slowly through 210 kOhm, but that was not simulated on its own. The nonlinearity at slow rises from 0.014 to 0.141 %FS, and V_D drifts by 0.22 mV in hold instead of 0.006 mV. Filtering the tail gate alone does not help (323.5 uV at fast).

## Result

No attempt meets the 300 uV row at every corner without costing another figure. Attempt 3 is the best clean one, at 257.4, 222.0 and 317.3 uV, which meets the row at tt and slow and misses it by 17 uV at fast. It keeps the active current at 444.8 uA against 500 uA and the phase margin at 87.8 deg or more, and the nonlinearity at slow improves. Its costs are 56 uA, about 6,700 um2 of MIM in each OTA, a 15% lower crossover, and a redrawn core, since the OTA and the switch network are both in it.

The bias filter closes the last 22 uV at fast but costs a factor of ten in nonlinearity. To recover it, the filtered node would need much more capacitance than the sink's gate-drain capacitance, or the sink would need its own filtered reference. We did not try either. A bench that weights the frozen samples by their spacing, so that the correlated low-frequency noise cancels as it does in V_S1 - V_S2, would also lower every figure. On the present design, moving the DC poles to a few kHz alone takes 32 uV off the fast figure, more than the remaining 17 uV.

## Weighted samples, the bias filter and the lower-noise OTA

The bench now weights each device's frozen samples by their spacing. Every device's spectrum in each frozen phase comes from .noise, and its sign comes from 1e12 Ohm reference resistors on each net together with an AC run of V_G. The samples enter V_D with gains of -G_D at the C1 M3 opening (2T), -1 at the C_F reset opening (7.5T), +G_D at the C2 M3 opening (10.5T) and +1 at the read (24T). The variance is the integral of |sum a_i(f) exp(j 2 pi f t_i)|^2 df, so OTA 1's low-frequency noise cancels in V_S1 - V_S2 as its offset does. The bench prints the independent sum beside the weighted one, and x = 0.45 beside x = 0.

The bias block filters its output mirrors' gates with 90 kOhm and 3 pF (0.29 us), driven by a replica of the core branch. A filter on the core's PMOS gate itself held the core near zero current after start-up (13.5 us at tt with 10 pF), and it stays away from the OTAs' sink gates, where the earlier attempt broke the transfer.

The OTA of attempt 3 was drawn in the core, with DRC and LVS clean (43 devices, 18 ports, 292.92 um by 153.04 um, 830.7 fF of wiring), and is now landed in both amplifiers, the core redrawn with it (DRC and LVS clean, 292.92 um by 153.04 um). Cc is 20 pF as two halves of two 5 pF plates, the tail is 56 um / 2 um in 14 fingers, the input pair 4 x 27 um / 1.5 um, the nulling resistor 2 um / 25 um (about 3.3 kOhm) and the loads 14 um / 3 um, with the driver unchanged. It departs from attempt 3 in two ways. The sink has 35 fingers, so the active current is 443.9 uA at tt (`signoff sim signoff/dogbone.toml current --corner tt` at 10f264b; 438.9 uA in the earlier separate tree), and the sum-side PMOS of the electrode switches stays at 12 um, because at half size C1's reset at x = 0.9 did not settle at slow (0.162 %FS of nonlinearity on the extracted core).

| Case | tt | slow | fast |
|---|---|---|---|
| earlier design, independent | 384.6 | 334.7 | 462.7 |
| earlier design, bias filter, independent | 361.1 | 311.9 | 439.4 |
| earlier design, weighted | 350.8 | 303.1 | 419.2 |
| earlier design, bias filter, weighted | 324.9 | 277.8 | 393.4 |
| lower-noise OTA, no bias filter, independent | 278.8 | 245.1 | 339.0 |
| lower-noise OTA, bias filter, weighted | 238.9 | 205.9 | 293.4 |
| lower-noise OTA, bias filter, independent | 253.8 | 219.9 | 315.7 |
| lower-noise OTA, bias filter, weighted, x = 0.45 | 254.7 | 219.5 | 310.4 |
| lower-noise OTA, bias filter, independent, x = 0.45 | 266.3 | 230.8 | 326.6 |

Each figure comes from `signoff sim signoff/dogbone.toml noise --corner CORNER` on the extracted core, the first four rows and the lower-noise OTA without the filter before the make-before-break sequence. The last four rows are the landed design, at 10f264b, with the make-before-break sequence: the noise row is met at tt, slow and fast, with 6.6 uV to spare at fast, and its signoff/pending entry is gone. At x = 0.45, the narrow range's other end, the fast corner gives 310.4 uV, 10.4 uV over 300 uV. The row's figure is taken at x = 0, and the x = 0.45 figure is printed beside it; since the specification asks for the narrow range, that miss stands in signoff/pending as its own row, with no attempt at it yet. The same commit's single runs gave, on the landed design: phase margin at least 92.8 deg, closed-loop poles of V_S1's loop 0.815, 0.656 and 1.004 MHz, of V_S2's loop 0.525, 0.424 and 0.643 MHz and of OTA 2 0.646, 0.529 and 0.784 MHz (loop bench at tt, slow and fast), nonlinearity 0.027 %FS at slow (transfer), OTA gain at least 90.4 dB at slow (ota_gain), wake-up 19.38 us at slow and the core alone 0.0099 %FS at slow (signoff/integrator.toml core). With the lower-noise OTA, its phase margin was at least 94.2 deg, nonlinearity at slow 0.045 %FS and OTA gain 81.1 dB at ff, 125 C, 3.0 V, all before the sequence change. The DC resistors bend the open phases' transfers below about 300 Hz, which leaves about 4 uV in the weighted figure at tt. With the lower-noise OTA the noise bench needs OTA 2's summing node set to V_OR in its solve, because at slow it otherwise fell back to a transient operating point and read OTA 2's term 25% low without an error.
