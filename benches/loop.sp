ota loop gain in reset, integrate and difference-amplifier feedback
* Each loop is broken at the OTA's inn gate: 1 GH closes the loop at DC and 1 F injects the test signal.
* Integrate and difference-amplifier loops get 10 GOhm across the feedback capacitor for the operating point.

Vdd vdda 0 {vdd}
Vg vg 0 2.0
Vor vor 0 1.4

* RESET
Vdd1 vdda1 0 {vdd}
Ib1 vdda ib1 5u
X1 vdda1 0 vg inn1 out1 ib1 0 ota
Rsw1 out1 fb1 2k
Cfb1 fb1 0 17.48p
Cl1 out1 0 19p
L1 fb1 inn1 1G
Ci1 inj1 inn1 1
Va1 inj1 0 dc 0 ac 1

* INTEGRATE, SMALL CF, LARGE INN LOAD
Ib2 vdda ib2 5u
X2 vdda 0 vg inn2 out2 ib2 0 ota
Cf2 out2 fb2 2.1p
Rf2 out2 fb2 10G
Cfb2 fb2 0 17.48p
Cl2 out2 0 19p
L2 fb2 inn2 1G
Ci2 inj2 inn2 1
Va2 inj2 0 dc 0 ac 1

* INTEGRATE, SMALL CF, SMALL INN LOAD
Ib3 vdda ib3 5u
X3 vdda 0 vg inn3 out3 ib3 0 ota
Cf3 out3 fb3 2.1p
Rf3 out3 fb3 10G
Cfb3 fb3 0 8.74p
Cl3 out3 0 19p
L3 fb3 inn3 1G
Ci3 inj3 inn3 1
Va3 inj3 0 dc 0 ac 1

* INTEGRATE, LARGE CF, LARGE INN LOAD
Ib4 vdda ib4 5u
X4 vdda 0 vg inn4 out4 ib4 0 ota
Cf4 out4 fb4 40p
Rf4 out4 fb4 10G
Cfb4 fb4 0 17.48p
Cl4 out4 0 19p
L4 fb4 inn4 1G
Ci4 inj4 inn4 1
Va4 inj4 0 dc 0 ac 1

* INTEGRATE, LARGE CF, SMALL INN LOAD
Ib5 vdda ib5 5u
X5 vdda 0 vg inn5 out5 ib5 0 ota
Cf5 out5 fb5 40p
Rf5 out5 fb5 10G
Cfb5 fb5 0 8.74p
Cl5 out5 0 19p
L5 fb5 inn5 1G
Ci5 inj5 inn5 1
Va5 inj5 0 dc 0 ac 1

* DIFFERENCE AMPLIFIER
Ib6 vdda ib6 3u
X6 vdda 0 vor inn6 out6 ib6 0 ota
Cf6 out6 fb6 2p
Rf6 out6 fb6 10G
Cv6 fb6 0 4p
Cl6 out6 0 5p
L6 fb6 inn6 1G
Ci6 inj6 inn6 1
Va6 inj6 0 dc 0 ac 1

* OPEN LOOP FOR GBW
Ib7 vdda ib7 5u
X7 vdda 0 vg inn7 out7 ib7 0 ota
Cl7 out7 0 19p
L7 out7 inn7 1G
Ci7 inj7 inn7 1
Va7 inj7 0 dc 0 ac 1

.control
save i(Vdd1) out1 out2 out3 out4 out5 out6 out7 fb1 fb2 fb3 fb4 fb5 fb6 inn1 inn2 inn3 inn4 inn5 inn6 inn7
op
let idd = -i(Vdd1)*1e6
set idd_op = "$&idd"
ac dec 20 1 1g

* PHASE MARGINS
let t1 = -v(fb1)/v(inn1)
let t2 = -v(fb2)/v(inn2)
let t3 = -v(fb3)/v(inn3)
let t4 = -v(fb4)/v(inn4)
let t5 = -v(fb5)/v(inn5)
let t6 = -v(fb6)/v(inn6)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let m4 = db(t4)
let m5 = db(t5)
let m6 = db(t6)
let p1 = 180 + cph(t1)*180/pi
let p2 = 180 + cph(t2)*180/pi
let p3 = 180 + cph(t3)*180/pi
let p4 = 180 + cph(t4)*180/pi
let p5 = 180 + cph(t5)*180/pi
let p6 = 180 + cph(t6)*180/pi
meas ac fc1 when m1=0 fall=last
meas ac fc2 when m2=0 fall=last
meas ac fc3 when m3=0 fall=last
meas ac fc4 when m4=0 fall=last
meas ac fc5 when m5=0 fall=last
meas ac fc6 when m6=0 fall=last
meas ac pm1 find p1 at=fc1
meas ac pm2 find p2 at=fc2
meas ac pm3 find p3 at=fc3
meas ac pm4 find p4 at=fc4
meas ac pm5 find p5 at=fc5
meas ac pm6 find p6 at=fc6

* GBW
let a7 = mag(v(out7)/v(inn7))
meas ac a100k find a7 at=100k
let gbw_mhz = a100k*0.1

* FIGURES
let idd_ua = $idd_op
let pm_reset_deg = pm1
let pm_integrate_deg = min(min(pm2, pm3), min(pm4, pm5))
let pm_diff_deg = pm6
let phase_margin_deg = min(min(pm_reset_deg, pm_integrate_deg), pm_diff_deg)
let fc_reset_mhz = fc1*1e-6
let fc_integrate_mhz = max(max(fc2, fc3), max(fc4, fc5))*1e-6
let fc_diff_mhz = fc6*1e-6
print phase_margin_deg pm_reset_deg pm_integrate_deg pm_diff_deg gbw_mhz idd_ua
print fc_reset_mhz fc_integrate_mhz fc_diff_mhz
.endc
.end
