dogbone-cv bias start-up from power-down release into both OTA mirrors
.include ../spice/ota.spice
.option method=gear reltol=1e-4 chgtol=1e-16

* SUPPLY AND POWER DOWN
Vdda vdda 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Rpd pd_src pd 1k
Xbias vdda 0 pd ibn1 ibn2 bias

* OTA LOADS
* Each output feeds the whole mirror of its OTA, each OTA in unity feedback at its reference.
* Start-up is judged on the OTAs' supply current, because the bias outputs settle well before
* the mirror gates do.
Vm1 ibn1 d1 0
Vm2 ibn2 d2 0
Vmo vdda loads 0
Vcm1 cm1 0 2.0
Vcm2 cm2 0 1.4
Xota1 loads 0 cm1 out1 out1 d1 pd ota
Cout1 out1 0 19p
Xota2 loads 0 cm2 out2 out2 d2 pd ota
Cout2 out2 0 5p

.control
save v(vdda) v(pd) i(Vm1) i(Vm2) i(Vmo)
tran 10n 32u
let half = mean(v(vdda))/2

* RELEASE
meas tran t_rel when v(pd)=$&half fall=last
meas tran io find i(Vmo) at=31.9u
let err = abs(i(Vmo)/io - 1)
meas tran t_set when err=0.01 fall=last
let start_us = (t_set - t_rel)*1e6

* OUTPUTS
meas tran i1 find i(Vm1) at=31.9u
meas tran i2 find i(Vm2) at=31.9u
let ibn1_ua = abs(i1)*1e6
let ibn2_ua = abs(i2)*1e6
print start_us ibn1_ua ibn2_ua
.endc
.end
