dogbone-cv model check: three conversions, the last two at 0 and 90% of d0, wide range
.include ../include/frontend.inc

* STIMULUS
* x steps in the first half cycle of the third conversion's C1 reset (it starts at 34.5 us), while
* both electrodes are on ecom. A step after e1 has joined the summing node changes C1 inside the reset
* loop and left a C1 reset residue at slow unlike a sensor held at 0.9 (see doc/failures).
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 pwl(0 0 34.6u 0 34.65u 0.9)

.save v(vd) v(valid) v(vx) v(en)
.control
tran 10n 47.5u
write conversion.raw v(vd) v(valid) v(vx) v(en)
.endc
.end
