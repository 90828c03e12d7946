dogbone-cv model fits: OTA transfer error, unity-gain frequency and frozen noise of each OTA
.include ../../spice/intsw.spice
.include ../../spice/cbarray.spice
.include ../include/sensor.inc
.include ../../spice/diffamp.spice
.param cpe=8p cpcom=8p

Vdd vdda 0 {vdd}
Vt target 0 2.0

* BIAS
* one reference feeds both OTAs, as on chip
Xbias vdda 0 0 ibn1 ibn2 bias

* OTA 1 AND OTA 2 HELD AT THE TARGET OUTPUT
* The servo closes each loop at DC through 1 TH, so the input error v(inp) - v(inn) at each output
* level is read from a DC sweep. 1 F injects the ac test signal for the open-loop gain.
Vcm1 cm1 0 2.0
X1 vdda 0 cm1 inn1 out1 ibn1 0 ota
Cl1 out1 0 {cpcom + cpe + 4p + 3p}
Es1 srv1 0 vol='v(cm1) + v(out1) - v(target)'
L1 srv1 inn1 1T
Ci1 inj1 inn1 1
Va1 inj1 0 dc 0 ac 1

Vcm2 cm2 0 1.4
X2 vdda 0 cm2 inn2 out2 ibn2 0 ota
Cl2 out2 0 5p
Es2 srv2 0 vol='v(cm2) + v(out2) - v(target)'
L2 srv2 inn2 1T
Ci2 inj2 inn2 1
Va2 inj2 0 dc 0 ac 1

* OTA 1 IN RESET FOR NOISE
* Its own bias copy, M3 closed through the real switches, C_B bottoms at vss, C1 on the summing
* node and C2 shorted to ecom, C_V tracking ecom. The noise frozen on sum when M3 opens is read here.
Xbias3 vdda 0 0 ibn3 ibn4 bias
XMd4 ibn4 ibn4 0 0 sg13_hv_nmos w=4u l=2u ; OTA 2's mirror diode
Vg3 vg3 0 dc 2.0 ac 1
X3 vdda 0 vg3 sum3 vs3 ibn3 0 ota
Xsw3 vdda 0 e13 e23 sum3 vs3 von 0 von 0 0 von intsw
Xcb3 vdda 0 sum3 vg3 0 von 0 von cbarray
Xsensor3 e13 e23 vs3 x0 sensor cpe={cpe} cpcom={cpcom}
Vx0 x0 0 0
Cv3 vs3 0 3p
Von von 0 {vdd}

* OTA 2 IN C_F RESET AND IN HOLD FOR NOISE
* C_V tracks a quiet ecom, C_T sits on vor. The hold copy has rstf open, so its summing node
* needs the 1 TOhm shunts for an operating point.
.option rshunt=1e12
Xbias5 vdda 0 0 ibn5 ibn6 bias
XMd5 ibn5 ibn5 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode
Vor5 vor5 0 dc 1.4 ac 1
Vs5 vs5 0 1.7
Xd5 vdda 0 vs5 vor5 vor5 vd5 von 0 von 0 0 von 0 ibn6 diffamp
Cload5 vd5 0 5p
Xbias7 vdda 0 0 ibn7 ibn8 bias
XMd7 ibn7 ibn7 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode
Vor7 vor7 0 dc 1.4 ac 1
Xd7 vdda 0 vs5 vor7 vor7 vd7 von 0 0 von 0 von 0 ibn8 diffamp
Cload7 vd7 0 5p

.control
* TRANSFER ERROR
dc Vt 0.4 2.9 0.02
write blocks_dc.raw v(out1) v(inn1) v(cm1) v(out2) v(inn2) v(cm2)

* UNITY-GAIN FREQUENCY
alter Vt dc = 2.0
ac dec 50 1 1G
let g1 = db(v(out1)/v(inn1))
meas ac ugf1_hz when g1=0
alter Vt dc = 1.9
ac dec 50 1 1G
let g2 = db(v(out2)/v(inn2))
meas ac ugf2_hz when g2=0

* FROZEN NOISE IN EACH RESET, AND THE HELD OUTPUT
* each noise run leaves its integrated plot current
noise v(sum3) Vg3 dec 20 1 10G
let vn_reset1 = onoise_total
print vn_reset1
noise v(xd5.sumd) Vor5 dec 20 1 10G
let vn_reset2 = onoise_total
print vn_reset2
noise v(vd7) Vor7 dec 20 1 10G
let vn_hold2 = onoise_total
print vn_hold2
.endc
.end
