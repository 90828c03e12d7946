dogbone-cv transfer: wake-up and eleven conversions from 0 to 90% of d0, wide range
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* RANGE
* narrow=1 takes the narrow range over half the displacement span
.param narrow=0
.param span={0.9 - 0.45*narrow}

* STIMULUS
* x steps in the middle of each C1 reset, while both sensor capacitors are shorted
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 {narrow*vddl}
Vx vx 0 pwl(0 0 22.475u 0 22.525u {span*0.1} 34.975u {span*0.1} 35.025u {span*0.2} 47.475u {span*0.2} 47.525u {span*0.3}
+ 59.975u {span*0.3} 60.025u {span*0.4} 72.475u {span*0.4} 72.525u {span*0.5} 84.975u {span*0.5} 85.025u {span*0.6}
+ 97.475u {span*0.6} 97.525u {span*0.7} 109.975u {span*0.7} 110.025u {span*0.8} 122.475u {span*0.8} 122.525u {span*0.9}
+ 134.975u {span*0.9} 135.025u {span*1})

.save v(vd) v(valid) v(vx) v(en) v(ecom) v(rst_l) v(sel1_l) v(sel2_l)
.control
tran 10n 147.5u
write transfer.raw v(vd) v(valid) v(vx) v(en) v(ecom) v(rst_l) v(sel1_l) v(sel2_l)
.endc
.end
