dogbone-cv model check: three conversions, the last two at 0 and 90% of d0, wide range
.include ../include/frontend.inc

* STIMULUS
* x steps in the middle of the third conversion's C1 reset, while both sensor capacitors are shorted
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 pwl(0 0 34.975u 0 35.025u 0.9)

.save v(vd) v(valid) v(vx) v(en)
.control
tran 10n 47.5u
write conversion.raw v(vd) v(valid) v(vx) v(en)
.endc
.end
