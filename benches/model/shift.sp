dogbone-cv model check: the electrode-parasitic shift, wide range at 0 and 90% of d0, then narrow at 0 and 45%, and the memory of a full-scale step
.include ../include/frontend.inc

* STIMULUS
* Six conversions from 9.5 us, 12.5 us apart. The first is at x = 0 and is not read. range rises in
* the third conversion and is taken at the start of the fourth. The fourth converts x = 0 right after
* the wide one at 0.9, the fifth x = 0 again, so the narrow pair starts from an x = 0 conversion as
* the wide one does, and the fourth less the fifth is the memory of the full-scale step. x steps
* 0.1 us into a C1 reset, while both electrodes are on ecom.
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 pwl(0 0 40.2u 0 40.205u {vddl})
Vx vx 0 pwl(0 0 34.6u 0 34.65u 0.9 47.1u 0.9 47.15u 0 72.1u 0 72.15u 0.45)

.save v(vd) v(valid) v(vx) v(en) v(cbb_l)
.control
tran 10n 85u
write shift.raw v(vd) v(valid) v(vx) v(en) v(cbb_l)
.endc
.end
