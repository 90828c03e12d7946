Bias filter on the core's PMOS gate
===================================

The first cut of the bias low-pass put 30 kOhm and 10 pF straight on vp, the core's PMOS gate, ahead of the output mirrors. bias_startup rose from 0.71 to 13.5 us at tt (startup bench, schematic). With 130 kOhm and 2 pF it was still 6.5 us.

Cause: when pd falls, the start-up device pulls vp down and Mpy sees the core current start, so the latch lets go within about 0.3 us. The filter capacitor, still near vdda, then feeds current through R into vp, which only Mn2 can sink. The core sits near zero current while the core's own few microamperes move the capacitor's charge.

Fix: a replica branch (2x Mn2 with two copies of R1, into a 2x Mp2 diode at vq) drives the filter, and vp carries no more load than before. The replica's drain sits at vp, like Mn2's, so its current follows the core's. A first replica built from copies of the diode Mn1 ran 11% high because its drain was 1.6 V above Mn1's. With 90 kOhm and 3 pF bias_startup is 2.79 us at tt, 3.77 us at slow and 2.25 us at fast, and 4.17 us in the worst of 30 mismatch samples at slow.
