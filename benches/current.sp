dogbone-cv current: vdda current over conversions, then after en falls
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* en falls in the third conversion, so the macro powers down at its end (47 us)
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl} 40u {vddl} 40.005u 0)
Vrange range_src 0 0
Vx vx 0 0.45

.save i(vdda) i(vddl) v(valid) v(vd)
.control
tran 10n 70u

* CURRENTS
* active over three conversions, sleep once the power-down state has settled
let idda = -i(vdda)
let iddl = -i(vddl)
meas tran idda_active avg idda from=9.5u to=47u
meas tran idda_sleep avg idda from=60u to=70u
meas tran iddl_sleep avg iddl from=60u to=70u
let active_ua = idda_active*1e6
let sleep_na = idda_sleep*1e9
let sleep_logic_ua = iddl_sleep*1e6

* LAST HOLD
* V_D must still hold 20 ns after the last valid falls
let half = 0.5*vecmax(v(valid))
meas tran t_last_valid when v(valid)=$&half fall=last
let t_before = t_last_valid - 10n
let t_after = t_last_valid + 20n
meas tran vd_before find v(vd) at=$&t_before
meas tran vd_after find v(vd) at=$&t_after
let vd_last_hold_change_mv = abs(vd_after - vd_before)*1e3
print active_ua sleep_na sleep_logic_ua vd_last_hold_change_mv
.endc
.end
