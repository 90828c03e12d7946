Bias reference that held the current but not gm
===============================================

For a time the bias was a Vgs/R reference. Mn1 at W/L = 0.5 set its Vgs across a 370 kOhm rppd, and because Vgs and the rppd corner moved together at slow and fast, ibn1 stayed within 3% of 5 uA at the three sign-off corners. It was chosen over the first beta multiplier for that reason.

Cause
-----

A steady current was the wrong target. OTA 1's unity-gain frequency is gm/Cc of its input pair, and at a fixed current the pair's gm still follows mobility and temperature, while Cc follows the MIM corner. At the passives-against-transistors crossings the Vgs/R current itself moved the other way (+26% and -25%). The loop bench showed the result. OTA 1's loop-gain crossover integrating at x = 0.9 ran from 2.18 MHz at ff, res and cap wcs, 125 C, 3.0 V to 7.15 MHz at ss, res and cap bcs, -40 C, 3.6 V, a factor of 3.3.

Fix
---

The bias is now the specification's beta multiplier. Mn1 (4/1.5 um) and Mn2 (four times Mn1) form the 1:K pair, R_S (rppd, about 31 kOhm) sits in Mn2's source, and a PMOS mirror closes the loop. The loop sets

    gm(Mn1) = 2 (1 - 1/sqrt(K)) / (n R_S)

independently of mobility. Mn1 runs at the OTA input pair's current density and length, so the pair's gm is seven times gm(Mn1) at every corner and gm/Cc goes as 1/(R_S Cc). The current now goes as 1/(mu R_S^2), so it spreads by -26% and +45% at slow and fast as expected, but by only +5% and +6% at the two crossings.

We measured gm(Mn1) R_S from 0.886 to 0.920 over tt, slow, fast and both crossings, which gives n of 1.09 to 1.13 at K = 4 (the raised source's body effect). The input pair's gm R_S stays within 1.5% over the same five cases. The start-up latch is the one of the first beta multiplier (Ms at 1/1 um), and it draws no static current once running or in power down.

Figures
-------

Old is the Vgs/R core with the 22-finger OTA driver. New is the beta multiplier with the 28-finger driver that its fast current needs (ota-driver-fast-current.rst). All figures are block schematics: startup for ibn1 and start-up, loop for phase margin and crossover.

=================================  ==========  ==========  ==========  ==============  =============
Figure                             tt          slow        fast        ss_rbcs_cold    ff_rwcs_hot
=================================  ==========  ==========  ==========  ==============  =============
ibn1, old (uA)                     5.01        4.97        4.88        6.32            3.74
ibn1, new (uA)                     5.04        3.75        7.30        5.27            5.32
Start-up, old (us)                 0.98        1.59        1.15        1.02            1.24
Start-up, new (us)                 0.71        1.74        0.49        1.03            0.51
Phase margin, old (deg)            97.3        102.1       89.1        96.5            95.6
Phase margin, new (deg)            98.1        101.0       94.0        96.3            99.7
Crossover at x = 0.9, old (MHz)    4.36        6.44        2.97        7.15            2.18
Crossover at x = 0.9, new (MHz)    4.81        4.07        5.33        5.79            3.92
=================================  ==========  ==========  ==========  ==============  =============

The crossover now stays within 0.81 to 1.20 of its typical value, where it was 0.50 to 1.64.

Side effect on noise
--------------------

The beta multiplier is noisier than the Vgs/R core. The thermal noise of R_S and the channel noise of Mp2 are the largest parts of its output noise, and it reaches OTA 1 through the OTA's mirrors. The noise bench (a stretch row) rose from 363.0 to 383.8 uV at tt, 316.7 to 334.0 uV at slow and 437.9 to 461.7 uV at fast. With the old core and the new driver it gave 363.9 uV at tt, so the rise comes from the bias and not from the driver. An RC filter between vp and the output mirrors' gates is the likely remedy, at some cost in start-up time. It has not been tried.
