dogbone-cv transfer: wake-up and eleven conversions from 0 to 90% of d0, wide range
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* x steps in the middle of each C1 reset, while both sensor capacitors are shorted
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 pwl(0 0 22.475u 0.00 22.525u 0.09 34.975u 0.09 35.025u 0.18 47.475u 0.18 47.525u 0.27
+ 59.975u 0.27 60.025u 0.36 72.475u 0.36 72.525u 0.45 84.975u 0.45 85.025u 0.54 97.475u 0.54 97.525u 0.63
+ 109.975u 0.63 110.025u 0.72 122.475u 0.72 122.525u 0.81 134.975u 0.81 135.025u 0.90)

.save v(vd) v(valid) v(vx) v(en)
.control
tran 10n 147.5u
write transfer.raw v(vd) v(valid) v(vx) v(en)
.endc
.end
