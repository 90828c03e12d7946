dogbone-cv model fits: OTA transfer error, and OTA 2's unity-gain frequency
.param cpe=8p cpcom=8p

Vdd vdda 0 {vdd}
Vt target 0 2.0

* BIAS
* one reference feeds both OTAs, as on chip
Xbias vdda 0 0 ibn1 ibn2 bias

* OTA 1 AND OTA 2 HELD AT THE TARGET OUTPUT
* The servo closes each loop at DC through 1 TH, so the input error v(inp) - v(inn) at each output
* level is read from a DC sweep. 1 F injects OTA 2's ac test signal for its open-loop gain. OTA 1's
* settling is fitted from the integrate step of reset.sp instead, because its AC unity-gain frequency
* gave four times the loop speed that the transistors show there.
Vcm1 cm1 0 2.0
X1 vdda 0 cm1 inn1 out1 ibn1 0 ota
Cl1 out1 0 {cpcom + cpe + 4p + 3p}
Es1 srv1 0 vol='v(cm1) + v(out1) - v(target)'
L1 srv1 inn1 1T

Vcm2 cm2 0 1.4
X2 vdda 0 cm2 inn2 out2 ibn2 0 ota
Cl2 out2 0 5p
Es2 srv2 0 vol='v(cm2) + v(out2) - v(target)'
L2 srv2 inn2 1T
Ci2 inj2 inn2 1
Va2 inj2 0 dc 0 ac 1

.control
* TRANSFER ERROR
dc Vt 0.4 2.9 0.02
write blocks_dc.raw v(out1) v(inn1) v(cm1) v(out2) v(inn2) v(cm2)

* UNITY-GAIN FREQUENCY
alter Vt dc = 1.9
ac dec 50 1 1G
let g2 = db(v(out2)/v(inn2))
meas ac ugf2_hz when g2=0

.endc
.end
