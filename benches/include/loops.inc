* OTA 1 WITH THE INTEGRATOR SWITCHES
* Switch gates are held at their on or off levels. In reset M3 is closed and both C_B bottoms sit at
* vss. In integrate M3 is open and C_B bottoms sit at vg, unit B only in the narrow range. C1 is the
* active capacitor at second=0 and C2 at second=1, and the idle one is shorted to ecom. C_V of the
* difference amplifier tracks ecom.
.subckt ota1loop vdda vg inj x=0 reset=1 narrow=0 second=0 cpe=8p cpcom=16p
Xbias vdda 0 0 ibn1 ibn2 bias
XMd2 ibn2 ibn2 0 0 sg13_hv_nmos w=4u l=2u ; OTA 2's mirror diode
Xota vdda 0 vg inn vs ibn1 0 ota
Xsw vdda 0 e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b intsw
Xcb vdda 0 sum vg cba cbab cbb cbbb cbarray
Xsensor e1 e2 vs vx sensor cpe={cpe} cpcom={cpcom}
Vx vx 0 {x}
XCv1 vs sumd cap_cmim w=18.2u l=18.2u
XCv2 vs sumd cap_cmim w=18.2u l=18.2u
XCv3 vs sumd cap_cmim w=18.2u l=18.2u
XCv4 vs sumd cap_cmim w=18.2u l=18.2u
XCv5 vs sumd cap_cmim w=18.2u l=18.2u
XCv6 vs sumd cap_cmim w=18.2u l=18.2u
Vsumd sumd 0 1.4
Vrst rst 0 {reset*vdd}
Vrstb rstb 0 {(1 - reset)*vdd}
Vsel1 sel1 0 {(1 - second)*vdd}
Vsel1b sel1b 0 {second*vdd}
Vsel2 sel2 0 {second*vdd}
Vsel2b sel2b 0 {(1 - second)*vdd}
Vcba cba 0 {(1 - reset)*vdd}
Vcbab cbab 0 {reset*vdd}
Vcbb cbb 0 {(1 - reset)*narrow*vdd}
Vcbbb cbbb 0 {(1 - (1 - reset)*narrow)*vdd}
Rdc vs sum 100Meg
Lbreak sum inn 1G
Cinject inj inn 1
.ends ota1loop

* OTA 2 IN THE DIFFERENCE AMPLIFIER
* C_F feeds back from vd, C_V and C_T load the summing node, and rstf shorts C_F in reset.
.subckt ota2loop vdda vor inj reset=0
Xbias vdda 0 0 ibn1 ibn2 bias
XMd1 ibn1 ibn1 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode
Xota vdda 0 vor inn vd ibn2 0 ota
XCf1 sum vd cap_cmim w=18.2u l=18.2u
XCf2 sum vd cap_cmim w=18.2u l=18.2u
XCf3 sum vd cap_cmim w=18.2u l=18.2u
XCf4 sum vd cap_cmim w=18.2u l=18.2u
XCv1 sum 0 cap_cmim w=18.2u l=18.2u
XCv2 sum 0 cap_cmim w=18.2u l=18.2u
XCv3 sum 0 cap_cmim w=18.2u l=18.2u
XCv4 sum 0 cap_cmim w=18.2u l=18.2u
XCv5 sum 0 cap_cmim w=18.2u l=18.2u
XCv6 sum 0 cap_cmim w=18.2u l=18.2u
XCt1 sum 0 cap_cmim w=18.2u l=18.2u
XCt2 sum 0 cap_cmim w=18.2u l=18.2u
XMnf sum rstf vd 0 sg13_hv_nmos w=1u l=0.6u
XMpf sum rstfb vd vdda sg13_hv_pmos w=1u l=0.5u
Vrstf rstf 0 {reset*vdd}
Vrstfb rstfb 0 {(1 - reset)*vdd}
Cload vd 0 5p
Rdc vd sum 100Meg
Lbreak sum inn 1G
Cinject inj inn 1
.ends ota2loop
