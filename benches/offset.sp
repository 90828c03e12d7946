dogbone-cv offset: one conversion at zero displacement, before trim
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 0

.save v(vd) v(valid) v(vx) v(en) v(vor)
.control
tran 10n 22.5u
write offset.raw v(vd) v(valid) v(vx) v(en) v(vor)
.endc
.end
