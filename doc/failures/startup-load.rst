Bias start-up into the OTA mirrors
==================================

bias_startup was 0.18 us at tt when each bias output fed one 4/2 um diode. With both OTAs as the load, the bias output currents still settle in about 0.2 us, because they come from PMOS current sources, while the OTA mirror gates (several pF on ibn1) charge for much longer.

The startup bench now loads ibn1 and ibn2 with OTA 1 and OTA 2 in unity feedback and judges start-up on the OTAs' supply current reaching 1% of its final value. In the CI run with the widened OTA driver it gives 0.98, 1.59 and 1.15 us at tt, slow and fast (startup bench, schematic), well inside the 5 us limit and the 3 us wake window.
