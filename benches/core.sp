dogbone-cv integrator core: V_S1 and V_S2 at 0, 45 and 90% of d0, wide range
.include include/sensor.inc
.include ../spice/bias.spice
.option method=gear reltol=1e-4 chgtol=1e-16

* SUPPLY, REFERENCE, BIAS
Vdda vdda 0 {vdd}
Vg_src vg_src 0 2.0
Rg vg_src vg 1k
Cg vg 0 20p
Xbias vdda 0 pd ibn1 ibn2 bias
XMd2 ibn2 ibn2 0 0 sg13_hv_nmos w=4u l=2u ; OTA 2's mirror diode

* PHASES
* Each integrate window starts at t0 + 4k us: M3 opens, C_B's bottom plate steps to vg 50 ns later
* and returns at 3 us, when the active electrode breaks; M3 and the other electrode make 50 ns after.
* C1 is active in even windows and C2 in odd ones.
.param t0=7u
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
Vrst rst_src 0 pulse({vdd} 0 {t0} 5n 5n 3.05u 4u)
Vrstb rstb_src 0 pulse(0 {vdd} {t0} 5n 5n 3.05u 4u)
Vcba cba_src 0 pulse(0 {vdd} {t0 + 50n} 5n 5n 2.95u 4u)
Vcbab cbab_src 0 pulse({vdd} 0 {t0 + 50n} 5n 5n 2.95u 4u)
Vsel1 sel1_src 0 pulse(0 {vdd} {t0 - 0.95u} 5n 5n 3.95u 8u)
Vsel1b sel1b_src 0 pulse({vdd} 0 {t0 - 0.95u} 5n 5n 3.95u 8u)
Vsel2 sel2_src 0 pulse(0 {vdd} {t0 + 3.05u} 5n 5n 3.95u 8u)
Vsel2b sel2b_src 0 pulse({vdd} 0 {t0 + 3.05u} 5n 5n 3.95u 8u)
Rpd pd_src pd 1k
Rrst rst_src rst 1k
Rrstb rstb_src rstb 1k
Rcba cba_src cba 1k
Rcbab cbab_src cbab 1k
Rsel1 sel1_src sel1 1k
Rsel1b sel1b_src sel1b 1k
Rsel2 sel2_src sel2 1k
Rsel2b sel2b_src sel2b 1k
Vcbb cbb 0 0
Vcbbb cbbb 0 {vdd}

* CORE
Xcore vdda 0 e1 e2 vs vg ibn1 pd rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb integrator

* SENSOR AND NEXT STAGE
* x steps in the middle of each C1 reset, while both sensor capacitors are shorted
Vx vx 0 pwl(0 0 {t0 + 7.5u} 0 {t0 + 7.55u} 0.45 {t0 + 15.5u} 0.45 {t0 + 15.55u} 0.9)
Xsensor e1 e2 vs vx sensor cpe=8p cpcom=8p
XCv1 vs sumd cap_cmim w=18.2u l=18.2u
XCv2 vs sumd cap_cmim w=18.2u l=18.2u
XCv3 vs sumd cap_cmim w=18.2u l=18.2u
XCv4 vs sumd cap_cmim w=18.2u l=18.2u
XCv5 vs sumd cap_cmim w=18.2u l=18.2u
XCv6 vs sumd cap_cmim w=18.2u l=18.2u
Vsumd sumd 0 1.4

.save v(vs)
.control
tran 10n 31u

* INTEGRATOR OUTPUTS
* read 10 ns before the active electrode breaks
meas tran vs1_0 find v(vs) at=9.99u
meas tran vs2_0 find v(vs) at=13.99u
meas tran vs1_1 find v(vs) at=17.99u
meas tran vs2_1 find v(vs) at=21.99u
meas tran vs1_2 find v(vs) at=25.99u
meas tran vs2_2 find v(vs) at=29.99u

* LINEARITY
* V_S1 - V_S2 = 2kx; for three equally spaced points the best-fit line leaves
* (y0 - 2 y1 + y2)/3 at the worst point.
let y0 = vs1_0 - vs2_0
let y1 = vs1_1 - vs2_1
let y2 = vs1_2 - vs2_2
let k_v = (y2 - y0)/(2*0.9)
let nonlinearity_pct = 100*abs(y0 - 2*y1 + y2)/(3*abs(y2 - y0))
let offset_mv = 1e3*abs(y0)
print nonlinearity_pct k_v offset_mv vs1_0 vs2_0 vs1_2 vs2_2
.endc
.end
