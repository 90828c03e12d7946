dogbone-cv wakeup: enable to the first output within 0.2% of full scale of its settled value, at the end of the span
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* RANGE
* narrow=1 takes the narrow range at the end of its span
.param narrow=0

* STIMULUS
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 {narrow*vddl}
Vx vx 0 {0.9 - 0.45*narrow}

.save v(vd) v(valid) v(vx) v(en)
.control
tran 10n 60u
write wakeup.raw v(vd) v(valid) v(vx) v(en)
.endc
.end
