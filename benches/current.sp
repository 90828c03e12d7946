dogbone-cv current: vdda current over conversions, then after en falls
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* TRIM
* V_OC off V_OR, so that a trim line moving early shows in the output hold
.param voc=1.5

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

* OUTPUT HOLD
* V_D must hold for T/2 after valid falls, twice between conversions and once before power-down
let half = 0.5*vecmax(v(valid))
let vd_after_valid_mv = 0
foreach fall 1 2 3
  meas tran t_fall when v(valid)=$&half fall=$fall
  let t_end = t_fall + 250n
  meas tran vd_fall find v(vd) at=$&t_fall
  meas tran vd_top max v(vd) from=$&t_fall to=$&t_end
  meas tran vd_bottom min v(vd) from=$&t_fall to=$&t_end
  let change = max(vd_top - vd_fall, vd_fall - vd_bottom)*1e3
  echo "vd_after_valid_mv_$fall = $&change"
  let vd_after_valid_mv = max(vd_after_valid_mv, change)
end
print active_ua sleep_na sleep_logic_ua vd_after_valid_mv
.endc
.end
