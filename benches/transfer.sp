dogbone-cv transfer: wake-up and eleven conversions from 0 to 90% of d0, wide range
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* RANGE
* narrow=1 takes the narrow range over half the displacement span
.param narrow=0
.param span={0.9 - 0.45*narrow}

* STIMULUS
* x steps 0.2T into each C1 reset, while both electrodes are still on ecom. A step after e1 has
* joined the summing node would change C1 inside the reset loop, which a real sensor never does.
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 {narrow*vddl}
Vx vx 0 pwl(0 0 22.075u 0 22.125u {span*0.1} 34.575u {span*0.1} 34.625u {span*0.2} 47.075u {span*0.2} 47.125u {span*0.3}
+ 59.575u {span*0.3} 59.625u {span*0.4} 72.075u {span*0.4} 72.125u {span*0.5} 84.575u {span*0.5} 84.625u {span*0.6}
+ 97.075u {span*0.6} 97.125u {span*0.7} 109.575u {span*0.7} 109.625u {span*0.8} 122.075u {span*0.8} 122.125u {span*0.9}
+ 134.575u {span*0.9} 134.625u {span*1})

.save v(vd) v(valid) v(vx) v(en) v(ecom) v(rst_l) v(sel1_l) v(sel2_l)
.control
tran 10n 147.5u
write transfer.raw v(vd) v(valid) v(vx) v(en) v(ecom) v(rst_l) v(sel1_l) v(sel2_l)
.endc
.end
