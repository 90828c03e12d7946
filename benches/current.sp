dogbone-cv current: vdda current over conversions, then after en falls
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* en falls in the third conversion, so the macro powers down at its end (47 us)
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl} 40u {vddl} 40.005u 0)
Vrange range_src 0 0
Vx vx 0 0.45

* MEASURES
* active over three conversions, sleep once the power-down state has settled
.meas tran active_ua avg par('-1e6*i(vdda)') from=9.5u to=47u
.meas tran sleep_na avg par('-1e9*i(vdda)') from=60u to=70u
.meas tran sleep_logic_ua avg par('-1e6*i(vddl)') from=60u to=70u
.meas tran t_last_valid when v(valid)={vddl/2} fall=last
.meas tran vd_last_valid find v(vd) at={t_last_valid - 10n}
.meas tran vd_after_valid find v(vd) at={t_last_valid + 20n}
.meas tran vd_last_hold_change_mv param='abs(vd_after_valid - vd_last_valid)*1e3'
.save i(vdda) i(vddl) v(valid) v(vd)
.tran 10n 70u
.end
