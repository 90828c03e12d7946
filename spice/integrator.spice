.subckt integrator vdda vss e1 e2 vs vg ibias pd rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb

Xota vdda vss vg sum vs ibias pd ota
Xsw vdda vss e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b intsw
Xcb vdda vss sum vg cba cbab cbb cbbb cbarray

* ECOM CLAMP
* holds the sensor at 0 V in power down, when OTA 1 leaves vs floating
XMclamp vs pd vss vss sg13_hv_nmos w=2u l=0.6u

.ends integrator
