.subckt dogbone vdda vddl vss e1 e2 ecom vg vor voc vd on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l

* LEVEL SHIFTERS
* The analog side is powered by on_l (the sequencer's busy), so a logic side held in reset, or one
* whose outputs sit at 0 V as in an operating-point solve, leaves it in power down. The pd copy
* also falls to power down while vddl is absent.
Xlpd vdda vddl vss on_l pdb pd lshift_pd
Xlrst vdda vddl vss rst_l rst rstb lshift
Xlsel1 vdda vddl vss sel1_l sel1 sel1b lshift
Xlsel2 vdda vddl vss sel2_l sel2 sel2b lshift
Xlcba vdda vddl vss cba_l cba cbab lshift
Xlcbb vdda vddl vss cbb_l cbb cbbb lshift
Xlrstf vdda vddl vss rstf_l rstf rstfb lshift
Xlsmp vdda vddl vss smp_l smp smpb lshift
Xltrim vdda vddl vss trim_l trim trimb lshift

* BIAS
Xbias vdda vss pd ibn1 ibn2 bias

* INTEGRATOR
Xint vdda vss e1 e2 ecom vg ibn1 pd rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb integrator

* DIFFERENCE AMPLIFIER
Xdiff vdda vss ecom vor voc vd smp smpb rstf rstfb trim trimb pd ibn2 diffamp
.ends dogbone
