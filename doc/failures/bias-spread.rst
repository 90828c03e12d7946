Bias current spread of the beta multiplier
==========================================

The first bias was a beta multiplier with a 4:1 NMOS pair and an rppd resistor. Its ibn1 was 5.01 uA at tt, 3.78 uA at slow and 7.24 uA at fast, so the OTA bandwidth and current would have moved by -24% and +45%.

Cause: the beta-multiplier current goes as 1/(mu R^2). The slow corner has low mobility and high rppd, and the fast corner the reverse, so both terms push the same way.

Fix: the core is now a Vgs/R reference. Mn1 at W/L = 0.5 sets its Vgs across R1 (about 370 kOhm), and Vgs rises with R1 at the slow corner and falls at the fast one, so the two cancel. The startup bench gives ibn1 of 5.01, 4.97 and 4.88 uA at tt, slow and fast. This departs from the plan's beta multiplier, and the README's port table says so.

A second failure followed. The start-up device Ms (w=1u l=1u) took all the current at vp, so Mn2 and R1 saw none and the latch did not release until 5.3 us at tt. Ms is now w=0.5u l=4u, and start-up takes 0.18 us at tt and 0.77 us at slow.

The reason above holds only at the three sign-off corners, because slow pairs ss with high rppd and fast pairs ff with low rppd. At the crossings of passives against transistors the Vgs/R core moves the other way: the startup bench (schematic, signoff/crossings.toml) gives ibn1 of 6.32 uA at ss, res and cap bcs, -40 C, 3.6 V, and 3.74 uA at ff, res and cap wcs, 125 C, 3.0 V, which is +26% and -25%. The static vdda current of the bias and both OTAs is then 473 uA and 303 uA.

We kept the Vgs/R core on these figures. A beta multiplier goes as 1/(mu R^2), so at the same two crossings it would move by roughly -6% and +23% (a square-law estimate, not simulated), but it spreads by -24% and +45% at the sign-off corners themselves. The worst spread over all five cases is about 26% for Vgs/R against 45% for the beta multiplier. At the low-current crossing the rows still hold with margin: nonlinearity 0.071 %FS, phase margin 90.6 degrees and start-up 1.17 us. The two crossings are kept as rows of signoff/crossings.toml, with ibn1 held to 3.5 to 6.5 uA.
