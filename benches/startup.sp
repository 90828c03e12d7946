bias start-up from power-down release and from a supply ramp with vddl late
.option method=gear reltol=1e-4 chgtol=1e-16

* RELEASE FROM POWER DOWN
Vdda1 vdda1 0 {vdd}
Vls1 vls1 0 {vdd}
Vddl1 vddl1 0 {vddl}
Vin1 src1 0 pwl(0 {vddl} 5u {vddl} 5.005u 0)
Xbuf1 in1 src1 vddl1 0 sg13g2_buf_1
Xw_in1 in1 0 cparasitic c=5f
Xls1 vls1 vddl1 0 in1 pd1 pdb1 lshift_pd
X1 vdda1 0 pd1 ibn1a ibn2a bias
Vm1a ibn1a d1a 0
Vm2a ibn2a d2a 0
XD1a d1a d1a 0 0 sg13_hv_nmos w=4u l=2u
XD2a d2a d2a 0 0 sg13_hv_nmos w=4u l=2u

* SUPPLY RAMP WITH VDDL LATE
Vdda2 vdda2 0 pwl(0 0 10u {vdd})
Vddl2 vddl2 0 pwl(0 0 20u 0 30u {vddl})
Xbuf2 in2 0 vddl2 0 sg13g2_buf_1
Xw_in2 in2 0 cparasitic c=5f
Xls2 vdda2 vddl2 0 in2 pd2 pdb2 lshift_pd
X2 vdda2 0 pd2 ibn1b ibn2b bias
Vm1b ibn1b d1b 0
Vm2b ibn2b d2b 0
XD1b d1b d1b 0 0 sg13_hv_nmos w=4u l=2u
XD2b d2b d2b 0 0 sg13_hv_nmos w=4u l=2u

* SUPPLY RAMP WITH PD LOW
Vdda3 vdda3 0 pwl(0 0 10u {vdd})
X3 vdda3 0 0 ibn1c ibn2c bias
Vm1c ibn1c d1c 0
Vm2c ibn2c d2c 0
XD1c d1c d1c 0 0 sg13_hv_nmos w=4u l=2u
XD2c d2c d2c 0 0 sg13_hv_nmos w=4u l=2u

.control
save v(vdda1) v(vdda3) v(pd1) v(pd2) i(Vm1a) i(Vm2a) i(Vm1b) i(Vm1c) i(Vdda1) i(Vdda2)
tran 10n 60u
let half = mean(v(vdda1))/2
let top = half*1.8

* POWER DOWN
meas tran ipd avg i(Vdda1) from=3u to=5u
meas tran ipd_out avg i(Vm1a) from=3u to=5u
let idd_pd_na = abs(ipd)*1e9
let ibn1_pd_na = abs(ipd_out)*1e9

* RELEASE
meas tran i1 find i(Vm1a) at=59u
meas tran i2 find i(Vm2a) at=59u
meas tran ibias avg i(Vdda1) from=55u to=59u
meas tran t_rel1 when v(pd1)=$&half fall=last
let err1 = abs(i(Vm1a)/i1 - 1)
meas tran t_set1 when err1=0.01 fall=last
let start_pd_us = (t_set1 - t_rel1)*1e6

* VDDL LATE
meas tran iabs avg i(Vdda2) from=15u to=20u
meas tran i1b find i(Vm1b) at=59u
meas tran t_rel2 when v(pd2)=$&half fall=last
let err2 = abs(i(Vm1b)/i1b - 1)
meas tran t_set2 when err2=0.01 fall=last
let start_vddl_us = (t_set2 - t_rel2)*1e6
let idd_vddl_absent_ua = abs(iabs)*1e6

* PD LOW
* The supply case counts from vdda at 90%, where the ramp is all but over.
meas tran i1c find i(Vm1c) at=59u
meas tran t_top3 when v(vdda3)=$&top rise=1
let err3 = abs(i(Vm1c)/i1c - 1)
meas tran t_set3 when err3=0.01 fall=last
let start_supply_us = max(t_set3 - t_top3, 0)*1e6

* FIGURES
let start_us = max(max(start_pd_us, start_vddl_us), start_supply_us)
let ibn1_ua = abs(i1)*1e6
let ibn2_ua = abs(i2)*1e6
let idd_bias_ua = abs(ibias)*1e6
print start_us start_pd_us start_vddl_us start_supply_us ibn1_ua ibn2_ua idd_bias_ua idd_pd_na ibn1_pd_na idd_vddl_absent_ua
.endc
.end
