dogbone-cv macro: wake-up and three conversions at 0, 45 and 90% of d0, wide range
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* x steps 0.2T into the C1 reset of the second and third conversions, as in the transfer bench
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 pwl(0 0 22.075u 0 22.125u 0.45 34.575u 0.45 34.625u 0.9)

.save v(vd) v(valid)
.tran 10n 47.5u

* READS
* V_D is read as valid falls at the end of each hold, where it still holds for T/2
.meas tran vd1 find v(vd) when v(valid)={vddl/2} fall=1
.meas tran vd2 find v(vd) when v(valid)={vddl/2} fall=2
.meas tran vd3 find v(vd) when v(valid)={vddl/2} fall=3

* FIGURES
* For three equally spaced points the best-fit line leaves (y0 - 2 y1 + y2)/3 at the worst point.
.meas tran full_scale_v param='vd3 - vd1'
.meas tran nonlinearity_pct param='100*abs(vd1 - 2*vd2 + vd3)/(3*abs(vd3 - vd1))'
.end
