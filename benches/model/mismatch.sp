dogbone-cv model fits: OTA 2 offset over thirty instances, each with its own mismatch draw
* Each instance has its own bias copy in unity feedback at V_OR, so one operating point gives
* thirty offsets.
Vdd vdda 0 {vdd}
Vor vor 0 1.4

.subckt ota2unity vdda vor out
Xbias vdda 0 0 ibn1 ibn2 bias
XMd1 ibn1 ibn1 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode
Xota vdda 0 vor out out ibn2 0 ota
.ends ota2unity

X1 vdda vor o1 ota2unity
X2 vdda vor o2 ota2unity
X3 vdda vor o3 ota2unity
X4 vdda vor o4 ota2unity
X5 vdda vor o5 ota2unity
X6 vdda vor o6 ota2unity
X7 vdda vor o7 ota2unity
X8 vdda vor o8 ota2unity
X9 vdda vor o9 ota2unity
X10 vdda vor o10 ota2unity
X11 vdda vor o11 ota2unity
X12 vdda vor o12 ota2unity
X13 vdda vor o13 ota2unity
X14 vdda vor o14 ota2unity
X15 vdda vor o15 ota2unity
X16 vdda vor o16 ota2unity
X17 vdda vor o17 ota2unity
X18 vdda vor o18 ota2unity
X19 vdda vor o19 ota2unity
X20 vdda vor o20 ota2unity
X21 vdda vor o21 ota2unity
X22 vdda vor o22 ota2unity
X23 vdda vor o23 ota2unity
X24 vdda vor o24 ota2unity
X25 vdda vor o25 ota2unity
X26 vdda vor o26 ota2unity
X27 vdda vor o27 ota2unity
X28 vdda vor o28 ota2unity
X29 vdda vor o29 ota2unity
X30 vdda vor o30 ota2unity

.control
op
write mismatch.raw all
.endc
.end
