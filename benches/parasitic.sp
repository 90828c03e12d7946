dogbone-cv parasitic: output at 50% of d0 with 0 and 16 pF from the common electrode to ground
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16
.param cpcom=0

* STIMULUS
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 0.5

.save v(vd) v(valid) v(vx) v(en)
.control
tran 10n 22.5u
write parasitic_0p.raw v(vd) v(valid) v(vx) v(en)
alterparam cpcom=16p
reset
tran 10n 22.5u
write parasitic_16p.raw v(vd) v(valid) v(vx) v(en)
.endc
.end
