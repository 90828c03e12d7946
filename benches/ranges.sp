dogbone-cv ranges: wide then narrow range at 0, 22.5 and 45% of d0
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* range rises during the third conversion and is taken at the start of the fourth
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 pwl(0 0 40.2u 0 40.205u {vddl})
Vx vx 0 pwl(0 0 22.075u 0 22.125u 0.225 34.575u 0.225 34.625u 0.45 47.075u 0.45 47.125u 0
+ 59.575u 0 59.625u 0.225 72.075u 0.225 72.125u 0.45)

.save v(vd) v(valid) v(vx) v(en) v(cbb_l)
.control
tran 10n 85u
write ranges.raw v(vd) v(valid) v(vx) v(en) v(cbb_l)
.endc
.end
