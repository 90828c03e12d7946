Integrate settling judged on the wrong loop and the wrong figure
================================================================

The integrate row measured OTA 1 integrating on C1 at x = 0.9 (C1 = 40 pF, feedback factor about 0.8), the fastest integrate loop, while its reason was V_S2's step, which integrates on C2 = 2.1 pF. It also took the loop gain's last fall through 0 dB, which lies between about 150 and 850 MHz once the OTA is extracted.

The loop bench now measures the two loops that set the sampled outputs, with 16 pF on ecom and on each electrode: C1 at x = 0 for V_S1 (sampled 5T after its step) and C2 at x = 0.9 for V_S2 (read 13T after its step), and OTA 2 in the difference phase.

A second fault showed when the loop-gain crossover was set against the transfer bench. The nulling resistor's left-half-plane zero (near 3 MHz) lifts the crossover above the closed-loop pole that a step settles with, so a time constant of 1/(2 pi f) at the crossover is 7 to 28% too fast in integrate. At slow V_S2 at x = 0.9 with 8 pF decays with 0.398 us in the transfer's raw file (0.400 MHz), while the loop gain crosses at 0.485 MHz. The pole that the bench now prints, where the phase of 1/(1 + T) falls to 45 degrees, is 0.418 MHz.

With that figure V_S1's loop misses its 0.48 MHz at slow (0.437 MHz) and at ff with res and cap wcs, 125 C, 3.0 V (0.429 MHz) with 16 pF on the electrodes. With 8 pF it has 0.63 MHz or more at every corner and crossing run. V_S1 at x = 0 is then left about 0.3 mV short at the sample with 16 pF at slow, about 0.05% FS at V_D, which agrees with the rise of nonlinearity at slow from 0.040 to 0.101 %FS between 8 and 16 pF. The design, not the row, must change: OTA 1 needs about 12% more closed-loop bandwidth at 16 pF, or the electrode parasitic that the design holds is stated as about 13 pF (interpolated between the 8 and 16 pF runs at ff with res and cap wcs, 125 C, 3.0 V; not run).

Closed-loop pole in MHz, from the loop bench:

===================  ==============  =====  =====  =====  ======================  ======================  =====
Loop                 Load            tt     slow   fast   ss, bcs, -40 C, 3.6 V   ff, wcs, 125 C, 3.0 V   Limit
===================  ==============  =====  =====  =====  ======================  ======================  =====
V_S1, C1 at x = 0    16 pF           0.540  0.437  0.660  0.679                   0.429                   0.48
V_S2, C2 at x = 0.9  16 pF           0.324  0.264  0.394  0.406                   0.259                   0.24
OTA 2, difference    C_V, C_T, 5 pF  0.624  0.512  0.757  0.780                   0.500                   0.33
===================  ==============  =====  =====  =====  ======================  ======================  =====
