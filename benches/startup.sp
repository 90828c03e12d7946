bias start-up from power-down release and from a supply ramp with vddl late
.option method=gear reltol=1e-4 chgtol=1e-16

* OTA LOADS
* Each output feeds the whole mirror of its OTA, in unity feedback at its reference. Start-up is
* judged on the OTAs' supply current, because the bias outputs settle well before the mirror gates do.
.subckt otaloads vdda pd ibn1 ibn2
Vcm1 cm1 0 2.0
Vcm2 cm2 0 1.4
Xota1 vdda 0 cm1 out1 out1 ibn1 pd ota
Cout1 out1 0 19p
Xota2 vdda 0 cm2 out2 out2 ibn2 pd ota
Cout2 out2 0 5p
.ends otaloads

* RELEASE FROM POWER DOWN
Vdda1 vdda1 0 {vdd}
Vls1 vls1 0 {vdd}
Vddl1 vddl1 0 {vddl}
Vin1 src1 0 pwl(0 0 5u 0 5.005u {vddl})
Xbuf1 in1 src1 vddl1 0 sg13g2_buf_1
Xw_in1 in1 0 cparasitic c=5f
Xls1 vls1 vddl1 0 in1 pdb1 pd1 lshift_pd
X1 vdda1 0 pd1 ibn1a ibn2a bias
Vm1a ibn1a d1a 0
Vm2a ibn2a d2a 0
Vmoa vdda1 loada 0
Xloada loada pd1 d1a d2a otaloads

* SUPPLY RAMP WITH VDDL LATE
* The whole extracted macro, held in its wake state (on_l, rst_l and rstf_l high) once vddl comes, so
* that only its lshift_pd keeps it powered down while vddl is absent. Its supply current is the load.
.include include/sensor.inc
.include ../spice/dogbone.spice
Vdda2 vdda2 0 pwl(0 0 10u {vdd})
Vddl2 vddl2 0 pwl(0 0 20u 0 30u {vddl})
Xbuf2 on2 vddl2 vddl2 0 sg13g2_buf_1
Xw_on2 on2 0 cparasitic c=5f
Vmob vdda2 loadb 0
Vg2 vg2 0 2.0
Vor2 vor2 0 1.4
Xdut2 loadb vddl2 0 e1b e2b ecomb vg2 vor2 vor2 vdb on2 on2 0 0 0 0 on2 0 0 dogbone
Xsensor2 e1b e2b ecomb vxb sensor cpe=8p cpcom=8p
Vxb vxb 0 0
Cvd2 vdb 0 5p

* SUPPLY RAMP WITH PD LOW
Vdda3 vdda3 0 pwl(0 0 10u {vdd})
X3 vdda3 0 0 ibn1c ibn2c bias
Vm1c ibn1c d1c 0
Vm2c ibn2c d2c 0
Vmoc vdda3 loadc 0
Xloadc loadc 0 d1c d2c otaloads

.control
save v(vdda1) v(vdda3) v(pd1) v(xdut2.pd) i(Vm1a) i(Vm2a) i(Vm1c) i(Vdda1) i(Vdda2) i(Vmoa) i(Vmob) i(Vmoc)
tran 10n 60u
let half = mean(v(vdda1))/2
let top = half*1.8

* POWER DOWN
meas tran ipd avg i(Vdda1) from=3u to=5u
meas tran ipd_out avg i(Vm1a) from=3u to=5u
meas tran ipd_loads avg i(Vmoa) from=3u to=5u
let idd_pd_na = abs(ipd)*1e9
let bias_pd_na = abs(ipd + ipd_loads)*1e9
let ibn1_pd_na = abs(ipd_out)*1e9

* RELEASE
meas tran i1 find i(Vm1a) at=59u
meas tran i2 find i(Vm2a) at=59u
meas tran ibias avg i(Vdda1) from=55u to=59u
meas tran t_rel1 when v(pd1)=$&half fall=last
meas tran io1 find i(Vmoa) at=59u
let err1 = abs(i(Vmoa)/io1 - 1)
meas tran t_set1 when err1=0.01 fall=last
let start_pd_us = (t_set1 - t_rel1)*1e6

* VDDL LATE
meas tran iabs avg i(Vdda2) from=15u to=20u
meas tran t_rel2 when v(xdut2.pd)=$&half fall=last
meas tran io2 find i(Vmob) at=59u
let err2 = abs(i(Vmob)/io2 - 1)
meas tran t_set2 when err2=0.01 fall=last
let start_vddl_us = (t_set2 - t_rel2)*1e6
let idd_vddl_absent_ua = abs(iabs)*1e6

* PD LOW
* The supply case counts from vdda at 90%, where the ramp is all but over.
meas tran t_top3 when v(vdda3)=$&top rise=1
meas tran io3 find i(Vmoc) at=59u
let err3 = abs(i(Vmoc)/io3 - 1)
meas tran t_set3 when err3=0.01 fall=last
let start_supply_us = max(t_set3 - t_top3, 0)*1e6

* FIGURES
let start_us = max(max(start_pd_us, start_vddl_us), start_supply_us)
let ibn1_ua = abs(i1)*1e6
let ibn2_ua = abs(i2)*1e6
let idd_bias_ua = abs(ibias)*1e6
print start_us start_pd_us start_vddl_us start_supply_us ibn1_ua ibn2_ua idd_bias_ua idd_pd_na bias_pd_na ibn1_pd_na idd_vddl_absent_ua
.endc
.end
