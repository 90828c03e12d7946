ota open-loop dc gain against output voltage
* A servo through 1 TH holds the output at the target, and an ac point at 1 mHz reads the gain there.
* The 1 F injection is far stiffer than the inductor at 1 mHz, so the loop is open for the ac point.

Vdd vdda 0 {vdd}
Vt target 0 1.4

* BIAS
* The currents come from the bias block, so they follow its spread over the corners. Each OTA 1
* gets its own block, and the second block's ibn2 feeds a copy of OTA 2's mirror diode.
Xbias1 vdda 0 0 ib1 ib3 bias
Xbias2 vdda 0 0 ib2 ibd bias
XMd ibd ibd 0 0 sg13_hv_nmos w=4u l=2u

* OTA 1, 2.0 V COMMON MODE
Vcm1 cm1 0 2.0
X1 vdda 0 cm1 inn1 out1 ib1 0 ota
Cl1 out1 0 19p
Es1 srv1 0 vol='v(cm1) + v(out1) - v(target)'
L1 srv1 inn1 1T
Ci1 inj1 inn1 1
Va1 inj1 0 dc 0 ac 1

* OTA 1, 1.4 V COMMON MODE
Vcm2 cm2 0 1.4
X2 vdda 0 cm2 inn2 out2 ib2 0 ota
Cl2 out2 0 19p
Es2 srv2 0 vol='v(cm2) + v(out2) - v(target)'
L2 srv2 inn2 1T
Ci2 inj2 inn2 1
Va2 inj2 0 dc 0 ac 1

* OTA 2, 1.4 V COMMON MODE
X3 vdda 0 cm2 inn3 out3 ib3 0 ota
Cl3 out3 0 5p
Es3 srv3 0 vol='v(cm2) + v(out3) - v(target)'
L3 srv3 inn3 1T
Ci3 inj3 inn3 1
Va3 inj3 0 dc 0 ac 1

.control
save out1 out2 out3 inn1 inn2 inn3
set worst = 1000
echo "vout_v  gain_cm2v0_db  gain_cm1v4_db  gain_diff_db"
foreach vo 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6
  alter Vt dc = $vo
  ac lin 1 1m 1m
  let g1 = db(v(out1)/v(inn1))
  let g2 = db(v(out2)/v(inn2))
  let g3 = db(v(out3)/v(inn3))
  let gmin = min(min(g1, g2), min(g3, $worst))
  set worst = "$&gmin"
  echo "$vo  $&g1  $&g2  $&g3"
  destroy
end

* FIGURES
let gain_min_db = $worst
print gain_min_db
.endc
.end
